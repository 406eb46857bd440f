"""Stage draw: run a cell's drawing script and write build/gds/<cell>.gds."""
import os

from . import cells, paths


def draw(name):
    entry = cells.get(name)
    canvas = entry["draw"]()
    out = paths.gds(name)
    out.parent.mkdir(parents=True, exist_ok=True)
    tmp = out.with_name(f"{out.stem}.{os.getpid()}.tmp.gds")
    canvas.write(tmp)
    os.replace(tmp, out)      # a failed draw never leaves a half-written GDS
    return out
