"""GDS work on the routed block: the DEF merged with the cell GDS, and a damaged copy.

Merge as $FLOW_HOME/util/def2stream.py does: KLayout reads the DEF with the tech and cell LEFs
and the kit's LEF/DEF layer map, the LEF-derived macro geometry is dropped (the map puts li1
OBS on 67/5, a label layer), and the cells are filled from our GDS.
"""
import klayout.db as db

from .. import paths
from ..geometry import DBU, um
from ..tools import FlowError

LAYER_MAP = paths.PDK / "libs.tech/klayout/tech/sky130A.map"


def merge(def_path, top, cell_lef, cell_names, out):
    opts = db.LoadLayoutOptions()
    cfg = opts.lefdef_config
    cfg.lef_files = [str(paths.TECH_LEF), str(cell_lef)]
    cfg.map_file = str(LAYER_MAP)
    cfg.dbu = DBU
    ly = db.Layout()
    ly.read(str(def_path), opts)
    for cell in ly.each_cell():
        if cell.name != top and not cell.name.startswith("VIA_"):
            cell.clear()
    for n in cell_names:
        ly.read(str(paths.gds(n)))
    merged = db.Layout()
    merged.dbu = ly.dbu
    merged.create_cell(top).copy_tree(ly.cell(top))
    empty = sorted(c.name for c in merged.each_cell() if c.is_empty() and c.name != top)
    if empty:
        raise FlowError(f"merge: cells without GDS in the routed block: {', '.join(empty)}")
    merged.write(str(out))
    return out


def cut_longest_wire(gds, top, out, layer=(69, 20), gap=0.4):
    """Damaged copy: a `gap` um cut across the middle of the longest top-level wire on `layer`
    (routing, not cell geometry), away from any other shape of that layer."""
    ly = db.Layout()
    ly.read(str(gds))
    cell = ly.cell(top)
    li = ly.layer(*layer)
    wires = db.Region(cell.shapes(li))
    best = None
    for poly in db.Region(cell.shapes(li)).each():
        b = poly.bbox()
        long_x = b.width() >= b.height()
        c = b.center()
        g = um(gap) // 2
        cut = (db.Box(c.x - g, b.bottom, c.x + g, b.top) if long_x
               else db.Box(b.left, c.y - g, b.right, c.y + g))
        if not (db.Region(cut) & (wires - db.Region(poly))).is_empty():
            continue         # another wire overlaps here and would bridge the cut
        length = max(b.width(), b.height())
        if best is None or length > best[0]:
            best = (length, cut)
    if best is None:
        raise FlowError(f"{gds}: no wire on {layer} to cut")
    cut_wires = wires - db.Region(best[1])
    cell.shapes(li).clear()
    cell.shapes(li).insert(cut_wires)
    ly.write(str(out))
    return best[1]
