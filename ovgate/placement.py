"""Test placements built from the cell GDS: a cell between two taps, and the abutment array.

The abutment array puts every cell beside every other cell it can sit next to (itself and,
mirrored in X, itself again), in rows flipped in Y that share rails, with a tap at the row
ends and at least every TAP_DISTANCE um, as a placer with `tapcell -distance` would.
"""
import klayout.db as db

from . import cells, paths
from .geometry import DBU, um
from .rules import LAYERS, TEMPLATE

H = TEMPLATE["row.height"]
TAP = "ovgate__tap_1"
TAP_DISTANCE = 14.0      # the distance the block flow uses (cookbook 9.2: LU.2/LU.3 hold to 16 um)


class _Builder:
    def __init__(self, top):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.top = self.layout.create_cell(top)
        self.masters = {}

    def master(self, name):
        if name not in self.masters:
            src = db.Layout()
            src.read(str(paths.gds(name)))
            c = self.layout.create_cell(name)
            c.copy_tree(src.cell(name))
            self.masters[name] = c
        return self.masters[name]

    def width(self, name):
        return self.master(name).bbox_per_layer(self.layout.layer(*LAYERS["prBoundary"])).width() * DBU

    def place(self, name, x, row, mirror_x=False):
        """Place at x in row `row`; odd rows are flipped in Y (MX) to share rails."""
        w = self.width(name)
        if row % 2 == 0:
            t = db.Trans(db.Trans.M90 if mirror_x else db.Trans.R0, um(x + (w if mirror_x else 0)), um(row * H))
        else:
            t = db.Trans(db.Trans.R180 if mirror_x else db.Trans.M0,
                         um(x + (w if mirror_x else 0)), um((row + 1) * H))
        self.top.insert(db.CellInstArray(self.master(name).cell_index(), t))
        return x + w

    def row(self, names, row, flips=None):
        """A row of cells, taps at both ends and wherever TAP_DISTANCE would be exceeded."""
        x = self.place(TAP, 0, row)
        since = 0.0
        for i, n in enumerate(names):
            w = self.width(n)
            if since + w > TAP_DISTANCE:
                x = self.place(TAP, x, row)
                since = 0.0
            x = self.place(n, x, row, bool(flips and flips[i]))
            since += w
        return self.place(TAP, x, row)

    def write(self, path):
        path.parent.mkdir(parents=True, exist_ok=True)
        self.layout.write(str(path))
        return path


def between_taps(cell, outdir=None):
    """`cell` between two taps, written to `outdir` (build/placement by default; a test gives
    its own folder: pytest-xdist workers must not rewrite the stage's file under each other)."""
    top = f"{cell}__row"
    b = _Builder(top)
    b.row([cell], 0)
    return b.write((outdir or paths.stage_dir("placement")) / f"{top}.gds"), top


def abutment_array(names=None):
    """Every ordered pair (a, b), each also beside its own X mirror, over 4 rows that share rails."""
    names = names or [n for n in cells.names() if n != TAP]
    seq, flips = [], []
    for a in names:
        for b in names:
            seq += [a, b]
            flips += [False, False]
        seq += [a, a]
        flips += [False, True]
    b = _Builder("ovgate__abutment")
    per_row = -(-len(seq) // 4)
    for r in range(4):
        part = slice(r * per_row, (r + 1) * per_row)
        b.row(seq[part], r, flips[part])
    return b.write(paths.stage_dir("placement") / "ovgate__abutment.gds"), "ovgate__abutment"
