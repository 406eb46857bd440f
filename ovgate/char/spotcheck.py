"""Re-simulate one arc per cell at a table point and compare with a Liberty file.

The point is an interior one (middle slew, middle load) of each cell's first timing arc (a
flip-flop's CLK -> Q on the characterization's clock-edge bench, corner.add_edges);
both cell_rise and cell_fall there must lie within TOLERANCE of a fresh simulation on the
extracted netlist, in a bench of its own (one instance per cell, one session).
"""
from liberty.parser import parse_liberty

from .. import cells, paths
from ..sim import ngspice, netlist, vectors
from ..sim.corner import EDGE_BENCH, LIBERTY_CORNERS, SLEW_FRACTION, edge_points, ramp_points, timing

TOLERANCE = 0.10
# the committed Liberty files CI re-simulates: the two that `make` writes, and the slow corner
# at 0.5 V that `make corners` writes (issue 16)
SPOT_CORNERS = LIBERTY_CORNERS + ("ss_n40C_0v50",)


def table_points(lib_text):
    """Per cell with a delay arc: its first one and the middle table point with its rise/fall
    delays (ns)."""
    lib = parse_liberty(lib_text)
    pts = {}
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            timings = [t for t in pin.get_groups("timing") if t.get_groups("cell_rise")]
            if not timings:
                continue
            t = timings[0]
            got = dict(out=str(pin.args[0]).strip('"'), pin=str(t["related_pin"]).strip('"'),
                       sense=str(t["timing_sense"]).strip('"'))
            for edge in ("rise", "fall"):
                g = t.get_group(f"cell_{edge}")
                v, i1, i2 = g.get_array("values"), g.get_array("index_1")[0], g.get_array("index_2")[0]
                i, j = len(i1) // 2, len(i2) // 2
                got.update(slew=float(i1[i]), load=float(i2[j]), **{edge: float(v[i][j])})
            pts[name] = got
            break
    return pts


def resimulate(points, corner, wd=None):
    """Measured cell_rise/cell_fall (ns) at each cell's table point: one session, one circuit per
    cell sourced in turn (as the characterization has them; every cell in one circuit took 3x as
    long: a transient steps through the edges of every instance). In wd (a test's own folder), by
    default build/spotcheck/<corner>."""
    section, temp, vdd = ngspice.CORNERS[corner]
    t = timing(vdd, section, corner)
    half, slews = t["half"], t["slews"]    # the edges as far apart as in characterization
    stop = 2 * half
    wd = wd or paths.stage_dir("spotcheck", corner)
    rows = []
    with ngspice.Session(wd, corner) as session:
        for k, (cell, p) in enumerate(sorted(points.items())):
            sp = netlist.rc_netlist(cell)
            nets = {"VPWR": "vdd", "VPB": "vdd", "VGND": "0", "VNB": "0", p["pin"]: f"in{k}", p["out"]: f"out{k}"}
            if p["sense"] == "non_unate":       # a clock edge arc: the characterization's edge bench
                bench = EDGE_BENCH[cells.get(cell)["kind"]]
                nets["D"] = f"d{k}"
                lines = [f"Vin{k} in{k} 0 {ngspice.pwl(edge_points(half, vdd, p['slew'], bench['pulses']))}",
                         f"Vd{k} d{k} 0 {ngspice.pwl(ramp_points(bench['d'][0] * half, bench['d'][1] * half, vdd, slews[0]))}"]
                meas = [(f"RISE={bench['before'] + n}", edge.upper(), f" TD={bench['windows'][edge][0] * half:.6g}")
                        for n, edge in ((1, "rise"), (2, "fall"))]
            else:
                side = next(s for pin, out, _, s in vectors.arcs(cell) if pin == p["pin"] and out == p["out"])
                nets.update({s: ("vdd" if v else "0") for s, v in side.items()})
                r = p["slew"] * 1e-9 / SLEW_FRACTION
                t1, t2 = half / 4, half
                lines = [f"Vin{k} in{k} 0 PWL(0 0 {t1:.6g} 0 {t1 + r:.6g} {vdd} {t2:.6g} {vdd} {t2 + r:.6g} 0)"]
                first = "RISE" if p["sense"] == "positive_unate" else "FALL"
                meas = [("RISE=1", first, ""), ("FALL=1", "FALL" if first == "RISE" else "RISE", "")]
            for o in netlist.ports(sp, cell):
                nets.setdefault(o, f"n{k}_{o}")
            lines += [f"Cl{k} out{k} 0 {p['load'] * 1e-12:.6g}", netlist.instance(f"u{k}", cell, netlist.ports(sp, cell), nets)]
            ctl = [f"tran {stop / 20000:.4g} {stop:.4g} 0 {stop / 2000:.4g}"]
            for edge_in, edge_out, td in meas:
                ctl += [f"meas tran d{k}{edge_out.lower()} TRIG v(in{k}) VAL={vdd / 2} {edge_in} "
                        f"TARG v(out{k}) VAL={vdd / 2} {edge_out}=1{td}",
                        f'echo "RESULT cell={cell} edge={edge_out.lower()} v=$&d{k}{edge_out.lower()}"']
            (wd / f"{cell}.cir").write_text("\n".join(
                [f"* spot check {corner} {cell}", ngspice.header(section).strip(), f".temp {temp}", ".options klu",
                 f"Vdd vdd 0 {vdd}", f".include {sp}"] + lines + [".end", ""]))
            session(f"source {cell}.cir")
            rows += session.results(*ctl)
            session("remcirc", "destroy all")
    return {(r["cell"], r["edge"]): r["v"] * 1e9 for r in rows}


def compare(points, measured):
    """Failure strings for every table delay more than TOLERANCE from the re-simulation."""
    fails = []
    for cell, p in sorted(points.items()):
        for edge in ("rise", "fall"):
            sim, tab = measured[(cell, edge)], p[edge]
            err = abs(tab - sim) / abs(sim)
            if err > TOLERANCE:
                fails.append(f"{cell}: cell_{edge} {p['pin']}->{p['out']} at slew {p['slew']} ns, load "
                             f"{p['load']} pF: table {tab:.4g} ns, re-simulated {sim:.4g} ns ({err:.0%} off)")
    return fails


# the constraint re-simulated per clock gate: Liberty timing_type -> the bench's check
CONSTRAINT_CHECKS = {"setup_rising": "setup_rise", "hold_rising": "hold_rise", "hold_falling": "hold_rise"}


def constraint_points(lib_text):
    """Per clock gate: {check: table value (ns)} of its setup and its hold for a rising GATE."""
    lib = parse_liberty(lib_text)
    pts = {}
    for cell in lib.get_groups("cell"):
        name = str(cell.args[0]).strip('"')
        for pin in cell.get_groups("pin"):
            if str(pin.args[0]).strip('"') != "GATE" or not pin.get("clock_gate_enable_pin"):
                continue
            for t in pin.get_groups("timing"):
                check = CONSTRAINT_CHECKS.get(str(t["timing_type"]).strip('"'))
                if check:
                    pts.setdefault(name, {})[check] = float(t.get_group("rise_constraint").get_array("values")[0][0])
    return pts


def resimulate_constraints(points, corner, wd=None):
    """The same checks bisected again in a session of their own, one circuit per cell as the
    sim stage bisects them (a circuit of every gate took 4x as long): {(cell, check): ns}. In wd,
    by default build/spotcheck/<corner>_constraints."""
    from .. import cells
    from ..sim import constraints
    from ..sim.corner import Deck, loads
    wd = wd or paths.stage_dir("spotcheck", f"{corner}_constraints")
    found = {}
    with ngspice.Session(wd, corner) as session:
        for c, checks in sorted(points.items()):
            d = Deck(corner, "k")
            t = timing(d.vdd, d.section)
            bench = constraints.Bench(d, t, [(c, "icg", bool(cells.get(c).get("domino")), loads(c)[1], sorted(checks), None)])
            (wd / f"{c}.cir").write_text(d.netlist(f"constraint spot check {corner} {c}"))
            session(f"source {c}.cir")
            found.update(constraints.run(session, bench))
            session("remcirc", "destroy all")
    return {k: v * 1e9 for k, v in found.items()}


def compare_constraints(points, measured, scale):
    """Failures: a table constraint off its re-simulation by more than TOLERANCE of the larger
    of the two and the cell's CLK->GCLK delay `scale[cell]` (a constraint near zero is judged
    on the time scale of the cell, not on its own size)."""
    fails = []
    for cell, checks in sorted(points.items()):
        for check, tab in sorted(checks.items()):
            sim = measured[(cell, check)]
            ref = max(abs(sim), scale[cell])
            if abs(tab - sim) > TOLERANCE * ref:
                fails.append(f"{cell}: {check} table {tab:.4g} ns, re-simulated {sim:.4g} ns "
                             f"({abs(tab - sim) / ref:.0%} of {ref:.4g} ns)")
    return fails
