"""The stated DC figures of the cells with no logic (the request: "only cells with no logic get a
stated DC or transient test instead" of the vector check against a Verilog model).

decap_8 and the fillers (CAP: the cells between the rails alone), on their Magic RC extraction
at the sim stage's typical and slower slow corner of each supply: the capacitance between VPWR
and VGND (VPB on VPWR, VNB on VGND, as in a row), the small-signal one at the DC bias (`ac` at
AC_FREQ: C = Im(I) / (2 pi f)), and the leakage, the DC current returned through VGND and VNB
(`.op` at the sim stage's leakage options). decap_8's leakage is read on the ground side: a
double holding a node near VPWR resolves it to 1e-16 V, which through Magic's 0.1 Ohm rail
resistors is 1e-15 A of rounding (the supply-side reading of the RC extraction gives 1.0e-15 A
at 0.5 V and 2.1e-15 A at 1.8 V at every corner, where the ground side and the capacitance-only
extraction read below 1e-17 A); near 0 V it is exact. The kit's models carry no gate
tunnelling (igcmod = igbmod = 0), both devices have their source on their drain and their bulk
on that net, and Magic extracts no nwell diode: the decap leaks nothing the models know, stated
as below sim.corner.LEAK_FLOOR, what the Liberty records as 0.
The fillers have no devices (make extracts only the cells LVS checks: they are extracted in the
work folder): their RC extraction is six linear capacitors among the four ports and no resistor,
so their capacitance is the same at every corner and supply, and nothing conducts between the
rails. Their capacitance VPWR-VGND is small (0.3-1 fF) but exact in the simulation: VPWR to the
substrate, the nwell to the substrate, VGND to the nwell and rail to rail.

tap_1, on the RC extraction of inv_2 between two taps (placement.between_taps), flattened and
without the VPB/VNB labels (with them Magic's resistance extractor crashes on the shorted ports,
"Ports VPB and VPWR are electrically shorted"; without them the wells are the rails' nets, as the
taps make them): the DC resistance from the VPWR port to the pfet's bulk (through the taps'
contacts and the nwell) and from the VGND port to the nfet's bulk (the substrate), each bulk
node made a port of a copy of the netlist and held TIE_PROBE from its rail (reverse-biasing
every junction on it). Without the tap's contacts the bulk floats and the resistance is that of
a reverse junction.

tests/test_nologic.py measures all of it in one ngspice session (measure), with copies just past
each limit (SCALED, LEAKS, the untied row), and judges them with `fails`.
"""
import math
import re

import klayout.db as db

from .. import cells, paths, placement
from ..extract import extract
from ..rules import LAYERS
from ..sim import netlist, ngspice
from ..sim.corner import LEAK_FLOOR, LEAK_OPTIONS, Deck
from ..tools import FlowError

# typical, and the sim stage's slower slow corner at each supply (reports/characterization.md)
CORNERS = ("tt_025C_0v50", "tt_025C_1v80", "ss_n40C_0v50", "ss_n40C_1v80")
DECAP, TAP, ROW_CELL = "ovgate__decap_8", "ovgate__tap_1", "ovgate__inv_2"
TOLERANCE = 0.10            # of a stated figure, as the spot checks' (char/spotcheck.py)
AC_FREQ = 1e6               # Hz: 1e-4 of the extraction's RC corner (400 Ohm, 60 fF: 7 GHz)
TIE_PROBE = 1e-3            # V between a bulk node and its rail
# stated: the capacitance VPWR-VGND (F) per corner of each cell between the rails alone; each
# leaks below LEAK_FLOOR (A) at each. The fillers' are linear capacitors: one figure a cell.
CAP = {DECAP: {"tt_025C_0v50": 33.6e-15, "tt_025C_1v80": 58.9e-15, "ss_n40C_0v50": 32.2e-15, "ss_n40C_1v80": 59.1e-15},
       **{f: dict.fromkeys(CORNERS, c) for f, c in (("ovgate__fill_1", 0.319e-15), ("ovgate__fill_2", 0.532e-15),
                                                      ("ovgate__fill_4", 0.959e-15))}}
SCALED = {"C+11%": 1.11, "C-11%": 0.89}     # damaged copies' scale: just past TOLERANCE each way
LEAKS = {"leaking 1.1 floor": 1.1, "leaking -1.1 floor": -1.1, "leaking 0.9 floor": 0.9}   # x LEAK_FLOOR
# stated: the tap's ties in the row, Ohm from the rail's port to the device bulk it reaches
TIES = {"VPWR": 450.0, "VGND": 1558.0}
BULK = {"VPWR": "pfet", "VGND": "nfet"}       # the device whose bulk each rail ties
PORT = {"VPWR": "PB", "VGND": "NB"}           # the bulk node's port in the probed copy


def row_gds(outdir, untied=False):
    """inv_2 between two taps in `outdir`, flattened, without the VPB/VNB labels; `untied`: the
    taps without their contacts, the labels kept (its wells float, named by them: no port is
    shorted, and Magic's unlabelled floating substrate took another name in each of its two
    extractions, which extract.correct cannot pair). Returns (GDS, top)."""
    gds, top = placement.between_taps(ROW_CELL, outdir)
    ly = db.Layout()
    ly.read(str(gds))
    t = ly.top_cell()
    if untied:
        ly.cell(TAP).shapes(ly.layer(*LAYERS["licon1"])).clear()
    t.flatten(-1, True)
    for li in [] if untied else ly.layer_indexes():
        shapes = t.shapes(li)
        for s in [s for s in shapes.each() if s.is_text() and s.text_string in ("VPB", "VNB")]:
            shapes.erase(s)
    ly.write(str(gds))
    return gds, top


def _subckt(text):
    return re.search(r"^\.subckt\s+(\S+)", text, re.M).group(1)


def renamed(text, name):
    return re.sub(r"^(\.subckt\s+)\S+", rf"\g<1>{name}", text, count=1, flags=re.M)


def scaled(text, name, factor, what):
    """A copy of an extracted netlist as subckt `name` with `what` scaled by `factor`: "C" every
    capacitor and every device's width, areas and perimeters (so its gate, overlap and junction
    capacitance), "R" every resistor."""
    def device(line):
        return re.sub(r"\b(w|ad|as|pd|ps)=([\d.eE+-]+)", lambda m: f"{m.group(1)}={float(m.group(2)) * factor:.6g}", line)

    def value(line):
        f = line.split()
        v = re.fullmatch(r"([\d.eE+-]+)(f?)", f[3])
        return " ".join(f[:3] + [f"{float(v.group(1)) * factor:.6g}{v.group(2)}"] + f[4:])
    out = []
    for line in renamed(re.sub(r"\n\+", " ", text), name).splitlines():
        kind = line[:1].upper()
        if what == "C" and kind == "X":
            line = device(line)
        elif kind == what:
            line = value(line)
        out.append(line)
    return "\n".join(out) + "\n"


def leaking(text, name, amps):
    """A copy with a current source of `amps` from VPWR to VGND inside: a leak of that size."""
    return re.sub(r"^(\.ends)", f"Ileak VPWR VGND {amps:.6g}\n\\1", renamed(text, name), count=1, flags=re.M)


def probed(text, name):
    """A copy whose pfet's and nfet's bulk nodes are the ports PB and NB (a row of one cell:
    one of each)."""
    text = re.sub(r"\n\+", " ", text)
    for rail, kind in BULK.items():
        bulks = {l.split()[4] for l in text.splitlines() if l[:1].upper() == "X" and kind in l}
        if len(bulks) != 1:
            raise ValueError(f"{_subckt(text)}: {len(bulks)} {kind} bulk nodes, not one")
        text = re.sub(rf"(?<!\S){re.escape(bulks.pop())}(?!\S)", PORT[rail], text)
    return re.sub(r"^(\.subckt\s+)\S+(.*)$", rf"\g<1>{name}\2 {' '.join(PORT.values())}", text, count=1, flags=re.M)


def rc_netlist(cell, wd):
    """The RC extraction of a cell in CAP: the extract stage's, or for a cell LVS does not check
    (a filler: make does not extract it) its own in wd."""
    if cells.get(cell)["kind"] not in cells.WITH_DEVICES:
        return extract(cell, outdir=wd / cell)[1]
    p = paths.BUILD / "ext" / cell / f"{cell}_rc.spice"
    if not p.exists():
        raise FlowError(f"{cell}: no RC extraction {p}; run 'python -m ovgate extract {cell}'")
    return p


def rail_variants(wd):
    """{label: netlist text} of each cell in CAP, labelled by its name and the damage: as
    extracted, scaled by SCALED and leaking by LEAKS."""
    out = {}
    for cell in CAP:
        text = rc_netlist(cell, wd).read_text()
        out[cell] = renamed(text, f"rail_{len(out)}")
        for damage, f in SCALED.items():
            out[f"{cell} {damage}"] = scaled(text, f"rail_{len(out)}", f, "C")
        for damage, f in LEAKS.items():
            out[f"{cell} {damage}"] = leaking(text, f"rail_{len(out)}", f * LEAK_FLOOR)
    return out


def row_variants(wd):
    """{label: netlist text, bulks made ports} of the tap row: as drawn, its resistors scaled
    just past TOLERANCE both ways, and without the taps' contacts (each extracted in wd)."""
    out = {}
    for label, untied in (("row", False), ("row untied", True)):
        d = wd / label.replace(" ", "_")
        d.mkdir(parents=True, exist_ok=True)
        gds, top = row_gds(d, untied)
        out[label] = probed(extract(top, gds=gds, outdir=d)[1].read_text(), f"row_{len(out)}")
    good = out["row"]
    for label, f in (("row R+11%", 1.11), ("row R-11%", 0.89)):
        out[label] = scaled(good, f"row_{len(out)}", f, "R")
    return out


def measure(wd):
    """One ngspice session in wd, a circuit per model section and temperature with every variant at
    each of its supplies: {corner: {label: {figure: value}}}; figures cap (F) and leak (A) of a
    cell between the rails, VPWR and VGND (tie Ohm) of a row."""
    rails, rows = rail_variants(wd), row_variants(wd)
    files = {}
    for label, text in list(rails.items()) + list(rows.items()):
        files[label] = wd / f"{_subckt(text)}.spice"
        files[label].write_text(text)
    groups = {}
    for c in CORNERS:
        section, temp, _ = ngspice.CORNERS[c]
        groups.setdefault((section, temp), []).append(c)
    got = {c: {} for c in CORNERS}
    with ngspice.Session(wd, "nologic") as session:
        for (section, temp), corners in groups.items():
            d = Deck(corners[0])
            op, ac, keys = [LEAK_OPTIONS, "op"], [f"ac lin 1 {AC_FREQ:g} {AC_FREQ:g}"], []
            for j, c in enumerate(corners):
                d.lines.append(f"Vs{j} s{j} 0 DC {ngspice.CORNERS[c][2]} AC 1")
                for label, p in files.items():
                    i, sub = len(keys), _subckt(p.read_text())
                    keys.append((c, label))
                    d.includes.add(p)
                    if label in rails:          # its supply through an ammeter, its ground through two
                        d.lines += [f"Vp{i} s{j} p{i} 0", f"Vg{i} g{i} 0 0", f"Vb{i} b{i} 0 0",
                                    netlist.instance(i, sub, netlist.ports(p, sub), dict(VPWR=f"p{i}", VPB=f"p{i}", VGND=f"g{i}", VNB=f"b{i}"))]
                        op += [f"let lk{i} = i(Vg{i}) + i(Vb{i})", f'echo "RESULT i={i} k=leak v=$&lk{i}"']
                        ac += [f"let c{i} = imag(i(Vp{i})) / (2 * pi * {AC_FREQ:g})", f'echo "RESULT i={i} k=cap v=$&c{i}"']
                    else:                       # A low, each bulk TIE_PROBE past its rail (reverse bias)
                        d.lines += [f"Vpb{i} pb{i} s{j} {TIE_PROBE:g}", f"Vnb{i} 0 nb{i} {TIE_PROBE:g}",
                                    netlist.instance(i, sub, netlist.ports(p, sub),
                                                     dict(VPWR=f"s{j}", VGND="0", A="0", Y=f"y{i}", PB=f"pb{i}", NB=f"nb{i}",
                                                          VPB=f"wp{i}", VNB=f"wn{i}"))]
                        op += [f'echo "RESULT i={i} k={rail} v=$&i(V{PORT[rail].lower()}{i})"' for rail in TIES]
            (wd / f"{section}_{temp}.cir").write_text(d.netlist(f"no-logic cells, {section} {temp} C"))
            session(f"source {section}_{temp}.cir")
            for r in session.results(*op) + session.results(*ac):
                c, label = keys[int(r["i"])]
                v = r["v"] if r["k"] in ("cap", "leak") else TIE_PROBE / abs(r["v"]) if r["v"] else math.inf
                got[c].setdefault(label, {})[r["k"]] = v
            session("remcirc", "destroy all")
    return got


def _off(x, ref):
    """Why x is off its stated value ref, or None within TOLERANCE."""
    err = abs(x - ref) / ref
    return None if err <= TOLERANCE else f"x{x / ref:.4g} of the stated {ref:.4g}, tolerance {TOLERANCE:.0%}"


def fails(measured, cell):
    """Failure strings of one variant of `cell` (TAP: of the row), its figures {corner: {figure:
    value}}, against the stated ones."""
    out = []
    for c, fig in sorted(measured.items()):
        if "cap" in fig and (why := _off(fig["cap"] * 1e15, CAP[cell][c] * 1e15)):
            out.append(f"{cell} at {c}: capacitance VPWR-VGND {fig['cap'] * 1e15:.4g} fF ({why})")
        if "leak" in fig and abs(fig["leak"]) > LEAK_FLOOR:
            out.append(f"{cell} at {c}: leakage {fig['leak']:.3g} A, stated below {LEAK_FLOOR:g} A")
        for rail in TIES:
            if rail in fig and (why := _off(fig[rail], TIES[rail])):
                out.append(f"{cell} at {c}: {rail} to the {BULK[rail]} bulk {fig[rail]:.4g} Ohm ({why})")
    return out


def recorded(amps):
    """A leakage as the sim stage records it: 0 below LEAK_FLOOR (solver noise)."""
    return 0.0 if abs(amps) < LEAK_FLOOR else amps


def leak_disagreements(measured, figures, source):
    """Corners where the decap's measured leakage (A, {corner: figures}) and another figure of
    it ({corner: A}, from `source`) differ by more than TOLERANCE, both as recorded."""
    out = []
    for c, amps in sorted(figures.items()):
        m, f = recorded(measured[c]["leak"]), recorded(amps)
        if abs(m - f) > TOLERANCE * max(abs(m), abs(f)):
            out.append(f"{DECAP} at {c}: {source} {amps:.4g} A, measured {measured[c]['leak']:.4g} A")
    return out
