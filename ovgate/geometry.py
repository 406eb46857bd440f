"""A thin drawing layer over klayout.db: boxes, contact rows and pin labels in um."""
import klayout.db as db

from .rules import LAYERS, RULES, TEMPLATE

DBU = TEMPLATE["dbu"]


def um(v):
    return int(round(v / DBU))


class Canvas:
    """One cell being drawn. Coordinates in um, origin at the cell's lower-left corner."""

    def __init__(self, name):
        self.layout = db.Layout()
        self.layout.dbu = DBU
        self.cell = self.layout.create_cell(name)
        self.name = name
        self._layers = {}
        self.ports = []          # port names in declaration order

    def layer(self, name):
        if name not in self._layers:
            self._layers[name] = self.layout.layer(*LAYERS[name])
        return self._layers[name]

    def box(self, layer, x0, y0, x1, y1):
        x0, x1 = sorted((x0, x1))
        y0, y1 = sorted((y0, y1))
        self.cell.shapes(self.layer(layer)).insert(db.Box(um(x0), um(y0), um(x1), um(y1)))

    def square(self, layer, x, y, size):
        self.box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)

    def text(self, layer, name, x, y):
        self.cell.shapes(self.layer(layer)).insert(db.Text(name, db.Trans(um(x), um(y))))

    def pin(self, metal, name, x0, y0, x1, y1):
        """A pin: shape on the drawing and pin layers plus a label at its centre."""
        self.box(metal, x0, y0, x1, y1)
        self.box(metal + ".pin", x0, y0, x1, y1)
        self.text(metal + ".label", name, (x0 + x1) / 2, (y0 + y1) / 2)
        if name not in self.ports:
            self.ports.append(name)

    def contact_column(self, layer, x, y0, y1, enc):
        """A column of `layer` cuts centred on x inside [y0+enc, y1-enc], as many as fit."""
        size, space = RULES["licon.size"], RULES["licon.space"]
        if layer == "mcon":
            size, space = RULES["mcon.size"], RULES["mcon.space"]
        span = y1 - y0 - 2 * enc
        n = max(1, int((span + space) / (size + space) + 1e-9))
        used = n * size + (n - 1) * space
        y = y0 + enc + (span - used) / 2
        ys = []
        for _ in range(n):
            self.box(layer, x - size / 2, y, x + size / 2, y + size)
            ys.append((y, y + size))
            y += size + space
        return ys[0][0], ys[-1][1]

    def write(self, path):
        self.layout.write(str(path))
