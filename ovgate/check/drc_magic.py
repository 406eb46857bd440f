"""Magic DRC, style drc(full), on a GDS. Nothing filtered: every rule Magic reports counts.

A count means something only once Magic is known to have checked the layout: magic.batch
confirms the kit's tech is loaded; here the style must read back as drc(full), and Magic writes
back as GDS what it read (read without `gds readonly`, so it regenerates the shapes from its own
database instead of copying the input), whose area on every drawn layer must equal the input's.
"""
import json
import re

import klayout.db as db

from .. import magic, paths
from ..rules import LAYERS
from ..tools import FlowError
from . import drc_input

STYLE = "drc(full)"
TCL = r"""
drc style %(style)s
puts "DRC_STYLE [drc list style]"
gds write {%(seen)s}
drc euclidean on
drc check
drc catchup
puts "DRC_COUNT_TOTAL [drc list count total]"
foreach {msg boxes} [drc listall why] {
  foreach b $boxes { puts "DRC_BOX {$msg} $b" }
}
"""

UNIT = 0.005   # Magic internal unit with the kit's magicrc (scalegrid 1 2), um
# the layers Magic keeps as drawn and writes back unchanged (every cell, the abutment array and the
# routed blocks: measured); it derives the implants, npc, lvtn and markers from its device types
DRAWN = [LAYERS[n] for n in ("nwell", "diff", "tap", "poly", "licon1", "li1", "mcon", "met1", "via",
                              "met2", "via2", "met3", "via3", "met4", "via4", "met5")]


def check(gds, top, outdir=None):
    """Returns dict(count, violations=[{rule, x, y}...]) and writes <top>.magic.json."""
    outdir = outdir or paths.stage_dir("drc")
    ly, cell = drc_input.top_cell(gds, top)
    seen = outdir / f"{top}.magic.gds"
    name = f"{top}.magic"
    out = magic.batch("gds readonly false\n" + magic.load(gds.resolve(), top) + TCL % dict(style=STYLE, seen=seen.name),
                      outdir, name, f"Magic DRC of {top}")
    log = outdir / f"{name}.log"
    style = re.search(r"^DRC_STYLE (.*)$", out, re.M)
    if not style or style.group(1) != STYLE:
        raise FlowError(f"{top}: Magic ran DRC style '{style and style.group(1)}', not {STYLE} (log {log})")
    back = db.Layout()
    back.read(str(seen))
    if back.cell(top) is None:
        raise FlowError(f"{top}: Magic wrote back no cell {top} ({seen}; log {log})")
    drc_input.same("Magic", top, gds, drc_input.areas(back, back.cell(top), DRAWN),
                   drc_input.areas(ly, cell, DRAWN), "area (um2)", log)
    seen.unlink()
    viol = []
    for m in re.finditer(r"^DRC_BOX \{(.*)\} (-?\d+) (-?\d+) (-?\d+) (-?\d+)", out, re.M):
        x0, y0, x1, y1 = (int(v) * UNIT for v in m.groups()[1:])
        viol.append(dict(rule=m.group(1), x=round((x0 + x1) / 2, 3), y=round((y0 + y1) / 2, 3),
                         box=[round(v, 3) for v in (x0, y0, x1, y1)]))
    res = dict(tool="magic", style=STYLE, layout=str(gds), top=top, count=len(viol), violations=viol)
    (outdir / f"{top}.magic.json").write_text(json.dumps(res, indent=1))
    return res
