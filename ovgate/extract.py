"""Stage extract: Magic extraction of a cell GDS into build/ext/<cell>/.

<cell>.spice     devices only (for LVS)
<cell>_rc.spice  devices with R (extresist) and C to substrate (for simulation)
"""
from . import paths
from .tools import FlowError, run

TCL = r"""
proc run {args} { if {[catch {uplevel 1 $args} e]} { puts "TCL_ERROR in '$args': $e" } }
gds readonly true
run gds read {%(gds)s}
run load %(cell)s
select top cell
%(ports)s
run extract path ext
run extract all
run ext2spice lvs
run ext2spice -p ext -o {%(cell)s.spice}
run extract path ext_rc
run extract all
run ext2sim labels on
run ext2sim -p ext_rc
run extresist tolerance 10
run extresist all
run ext2spice lvs
run ext2spice cthresh 0
run ext2spice extresist on
run ext2spice -p ext_rc -o {%(cell)s_rc.spice}
puts EXTRACT_DONE
quit -noprompt
"""


def extract(cell, gds=None, outdir=None):
    gds = gds or paths.gds(cell)
    if not gds.exists():
        raise FlowError(f"{cell}: {gds} missing; run 'python -m ovgate draw {cell}' first")
    outdir = outdir or paths.stage_dir("ext", cell)
    for d in ("ext", "ext_rc"):
        (outdir / d).mkdir(exist_ok=True)
    tcl = outdir / "extract.tcl"
    tcl.write_text(TCL % dict(gds=gds.resolve(), cell=cell, ports=""))
    out = run(["magic", "-dnull", "-noconsole", "-rcfile", str(paths.MAGICRC), str(tcl)],
              cwd=outdir, log=outdir / "extract.log")
    if "EXTRACT_DONE" not in out or "TCL_ERROR" in out:
        err = [l for l in out.splitlines() if "TCL_ERROR" in l][:3]
        raise FlowError(f"{cell}: Magic extraction failed: {err or 'incomplete run'}")
    return outdir / f"{cell}.spice", outdir / f"{cell}_rc.spice"
