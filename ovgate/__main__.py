"""ovgate command line: python -m ovgate <stage> [CELL ...]"""
import argparse
import sys

from . import cells, paths
from .tools import FlowError, need, need_kit, progress

# the kit files each stage reads, checked with the kit itself before the stage starts, so that a
# missing kit stops it in one line with nothing written; a stage not listed (draw, lib, the views
# and reports) writes for the kit and checks the kit alone; `list` and `unmet` do not need it
SPICE = (paths.SPICE_LIB,)
KIT_FILES = {"drc": (paths.MAGICRC, paths.KLAYOUT_DECK), "extract": (paths.MAGICRC,), "lef": (paths.MAGICRC,),
             "lvs": (paths.NETGEN_SETUP,), "xor": tuple(paths.KIT_GDS), "sim": SPICE, "corners": SPICE,
             "kit-compare": SPICE + (paths.KIT_GDS[0],), "icg-compare": SPICE, "margins": SPICE,
             "montecarlo": SPICE, "study": SPICE,
             "block": (paths.TECH_LEF, paths.MAGICRC, paths.KLAYOUT_DECK, paths.NETGEN_SETUP) + SPICE,
             "orfs": (paths.TECH_LEF, paths.MAGICRC, paths.KLAYOUT_DECK, paths.NETGEN_SETUP)}
NO_KIT = ("list", "unmet")


def _cells(args, kinds=None):
    if not args.cells:
        return cells.names(kinds)
    for n in args.cells:
        cells.get(n)
    return args.cells


def cmd_list(args):
    if args.names:
        print(" ".join(cells.names(args.kind.split(",") if args.kind else None)))
        return
    for n in cells.names():
        e = cells.CELLS[n]
        print(f"{n:24s} {e['kind']:6s} in={','.join(e['inputs']) or '-'} out={','.join(e['outputs']) or '-'}")


def cmd_draw(args):
    from .draw import draw
    for n in _cells(args):
        progress(f"draw {n} -> {draw(n)}")


def _drc(args, checker, label):
    from . import placement, paths
    bad = 0
    targets = []
    for n in _cells(args):
        if not paths.gds(n).exists():
            raise FlowError(f"{n}: {paths.gds(n)} missing; run 'python -m ovgate draw {n}' first")
        targets.append(placement.between_taps(n))
    if args.array:
        targets = [placement.abutment_array()]
    for gds, top in targets:
        r = checker(gds, top)
        progress(f"{label} {top}: {r['count']} errors")
        for v in r["violations"][:20]:
            where = f"at ({v['x']}, {v['y']}) um" if "x" in v else f"at {v['where']}"
            print(f"{top}: {label}: {v['rule']} {where}", file=sys.stderr)
        bad += r["count"] > 0
    return 1 if bad else 0


def cmd_drc(args):
    from .check import drc_klayout, drc_magic
    for tool in ("magic", "klayout"):      # before the placements are written
        if args.deck in (tool, "both"):
            need(tool)
    rc = 0
    if args.deck in ("magic", "both"):
        rc |= _drc(args, drc_magic.check, "magic drc(full)")
    if args.deck in ("klayout", "both"):
        rc |= _drc(args, drc_klayout.check, "klayout sky130A_mr")
    return rc


def cmd_extract(args):
    from .extract import extract
    for n in _cells(args):
        progress(f"extract {n} -> {extract(n)[0]}")


def cmd_lvs(args):
    from .check import lvs
    bad = 0
    for n in _cells(args, kinds=cells.WITH_DEVICES):
        r = lvs.check(n)
        progress(f"lvs {n}: {'match' if r['match'] else 'MISMATCH'}")
        if not r["match"]:
            bad += 1
            for l in r["detail"]:
                print(f"{n}: lvs: {l}", file=sys.stderr)
    return 1 if bad else 0


def cmd_xor(args):
    from .check import xor_kit
    res = xor_kit.check(_cells(args))
    for n, r in sorted(res.items()):
        progress(f"xor {n}: closest kit cell {r['closest']} d={r['score']:.3f}")
    equal = [n for n, r in res.items() if r["equal"]]
    for n in equal:
        print(f"{n}: xor: equal to kit cell {res[n]['closest']} (d={res[n]['score']})", file=sys.stderr)
    return 1 if equal else 0


def cmd_signoff(args):
    from .signoff import write
    progress(f"signoff report -> {write()}")


def cmd_lef(args):
    from pathlib import Path
    from .check import lef_layout
    from .views import lef
    out = lef.write(Path(args.out) if args.out else None)
    r = lef_layout.check(out, lef.row_cells())
    progress(f"lef {out}: {r['count']} LEF-vs-layout errors")
    for v in r["violations"]:
        print(f"{v['cell']}: lef: pin {v['pin']}: {v['rule']} at {v['where']}", file=sys.stderr)
    return 1 if r["count"] else 0


def cmd_sim(args):
    from . import paths
    from .char import liberty
    from .sim import corner, verify
    corners = args.corners.split(",") if args.corners else corner.CHECK_CORNERS + corner.ROBUST_CORNERS
    results = corner.run_all(corners, characterize=[c for c in corners if c in corner.LIBERTY_CORNERS],
                             jobs=args.jobs)
    for c, r in results.items():
        if r["char_cells"]:
            progress(f"liberty {c} -> {liberty.write(r)}")
    robust = {c: r for c, r in results.items() if c in corner.ROBUST_CORNERS}
    if robust:      # judged by the tests and reports/clock_gates.md, not by this stage
        loose = verify.check(robust, report=paths.stage_dir("sim") / "robust.json")
        progress(f"vectors at {', '.join(robust)}: {len(loose)} failures (build/sim/robust.json)")
    results = {c: r for c, r in results.items() if c not in robust}
    fails = verify.check(results, report=paths.stage_dir("sim") / "vectors.json")
    for f in fails:
        print(f"vectors: {f}", file=sys.stderr)
    progress(f"vectors: {len(fails)} failures over {len(results)} corners (build/sim/vectors.json)")
    if set(results) == set(corner.CHECK_CORNERS):
        from .char import report
        progress(f"characterization report -> {report.write(results, fails)}")
    return 1 if fails else 0


def cmd_lib(args):
    import shutil
    from . import paths
    from .char import liberty
    from .sim import corner
    for c in corner.LIBERTY_CORNERS:
        out = liberty.write(corner.load(c))
        if args.install:
            shutil.copy(out, paths.LIB / out.name)
        progress(f"liberty {c} -> {out}{' (installed in lib/)' if args.install else ''}")


def cmd_corners(args):
    from .char import corners
    from .sim import corner
    names = args.corners.split(",") if args.corners else corner.SIGNOFF_CORNERS
    if not args.no_sim:
        corners.simulate(names, args.jobs)
    corners.write_liberty(names, install=args.install)
    if set(names) == set(corner.SIGNOFF_CORNERS):
        progress(f"corners report -> {corners.write_report()}")


def cmd_kit_compare(args):
    from .char import kit_compare
    progress(f"kit compare -> {kit_compare.write()}")


def cmd_icg_compare(args):
    from .char import icg_compare
    progress(f"icg compare -> {icg_compare.write()}")


def cmd_margins(args):
    from .char import margins
    progress(f"margins -> {margins.write(args.corners.split(',') if args.corners else margins.CORNERS)}")


def cmd_montecarlo(args):
    from .char import montecarlo
    progress(f"montecarlo -> {montecarlo.write(args.samples)}")


def cmd_datasheets(args):
    from .char import datasheet
    from .sim import corner
    results = {c: corner.load(c) for c in corner.CHECK_CORNERS}
    for p in datasheet.write_all(results, install=args.install):
        progress(f"datasheet -> {p}")


def cmd_gates(args):
    from .char import gates
    progress(f"clock gates report -> {gates.write()}")


def cmd_verilog(args):
    from .views import verilog
    progress(f"verilog -> {verilog.write()}")


def cmd_spice(args):
    from .views import spice
    progress(f"spice -> {spice.write()}")


def cmd_unmet(args):
    from . import unmet
    table = unmet.rows()
    print(unmet.text(table))
    tags = unmet.release_tags() if args.release else []
    if tags and table:
        print(f"ovgate unmet: HEAD is tagged {', '.join(tags)} while UNMET.md holds {len(table)} row(s): "
              "no release while a figure is unmet", file=sys.stderr)
        return 1
    return 0


def cmd_block(args):
    from pathlib import Path
    from .block import flow
    if args.spice:           # the transistor-level bench of a routed RTL block (issue 15)
        from .block import transistor
        res = transistor.run(args.block)
    else:
        res = flow.flow(args.block, Path(args.lib_dir) if args.lib_dir else None)
    return _verdict(f"block {args.block}", flow.report(res), flow.passed(res))


def _verdict(what, report, checks):
    """Name the report and every failed check of a flow; the exit code."""
    progress(f"{what}: report -> {report}")
    bad = [name for name, ok in checks.items() if not ok]
    for name in bad:
        print(f"{what}: FAILED: {name}", file=sys.stderr)
    return 1 if bad else 0


def cmd_orfs(args):
    from pathlib import Path
    from .block import orfs
    platform = Path(args.platform).resolve() if args.platform else orfs.PLATFORM
    if args.check:
        errors = orfs.check(platform)
        for e in errors:
            print(f"orfs platform: {e}", file=sys.stderr)
        progress(f"orfs platform {platform}: {len(errors)} errors")
        return 1 if errors else 0
    res = orfs.flow(args.design, platform)
    return _verdict(f"orfs {args.design}", orfs.report(res), orfs.passed(res))


def cmd_study(args):
    from .study import run
    corners = args.corners.split(",") if args.corners else run.CORNERS
    bad = run.failures(run.main(corners, args.jobs))
    for b in bad:
        print(f"study: FAILED: {b}", file=sys.stderr)
    return 1 if bad else 0


def main(argv=None):
    p = argparse.ArgumentParser(prog="ovgate", description=__doc__)
    sub = p.add_subparsers(dest="stage", required=True)
    s = sub.add_parser("list", help="list the cells")
    s.add_argument("--names", action="store_true", help="names only, on one line")
    s.add_argument("--kind", help="comma-separated kinds (logic,tie,tap,fill,decap,study)")
    s.set_defaults(fn=cmd_list)
    s = sub.add_parser("draw", help="draw cells into build/gds")
    s.add_argument("cells", nargs="*")
    s.set_defaults(fn=cmd_draw)
    s = sub.add_parser("drc", help="DRC each cell between taps (or the abutment array)")
    s.add_argument("cells", nargs="*")
    s.add_argument("--deck", choices=["magic", "klayout", "both"], default="both")
    s.add_argument("--array", action="store_true", help="check the abutment array instead")
    s.set_defaults(fn=cmd_drc)
    for name, fn, text in (("extract", cmd_extract, "Magic extraction (LVS and RC netlists)"),
                           ("lvs", cmd_lvs, "netgen LVS against schematics/<cell>.spice"),
                           ("xor", cmd_xor, "XOR against every kit cell (diff, poly, met1)")):
        s = sub.add_parser(name, help=text)
        s.add_argument("cells", nargs="*")
        s.set_defaults(fn=fn)
    s = sub.add_parser("signoff", help="write reports/signoff.md from the check results in build/")
    s.set_defaults(fn=cmd_signoff)
    s = sub.add_parser("lef", help="write lib/ovgate.lef (row cells) and check it against the GDS")
    s.add_argument("--out", help="write here instead of lib/ovgate.lef (e.g. build/lef/ovgate.lef)")
    s.set_defaults(fn=cmd_lef)
    s = sub.add_parser("sim", help="one ngspice session per corner: vectors, characterization, leakage")
    s.add_argument("--corners", help="comma-separated corners (default: typical and slow at 0.5 and 1.8 V)")
    s.add_argument("--jobs", type=int, default=8, help="sessions run at once")
    s.set_defaults(fn=cmd_sim)
    s = sub.add_parser("lib", help="Liberty from the last 'sim' results into build/lib")
    s.add_argument("--install", action="store_true", help="also copy into lib/")
    s.set_defaults(fn=cmd_lib)
    s = sub.add_parser("corners", help="every Liberty cell at every sign-off corner: lib/ovgate__<corner>.lib, "
                                        "reports/corners.md (not in make or CI)")
    s.add_argument("--corners", help="comma-separated corners (default: all sign-off corners)")
    s.add_argument("--jobs", type=int, default=3, help="sessions run at once")
    s.add_argument("--install", action="store_true", help="also copy the Liberty into lib/")
    s.add_argument("--no-sim", action="store_true", help="write the Liberty and report from the last results")
    s.set_defaults(fn=cmd_corners)
    s = sub.add_parser("kit-compare", help="reports/kit_compare.md: row cells beside the kit's on one bench")
    s.set_defaults(fn=cmd_kit_compare)
    s = sub.add_parser("icg-compare", help="reports/icg_compare.md: clock gates and latches beside the kit's "
                                           "dlclkp and dlxtp on one bench")
    s.set_defaults(fn=cmd_icg_compare)
    s = sub.add_parser("margins", help="reports/margins.md: lowest supply of every clock gate and latch, beside "
                                       "the kit's dlclkp_1 and dlclkp_4")
    s.add_argument("--corners", help="comma-separated corners (default: tt, ss and ff at -40 and 100 C, tt also 25 C)")
    s.set_defaults(fn=cmd_margins)
    s = sub.add_parser("montecarlo", help="reports/montecarlo.md: lowest supply of the clock gates and dlclkp_1 "
                                           "over mismatch samples (tt, 25 C; not in CI)")
    s.add_argument("--samples", type=int, default=50)
    s.set_defaults(fn=cmd_montecarlo)
    s = sub.add_parser("datasheets", help="datasheets from the last 'sim' results into build/datasheets")
    s.add_argument("--install", action="store_true", help="also write the short versions into datasheets/")
    s.set_defaults(fn=cmd_datasheets)
    s = sub.add_parser("gates", help="reports/clock_gates.md from the last 'sim' results and the sign-off")
    s.set_defaults(fn=cmd_gates)
    s = sub.add_parser("verilog", help="write lib/ovgate.v from the registry")
    s.set_defaults(fn=cmd_verilog)
    s = sub.add_parser("spice", help="write lib/ovgate.spice (every cell's schematic) from schematics/")
    s.set_defaults(fn=cmd_spice)
    s = sub.add_parser("unmet", help="print UNMET.md's figures not yet met and their count")
    s.add_argument("--release", action="store_true", help="fail if HEAD carries a v* tag and a figure is unmet")
    s.set_defaults(fn=cmd_unmet)
    s = sub.add_parser("block", help="place and route blocks/<block> with OpenROAD, merge, DRC, LVS, STA, report")
    s.add_argument("block", nargs="?", default="rowcells")
    s.add_argument("--spice", action="store_true",
                   help="ngspice on the routed block's extraction (an RTL block, after its flow ran)")
    s.add_argument("--lib-dir", help="directory of the Liberty files (default lib/)")
    s.set_defaults(fn=cmd_block)
    s = sub.add_parser("orfs", help="run ORFS on blocks/<design> with platform/ovgate/, sign off, reports/orfs.md")
    s.add_argument("design", nargs="?", default="latchrf")
    s.add_argument("--check", action="store_true", help="only check the platform against the LEF and Liberty")
    s.add_argument("--platform", help="platform directory (default platform/ovgate)")
    s.set_defaults(fn=cmd_orfs)
    s = sub.add_parser("study", help="keeper study: reports/keeper_study.md and build/study/*.png")
    s.add_argument("--corners", help="comma-separated corners (default: tt and both ss at 0.5 and 1.8 V)")
    s.add_argument("--jobs", type=int, help="sessions run at once (default: all)")
    s.set_defaults(fn=cmd_study)
    args = p.parse_args(argv)
    try:
        if args.stage not in NO_KIT:
            need_kit(*KIT_FILES.get(args.stage, ()))
        return args.fn(args) or 0
    except (FlowError, cells.UnknownCell, ValueError, RuntimeError) as e:
        print(f"ovgate {args.stage}: error: {e}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
