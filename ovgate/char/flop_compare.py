"""ovgate__dfxtp_1 beside sky130_fd_sc_hd__dfxtp_1, for reports/kit_compare.md.

Both sides are Magic RC extractions (the kit's copied out of its GDS, as icg_compare extracts
dlclkp and dlxtp), simulated in kit_compare's session of each corner on icg_compare's time
plan (the kit's KIT_SCALE times longer at 0.5 V), input slew and load per drive unit, one
circuit after the other:
  flop_clk<i>:  the cell on LOAD, CLK toggling (50 % duty) for four periods, with D toggling
                once a period ('toggle': Q rises at the third CLK rise, falls at the fourth)
                and with D held low ('idle'); the last two periods are measured: CLK -> Q rise
                and fall, the energy of a period, the charge into CLK on its rise.
  flop_cons<i>: setup and hold of D to the CLK rise by bisection (ovgate.sim.constraints).
  flop_leak:    the supply current by `op` in four held states (CLK 0/1, D = Q 0/1), from the
                node voltages at the end of a transient that wrote them (flop_write).
"""
import re

from .. import paths
from ..extract import elements, net_caps, net_of
from ..sim import constraints, ngspice
from ..sim.corner import LEAK_FLOOR, LEAK_OPTIONS, SLEW_FRACTION, Deck, timing
from ..template import H
from ..tools import FlowError
from .datasheet import md_table
from .icg_compare import (GOOD, KIT_SCALE, PERIOD, QUIET, TMAX, UNIT_LOAD, echo, gate_width, nodesets,
                          special_models)
from .kit_compare import KIT, kit_area
from .liberty import area, num
from .precision import figure, op

LOAD = UNIT_LOAD                 # drive 1: 4 fF, as dlxtp_1 on the icg-compare bench
# in periods: CLK rises at 0.5, 1.5, 2.5, 3.5; D moves a quarter period after a rise
CLK_WAVE = [(0, 0), (0.5, 1), (1, 0), (1.5, 1), (2, 0), (2.5, 1), (3, 0), (3.5, 1), (4, 0)]
D_WAVE = {"toggle": [(0, 0), (1.75, 1), (2.75, 0), (3.75, 1)], "idle": [(0, 0)]}
WINDOW = (2.25, 4.25)            # the two measured periods
CLK_RISES = ((2.25, 2.9), (3.25, 3.9))   # the charge into CLK on each rise of the window
D_RISE = (3.6, 4.25)             # and into D on its rise (toggle)
END = 4.3
CHECKS = ("setup_rise", "setup_fall", "hold_rise", "hold_fall")
STATES = {f"CLK{c}D{q}": (c, q) for c in (0, 1) for q in (0, 1)}
RAILS = ("VPWR", "VGND")
KIT_ROW = 2.72                   # um, the hd rows


def _scale(cell, vdd):
    return KIT_SCALE[vdd] if cell.startswith(KIT) else 1


def add_clocked(d, i, cell, spice, period, ramp):
    """The 'toggle' and 'idle' instances of one flip-flop; measures keyed (i, quantity).
    Returns the vectors they read."""
    v = d.vdd
    save = []

    def at(x):
        return f"{x * period:.6g}"
    for tag, dwave in D_WAVE.items():
        inst = f"f{i}{tag}"
        p, vp = d.supply(inst)
        o, clk, dat = f"{inst}_o", f"{inst}_clk", f"{inst}_d"
        d.lines += [f"Vc{inst} {clk} 0 {ngspice.pwl(constraints.points(CLK_WAVE, period, v, ramp))}",
                    f"Vd{inst} {dat} 0 {ngspice.pwl(constraints.points(dwave, period, v, ramp))}",
                    f"C{inst} {o} 0 {LOAD:.6g}"]
        d.add(cell, inst, dict(VPWR=p, VPB=p, CLK=clk, D=dat, Q=o), spice)
        save += [o, clk, f"{vp}#branch", f"Vc{inst}#branch", f"Vd{inst}#branch"]
        d.measure(f"INTEG i({vp}) FROM={at(WINDOW[0])} TO={at(WINDOW[1])}", (i, f"q_{tag}"))
        for k, (a, b) in enumerate(CLK_RISES):
            d.measure(f"INTEG i(Vc{inst}) FROM={at(a)} TO={at(b)}", (i, f"qclk{k}_{tag}"))
        if tag == "toggle":
            d.measure(f"INTEG i(Vd{inst}) FROM={at(D_RISE[0])} TO={at(D_RISE[1])}", (i, "qd_toggle"))
            for edge, start in (("RISE", CLK_RISES[0][0]), ("FALL", CLK_RISES[1][0])):
                d.measure(f"TRIG v({clk}) VAL={v / 2} TD={at(start)} RISE=1 "
                          f"TARG v({o}) VAL={v / 2} TD={at(start)} {edge}=1", (i, f"d_{edge.lower()}"))
            d.measure(f"find v({o}) at={at(CLK_RISES[1][0])}", (i, "high"))
            d.measure(f"find v({o}) at={at(WINDOW[1])}", (i, "low"))
        else:
            d.measure(f"max v({o}) from={at(1.25)} to={at(WINDOW[1])}", (i, "max_idle"))
    return save


def add_leak(d, i, cell, spice, move=None, ramp=0):
    """One instance per held state. `move` (s): a transient writes it (D from the start, CLK
    rising at `move`, for CLK = 0 falling again at twice that); else the inputs sit at the
    state (the `op` that reads the leakage). Returns the RESULT lines that read it."""
    reads = []
    for name, (c, q) in STATES.items():
        inst = f"l{i}{name}"
        p, vp = d.supply(inst)
        clock = [(0, 0), (1, 1)] + ([(2, 0)] if not c else []) if move else [(0, c)]
        for pin, wave in (("CLK", clock), ("D", [(0, q)])):
            d.lines.append(f"V{inst}_{pin} {inst}_{pin} 0 {ngspice.pwl(constraints.points(wave, move or 1, d.vdd, ramp))}")
        d.add(cell, inst, dict(VPWR=p, VPB=p, CLK=f"{inst}_CLK", D=f"{inst}_D", Q=f"{inst}_o"), spice)
        reads += [f'echo "RESULT k={i} q=leak_{name} v=$&i({vp})"',
                  f'echo "RESULT k={i} q=leakv_{name} v=$&v({inst}_o)"']
    return reads


def simulate(s, corner, flops, wd):
    """Ours and the kit's flip-flop [(cell, netlist)] at one corner, in session s (circuits
    written to wd). Returns {cell: {quantity: value}}, checked."""
    section, _, vdd = ngspice.CORNERS[corner]
    t = timing(vdd)
    ramp = t["slews"][2] * 1e-9 / SLEW_FRACTION
    vals = {cell: {} for cell, _ in flops}

    def deck():
        d = Deck(corner, "f")
        d.includes.update(special_models(section))     # the kit's stacked nfets
        return d

    def run(name, d, save, measure):
        (wd / name).write_text(d.netlist(f"kit compare {corner} {name}", save))
        s(f"source {name}")
        out = measure()
        s("remcirc", "destroy all")
        return out

    def keep(rows):
        for r in rows:
            vals[flops[int(r["k"])][0]][r["q"]] = r["v"]
    for i, (cell, spice) in enumerate(flops):
        x = _scale(cell, vdd)
        d, tmax, period = deck(), TMAX[vdd] * x, PERIOD[vdd] * x
        save = add_clocked(d, i, cell, spice, period, ramp)
        keep(run(f"flop_clk{i}.cir", d, save, lambda: s.results(
            f"tran {tmax / 10:.4g} {END * period:.4g} 0 {tmax:.4g}", *echo(d.meas))))
        vals[cell]["period"] = period
        d = deck()
        bench = constraints.Bench(d, dict(t, half=t["half"] * x), [(cell, "flop", False, LOAD, CHECKS, spice)])
        found = run(f"flop_cons{i}.cir", d, [f"{j}_o" for *_, j in bench.tests], lambda: constraints.run(s, bench))
        vals[cell].update({check: v for (_, check), v in found.items()})
    # the states written (on the longer time plan, both cells), then read by `op` from there
    move = PERIOD[vdd] * max(KIT_SCALE.values())
    d = deck()
    for i, (cell, spice) in enumerate(flops):
        add_leak(d, i, cell, spice, move, ramp)
    (wd / "flop_write.cir").write_text(d.netlist(f"kit compare {corner}: the flip-flops' held states written"))
    s("source flop_write.cir", "set filetype=ascii",
      f"tran {move / 100:.4g} {3 * move:.4g} {2.99 * move:.4g} {move / 20:.4g}", "write flop_write.raw")
    s("remcirc", "destroy all")
    d = deck()
    reads = [r for i, (cell, spice) in enumerate(flops) for r in add_leak(d, i, cell, spice)]
    d.nodesets = nodesets((wd / "flop_write.raw").read_text(), d)
    keep(run("flop_leak.cir", d, (), lambda: s.results(LEAK_OPTIONS, "op", *reads)))
    check(corner, vals)
    return vals


def check(corner, vals):
    """Q took D at each measured rise and only there, and every leakage state held; raises otherwise."""
    vdd = ngspice.CORNERS[corner][2]
    bad = []
    for cell, v in vals.items():
        if not (v["high"] > GOOD * vdd and v["low"] < QUIET * vdd and v["d_rise"] > 0 and v["d_fall"] > 0):
            bad.append(f"{cell}: Q does not follow D at the CLK rises (Q {v['high']:.3g} V, then {v['low']:.3g} V)")
        if v["max_idle"] > QUIET * vdd:
            bad.append(f"{cell}: Q rose to {v['max_idle']:.3g} V with D held low")
        bad += [f"{cell}: leakage state {n} lost (Q {v[f'leakv_{n}']:.3g} V)" for n, (_, q) in STATES.items()
                if abs(v[f"leakv_{n}"] - q * vdd) > QUIET * vdd]
    if bad:
        raise FlowError(f"{corner}: flip-flop bench: " + "; ".join(bad))


def figures(corner, cell, spice, v):
    """The report's figures of one flip-flop from its raw values (SI units)."""
    vdd = ngspice.CORNERS[corner][2]
    leak = {n: (0.0 if abs(v[f"leak_{n}"]) < LEAK_FLOOR else v[f"leak_{n}"]) * vdd for n in STATES}
    periods = WINDOW[1] - WINDOW[0]
    span = periods * v["period"]
    clk = {tag: sum(v[f"qclk{k}_{tag}"] for k in range(len(CLK_RISES))) for tag in D_WAVE}
    # what the cell's supply and the drivers of its inputs (on their rises) pay, less the
    # leakage of the states the periods pass through (D idle: CLK 0 and 1 with D = Q = 0)
    e_toggle = (v["q_toggle"] - clk["toggle"] - v["qd_toggle"]) * vdd - sum(leak.values()) / len(leak) * span
    e_idle = (v["q_idle"] - clk["idle"]) * vdd - (leak["CLK0D0"] + leak["CLK1D0"]) / 2 * span
    return dict(d_rise=v["d_rise"], d_fall=v["d_fall"], setup=max(v["setup_rise"], v["setup_fall"]),
                hold=max(v["hold_rise"], v["hold_fall"]), hold_rise=v["hold_rise"], hold_fall=v["hold_fall"], e_toggle=e_toggle / periods, e_idle=e_idle / periods,
                cap=-v["qclk0_idle"] / vdd, leakage=sum(leak.values()) / len(leak),
                area=kit_area(cell) if cell.startswith(KIT) else area(cell), clock_width=gate_width(spice, "CLK"))


# (key, heading, scale: 't' = the corner's time unit)
COLUMNS = (("d_rise", "CLK->Q rise", "t"), ("d_fall", "CLK->Q fall", "t"), ("setup", "setup", "t"),
           ("hold", "hold", "t"), ("e_toggle", "E/cycle, D toggling fJ", 1e15), ("e_idle", "E/cycle, D idle fJ", 1e15),
           ("cap", "C CLK fF", 1e15), ("leakage", "leakage pW", 1e12), ("clock_width", "CLK gate width um", 1),
           ("area", "area um2", 1))
# those computed from the leakage `op`'s currents (each energy less the leakage of the states it
# passes through): printed to their precision (ovgate.char.precision)
OP_FIGURES = ("e_toggle", "e_idle", "leakage")


def ratio(a, b):
    """ours / kit, or None where it means nothing (a time at or below zero on either side)."""
    return a / b if a > 0 and b > 0 else None


def resolution(t):
    """The last bisection step of a setup or hold on a corner's timing t (sim/constraints.py)."""
    lo, hi = constraints.bracket("setup_rise")
    return (hi - lo) / 2 ** constraints.STEPS * t["half"] / 4


def c_netlist(cell):
    """The capacitance-only extraction of ours (build/ext) or of the kit's cell (build/kit)."""
    return paths.BUILD / ("kit" if cell.startswith(KIT) else "ext") / cell / f"{cell}_c.spice"


def fets(text):
    """(drain, gate, source, width um) of every transistor of an extracted netlist, as nets."""
    return [(net_of(f[1]), net_of(f[2]), net_of(f[3]), float(re.search(r"\bw=([\d.]+)", " ".join(f)).group(1)))
            for f in elements(text)[1] if f[0][0].upper() == "X"]


def clock_phase_nets(text):
    """The two inner clock phases of a flip-flop's extracted netlist: the net the devices gated
    by CLK drive, and the net that one drives from a rail (the second clock inverter)."""
    devs = fets(text)

    def driven(gate):
        return {a for d, g, s, _ in devs if g == gate for a, b in ((d, s), (s, d)) if b in RAILS and a not in RAILS}
    first = driven("CLK")
    second = driven(next(iter(first))) if len(first) == 1 else set()
    if len(second) != 1:
        raise FlowError(f"no pair of clock inverters after CLK ({first}, {second})")
    return first.pop(), second.pop()


def clock_phases(cell):
    """The inner clock phases of a flip-flop from its capacitance-only extraction: (their
    capacitance in F: wires and diffusions, the transistor gates are the models'; the
    transistor gate width on them, um)."""
    text = c_netlist(cell).read_text()
    phases = clock_phase_nets(text)
    caps = net_caps(text, None)
    return sum(sum(caps[n]) for n in phases), sum(w for _, g, _, w in fets(text) if g in phases)


def report(corners, flops, vals):
    """The report section: the bench, a table per corner, and why each worse figure is worse."""
    (ours, ours_sp), (kit, kit_sp) = flops
    t05, t18 = timing(0.5), timing(1.8)
    out = ["## The flip-flop: ovgate__dfxtp_1 beside dfxtp_1", "",
           "A clocked bench of its own (`ovgate/char/flop_compare.py`; the FO4 chain above needs a "
           "combinational arc), run in the same session per corner, both sides extracted as above:", "",
           f"- CLK and D: ramps of {t05['slews'][2]:g} ns (0.5 V) and {t18['slews'][2] * 1e3:g} ps (1.8 V) "
           "20-80 %, the middle slew of our Liberty index, as on the icg-compare bench; Q drives "
           f"{LOAD * 1e15:g} fF (4 fF per drive unit, as dlxtp_1 there).",
           f"- Clock: 50 % duty, period {PERIOD[0.5] * 1e6:g} us (0.5 V) and {PERIOD[1.8] * 1e9:g} ns (1.8 V) "
           f"for ours, {KIT_SCALE[0.5]}x longer for the kit's at 0.5 V (its hvt pfets), four periods; D "
           "moves a quarter period after a CLK rise; the last two periods are measured.",
           "- CLK->Q: 50 % to 50 %, Q rising and Q falling.",
           f"- Setup and hold of D to the CLK rise: bisection ({constraints.STEPS} steps, `sim/constraints.py`, "
           "the flip-flop bench of our Liberty) in the same session; the passing bound, the larger of D "
           "rising and D falling (a negative hold: D may change before the edge); resolution "
           f"{resolution(t18) * 1e12:.3g} ps at 1.8 V, {resolution(t05) * 1e9:.3g} ns (ours) and "
           f"{resolution(t05) * KIT_SCALE[0.5] * 1e9:.3g} ns (the kit's) at 0.5 V.",
           "- Energy per clock cycle: from the cell's supply over the two measured periods, plus VDD times "
           "the charge CLK and D draw on their rises (what their drivers pay), less the leakage of the "
           "states passed through, halved; with D toggling once a cycle (Q toggles every cycle) and with "
           "D held low.",
           "- C CLK: the charge into CLK on its rise with D idle, over VDD; 'CLK gate width' is the "
           "transistor gate width on CLK.",
           "- Leakage: `op` with gmin 1e-18 in four states, CLK = 0 and 1 with D = Q = 0 and 1, started "
           "from the node voltages at the end of a transient that wrote each (its Q read back); the mean.",
           "- Q is checked on the bench: it takes D at the measured rises and stays low with D held low.",
           ""]
    figs = {c: {cell: figures(c, cell, sp, vals[c][cell]) for cell, sp in flops} for c in corners}
    for c in corners:
        unit, scale = time_unit(c)
        a, b = figs[c][ours], figs[c][kit]
        rows = [[name] + [figure(f[k] * (scale if s == "t" else s), None, k in OP_FIGURES) for k, _, s in COLUMNS]
                for name, f in ((ours, a), (kit.replace(KIT, ""), b))]
        rows.append(["ours / kit"] + [figure(r, ".3g", k in OP_FIGURES) if (r := ratio(a[k], b[k])) else "n/a" for k, _, _ in COLUMNS])
        out += [f"### {c}", "", md_table(["cell"] + [f"{h} {unit}" if s == "t" else h for _, h, s in COLUMNS], rows), ""]
    return out + worse(corners, figs, ours, kit)


def time_unit(corner):
    return ("ns", 1e9) if ngspice.CORNERS[corner][2] < 1 else ("ps", 1e12)


def worse(corners, figs, ours, kit):
    """Each figure in which ours is worse at either corner (higher; for a time, later), and why."""
    units = {c: time_unit(c) for c in corners}
    hi = max(corners, key=lambda c: ngspice.CORNERS[c][2])
    vdd, idle = ngspice.CORNERS[hi][2], (figs[hi][ours]["e_idle"], figs[hi][kit]["e_idle"])
    (cap_o, w_o), (cap_k, w_k) = clock_phases(ours), clock_phases(kit)
    w = {ours: area(ours) / H, kit: kit_area(kit) / KIT_ROW}
    phases = (f"every clock cycle charges and discharges the two inner clock phases (CLK inverted, then "
              f"inverted again): in ours they carry {cap_o * 1e15:.3g} fF of wire and diffusion (the "
              f"capacitance-only extraction) and {w_o:.3g} um of transistor gate, in the kit's "
              f"{cap_k * 1e15:.3g} fF and {w_k:.3g} um (its clocked devices are 0.36 um special nfets and "
              "0.42 um pfets, ours 0.42 um nfets and 0.84 um pfets, in a cell "
              f"{w[ours] / w[kit]:.2g}x as wide)")
    why = {
        "d_rise": "Q rises when the slave's MB falls, through the clocked inverter's two stacked 0.42 um "
                  "nfets, behind two clock inverters (CLK -> CN -> CP), and our output pfet is 0.84 um "
                  "against the kit's 1.0 um; at 1.8 V the lvt nfet's advantage is small.",
        "hold": "D drives the master's clocked inverter directly (the kit's D passes an inverter before its "
                "transmission gate, which delays a late change past the edge), and that inverter's pfet side "
                "is closed by CP, two clock inverters after the CLK rise: D falling in that window still "
                "writes the master; D rising meets the nfet side, closed by CN one inverter earlier (our hold "
                "for D rising / falling: " + ", ".join(
                    f"{num(figs[c][ours]['hold_rise'] * u)} / {num(figs[c][ours]['hold_fall'] * u)} {n} at {c}"
                    for c, (n, u) in units.items()) + ").",
        "e_toggle": phases + "; with D toggling, the master, slave and Q nodes swing too, on the same "
                    "devices.",
        "e_idle": phases + f"; their extracted capacitance alone, C VDD^2 a cycle, accounts for "
                  f"{(cap_o - cap_k) * vdd ** 2 * 1e15:.3g} of the {op((idle[0] - idle[1]) * 1e15, '.3g')} fJ by which "
                  f"ours exceeds the kit's at {hi}; the gates on them add to it.",
        "cap": f"CLK drives our unit inverter (0.42 um lvt nfet, 0.84 um pfet: {figs[corners[0]][ours]['clock_width']:.3g} um "
               f"of gate) against the kit's 0.42 um nfet and 0.64 um hvt pfet "
               f"({figs[corners[0]][kit]['clock_width']:.3g} um).",
        "leakage": "our devices are nfet_01v8_lvt and pfet_01v8, the kit's nfet_01v8 and pfet_01v8_hvt: the "
                   "choice that gives the row cells 100-700x the kit's leakage, carried by the off pfet_01v8 "
                   "channels (above).",
        "area": f"our rows are 5.44 um, twice the kit's, and the cell is {w[ours]:.4g} um wide against "
                f"{w[kit]:.4g} um: nine diffusion runs on the 0.46 um column plan, every net on a routing "
                "track of its own, and the four clocked inverters staggered (nfet and pfet on different "
                "gate lines, so the two clock phases never share a poly line: cells/latch.py), against the "
                "kit's hand layout.",
    }
    out = ["### Where ours is worse, and why", ""]
    for k, head, s in COLUMNS:
        vals = {c: (figs[c][ours][k], figs[c][kit][k]) for c in corners}
        if k != "clock_width" and any(a > b for a, b in vals.values()):
            cmp = ", ".join(f"{c} {figure(a * (units[c][1] if s == 't' else s), None, k in OP_FIGURES)} against "
                            f"{figure(b * (units[c][1] if s == 't' else s), None, k in OP_FIGURES)}{' ' + units[c][0] if s == 't' else ''}"
                            for c, (a, b) in vals.items())
            out.append(f"- {head} ({cmp}): {why.get(k, 'not analysed further here.')}")
    return out + [""]
