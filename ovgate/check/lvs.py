"""netgen LVS of a Magic extraction against a hand-written schematic, with the kit's setup.

Judged on netgen's own verdict: 'Circuits match uniquely.' in the final result and no
property errors; netgen's exit code is 0 whatever the outcome.
"""
import json

from .. import paths
from ..tools import FlowError, run


def compare(layout_spice, layout_top, schem_spice, schem_top, outdir, tag):
    out_file = outdir / f"{tag}.lvs.out"
    log = run(["netgen", "-batch", "lvs", f"{layout_spice} {layout_top}",
               f"{schem_spice} {schem_top}", str(paths.NETGEN_SETUP), str(out_file)],
              cwd=outdir, log=outdir / f"{tag}.lvs.log")
    final = log.split("Final result:")[-1] if "Final result:" in log else ""
    match = ("Circuits match uniquely." in final and "Property errors were found." not in log
             and "Netlists do not match" not in log)
    detail = [l.strip() for l in log.splitlines()
              if any(k in l for k in ("Mismatch", "do not match", "Property errors", "failed",
                                      "disconnected", "Final result"))][:12]
    res = dict(layout=str(layout_spice), schematic=str(schem_spice), match=match, detail=detail)
    (outdir / f"{tag}.lvs.json").write_text(json.dumps(res, indent=1))
    return res


def check(cell, layout_spice=None, schem=None):
    schem = schem or paths.SCHEMATICS / f"{cell}.spice"
    if not schem.exists():
        raise FlowError(f"{cell}: no schematic {schem}")
    layout_spice = layout_spice or paths.BUILD / "ext" / cell / f"{cell}.spice"
    if not layout_spice.exists():
        raise FlowError(f"{cell}: no extraction {layout_spice}; run 'python -m ovgate extract {cell}'")
    return compare(layout_spice, cell, schem, cell, layout_spice.parent, cell)
