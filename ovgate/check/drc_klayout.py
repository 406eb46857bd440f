"""The kit's KLayout deck (sky130A_mr.drc) with FEOL, BEOL and off-grid checks on.

A count means something only once the deck is known to have checked the layout: its report is of
the top cell asked for, its log shows every rule group asked for, and the polygon count it logs
for each layer it reads (the deck runs verbose) equals the GDS's, with every layer of the GDS
read by the deck but the pins and the placement boundary, which no rule reads.
"""
import json
import re

import klayout.rdb as rdb

from .. import paths
from ..rules import LAYERS
from ..tools import FlowError, run
from . import drc_input

# the rule groups turned on, and the line each writes in the log when it runs
GROUPS = {"feol": "FEOL section", "beol": "BEOL section", "offgrid": "OFFGRID-ANGLES section"}
UNREAD = {LAYERS["prBoundary"]}     # and every pin shape (datatype PIN), drawn over its drawing shape
PIN = LAYERS["li1.pin"][1]


def deck_inputs(deck):
    """{line: (layer, datatype)} of each `name = input(...)`/`polygons(...)` of one layer in the deck."""
    text = deck.read_text().splitlines()
    named = dict(re.findall(r'^\s*(\w+)\s*=\s*"(\d+/\d+)"\s*$', "\n".join(text), re.M))
    out = {}
    for i, line in enumerate(text, 1):
        m = re.match(r"\s*\w+\s*=\s*(?:input|polygons)\((.*)\)\s*$", line)
        if m:
            spec = named.get(m.group(1).strip(), m.group(1).replace(" ", "").replace(",", "/"))
            if re.fullmatch(r"\d+/\d+", spec):
                out[i] = tuple(map(int, spec.split("/")))
    return out


def seen(log, deck):
    """{(layer, datatype): flat polygon count} the deck logged on reading its layers."""
    inputs = deck_inputs(deck)
    got = {}
    for m in re.finditer(rf'^"(?:input|polygons)" in: {re.escape(deck.name)}:(\d+)\n\s+Polygons \(raw\): (\d+) \(flat\)',
                         log, re.M):
        if int(m.group(1)) in inputs:
            got[inputs[int(m.group(1))]] = int(m.group(2))
    return got


def check(gds, top, outdir=None):
    outdir = outdir or paths.stage_dir("drc")
    ly, cell = drc_input.top_cell(gds, top)
    report = (outdir / f"{top}.klayout.lyrdb").resolve()
    log = outdir / f"{top}.klayout.log"
    out = run(["klayout", "-b", "-r", str(paths.KLAYOUT_DECK),
               "-rd", f"input={gds.resolve()}", "-rd", f"top_cell={top}", "-rd", f"report={report}",
               *[a for g in GROUPS for a in ("-rd", f"{g}=1")], "-rd", "floating_met=0",
               "-rd", "seal=0", "-rd", "thr=2"], cwd=outdir, log=log)
    if not report.exists():
        raise FlowError(f"KLayout DRC of {top} wrote no report {report}")
    db_ = rdb.ReportDatabase("r")
    db_.load(str(report))
    if db_.top_cell_name != top:
        raise FlowError(f"{top}: the KLayout report {report} is of cell '{db_.top_cell_name}'")
    skipped = [section for section in GROUPS.values() if section not in out]
    if skipped:
        raise FlowError(f"{top}: the KLayout deck {paths.KLAYOUT_DECK} did not run {', '.join(skipped)} (log {log})")
    expected = {l: n for l, n in drc_input.counts(ly, cell).items() if l[1] != PIN and l not in UNREAD}
    drc_input.same("the KLayout deck", top, gds, seen(out, paths.KLAYOUT_DECK), expected, "polygons", log)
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
