"""Stage extract: Magic extraction of a cell GDS into build/ext/<cell>/.

<cell>.spice     devices only (for LVS)
<cell>_rc.spice  devices with R (extresist) and C to substrate (for simulation)
"""
from . import magic, paths
from .tools import FlowError

TCL = r"""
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
"""


def extract(cell, gds=None, outdir=None):
    gds = gds or paths.gds(cell)
    if not gds.exists():
        raise FlowError(f"{cell}: {gds} missing; run 'python -m ovgate draw {cell}' first")
    outdir = outdir or paths.stage_dir("ext", cell)
    for d in ("ext", "ext_rc"):
        (outdir / d).mkdir(exist_ok=True)
    magic.batch(magic.load(gds.resolve(), cell) + TCL % dict(cell=cell), outdir, "extract",
                f"{cell}: Magic extraction")
    return outdir / f"{cell}.spice", outdir / f"{cell}_rc.spice"
