"""Magic DRC, style drc(full), on a GDS. Nothing filtered: every rule Magic reports counts."""
import json
import re

from .. import magic, paths

TCL = r"""
drc style drc(full)
drc euclidean on
drc check
drc catchup
puts "DRC_COUNT_TOTAL [drc list count total]"
foreach {msg boxes} [drc listall why] {
  foreach b $boxes { puts "DRC_BOX {$msg} $b" }
}
"""

UNIT = 0.005   # Magic internal unit with the kit's magicrc (scalegrid 1 2), um


def check(gds, top, outdir=None):
    """Returns dict(count, violations=[{rule, x, y}...]) and writes <top>.magic.json."""
    outdir = outdir or paths.stage_dir("drc")
    out = magic.batch(magic.load(gds, top) + TCL, outdir, f"{top}.magic", f"Magic DRC of {top}")
    viol = []
    for m in re.finditer(r"^DRC_BOX \{(.*)\} (-?\d+) (-?\d+) (-?\d+) (-?\d+)", out, re.M):
        x0, y0, x1, y1 = (int(v) * UNIT for v in m.groups()[1:])
        viol.append(dict(rule=m.group(1), x=round((x0 + x1) / 2, 3), y=round((y0 + y1) / 2, 3),
                         box=[round(v, 3) for v in (x0, y0, x1, y1)]))
    res = dict(tool="magic", style="drc(full)", layout=str(gds), top=top, count=len(viol),
               violations=viol)
    (outdir / f"{top}.magic.json").write_text(json.dumps(res, indent=1))
    return res
