"""What a DRC deck must have seen before its count of zero errors means anything: the top cell
asked for, with the shapes the GDS holds, read here with klayout.db from the GDS the deck was given.

Magic without its tech reads no GDS and checks an empty cell; a top cell missing from the GDS
becomes an empty new cell in Magic: both reported 0 errors. check/drc_magic.py and
check/drc_klayout.py compare each deck's own view of the layout with these figures, and
`top_cell` stops both before they run when there is nothing to check.
"""
import klayout.db as db

from ..tools import FlowError

POLYGONS = db.Shapes.SPolygons | db.Shapes.SBoxes | db.Shapes.SPaths    # no texts


def top_cell(gds, top):
    """The layout of `gds` and its cell `top`; FlowError unless `top` is a top cell with shapes."""
    ly = db.Layout()
    ly.read(str(gds))
    tops = sorted(c.name for c in ly.top_cells())
    if top not in tops:
        raise FlowError(f"{top}: not a top cell of {gds} (its top cells: {', '.join(tops) or 'none'})")
    cell = ly.cell(top)
    if all(_shapes(cell, li).at_end() for li in ly.layer_indexes()):
        raise FlowError(f"{top}: no shapes in {gds}: nothing for a DRC to check")
    return ly, cell


def _shapes(cell, li):
    it = cell.begin_shapes_rec(li)
    it.shape_flags = POLYGONS
    return it


def counts(ly, cell):
    """{(layer, datatype): polygons, boxes and paths under `cell`, flat} for every layer with any."""
    out = {}
    for li in ly.layer_indexes():
        n = sum(1 for _ in _shapes(cell, li))
        if n:
            info = ly.get_info(li)
            out[(info.layer, info.datatype)] = n
    return out


def areas(ly, cell, layers):
    """{(layer, datatype): merged area under `cell`, in um2} for each of `layers` (merged in deep
    mode: the abutment array's cells repeat, and the areas are the flat ones)."""
    deep = db.DeepShapeStore()
    found = {l: ly.find_layer(*l) for l in layers}
    return {l: 0.0 if li is None else db.Region(cell.begin_shapes_rec(li), deep).merged().area() * ly.dbu ** 2
            for l, li in found.items()}


def same(deck, top, gds, seen, expected, what, log):
    """FlowError naming the cell and every layer whose `what` the deck saw (`seen`) differently
    from the GDS (`expected`), both {(layer, datatype): figure}."""
    differ = [f"{l}/{d} {expected.get((l, d), 0):g} in the GDS, {seen.get((l, d), 0):g} seen"
              for l, d in sorted(set(seen) | set(expected)) if seen.get((l, d), 0) != expected.get((l, d), 0)]
    if differ:
        raise FlowError(f"{top}: {deck} did not check the layout of {gds}: {what} {'; '.join(differ)} (log {log})")
