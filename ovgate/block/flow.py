"""Stage block: place and route blocks/<block>/ with OpenROAD, merge to GDS, and sign it off.

build/block/<block>/: <block>.def, <block>.spef, <block>.v (STA), <block>_pg.v (LVS),
<block>.gds (merged), drc/, ext/, lvs, sta_<corner>.log, results.json.
reports/block_<block>.md is the short committed summary.
"""
import json
import re
import time

from .. import cells, magic, paths
from ..check import drc_klayout, drc_magic, lvs
from ..tools import FlowError, progress, run
from ..views.lef import row_cells
from . import gds, netlist, rtl

BLOCKS = paths.ROOT / "blocks"
CORNERS = ("0v50", "1v80")
PHYSICAL_KINDS = ("tap", "fill", "decap")     # no logic: kept out of the STA netlist
RCX_RULES = paths.PDK / "libs.tech/openlane/rules.openrcx.sky130A.nom.calibre"
# one thread: the block routes in seconds, make runs other stages beside it, and the DEF was
# identical at 1 and 8 threads (tests/test_block.py reruns the flow and compares)
PNR_THREADS = 1
# the flow's effort, judged by count (issue 20: no test passes or fails on wall-clock time; the
# run times are README figures): global placement's iterations and the detailed router's
# (each ends with its violation count, pnr.tcl routes with -verbose 1 to print them). Measured:
# 328 and 1 (rowcells), 404 and 4 (the latch array); the limits are 2.5x and 2x the larger
EFFORT = dict(gpl_iterations=1000, drt_iterations=8)


def liberty(corner, lib_dir=None):
    return ((lib_dir or paths.LIB) / f"ovgate__tt_025C_{corner}.lib").resolve()


def fill_cells():
    """Fillers and decaps for filler_placement, widest first (it fills each gap greedily)."""
    def width(n):
        return float(re.search(r"(\d+)$", n).group(1))
    return sorted(cells.names(("fill", "decap")), key=lambda n: (-width(n), cells.get(n)["kind"] != "decap"))


PNR_TCL = BLOCKS / "pnr.tcl"        # shared by every block; each has its config.tcl


def _inputs(block, lib_dir):
    src = BLOCKS / block
    need = [PNR_TCL, src / "config.tcl", src / "sta.tcl", src / f"{block}.v", paths.LIB / "ovgate.lef"]
    need += [liberty(c, lib_dir) for c in CORNERS] + [paths.gds(n) for n in row_cells()]
    missing = [str(p) for p in need if not p.exists()]
    if missing:
        raise FlowError("block inputs missing (run 'python -m ovgate draw' and 'lef', and make the "
                        f"Liberty): {', '.join(missing)}")
    return src


def place_and_route(block, src, out, lib_dir, netlist=None):
    """`netlist`: the synthesised one of an RTL block; by default blocks/<block>/<block>.v."""
    env = dict(__import__("os").environ, BLOCK_DIR=str(src),
               TECH_LEF=str(paths.TECH_LEF), CELL_LEF=str(paths.LIB / "ovgate.lef"),
               LIBERTY=str(liberty(CORNERS[0], lib_dir)), NETLIST=str(netlist or src / f"{block}.v"), OUT=str(out),
               TAP_CELL_NAME=cells.names(("tap",))[0], FILL_CELLS=" ".join(fill_cells()),
               PHYSICAL_CELLS=" ".join(cells.names(PHYSICAL_KINDS)), RCX_RULES=str(RCX_RULES))
    log = run(["openroad", "-threads", str(PNR_THREADS), "-no_init", "-exit", str(PNR_TCL)], cwd=out, env=env,
              log=out / "pnr.log")
    if "PNR_DONE" not in log:
        raise FlowError(f"openroad stopped before the end of pnr.tcl (see {out / 'pnr.log'})")
    area = re.search(r"Design area ([\d.]+) um\^2 ([\d.]+)% utilization", log)
    core = re.search(r"CORE_AREA \{?(\S+) (\S+) (\S+) (\S+)\}?", log)
    x0, y0, x1, y1 = (float(v) for v in core.groups())
    return dict(drt_violations=int(re.search(r"^DRT_VIOLATIONS (\d+)", log, re.M).group(1)),
                gpl_iterations=int(re.search(r"GPL-1001\] Global placement finished at iteration (\d+)", log).group(1)),
                drt_iterations=len(re.findall(r"\[INFO DRT-0195\] Start \d+\w+ .*iteration", log)),
                placement_errors=len(re.findall(r"\[ERROR DPL-", log)),
                antenna_violations=sum(int(v) for v in re.findall(r"ANT-000[12]\] Found (\d+)", log)),
                cell_area_um2=float(area.group(1)), utilisation_pct=float(area.group(2)),
                core_um=[round(x1 - x0, 3), round(y1 - y0, 3)], warnings=sorted(set(
                    l for l in log.splitlines() if "[WARNING" in l)))


def effort_fails(pnr):
    """The counts of place_and_route's results above their EFFORT limits."""
    return [f"{k} {pnr[k]}, limit {limit}" for k, limit in EFFORT.items() if pnr[k] > limit]


def static_timing(block, src, out, corner, lib_dir):
    env = dict(__import__("os").environ, LIBERTY=str(liberty(corner, lib_dir)),
               NETLIST=str(out / f"{block}.v"), SPEF=str(out / f"{block}.spef"), CORNER=corner)
    log = run(["sta", "-no_init", "-exit", str(src / "sta.tcl")], cwd=out, env=env,
              log=out / f"sta_{corner}.log")
    if "STA_DONE" not in log:
        raise FlowError(f"sta stopped early at {corner} (see {out / f'sta_{corner}.log'})")
    sections = dict(re.findall(r"^(WORST_DATA_PATH|CLOCK_TREE_MAX|CLOCK_TREE_MIN)\n(.*?)(?=^[A-Z_]+\n|^worst slack)",
                               log, re.M | re.S))

    def path(text):
        """Startpoint, endpoint, and arrival measured from the launching clock edge, ns."""
        launch = float(re.search(r"^\s+[\d.]+\s+([\d.]+)\s+clock clk \((?:rise|fall) edge\)", text, re.M).group(1))
        arrival = float(re.search(r"([\d.]+)\s+data arrival time", text).group(1))
        return dict(start=re.search(r"Startpoint: (\S+)", text).group(1),
                    end=re.search(r"Endpoint: (\S+)", text).group(1),
                    delay_ns=round(arrival - launch, 3),
                    slack_ns=float(re.search(r"(-?[\d.]+)\s+slack", text).group(1)))
    return dict(corner=corner, liberty=str(liberty(corner, lib_dir)), worst_data=path(sections["WORST_DATA_PATH"]),
                clock_tree_max=path(sections["CLOCK_TREE_MAX"]), clock_tree_min=path(sections["CLOCK_TREE_MIN"]),
                worst_slack_ns=float(re.search(r"worst slack max (-?[\d.]+)", log).group(1)), warnings=sta_warnings(log))


def sta_warnings(log):
    """OpenSTA's warning and error lines, less the PDN's top-level VPWR/VGND pins reported as
    unconstrained endpoints (inout ports without timing: nothing to constrain)."""
    supply_only = re.compile(r"^Warning: There are \d+ unconstrained endpoints\.\n((?:  (?:VPWR|VGND)\n)+)(?!  )", re.M)
    return [l for l in supply_only.sub("", log).splitlines() if re.match(r"(Warning|Error)", l)]


# device-level extraction only: the cell stage's extresist pass crashes Magic on a whole block.
# LVS needs no coupling capacitance (a 160 um block: 3 s of Magic without, 70 s with); the
# transistor-level netlist (<top>_c.spice, every capacitance) extracts it.
EXTRACT_TCL = r"""
run extract path ext
%(coupling)s
run extract all
run ext2spice lvs
run ext2spice -p ext -o {%(top)s.spice}
run ext2spice cthresh 0
run ext2spice -p ext -o {%(top)s_c.spice}
"""


def extract_devices(top, gds_path, outdir, coupling=False):
    (outdir / "ext").mkdir(parents=True, exist_ok=True)
    tcl = EXTRACT_TCL % dict(top=top, coupling="" if coupling else "run extract no coupling")
    magic.batch(magic.load(gds_path.resolve(), top) + tcl, outdir, "extract", f"{top}: Magic extraction of {gds_path}")
    return outdir / f"{top}.spice"


def layout_vs_netlist(block, layout_gds, pg_verilog, outdir):
    """Magic extraction of the layout against the routed netlist expanded with the schematics."""
    ext_spice = extract_devices(block, layout_gds, outdir)
    source = netlist.to_spice(pg_verilog, block, outdir / f"{block}_source.spice")
    return lvs.compare(ext_spice, block, source, block, outdir, block)


def instance_counts(block, out):
    _, insts = netlist.parse((out / f"{block}_pg.v").read_text(), block)
    counts = {}
    for cell, _, _ in insts:
        counts[cell] = counts.get(cell, 0) + 1
    return dict(sorted(counts.items()))


def flow(block="rowcells", lib_dir=None, out=None):
    src = _inputs(block, lib_dir)
    out = out or paths.stage_dir("block", block)
    res, times = dict(block=block), {}
    t0 = time.time()

    def stage(name, fn, *args):
        progress(f"block {block}: {name}")
        t = time.time()
        r = fn(*args)
        times[name] = round(time.time() - t, 2)
        return r
    synthesised = rtl.synthesised(src)
    netlist_v = None
    if synthesised:
        netlist_v, res["synth"] = stage("Yosys synthesis", rtl.synthesise, block, src, out, liberty(CORNERS[0], lib_dir))
    res["pnr"] = stage("openroad place and route", place_and_route, block, src, out, lib_dir, netlist_v)
    merged = out / f"{block}.gds"
    stage("merge DEF + cell GDS", gds.merge, out / f"{block}.def", block, paths.LIB / "ovgate.lef",
          row_cells(), merged)
    (out / "drc").mkdir(exist_ok=True)
    res["drc_magic"] = stage("Magic DRC", drc_magic.check, merged, block, out / "drc")["count"]
    res["drc_klayout"] = stage("KLayout DRC", drc_klayout.check, merged, block, out / "drc")["count"]
    res["lvs"] = stage("extract + netgen LVS", layout_vs_netlist, block, merged, out / f"{block}_pg.v",
                       out / "lvs")
    if synthesised:
        res["sta"] = stage("OpenSTA setup and hold", rtl.timing, block, src, out, CORNERS[0], liberty(CORNERS[0], lib_dir))
        res["clock_tree"] = rtl.clock_tree((out / "pnr.log").read_text())
        res["gate_sim"] = stage("Icarus gate-level simulation", rtl.gate_sim, block, src, out / f"{block}.v",
                                out / "gate_sim")
        res["roles"] = rtl.roles(block, out)
        rtl.name_path_ends(res["sta"], block, out)
        stage("layout picture", rtl.picture, merged, out / f"{block}.png")
    else:
        res["sta"] = {c: stage(f"OpenSTA {c}", static_timing, block, src, out, c, lib_dir) for c in CORNERS}
    # every sign-off corner around each supply the block has a clock period for (issue 16) at
    # which every cell it uses works (has a model in that corner's Liberty)
    res["corner_sta"] = {}
    for c in rtl.clock_periods(src):
        libs, missing = modelled_libs(out / f"{block}.v", signoff_libs(c, lib_dir))
        res["corner_sta"][c] = stage(f"OpenSTA corners at {c}", corner_timing, block, out / f"{block}.v",
                                     out / f"{block}.spef", src / f"{block}.sdc", libs, out,
                                     f"source {src / 'config.tcl'}\nset corner {c}", "set_propagated_clock [all_clocks]")
        res["corner_sta"][c]["not_timed"] = missing
    res["instances"] = instance_counts(block, out)
    times["total"] = round(time.time() - t0, 2)
    res["seconds"] = times
    progress(f"block {block}: wall s " + ", ".join(f"{k} {v}" for k, v in times.items()))
    (out / "results.json").write_text(json.dumps(res, indent=1))
    return res


# issue 16: OpenSTA multi-corner, one scene per sign-off corner with a Liberty in lib/; the same
# netlist and SPEF for all (wire RC from one extraction); the clock period bisected per corner
CORNER_STA = r"""
define_corners %(names)s
%(libs)s
read_verilog %(netlist)s
link_design %(top)s
read_spef %(spef)s
%(before_sdc)s
source %(sdc)s
%(after_sdc)s
check_setup -verbose
if {[llength [all_clocks]] != 1} { puts stderr "corner timing: one clock expected, found [llength [all_clocks]]"; exit 2 }
set clk [lindex [all_clocks] 0]
set name [get_full_name $clk]
set sources [get_property $clk sources]
set period0 [get_property $clk period]
puts "PERIOD $period0"
proc slack {scene minmax} { return [sta::worst_slack_scene [sta::find_scene $scene] $minmax] }
# a block's SDC written on its clock_period($corner) (its I/O delays a fraction of the period) is
# applied again at the new period, so the chip top around it scales with the corner too; any
# other SDC gets its one clock redefined
proc period {p} {
  global name sources
  if {[info exists ::clock_period($::corner)]} {
    set ::clock_period($::corner) $p
    uplevel #0 {source %(sdc)s
%(after_sdc)s}
  } else {
    create_clock -name $name -period $p $sources
  }
}
foreach c {%(names)s} {
  puts "SCENE $c setup [slack $c max] hold [slack $c min]"
  foreach minmax {max min} {
    puts "ENDPOINT $c $minmax"
    report_checks -path_delay $minmax -scenes $c -format end -group_path_count 1 -digits 3
  }
  # the shortest period at which setup closes: double until it does, then bisect
  set hi $period0
  for {set k 0} {[slack $c max] < 0 && $k < 40} {incr k} { set hi [expr {2 * $hi}]; period $hi }
  set lo 0.0
  for {set k 0} {$k < %(steps)d} {incr k} {
    set mid [expr {($lo + $hi) / 2}]
    period $mid
    if {[slack $c max] < 0} { set lo $mid } else { set hi $mid }
  }
  puts "CLOSES $c $hi"
  # hold where this corner runs: at its own closing period (hold moves with it only through
  # I/O delays given as a fraction of the period)
  period $hi
  puts "CLOSED $c hold [slack $c min]"
  puts "ENDPOINT $c closed"
  report_checks -path_delay min -scenes $c -format end -group_path_count 1 -digits 3
  period $period0
}
puts "STA_DONE"
"""
PERIOD_STEPS = 24       # bisection steps of the closing period: to 1/16e6 of its bracket


def signoff_libs(supply, lib_dir=None):
    """{corner: Liberty} of the sign-off corners (sim/corner.py) around a block's supply (a
    CORNERS tag) that have a file in lib_dir."""
    from ..sim.corner import SIGNOFF_CORNERS
    from ..sim.ngspice import CORNERS as SPICE
    v = float(supply.replace("v", "."))
    libs = {c: ((lib_dir or paths.LIB) / f"ovgate__{c}.lib").resolve() for c in SIGNOFF_CORNERS
            if abs(SPICE[c][2] - v) < 0.3}
    return {c: p for c, p in libs.items() if p.exists()}


def modelled_libs(netlist_v, libs):
    """({corner: Liberty} of `libs` that model every cell the netlist instantiates, {corner: the
    cells it lacks} of the others): a cell that does not work at a corner is left out of its
    file (char/liberty.py), and a block using it cannot be timed there."""
    used = set(re.findall(r"^\s*(ovgate__\w+)\s", netlist_v.read_text(), re.M))
    keep, missing = {}, {}
    for c, lib in libs.items():
        lacks = sorted(used - set(re.findall(r'^\s*cell\s*\(\s*"?(\w+)"?\s*\)', lib.read_text(), re.M)))
        if lacks:
            missing[c] = lacks
        else:
            keep[c] = lib
    return keep, missing


def corner_timing(top, netlist, spef, sdc, libs, out, before_sdc="", after_sdc=""):
    """Time a routed block at several corners at once (OpenSTA scenes, issue 16): `libs` is
    {corner: Liberty}; the netlist, SPEF and SDC (after the Tcl `before_sdc`, e.g. the block's
    own settings, and before `after_sdc`) as for one corner. Per corner: the worst setup and
    hold slack at the SDC's period with their end points, the shortest period at which setup
    closes (bisected: a block SDC written on clock_period($corner) applied again at each period,
    else its one clock redefined) and the hold slack at that period, where the corner runs.
    Returns {corners: {corner: figures}, period_ns, warnings}; the log is
    out/sta_corners_<first corner>.log."""
    names = list(libs)
    tcl = out / f"sta_corners_{names[0]}.tcl"
    tcl.write_text(CORNER_STA % dict(names=" ".join(names), top=top, netlist=netlist, spef=spef, sdc=sdc,
                                     before_sdc=before_sdc, after_sdc=after_sdc, steps=PERIOD_STEPS,
                                     libs="\n".join(f"read_liberty -corner {c} {p}" for c, p in libs.items())))
    log = run(["sta", "-no_init", "-exit", str(tcl)], cwd=out, log=tcl.with_suffix(".log"))
    if "STA_DONE" not in log:
        raise FlowError(f"sta stopped early timing {top} at {', '.join(names)} (see {tcl.with_suffix('.log')})")
    res = {}
    for c, setup, hold in re.findall(r"^SCENE (\S+) setup (\S+) hold (\S+)$", log, re.M):
        res[c] = dict(setup_slack_ns=round(float(setup) * 1e9, 3), hold_slack_ns=round(float(hold) * 1e9, 3),
                      closes_at_ns=round(float(re.search(rf"^CLOSES {c} (\S+)$", log, re.M).group(1)), 3))
        res[c]["hold_at_close_ns"] = round(float(re.search(rf"^CLOSED {c} hold (\S+)$", log, re.M).group(1)) * 1e9, 3)
        for minmax, key in (("max", "setup_end"), ("min", "hold_end"), ("closed", "hold_end_at_close")):
            text = log.split(f"ENDPOINT {c} {minmax}\n", 1)[1]
            res[c][key] = re.search(r"^-+\n(\S+)", text, re.M).group(1)
    return dict(corners=res, period_ns=float(re.search(r"^PERIOD (\S+)$", log, re.M).group(1)),
                warnings=sta_warnings(log))


def _rel(p):
    p = __import__("pathlib").Path(p)
    return str(p.relative_to(paths.ROOT)) if p.is_relative_to(paths.ROOT) else str(p)


def checks_table(checks):
    """Markdown rows of {check name: held}."""
    return ["| check | result |", "|---|---|"] + [f"| {name} | {'pass' if ok else '**FAIL**'} |"
                                                 for name, ok in checks.items()]


def instances_table(counts):
    return (["| cell | instances |", "|---|---|"] + [f"| {c} | {n} |" for c, n in counts.items()]
            + [f"| total | {sum(counts.values())} |"])


def report(res, out=None):
    """reports/block_<block>.md: the short committed summary of one run."""
    if "gate_sim" in res:
        return rtl.report(res, out)
    block, pnr = res["block"], res["pnr"]
    out = out or paths.REPORTS / f"block_{block}.md"
    lines = [f"# Routed block `{block}`", "",
             f"Written by `python -m ovgate block` from blocks/{block}/ (OpenROAD, Magic, KLayout, netgen, "
             "OpenSTA); numbers from one run (the flow is deterministic; run times are printed and kept in "
             f"build/block/{block}/results.json).", "",
             "## Sign-off", ""] + checks_table(passed(res))
    lines += ["", "## Size", "",
              f"- core {pnr['core_um'][0]} x {pnr['core_um'][1]} um; cell area {pnr['cell_area_um2']:g} um^2 "
              f"(logic and taps), utilisation {pnr['utilisation_pct']:g} %",
              f"- detailed-route violations {pnr['drt_violations']}, antenna violations {pnr['antenna_violations']}, "
              f"Magic drc(full) {res['drc_magic']}, KLayout sky130A_mr {res['drc_klayout']}", ""]
    lines += instances_table(res["instances"]) + ["", "## Timing (OpenSTA, SPEF from openroad extract_parasitics)",
              "", "| corner | Liberty | worst data path | delay | clock tree clk->gclk (min..max) | warnings |",
              "|---|---|---|---|---|---|"]
    for c, t in res["sta"].items():
        d, lo, hi = t["worst_data"], t["clock_tree_min"], t["clock_tree_max"]
        lines.append(f"| {c} | {_rel(t['liberty'])} | {d['start']} -> {d['end']} | {d['delay_ns']:g} ns | "
                     f"{lo['delay_ns']:g}..{hi['delay_ns']:g} ns | {len(t['warnings'])} |")
    lines += corners_section(res.get("corner_sta", {}))
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text("\n".join(lines) + "\n")
    return out


def corners_section(by_supply):
    """The report's lines on corner_timing's results, {supply: result}."""
    if not by_supply:
        return []
    lines = ["", "## Corners (OpenSTA multi-corner, one scene per Liberty corner, the same SPEF)", "",
             "Setup and hold are shown at every corner. `closes at` is the shortest clock period at which "
             "every setup check of that corner is met, bisected with the block's constraints applied again at "
             "each period (its I/O delays are a fraction of the period: the chip top around it slows down "
             "with the corner too); hold is read at that period, where the corner runs. Near threshold the "
             "corners are 100x apart, so one period and fixed I/O delays for all would judge ss cold against "
             "a chip top at tt speed.", "",
             "| supply | corner | setup slack at the SDC period | worst setup end | closes at | hold slack there | worst hold end there |",
             "|---|---|---|---|---|---|---|"]
    for supply, r in by_supply.items():
        for c, t in r["corners"].items():
            lines.append(f"| {supply} ({r['period_ns']:g} ns) | {c} | {t['setup_slack_ns']:g} ns | {t['setup_end']} | "
                         f"{t['closes_at_ns']:g} ns | {t['hold_at_close_ns']:g} ns | {t['hold_end_at_close']} |")
    for supply, r in by_supply.items():
        for c, lacks in r.get("not_timed", {}).items():
            lines.append(f"\nNot timed at {c}: its Liberty has no model of {', '.join(lacks)} (the cells do not "
                         "work there and are left out of that corner's file; UNMET.md).")
        slow = max(r["corners"], key=lambda c: r["corners"][c]["closes_at_ns"])
        fast = min(r["corners"], key=lambda c: r["corners"][c]["hold_at_close_ns"])
        hold = r["corners"][fast]["hold_at_close_ns"]
        lines.append(f"\nAt {supply}: setup closes at {r['corners'][slow]['closes_at_ns']:g} ns, set by {slow}; "
                     f"hold {'met at every corner' if hold >= 0 else '**violated**'}, worst {hold:g} ns at {fast} "
                     f"({r['corners'][fast]['hold_end_at_close']}).")
    return lines


def passed(res):
    """Every sign-off condition of the block, by name (True = held)."""
    layout = {"detailed route 0 violations": res["pnr"]["drt_violations"] == 0,
              "check_placement clean": res["pnr"]["placement_errors"] == 0,
              "antenna 0 violations": res["pnr"]["antenna_violations"] == 0,
              "Magic drc(full) 0": res["drc_magic"] == 0,
              "KLayout sky130A_mr 0": res["drc_klayout"] == 0,
              "LVS match": res["lvs"]["match"],
              **{f"STA corners at {c} no warnings": not s["warnings"] for c, s in res.get("corner_sta", {}).items()}}
    if "gate_sim" in res:
        return {**layout, **rtl.passed(res)}
    return {**layout, **{f"STA {c} no warnings": not s["warnings"] for c, s in res["sta"].items()}}
