"""reports/icg_compare.md and build/icg_compare.png: the clock gates and latches beside the kit's.

Every clock gate beside sky130_fd_sc_hd__dlclkp_1/2/4 and every latch beside dlxtp_1, all
from Magic RC extractions (the kit's copied out of its GDS into build/icg_compare/kit/),
on one bench, in one interactive ngspice session per corner sourcing its circuits one after
the other:
  bench<i>: each cell (one circuit each) with its load, clocked twice with the enable held high ('on') and low
          ('off'), the second cycle measured (delays, energy, input charge); a latch also
          gets its GATE -> Q pulses. Every instance is judged: gated or not as it must be.
  cons<i>:  setup and hold by bisection (ovgate.sim.constraints), one circuit per cell.
  leak<g>:  supply current by `op` in each state, from the end of a transient that wrote it.
Ours run on our time plan, the kit's on a longer one at 0.5 V (KIT_SCALE: its hvt pfets are
~10x slower there); slews, loads and thresholds are the same. The drive-16 gates are also
compared with dlclkp_4 followed by the kit's clkbuf_16.
"""
import json
import math
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .. import cells, paths
from ..extract import net_of
from ..sim import constraints, netlist, ngspice
from ..sim.corner import LEAK_FLOOR, LEAK_OPTIONS, SLEW_FRACTION, Deck, timing
from ..tools import FlowError, progress
from . import precision
from .datasheet import md_table
from .kit_compare import KIT, extract_kit, kit_area
from .liberty import area, num
from .precision import figure, op

CORNERS = ("tt_025C_0v50", "tt_025C_1v80")
RESULTS = paths.BUILD / "icg_compare" / "results.json"
REPORT = paths.REPORTS / "icg_compare.md"
PLOT = paths.BUILD / "icg_compare.png"
UNIT_LOAD = 4e-15            # F per drive unit
# clock period of our cells: the slowest edge (dlx_tg_1 D -> Q fall, 0.8 us at 0.5 V) settles
# within a quarter of it; the kit's time plans (its hvt pfets are ~10x slower at 0.5 V:
# dlclkp_4 on 64 fF, 4 us) are KIT_SCALE times longer, slews and loads the same
PERIOD = {0.5: 8e-6, 1.8: 4e-9}
KIT_SCALE = {0.5: 10, 1.8: 1}
TMAX = {0.5: 10e-9, 1.8: 10e-12}    # step limit on our time plan (scaled with it): halving it
                                    # moves no figure by 1 %, doubling it the off-cycle energies by 2-3 %
DELAYS = ("d_rise", "d_fall", "gq_rise", "gq_fall")
GOOD, QUIET = 0.9, 0.1       # a passed edge reaches 90 % of VDD, a blocked one stays below 10 %
CHECKS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
CHAIN = "icgcmp_dlclkp_4_clkbuf_16"  # bench wrapper: dlclkp_4 driving the kit's clkbuf_16
WINDOW = (1.25, 2.25)        # the measured cycle, in periods: CLK (latch: D) rises at 1.5, falls at 2
LEAK_GROUP = 4               # cells a leakage circuit
END = 2.3                    # transient end (periods): 2.5 stopped with "Timestep too small" at its very end


def kit_duts():
    """(label, subckt, kind, load) of the kit side: each cell at 4 fF per drive unit, and at
    the load of our larger drive where it stands beside it."""
    return [("dlclkp_1", KIT + "dlclkp_1", "icg", 4e-15), ("dlclkp_2", KIT + "dlclkp_2", "icg", 8e-15),
            ("dlclkp_4", KIT + "dlclkp_4", "icg", 16e-15), ("dlclkp_4 @64fF", KIT + "dlclkp_4", "icg", 64e-15),
            ("dlclkp_4+clkbuf_16", CHAIN, "icg", 64e-15),
            ("dlxtp_1", KIT + "dlxtp_1", "latch", 4e-15), ("dlxtp_1 @16fF", KIT + "dlxtp_1", "latch", 16e-15)]


def reference(cell):
    """The kit labels our cell is compared with."""
    drive = int(cell.rsplit("_", 1)[1])
    if cells.get(cell)["kind"] == "latch":
        return ["dlxtp_1"] if drive == 1 else ["dlxtp_1 @16fF"]
    return ["dlclkp_4"] if drive == 4 else ["dlclkp_4 @64fF", "dlclkp_4+clkbuf_16"]


def chain_netlist(kit_dir):
    """A subcircuit of dlclkp_4 driving clkbuf_16, in kit_dir, and the kit netlists it uses."""
    g, b = extract_kit(KIT + "dlclkp_4", kit_dir), extract_kit(KIT + "clkbuf_16", kit_dir)
    sup = {p: p for p in netlist.SUPPLIES}
    lines = [f".subckt {CHAIN} CLK GATE GCLK VPWR VGND VPB VNB",
             netlist.instance("g", KIT + "dlclkp_4", netlist.ports(g, KIT + "dlclkp_4"),
                              dict(sup, CLK="CLK", GATE="GATE", GCLK="mid")),
             netlist.instance("b", KIT + "clkbuf_16", netlist.ports(b, KIT + "clkbuf_16"), dict(sup, A="mid", X="GCLK")),
             ".ends", ""]
    p = kit_dir / f"{CHAIN}.spice"
    p.write_text("\n".join(lines))
    return p, [g, b]


def our_duts(ours=None):
    """Our cells `ours` (default every clock gate and latch), each a dict(label, cell (the
    subcircuit), kind, domino, load, spice, needs (netlists it instantiates), area, clock_width)."""
    out = []
    for c in ours or cells.names(("icg", "latch")):
        e = cells.get(c)
        spice = netlist.rc_netlist(c)
        out.append(dict(label=c, cell=c, kind=e["kind"], domino=bool(e.get("domino")),
                        load=UNIT_LOAD * int(c.rsplit("_", 1)[1]), spice=str(spice), needs=[], area=area(c),
                        clock_width=gate_width(spice, constraints.pins(e["kind"])[0])))
    return out


def duts(ours=None, kit_dir=None):
    """our_duts(ours) and the kit cells they stand beside, in the same form; the kit cells are
    extracted into kit_dir (default build/icg_compare/kit/: extract_kit)."""
    kit_dir = kit_dir or paths.stage_dir("icg_compare", "kit")
    out = our_duts(ours)
    labels = {k for c in ours or [] for k in reference(c)}
    for label, sub, kind, load in kit_duts():
        if ours and label not in labels:
            continue
        if sub == CHAIN:
            spice, needs = chain_netlist(kit_dir)
            a = kit_area(KIT + "dlclkp_4") + kit_area(KIT + "clkbuf_16")
        else:
            spice, needs, a = extract_kit(sub, kit_dir), [], kit_area(sub)
        out.append(dict(label=label, cell=sub, kind=kind, domino=False, load=load, spice=str(spice),
                        needs=[str(n) for n in needs], area=a,
                        clock_width=gate_width((needs or [spice])[0], constraints.pins(kind)[0])))
    return out


def gate_width(spice, pin):
    """Total width (um) of the transistor gates on an input pin of an extracted netlist."""
    total = 0.0
    for line in re.sub(r"\n\+", " ", Path(spice).read_text()).splitlines():
        f = line.split()
        if f and f[0].upper().startswith("X") and "fet" in line and len(f) > 5 and net_of(f[2]) == pin:
            total += float(re.search(r"\bw=([\d.eE+-]+)", line).group(1))
    return round(total, 4)


def special_models(section):
    """The kit's special_nfet_01v8 model (its latches' stacked nfets) for a model section: the
    files its corners/<section>.spice includes; ngspice.header leaves them out (ours use none)."""
    corners = paths.SPICE_LIB.parent / "corners"
    text = (corners / f"{section.removesuffix('_mm')}.spice").read_text()     # tt_mm: tt's
    return [(corners / m).resolve() for m in re.findall(r'^\.include "(.*special_nfet_01v8__.*)"', text, re.M)]


def add_bench(d, i, dut, period, ramp):
    """The 'on', 'off' (and a latch's 'edge') instances of one cell; measures keyed (i, quantity).
    Returns the vectors they read (what the circuit saves)."""
    v, (w0, w1) = d.vdd, WINDOW
    clk, en, out = constraints.pins(dut["kind"])
    toggle = [(0, 0), (0.5, 1), (1.0, 0), (1.5, 1), (2.0, 0)]       # CLK of a gate, D of a latch
    if dut["kind"] == "icg":
        waves = {"on": {clk: toggle, en: [(0, 1)]}, "off": {clk: toggle, en: [(0, 0)]}}
    else:   # off: GATE opens at the start to write 0, then stays closed while D toggles
        waves = {"on": {en: toggle, clk: [(0, 1)]}, "off": {en: toggle, clk: [(0, 1), (0.25, 0)]},
                 "edge": {clk: [(0, 1), (0.25, 0), (0.5, 1), (1.0, 0), (1.5, 1), (2.0, 0)],
                          en: [(0, 1), (0.35, 0), (1.25, 1)]}}
    save = []
    for tag, wave in waves.items():
        inst = f"b{i}{tag}"
        p, vp = d.supply(inst)
        save += [f"{inst}_o", f"{vp}#branch"] + [x for pin in wave for x in (f"{inst}_{pin}", f"V{inst}_{pin}#branch")]
        nets = dict(VPWR=p, VPB=p, **{out: f"{inst}_o"})
        for pin, steps in wave.items():
            d.lines.append(f"V{inst}_{pin} {inst}_{pin} 0 {ngspice.pwl(constraints.points(steps, period, v, ramp))}")
            nets[pin] = f"{inst}_{pin}"
        d.lines.append(f"C{inst} {inst}_o 0 {dut['load']:.6g}")
        d.add(dut["cell"], inst, nets, Path(dut["spice"]))
        o, at = f"v({inst}_o)", lambda x: f"{x * period:.6g}"
        if tag == "edge":     # GATE -> Q: Q falls at the first GATE rise (0.5), rises at the second (1.5)
            d.measure(f"TRIG v({inst}_{clk}) VAL={v / 2} RISE=1 TARG {o} VAL={v / 2} FALL=1", (i, "gq_fall"))
            d.measure(f"TRIG v({inst}_{clk}) VAL={v / 2} RISE=2 TARG {o} VAL={v / 2} RISE=1", (i, "gq_rise"))
            d.measure(f"INTEG i(V{inst}_{clk}) FROM={at(w0)} TO={at(1.75)}", (i, "qclk"))
            continue
        pin = clk if dut["kind"] == "icg" else en          # the toggling input
        d.measure(f"INTEG i({vp}) FROM={at(w0)} TO={at(w1)}", (i, f"q_{tag}"))
        # the charge its driver draws from its own supply as the input rises
        d.measure(f"INTEG i(V{inst}_{pin}) FROM={at(w0)} TO={at(1.75)}", (i, f"qin_{tag}"))
        d.measure(f"max {o} from={at(w0)} to={at(w1)}", (i, f"max_{tag}"))
        d.measure(f"find {o} at={at(w1)}", (i, f"end_{tag}"))
        if tag == "on":
            for edge in ("RISE", "FALL"):
                d.measure(f"TRIG v({inst}_{pin}) VAL={v / 2} {edge}=2 TARG {o} VAL={v / 2} {edge}=2",
                          (i, f"d_{edge.lower()}"))
    return save


def leak_states(kind):
    """{name: (inputs writing the state, inputs holding it, output value)}: a gate holding the
    GATE value it had at the CLK rise and a latch holding its D (the four averaged), and the
    state a closed latch is in while D moves against it (its 'off' cycle)."""
    clk, en, _ = constraints.pins(kind)
    if kind == "icg":
        return {f"CLK{c}GATE{g}": ({clk: 0, en: g}, {clk: c, en: g}, c & g) for c in (0, 1) for g in (0, 1)}
    st = {f"GATE{g}D{q}": ({clk: 1, en: q}, {clk: g, en: q}, q) for g in (0, 1) for q in (0, 1)}
    st["GATE0D1Q0"] = ({clk: 1, en: 0}, {clk: 0, en: 1}, 0)
    return st


AVERAGED = 4      # the first four states of leak_states


def add_leak(d, i, dut, move=None):
    """Static instances, one per state. `move` (s): the inputs write the state (the latch
    open: one solution), the clock pin goes to its held value at `move`, the enable at twice
    that, in a transient; else they sit at the held values (the `op` that reads the leakage).
    Returns the RESULT lines that read it."""
    clk, _, out = constraints.pins(dut["kind"])
    reads = []
    for name, (write, held, q) in leak_states(dut["kind"]).items():
        inst = f"l{i}{name}"
        p, vp = d.supply(inst)
        nets = dict(VPWR=p, VPB=p, **{out: f"{inst}_o"}, **{pin: f"{inst}_{pin}" for pin in held})
        for pin in held:
            at = move * (1 if pin == clk else 2) if move else 0
            steps = [(0, write[pin]), (at, write[pin]), (at * 1.01, held[pin])] if move else [(0, held[pin])]
            d.lines.append(f"V{inst}_{pin} {inst}_{pin} 0 " + ngspice.pwl([(t, x * d.vdd) for t, x in steps]))
        d.add(dut["cell"], inst, nets, Path(dut["spice"]))
        reads += [f'echo "RESULT k={i} q=leak_{name} v=$&i({vp})"',
                  f'echo "RESULT k={i} q=leakv_{name} v=$&v({inst}_o)"']
    return reads


def nodesets(raw, d):
    """The node voltages at the end of a transient, as .nodeset entries for Deck d, less
    the nodes its sources set (ngspice refuses a nodeset there)."""
    fixed = {l.split()[1].lower() for l in d.lines if l[0] in "Vv"}
    return ngspice.nodesets(ngspice.last_point(raw), lambda n: n.lower() not in fixed)


def echo(meas):
    return [x for spec, name, key in meas
            for x in (spec, f'echo "RESULT k={key[0]} q={key[1]} v=$&{name}"')]


def scale(dut, vdd):
    return KIT_SCALE[vdd] if dut["cell"] not in cells.CELLS else 1


PARTS = ("bench", "constraints", "leakage")


def simulate(corner, ds, wd, parts=PARTS):
    """One session in wd: the figures of every dut at one corner (the circuits of `parts`).
    Returns {label: {quantity: value}}."""
    section, _, vdd = ngspice.CORNERS[corner]
    t = timing(vdd)
    ramp = t["slews"][2] * 1e-9 / SLEW_FRACTION
    wd.mkdir(parents=True, exist_ok=True)
    vals = {dut["label"]: dict(period=PERIOD[vdd] * scale(dut, vdd)) for dut in ds}

    def deck(idx):
        d = Deck(corner)
        d.includes.update(special_models(section))
        for j in idx:
            d.includes.update(map(Path, ds[j]["needs"]))
        return d
    with ngspice.Session(wd, corner) as s:
        def run(name, d, save, measure):
            """Source one circuit, take its rows [{k: dut index, q, v}] from `measure`, drop it."""
            (wd / name).write_text(d.netlist(f"icg compare {corner} {name}", save))
            s(f"source {name}")
            for r in measure():
                vals[ds[int(r["k"])]["label"]][r["q"]] = r["v"]
            s("remcirc", "destroy all")
        # one bench and one constraint circuit per cell: a transient evaluates every instance
        # of its circuit and its cost grows faster than their number (all constraint benches
        # of 0.5 V in three circuits: 7.5 min)
        for i, dut in enumerate(ds if "bench" in parts else []):
            x = scale(dut, vdd)
            d, tmax = deck([i]), TMAX[vdd] * x
            save = add_bench(d, i, dut, PERIOD[vdd] * x, ramp)
            # a delay that never comes is judged by check(), with the cell named
            s.optional |= {name for _, name, (_, q) in d.meas if q in DELAYS}
            run(f"bench{i}.cir", d, save, lambda: s.results(
                f"tran {tmax / 10:.4g} {END * PERIOD[vdd] * x:.4g} 0 {tmax:.4g}", *echo(d.meas)))
        for i, dut in enumerate(ds if "constraints" in parts else []):
            d = deck([i])
            bench = constraints.Bench(d, dict(t, half=t["half"] * scale(dut, vdd)), [
                (dut["cell"], dut["kind"], dut["domino"], dut["load"], CHECKS, Path(dut["spice"]))])
            run(f"cons{i}.cir", d, [f"{j}_o" for *_, j in bench.tests],
                lambda: [dict(k=i, q=c, v=v) for (_, c), v in constraints.run(s, bench).items()])
        # leakage by `op` (a transient's supply current at tens of fA drifts with its length and
        # step: dlclkp_4 read -3.5e-14 to 1.3e-13 A where `op` reads 4.7e-14), started from the
        # node voltages at the end of a transient that writes each state and then moves the
        # clock pin and the enable to their held values: an `op` alone falls into either state
        # of the loop, or its unstable middle (dlx_tg_1 closed on 0 with D high gave Q =
        # 0.22 V), and `op`s moving one input at a time lost dlx_cfb_1's 1 (in one step) or
        # dlxtp_1's (in four); LEAK_GROUP cells a circuit, as ngspice's `op` time grows with
        # the square of the nodesets (288 s for all 23 cells)
        move = PERIOD[vdd] * max(KIT_SCALE.values())
        for g in range(0, len(ds), LEAK_GROUP) if "leakage" in parts else []:
            idx = range(g, min(g + LEAK_GROUP, len(ds)))
            d = deck(idx)
            for i in idx:
                add_leak(d, i, ds[i], move)
            (wd / f"leak{g}_moves.cir").write_text(d.netlist(f"icg compare {corner} leakage: the states written"))
            s(f"source leak{g}_moves.cir")
            s("set filetype=ascii", f"tran {move / 100:.4g} {3 * move:.4g} {2.99 * move:.4g} {move / 20:.4g}",
              f"write leak{g}.raw")
            s("remcirc", "destroy all")
            d = deck(idx)
            reads = [r for i in idx for r in add_leak(d, i, ds[i])]
            d.nodesets = nodesets((wd / f"leak{g}.raw").read_text(), d)
            run(f"leak{g}.cir", d, (), lambda: s.results(LEAK_OPTIONS, "op", *reads))
    bad = [(l, q) for l, v in vals.items() for q, x in v.items() if not isinstance(x, float) and q not in DELAYS]
    if bad:
        raise FlowError(f"{corner}: measure {bad[0]} gave no number (log {wd / corner}.log)")
    return vals


def check(corner, ds, vals):
    """Every cell gates (or latches) as it must and held each leakage state it was read in;
    raises otherwise."""
    vdd = ngspice.CORNERS[corner][2]
    bad = []
    for dut in ds:
        v = vals[dut["label"]]
        if v["max_on"] < GOOD * vdd or v["end_on"] > QUIET * vdd:
            bad.append(f"{dut['label']}: the enabled cycle gives no full pulse")
        elif not all(isinstance(v[q], float) and v[q] > 0 for q in DELAYS if q in v):
            bad.append(f"{dut['label']}: the enabled cycle's output does not follow its input's edges")
        if v["max_off"] > QUIET * vdd:
            bad.append(f"{dut['label']}: the disabled cycle lets {v['max_off'] / vdd:.0%} of VDD through")
        for name, (*_, q) in leak_states(dut["kind"]).items():
            if f"leakv_{name}" in v and abs(v[f"leakv_{name}"] - q * vdd) > QUIET * vdd:
                bad.append(f"{dut['label']}: leakage state {name} lost (output {v[f'leakv_{name}']:.3g} V)")
    if bad:
        raise FlowError(f"{corner}: {len(bad)} failures on the bench: " + "; ".join(bad[:4]))


def figures(corner, dut, v):
    """The report's figures of one cell from its raw values (SI units)."""
    vdd, period = ngspice.CORNERS[corner][2], v["period"]
    leak = {n: (0.0 if abs(v[f"leak_{n}"]) < LEAK_FLOOR else v[f"leak_{n}"]) * vdd for n in leak_states(dut["kind"])}
    names = list(leak)
    # each measured cycle spends half its time in each of two states: their leakage comes off
    visited = ({"on": ("CLK0GATE1", "CLK1GATE1"), "off": ("CLK0GATE0", "CLK1GATE0")} if dut["kind"] == "icg"
               else {"on": ("GATE1D0", "GATE1D1"), "off": ("GATE0D0", "GATE0D1Q0")})
    f = dict(load=dut["load"], area=dut["area"], leakage=sum(leak[n] for n in names[:AVERAGED]) / AVERAGED,
             cap=-v["qin_on" if dut["kind"] == "icg" else "qclk"] / vdd,
             setup=max(v["setup_rise"], v["setup_fall"]), hold=max(v["hold_rise"], v["hold_fall"]),
             d_rise=v["d_rise"], d_fall=v["d_fall"])
    for tag, (a, b) in visited.items():
        f[f"e_{tag}"] = (v[f"q_{tag}"] - v[f"qin_{tag}"]) * vdd - (leak[a] + leak[b]) / 2 * period
    if dut["kind"] == "latch":
        f.update(gq_rise=v["gq_rise"], gq_fall=v["gq_fall"])
    f["delay"] = (f["d_rise"] + f["d_fall"]) / 2
    if dut["kind"] == "latch":
        f["gq"] = (f["gq_rise"] + f["gq_fall"]) / 2
    return f


# figures that enter the ratios and the geometric mean: (key, heading); latches add GATE -> Q
RATIOS = (("delay", "delay"), ("e_on", "E on"), ("e_off", "E off"), ("setup", "setup"),
          ("leakage", "leakage"), ("cap", "C clock pin"), ("area", "area"))
LATCH_RATIOS = RATIOS[:1] + (("gq", "GATE->Q"),) + RATIOS[1:]


def ratios(kind, fo, fk):
    """{key: ours/kit} for every figure, and 'gmean' of them; a setup at or below zero on
    either side is left out (no time to compare), any other figure must be positive."""
    r = {}
    for k, _ in LATCH_RATIOS if kind == "latch" else RATIOS:
        if k == "setup" and math.isfinite(fo[k]) and math.isfinite(fk[k]) and min(fo[k], fk[k]) <= 0:
            continue
        if not (fo[k] > 0 and fk[k] > 0 and math.isfinite(fo[k] / fk[k])):
            raise FlowError(f"{k}: ours {fo[k]!r} against the kit's {fk[k]!r}: no ratio")
        r[k] = fo[k] / fk[k]
    r["gmean"] = math.prod(r.values()) ** (1 / len(r))
    return r


def measure(ds, workdir, corners=CORNERS, parts=PARTS):
    """{duts, values: {corner: {label: values}}}: the cells `ds` (see duts()) simulated in one
    session per corner under workdir/<corner>/ and checked."""
    progress(f"icg compare: {len(ds)} cells, {len(corners)} corners, one session each")
    with ThreadPoolExecutor(len(corners)) as ex:
        vals = dict(zip(corners, ex.map(lambda c: simulate(c, ds, workdir / c, parts), corners)))
    for c in corners:
        check(c, ds, vals[c])
    return dict(duts=ds, values=vals)


def compare(res):
    """{corner: (figures {label: dict}, [(our label, kit label, ratios)])} of a results dict."""
    out = {}
    for corner, vals in res["values"].items():
        figs = {d["label"]: figures(corner, d, vals[d["label"]]) for d in res["duts"]}
        pairs = [(d["label"], k, ratios(d["kind"], figs[d["label"]], figs[k]))
                 for d in res["duts"] if d["label"] in cells.CELLS for k in reference(d["label"])]
        out[corner] = (figs, pairs)
    return out


def _units(vdd):
    return ("ns", 1e9) if vdd < 1 else ("ps", 1e12)


# the figures computed from the leakage `op`'s currents (each energy less the leakage of its two
# states): printed to their precision (ovgate.char.precision), and every ratio and mean of them
OP_FIGURES = ("leakage", "e_on", "e_off", "gmean")


def _row(f, keys, t_scale):
    """Formatted figures: times in the corner's unit, energy fJ, leakage pW, capacitance and load fF."""
    scale = dict(e_on=1e15, e_off=1e15, leakage=1e12, cap=1e15, load=1e15, area=1)
    return [figure(f[k] * scale.get(k, t_scale), None, k in OP_FIGURES) for k in keys]


def _ratio(r, q):
    return figure(r[q], ".3g", q in OP_FIGURES) if q in r else "n/a"


def report(res):
    cmp = compare(res)
    t05, t18 = timing(0.5), timing(1.8)
    out = ["# Clock gates and latches beside sky130_fd_sc_hd dlclkp and dlxtp", "",
           "Written by `python -m ovgate icg-compare` (`make icg-compare`); plot of the ratios: "
           "`build/icg_compare.png`. Both sides are Magic RC extractions (ours from build/gds, the kit's "
           "copied out of the kit GDS into build/icg_compare/kit/; the chain dlclkp_4+clkbuf_16 is the two extracted "
           "kit cells wired in a subcircuit), simulated on the same bench with the kit models (tt, 25 C), "
           "one interactive ngspice session per corner sourcing the bench, constraint and leakage circuits "
           "one after the other.", "",
           "## Bench", "",
           f"- Inputs: ramps of {t05['slews'][2]:g} ns (0.5 V) and {t18['slews'][2] * 1e3:g} ps (1.8 V) "
           f"20-80 % (full ramp {1 / SLEW_FRACTION:.3g}x that), the middle slew of our Liberty index: the slews "
           "our own cells produce at 0.5 V.",
           f"- Loads: {UNIT_LOAD * 1e15:g} fF per drive unit: our drive-4 gates 16 fF, drive-16 gates 64 fF, "
           "drive-1 latches 4 fF, drive-4 latches 16 fF; dlclkp_1/2/4 4/8/16 fF, dlxtp_1 4 fF. Beside our "
           "drive-16 gates: dlclkp_4 at 64 fF, and dlclkp_4 driving the kit's clkbuf_16 at 64 fF (what a "
           "user would otherwise build); beside our drive-4 latches: dlxtp_1 at 16 fF (the kit has no "
           "larger dlxtp).",
           f"- Clock: 50 % duty, period {PERIOD[0.5] * 1e6:g} us (0.5 V) and {PERIOD[1.8] * 1e9:g} ns (1.8 V) "
           f"for ours; the kit's time plans are {KIT_SCALE[0.5]}x (0.5 V) and {KIT_SCALE[1.8]}x (1.8 V) "
           "longer, as its hvt pfets are about 10x slower at 0.5 V (dlclkp_4 on 64 fF: ~4 us), with the "
           "same slews and loads. Two cycles; the second is measured.",
           "- Delays: 50 % of VDD to 50 % of VDD. Gates: CLK -> GCLK rise and fall with GATE held high. "
           "Latches: D -> Q with GATE held high; GATE -> Q on the GATE rise, D set while GATE was low.",
           "- Energy per cycle: from the cell's supply over one period, plus VDD times the charge the toggling "
           "input draws on its rise (what its driver pays: a gate whose CLK drives only transistor gates "
           "draws almost nothing from its own supply), less the leakage of the two states the cycle passes "
           "through over the period. Gates: one CLK cycle with GATE = 1 ('E on') and with GATE = 0 ('E off', "
           "the gated-off cycle). Latches: one D cycle with GATE = 1 ('E on', Q follows) and GATE = 0 "
           "('E off', Q holds).",
           f"- Setup and hold: bisection ({constraints.STEPS} steps) with `ovgate.sim.constraints.Bench` "
           f"in the same session, on the loads above and the same slew for the tested input and the clock; "
           "a full pulse reaches "
           f"{constraints.GOOD:.0%} of VDD no later than {constraints.DEGRADE:g}x its delay with the input "
           f"set early, a blocked one stays below {constraints.QUIET:.0%}; the passing bound is reported, "
           "the larger of the rise and fall values. Gates: GATE to the CLK rise; hold to the CLK rise for "
           "the latch-based gates and the kit's, to the CLK fall for the domino gates (GATE must not change "
           "while CLK is high). Latches: D to the GATE fall. Resolution: 1/284 of the bracket, "
           f"{1.8 / 512 * t05['half'] / 4 * 1e9:.3g} ns for ours and "
           f"{1.8 / 512 * t05['half'] / 4 * KIT_SCALE[0.5] * 1e9:.3g} ns for the kit's at 0.5 V, "
           f"{1.8 / 512 * t18['half'] / 4 * 1e12:.3g} ps at 1.8 V.",
           f"- Leakage: `op` with gmin {LEAK_OPTIONS.split('gmin=')[1].split()[0]}, started from the node "
           "voltages at the end of a transient that writes each state and then moves the clock pin and the "
           "enable to their held values; the mean over four "
           "states: gates CLK = 0 and 1 with GATE = 0 and 1, GATE stable through the CLK rise (GCLK = "
           "CLK & GATE); latches GATE = 0 and 1 with D = 0 and 1, Q holding D. A fifth latch state (closed "
           "on Q = 0 with D = 1) enters only the leakage taken off its 'E off'. Every state's output is "
           "read back. The `op` stops within its tolerance at a point that depends on its start: the leakage, "
           f"the energies less it and their ratios hold to {precision.OP_PRECISION:.1e} of themselves "
           "(`ovgate/char/precision.py`), and this report keeps its committed digits within that.",
           "- Clock pin capacitance: the charge into CLK on its rise with GATE = 1, over VDD (latches: "
           "GATE, on the rise that raises Q). 'clock gate width' is the transistor gate width on that pin.",
           "- Area: ours from the drawn boundary (5.44 um rows), the kit's from its LEF (2.72 um rows), the "
           "chain the sum of both cells.",
           f"- Step limit: {TMAX[0.5] * 1e9:g} ns (0.5 V) and {TMAX[1.8] * 1e12:g} ps (1.8 V) on our time "
           "plan, scaled with the kit's; halving it moves no figure by 1 %.",
           "- Every cell is checked on the bench: GCLK (Q) reaches 90 % of VDD in the enabled cycle and "
           "returns below 10 %, stays below 10 % in the disabled one, and every leakage state holds its "
           "output.", "",
           "Ratios are ours / kit; the geometric mean is over the figures of that row (a setup at or below "
           "zero is left out: there is no time to compare).", ""]
    for corner, (figs, pairs) in cmp.items():
        vdd = ngspice.CORNERS[corner][2]
        tu, ts = _units(vdd)
        kind = {d["label"]: d["kind"] for d in res["duts"]}
        width = {d["label"]: d["clock_width"] for d in res["duts"]}
        out += [f"## {corner}", "", "### Clock gates", "",
                md_table(["cell", "load fF", f"CLK->GCLK rise {tu}", f"fall {tu}", "E on fJ", "E off fJ",
                          f"setup {tu}", f"hold {tu}", "leakage pW", "C CLK fF", "CLK gate width um", "area um2"],
                         [[l] + _row(f, ("load", "d_rise", "d_fall", "e_on", "e_off", "setup", "hold", "leakage",
                                         "cap"), ts) + [num(width[l]), num(f["area"])]
                          for l, f in figs.items() if kind[l] == "icg"]), "",
                "### Latches", "",
                md_table(["cell", "load fF", f"D->Q rise {tu}", f"fall {tu}", f"GATE->Q rise {tu}", f"fall {tu}",
                          "E on fJ", "E off fJ", f"setup {tu}", f"hold {tu}", "leakage pW", "C GATE fF",
                          "GATE gate width um", "area um2"],
                         [[l] + _row(f, ("load", "d_rise", "d_fall", "gq_rise", "gq_fall", "e_on", "e_off", "setup",
                                         "hold", "leakage", "cap"), ts) + [num(width[l]), num(f["area"])]
                          for l, f in figs.items() if kind[l] == "latch"]), ""]
        for k, heads in (("icg", RATIOS), ("latch", LATCH_RATIOS)):
            out += [f"### Ratios, {'clock gates' if k == 'icg' else 'latches'} (ours / kit)", "",
                    md_table(["cell", "beside"] + [h for _, h in heads] + ["geometric mean"],
                             [[a, b] + [_ratio(r, q) for q, _ in heads + (("gmean", ""),)]
                              for a, b, r in pairs if kind[a] == k]), ""]
    out += worse(res, cmp)
    return "\n".join(out)


def write():
    res = measure(duts(), RESULTS.parent)
    RESULTS.write_text(json.dumps(res, indent=0, sort_keys=True))
    precision.write(REPORT, lambda: report(res))
    plot(res, PLOT)
    return REPORT


def worse(res, cmp):
    """The section naming each figure in which ours is worse (geometric mean of its ratio over
    our cells above 1 at either corner), with what the bench shows of why."""
    gm = {c: {q: math.exp(sum(math.log(r[q]) for *_, r in pairs if q in r) / sum(q in r for *_, r in pairs))
              for q, _ in LATCH_RATIOS} for c, (_, pairs) in cmp.items()}
    dut = {d["label"]: d for d in res["duts"]}
    ours = [d for d in res["duts"] if d["label"] in cells.CELLS]
    kits = sorted({k for d in ours for k in reference(d["label"])})

    def mean(xs):
        return sum(xs) / len(xs)
    c05 = next(c for c in cmp if ngspice.CORNERS[c][2] < 1)
    figs05 = cmp[c05][0]
    share = mean([figs05[d["label"]]["cap"] * 0.25 / figs05[d["label"]]["e_off"] for d in ours if d["kind"] == "icg"])
    why = {
        "leakage": "our devices are nfet_01v8_lvt and pfet_01v8 (the request's choice), the kit's nfet_01v8 "
                   "and pfet_01v8_hvt: every off device leaks more, by about 100x (1.8 V) to 200x (0.5 V) on "
                   "the row cells (reports/kit_compare.md). The same thresholds make ours about 10x faster "
                   "at 0.5 V.",
        "area": f"our rows are 5.44 um high, the kit's 2.72 um; our cells are {mean([dut[d['label']]['area'] / 5.44 for d in ours]):.3g} um "
                f"wide on average against {mean([dut[k]['area'] / 2.72 for k in kits]):.3g} um for the kit cells "
                "they are compared with (contact columns and gates on a 0.46 um site grid, every drain an li1 "
                "pin on a routing track).",
        "cap": f"the clock pin drives {mean([d['clock_width'] for d in ours]):.3g} um of transistor gate on "
               f"average in ours against {mean([dut[k]['clock_width'] for k in kits]):.3g} um in the kit cells "
               "beside them, and our nfets are lvt with the same L.",
        "e_off": f"a gated-off cycle costs little more than charging the clock pin (at 0.5 V its C VDD^2 is "
                 f"{op(share, '.0%')} of our gates' 'E off' on average): it follows the clock pin capacitance.",
        "e_on": "an enabled cycle charges the load, the clock pin and the internal nodes; with the loads equal, "
                "the difference is in the clock pin and the internal nodes.",
        "setup": "worse at 1.8 V only (at 0.5 V ours need a fifth of the kit's): the latches are sized for "
                 "0.5 V, where the lvt nfet is 5-14x a pfet of the same width, so their writes go through "
                 "minimum clocked stacks (the tg latch's writer fights its always-on feedback, the jam latch's "
                 "set/reset nfet stacks, the clocked-CMOS input of cfb); at 1.8 V, where the lvt advantage is "
                 "small, those writes take longer than through the kit's larger hvt/svt devices. The ratioed tg "
                 "write is the slowest (2.2x dlclkp_4), the jam latch closest (1.2x), cfb between (1.6x).",
    }
    out = ["## Where ours is worse, and why", "",
           "Geometric mean over our cells of each ratio (ours / kit), " + " and ".join(cmp) + ":", ""]
    for q, head in LATCH_RATIOS:
        g = [gm[c][q] for c in cmp]
        verdict = "worse" if max(g) > 1 else "better"
        line = f"- {head}: " + ", ".join(_ratio({q: x}, q) for x in g) + f" ({verdict})"
        if verdict == "worse":
            line += ". " + why.get(q, "not analysed further here.")
        out.append(line)
    return out + [""]


def plot(res, out):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    cmp = compare(res)
    keys = LATCH_RATIOS
    fig, axs = plt.subplots(len(cmp), 1, figsize=(13, 4.2 * len(cmp)))
    for ax, (corner, (_, pairs)) in zip(axs, cmp.items()):
        w = 0.8 / len(keys)
        for j, (q, head) in enumerate(keys):
            xs = [i + (j - len(keys) / 2 + 0.5) * w for i, (_, _, r) in enumerate(pairs) if q in r]
            ax.bar(xs, [r[q] for _, _, r in pairs if q in r], w, label=head)
        ax.plot(range(len(pairs)), [r["gmean"] for _, _, r in pairs], "k_", ms=14, mew=2, label="geometric mean")
        ax.axhline(1, color="k", lw=0.6)
        ax.set_yscale("log")
        ax.set_xticks(range(len(pairs)), [f"{a.split('__')[1]}\nvs {b}" for a, b, _ in pairs], fontsize=6.5)
        ax.set(title=f"{corner}: ours / kit", ylabel="ratio")
    axs[0].legend(fontsize=7, ncol=len(keys) + 1)
    fig.tight_layout()
    fig.savefig(out, dpi=110)
    plt.close(fig)
    return out
