"""reports/kit_compare.md: each row logic cell beside the kit cell of the same name (a cell
entry with kit_compare=False stays off it), and the flip-flop beside the kit's on a clocked
bench of its own (flop_compare.py).

Kit cells are Magic-extracted (with R and C) from the kit GDS into build/kit/; nothing of
the kit leaves build/. Both sides run on one bench per supply, in one interactive ngspice
session per corner that sources one circuit per cell (the FO4 decks, the flip-flops' circuits,
the leakage deck, and at 0.5 V the pfet length sweep) one after the other:
  FO4:     ramp -> shaping copy -> cell -> four copies of the same cell (each with 2 fF)
  delay:   mean of the rise and fall 50 % delays, shaping-copy output to cell output
  energy:  energy from the cell's supply over one full cycle / 2 (per output transition)
  leakage: mean over input states, `op` with gmin lowered (cookbook section 8).
"""
import math
import re
from concurrent.futures import ThreadPoolExecutor

import klayout.db as db

from .. import cells, paths
from ..extract import extract
from ..sim import netlist, ngspice, vectors
from ..sim.corner import LEAK_OPTIONS
from ..tools import FlowError, progress
from . import leakage, precision
from .liberty import area, num
from .precision import figure, op
from .report import sig4

KIT = "sky130_fd_sc_hd__"
FLOP = "ovgate__dfxtp_1"         # on a clocked bench of its own (flop_compare.py)
KIT_LEF = paths.PDK / "libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef"
CORNERS = ("tt_025C_1v80", "tt_025C_0v50")
# the kit's hvt pfets make it ~13000x slower at 0.5 V (cookbook section 8): halves ~10x its
# FO4 delay; the step limit resolves our cells, ~10x faster than the kit's there
HALF = {1.8: 5e-9, 0.5: 20e-6}
TMAX = {1.8: 10e-12, 0.5: 10e-9}
# the kit's step limit, in units of ours: at 10x ours at 0.5 V (its FO4 edges there are 10x
# longer) kit buf_16's delays moved 0.02 % and its energy 0.05 %, for a sixth of the time
KIT_TMAX = {1.8: 1, 0.5: 10}
EDGE = {1.8: 50e-12, 0.5: 50e-9}
WIRE_CAP = 2e-15
WINDOW = (0.25, 2.0)      # energy integration window, in halves: both edges of one cycle


def kit_name(cell):
    return KIT + cell.split("__", 1)[1]


def kit_area(kcell):
    m = re.search(rf"MACRO {kcell}\n.*?SIZE ([\d.]+) BY ([\d.]+)", KIT_LEF.read_text(), re.S)
    if not m:
        raise FlowError(f"{kcell}: not in the kit LEF {KIT_LEF}")
    return float(m.group(1)) * float(m.group(2))


def extract_kit(kcell, outdir=None):
    """Copy one kit cell out of the kit GDS into <outdir>/<kcell>/ and extract it there; the
    default, build/kit/, is kit-compare's: every other stage, and a test, passes a folder of its
    own (two Magic runs in one folder rewrite each other's files, and make runs the stages that
    extract kit cells side by side)."""
    out = (outdir or paths.stage_dir("kit")) / kcell
    out.mkdir(parents=True, exist_ok=True)
    src = db.Layout()
    src.read(str(paths.KIT_GDS[0]))
    if src.cell(kcell) is None:
        raise FlowError(f"{kcell}: not in the kit GDS {paths.KIT_GDS[0]}")
    ly = db.Layout()
    ly.dbu = src.dbu
    ly.create_cell(kcell).copy_tree(src.cell(kcell))
    gds = out / f"{kcell}.gds"
    ly.write(str(gds))
    return netlist.canonical(extract(kcell, gds=gds, outdir=out)[1])


def _name(cell):
    return cell.split("__", 1)[1] + ("_kit" if cell.startswith(KIT) else "")


def _instance(cell, spice, arc, tag, a, y, sup="vdd"):
    """One copy of `cell` on the bench: `arc`'s input on net a, its output on net y."""
    pin, out, _, side = arc
    ports = netlist.ports(spice, cell)
    nets = {"VPWR": sup, "VPB": sup, "VGND": "0", "VNB": "0", pin: a, out: y}
    nets.update({s: ("vdd" if v else "0") for s, v in side.items()})
    for p in ports:
        nets.setdefault(p, f"{_name(cell)}_{tag}_{p}")
    return netlist.instance(f"{_name(cell)}_{tag}", cell, ports, nets)


def _deck(corner, title, includes, lines, control):
    section, temp, vdd = ngspice.CORNERS[corner]
    return "\n".join([f"* kit compare {corner}: {title}", ngspice.header(section).strip(), f".temp {temp}",
                      ".options klu", f"Vdd vdd 0 {vdd}"] + [f".include {s}" for s in sorted(includes)]
                     + lines + [".control"] + control + [".endc", ".end", ""])


def fo4_deck(corner, cell, spice, arc):
    """FO4 transient of one cell, a circuit of its own: every step evaluates every instance of
    its circuit (buf_16 beside the kit's at 0.5 V took 35 s, each alone 6 and 21 s). `arc`:
    our cell's first arc (the kit cell has the same pins)."""
    vdd = ngspice.CORNERS[corner][2]
    half, edge = HALF[vdd], EDGE[vdd]
    name = _name(cell)

    def inst(tag, a, y, sup="vdd"):
        return _instance(cell, spice, arc, tag, a, y, sup)
    lines = [f"Vin_{name} {name}_in 0 PWL(0 0 {half / 2:.6g} 0 {half / 2 + edge:.6g} {vdd} "
             f"{1.5 * half:.6g} {vdd} {1.5 * half + edge:.6g} 0)",
             inst("shape", f"{name}_in", f"{name}_a"),
             f"Vp_{name} vdd {name}_p 0",
             inst("dut", f"{name}_a", f"{name}_y", f"{name}_p")]
    for j in range(4):
        lines += [inst(f"ld{j}", f"{name}_y", f"{name}_o{j}"), f"C_{name}_{j} {name}_o{j} 0 {WIRE_CAP:g}"]
    a, y = f"v({name}_a)", f"v({name}_y)"
    first = "RISE" if arc[2] == "positive_unate" else "FALL"
    tmax = TMAX[vdd] * (KIT_TMAX[vdd] if cell.startswith(KIT) else 1)
    ctl = [f"tran {tmax / 10:.4g} {2 * half:.4g} 0 {tmax:.4g}"]
    for i, (ea, ey) in enumerate(((first, "RISE"), ("FALL" if first == "RISE" else "RISE", "FALL"))):
        # the shaping copy inverts or not like the cell: its output edge `ea` drives the cell
        ctl += [f"meas tran d_{name}_{i} TRIG {a} VAL={vdd / 2} {ea}=1 TARG {y} VAL={vdd / 2} {ey}=1",
                f'echo "RESULT cell={cell} q=delay{i} v=$&d_{name}_{i}"']
    ctl += [f"meas tran e_{name} INTEG i(Vp_{name}) FROM={WINDOW[0] * half:.6g} TO={WINDOW[1] * half:.6g}",
            f'echo "RESULT cell={cell} q=charge v=$&e_{name}"']
    return _deck(corner, f"FO4 {cell}", {spice}, lines, ctl)


LEAK_RAW = "leakage.raw"


def leak_deck(corner, pairs):
    """Every cell in both input states, `op` with gmin lowered; each device's terminal currents
    go to LEAK_RAW (ovgate.char.leakage splits them)."""
    lines, ctl, incl, saves = [], [], set(), []
    for pair in pairs:
        arc = vectors.arcs(pair[0][0])[0]
        for cell, spice in pair:
            incl.add(spice)
            name = _name(cell)
            for s in (0, 1):
                lines += [f"Vl_{name}_{s} vdd {name}_l{s} 0",
                          _instance(cell, spice, arc, f"lk{s}", "vdd" if s else "0", f"{name}_lk{s}", f"{name}_l{s}")]
                ctl.append(f'echo "RESULT cell={cell} q=leak{s} v=$&i(Vl_{name}_{s})"')
                saves += [f"Vl_{name}_{s}#branch"] + leakage.device_saves(f"x{name}_lk{s}", spice)
    return _deck(corner, "leakage", incl, lines + [".save " + " ".join(saves)],
                 [LEAK_OPTIONS, "op"] + ctl + ["set filetype=ascii", f"write {LEAK_RAW}"])


def leak_devices(raw, pairs):
    """The device rows of the leakage deck's rawfile (ovgate.char.leakage.device_rows)."""
    point = ngspice.last_point(raw)
    return [row for pair in pairs for cell, spice in pair for s in (0, 1)
            for row in leakage.device_rows(point, f"x{_name(cell)}_lk{s}", spice, cell=cell, state=s)]


def simulate(corner, pairs, flops, wd):
    """One session of one corner: the FO4 circuits, the flip-flops (flop_compare), the leakage,
    for CORNERS, and the pfet length sweep for leakage.SWEEP_CORNERS. Returns (rows, device
    rows, flip-flop values, sweep rows)."""
    from . import flop_compare      # not at the top: it imports icg_compare, which imports this module
    rows, devs, flop, sweep = [], [], None, []
    with ngspice.Session(wd, corner) as s:
        def source(name, deck):
            (wd / f"{name}.cir").write_text(deck)
            out = s.results(f"source {name}.cir")
            s("remcirc", "destroy all")
            return out
        if corner in CORNERS:
            for pair in pairs:
                arc = vectors.arcs(pair[0][0])[0]
                for cell, spice in pair:
                    rows += source(f"fo4_{_name(cell)}", fo4_deck(corner, cell, spice, arc))
            flop = flop_compare.simulate(s, corner, flops, wd)
            rows += source("leakage", leak_deck(corner, pairs))
            devs = leak_devices((wd / LEAK_RAW).read_text(), pairs)
        if corner in leakage.SWEEP_CORNERS:
            sweep = source("pfet_length", leakage.sweep_deck(corner, EDGE[0.5], WIRE_CAP))
    return rows, devs, flop, sweep


def measure():
    """({corner: {cell: dict(delay, energy, leakage, area, split, accounted)}} for ours and the
    kit's, {corner: pfet length sweep}, the flip-flops and their values {corner: {cell: {quantity:
    value}}} (flop_compare)) and the pairs."""
    ours = [c for c in cells.names(("logic",)) if cells.get(c).get("kit_compare", True)]
    kit_cells = [kit_name(c) for c in ours] + [kit_name(FLOP)]
    progress(f"kit compare: extracting {', '.join(kit_cells)}")
    with ThreadPoolExecutor() as ex:           # one Magic process each
        kit = dict(zip(kit_cells, ex.map(extract_kit, kit_cells)))
    pairs = [((c, netlist.rc_netlist(c)), (kit_name(c), kit[kit_name(c)])) for c in ours]
    flops = [(FLOP, netlist.rc_netlist(FLOP)), (kit_name(FLOP), kit[kit_name(FLOP)])]
    corners = CORNERS + tuple(c for c in leakage.SWEEP_CORNERS if c not in CORNERS)
    progress(f"kit compare: {len(corners)} ngspice sessions, one per corner")
    wd = paths.stage_dir("kit", "sim")
    with ThreadPoolExecutor(len(corners)) as ex:
        done = dict(zip(corners, ex.map(lambda c: simulate(c, pairs, flops, wd / c), corners)))
    sweep = {c: leakage.sweep_results(done[c][3], ngspice.CORNERS[c][2]) for c in leakage.SWEEP_CORNERS}
    res = {}
    for corner in CORNERS:
        vdd = ngspice.CORNERS[corner][2]
        rows, devs = done[corner][:2]
        r = {}
        for row in rows:
            r.setdefault(row["cell"], {})[row["q"]] = row["v"]
        window = (WINDOW[1] - WINDOW[0]) * HALF[vdd]
        res[corner] = {}
        for c, v in r.items():
            leak = (v["leak0"] + v["leak1"]) / 2 * vdd
            parts, accounted = leakage.cell_split(devs, leak / vdd, c, vdd)
            # the window is long at 0.5 V: take the leakage out of the cycle's energy
            res[corner][c] = dict(delay=(v["delay0"] + v["delay1"]) / 2, leakage=leak,
                                  energy=(v["charge"] * vdd - leak * window) / 2,
                                  area=kit_area(c) if c.startswith(KIT) else area(c),
                                  split=parts, accounted=accounted)
    return pairs, res, sweep, (flops, {c: done[c][2] for c in CORNERS})


def leakage_report(pairs, res, sweep):
    out = ["## Where the leakage goes", "",
           "Each device's BSIM4 terminal currents at the leakage `.op` (both sides extracted, both input",
           "states): the channel current of the devices that are off (gate within VDD/2 of a diffusion),",
           "and the junction, gate and GIDL currents of every device; mean over the two states, as a",
           "share of their sum.",
           "'accounted' = that sum / the measured supply current (an on device only passes what the",
           "off one leaks, so the parts should add up to the supply current).", ""]
    for corner in CORNERS:
        out += [f"### {corner}", "", "| cell | leakage pW | " + " | ".join(leakage.PARTS) + " | accounted |",
                "|" + "---|" * (3 + len(leakage.PARTS))]
        for pair in pairs:
            for c, _ in pair:
                r = res[corner][c]
                out.append(f"| {c.replace(KIT, 'kit ')} | {op(r['leakage'] * 1e12)} | "
                           + " | ".join(f"{op(100 * r['split'][p], '.1f')} %" for p in leakage.PARTS)
                           + f" | {op(100 * r['accounted'], '.1f')} % |")
        out.append("")
    ours = [p[0][0] for p in pairs]
    kit = [p[1][0] for p in pairs]
    share = [res[c][o]["split"]["pfet channel"] for c in CORNERS for o in ours]
    out += [f"In our cells the pfet_01v8 channel (subthreshold) current carries {op(100 * min(share), '.0f')}-"
            f"{op(100 * max(share), '.0f')} % of the leakage at both supplies; the rest is the lvt nfets' channel, "
            "junctions and GIDL. The kit's hd cells use pfet_01v8_hvt, whose off-current is far "
            "lower; their leakage is "
            + ", ".join(f"{op(min(res[c][k]['leakage'] for k in kit) * 1e12)}-"
                        f"{op(max(res[c][k]['leakage'] for k in kit) * 1e12)} pW at {c}" for c in CORNERS)
            + ". So the 100-200x leakage ratio comes from the pfet choice (pfet_01v8 against the kit's "
            "pfet_01v8_hvt), not from the lvt nfet.", ""]
    base = leakage.LENGTHS[0]
    out += ["## A longer pfet (schematic level, 0.5 V)", "",
            f"`{leakage.SWEEP_CELL}`'s schematic with its pfet length swept (W unchanged) on the FO4 bench "
            f"above (each load {WIRE_CAP * 1e15:g} fF, input edge {EDGE[0.5] * 1e9:g} ns), leakage the mean "
            f"of the two input states; ratios to L = {base} um. Schematic netlists carry default junction "
            "areas, so the absolute values are not the extracted ones: the data for a low-leakage variant "
            "family, not a datasheet.", "",
            "| pfet L um | " + " | ".join(f"{c} FO4 delay | rise delay | leakage"
                                          for c in leakage.SWEEP_CORNERS) + " |",
            "|---|" + "---|" * (3 * len(leakage.SWEEP_CORNERS))]
    for lp in leakage.LENGTHS:
        cols = []
        for c in leakage.SWEEP_CORNERS:
            s, b = sweep[c][lp], sweep[c][base]
            cols += [f"{sig4(s['delay'] * 1e9)} ns ({s['delay'] / b['delay']:.2f}x)",
                     f"{s['rise'] / b['rise']:.2f}x",
                     f"{op(s['leakage'] * 1e12)} pW ({op(s['leakage'] / b['leakage'], '.2f')}x)"]
        out.append(f"| {lp:.2f} | " + " | ".join(cols) + " |")
    step = leakage.LENGTHS[1]
    out += ["", f"One step, L = {step} um, costs "
            + "; ".join(f"{sweep[c][step]['delay'] / sweep[c][base]['delay']:.2f}x delay for "
                        f"{op(sweep[c][step]['leakage'] / sweep[c][base]['leakage'], '.2f')}x leakage at {c}"
                        for c in leakage.SWEEP_CORNERS)
            + ". The pfet_01v8 threshold rises steeply with L just above the minimum: the leakage "
            "falls until the pfet channel stops dominating and then levels off, while the delay keeps "
            "growing; where the leakage hardly moves at all, the pfet channel was not what leaked at "
            "that corner.", ""]
    return out


# figures from the leakage `.op`'s currents (the energy less the leakage over its window): printed to
# their precision (ovgate.char.precision)
OP_FIGURES = ("energy", "leakage")


def report(pairs, res, sweep, flop):
    out = ["# ovgate row cells beside the sky130_fd_sc_hd cells", "",
           "Written by `python -m ovgate kit-compare`. Both sides are Magic RC extractions (ours from",
           "build/gds, the kit's copied out of the kit GDS into build/kit/), simulated on one bench",
           "per supply (ngspice, kit models tt, 25 C; one session per supply sources a circuit per cell,",
           "one for the leakage of every cell, and the flip-flops' circuits):",
           "", "- FO4 delay: a shaping copy of the cell drives it, it drives four copies of itself",
           f"  (each loaded with {WIRE_CAP * 1e15:g} fF); mean of rise and fall 50 % delays.",
           "- Energy: from the cell's own supply over a full input cycle less its mean leakage over",
           "  that time, halved (per output transition; includes charging its four loads' inputs).",
           "- Leakage: mean of the two input states, `.op` with gmin 1e-18 (the kit cells leak tens of fA at 0.5 V; gmin 1e-15 added 2-13 %).",
           "- The `.op` stops within its tolerance at a point that depends on its start: the leakage, the energy less it, its",
           f"  parts and their ratios hold to {precision.OP_PRECISION:.1e} of themselves (`ovgate/char/precision.py`), and this",
           "  report keeps its committed digits within that.",
           "- Area: ours from the drawn boundary (5.44 um row), the kit's from its LEF (2.72 um row).",
           "- Cells of several inputs: the first arc of `sim/vectors.arcs` switches, the other inputs",
           "  held where the output follows it (nand2: B = 1; nor2: B = 0; mux2: A0 -> X with A1 = S = 0);",
           "  leakage over that input's two states.",
           "- Not on this bench: inv_1, nand2_2 and nor2_2 (kit_compare=False in the registry: inv_2,",
           "  nand2_1 and nor2_1 show what they would), and ovgate__dfxtp_1, on a clocked bench of its",
           "  own (last section).",
           f"- Step limit: {TMAX[1.8] * 1e12:g} ps (1.8 V) and {TMAX[0.5] * 1e9:g} ns (0.5 V); the kit's "
           f"{KIT_TMAX[0.5]}x that at 0.5 V, where its edges are 10x longer.",
           "", "Ratio = ours / kit.", ""]
    for corner in CORNERS:
        vdd = ngspice.CORNERS[corner][2]
        t_unit, t_scale = ("ps", 1e12) if vdd > 1 else ("ns", 1e9)
        out += [f"## {corner}", "",
                f"| cell | area um2 | kit | ratio | FO4 delay {t_unit} | kit | ratio | energy fJ | kit | ratio "
                f"| leakage pW | kit | ratio |", "|" + "---|" * 13]
        for (c, _), (k, _) in pairs:
            a, b = res[corner][c], res[corner][k]
            cols = []
            for q, s in (("area", 1), ("delay", t_scale), ("energy", 1e15), ("leakage", 1e12)):
                o = q in OP_FIGURES
                cols += [figure(a[q] * s, None, o), figure(b[q] * s, None, o), figure(a[q] / b[q], ".2f", o)]
            out.append(f"| {c} vs {k.replace(KIT, '')} | " + " | ".join(cols) + " |")
        gm = {q: math.prod(res[corner][c][q] / res[corner][k][q] for (c, _), (k, _) in pairs) ** (1 / len(pairs))
              for q in ("area", "delay", "energy", "leakage")}
        out += ["", "Geometric mean of the ratios: " + ", ".join(
            f"{q} {figure(v, '.2f', q in OP_FIGURES)}" for q, v in gm.items()) + ".", ""]
    out += ["Why: our cells use nfet_01v8_lvt with pfet_01v8 and 5.44 um rows (wider devices); the kit's",
            "hd cells use nfet_01v8 with pfet_01v8_hvt. The lvt nfet buys speed near 0.5 V; the leakage",
            "comes from the standard-Vt pfet (next section).", ""]
    from . import flop_compare      # see simulate()
    out += leakage_report(pairs, res, sweep) + flop_compare.report(CORNERS, *flop)
    return "\n".join(out)


def write():
    data = measure()
    return precision.write(paths.REPORTS / "kit_compare.md", lambda: report(*data))
