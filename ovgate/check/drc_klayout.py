"""The kit's KLayout deck (sky130A_mr.drc) with FEOL, BEOL and off-grid checks on."""
import json

import klayout.rdb as rdb

from .. import paths
from ..tools import run


def check(gds, top, outdir=None):
    outdir = outdir or paths.stage_dir("drc")
    report = (outdir / f"{top}.klayout.lyrdb").resolve()
    run(["klayout", "-b", "-r", str(paths.KLAYOUT_DECK),
         "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
         "-rd", "feol=1", "-rd", "beol=1", "-rd", "offgrid=1", "-rd", "floating_met=0",
         "-rd", "seal=0", "-rd", "thr=2"], cwd=outdir, log=outdir / f"{top}.klayout.log")
    if not report.exists():
        raise RuntimeError(f"KLayout DRC of {top} wrote no report {report}")
    db_ = rdb.ReportDatabase("r")
    db_.load(str(report))
    viol = []
    for item in db_.each_item():
        rule = db_.category_by_id(item.category_id()).name()
        xy = None
        for v in item.each_value():
            b = str(v)
            xy = b[:80]
            break
        viol.append(dict(rule=rule, where=xy))
    res = dict(tool="klayout", deck=paths.KLAYOUT_DECK.name, layout=str(gds), top=top,
               count=len(viol), violations=viol)
    (outdir / f"{top}.klayout.json").write_text(json.dumps(res, indent=1))
    return res
