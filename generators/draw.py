"""Small klayout.db drawing layer: rectangles in um on the kit's layers, on the 5 nm grid."""
import klayout.db as db

from rules.sky130_hv import LAYERS, GRID

DBU = 0.001


def nm(x):
    """um -> database units; refuses anything off the manufacturing grid (x.1b)."""
    n = round(x / DBU)
    if abs(n * DBU - x) > 1e-6 or n % round(GRID / DBU):
        raise ValueError(f"generators/draw.py: coordinate {x} um is off the {GRID} um grid (rule x.1b)")
    return n


class Cell:
    def __init__(self, layout: db.Layout, name: str):
        self.ly = layout
        self.cell = layout.create_cell(name)
        self.name = name

    def layer(self, key):
        return self.ly.layer(*LAYERS[key])

    def box(self, key, x0, y0, x1, y1):
        if x1 <= x0 or y1 <= y0:
            raise ValueError(f"generators/draw.py: empty {key} box in {self.name}: {x0},{y0},{x1},{y1}")
        self.cell.shapes(self.layer(key)).insert(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))

    def cut(self, key, x0, y0, x1, y1):
        """Remove a box from what is drawn on a layer (kept as rectangles)."""
        shapes = self.cell.shapes(self.layer(key))
        reg = db.Region(shapes) - db.Region(db.Box(nm(x0), nm(y0), nm(x1), nm(y1)))
        shapes.clear()
        for poly in reg.merged().each():
            for t in poly.decompose_trapezoids(db.Polygon.TD_htrapezoids):
                shapes.insert(t.bbox())

    def square(self, key, cx, cy, size):
        h = size / 2
        self.box(key, round(cx - h, 4), round(cy - h, 4), round(cx + h, 4), round(cy + h, 4))

    def label(self, key, text, x, y):
        self.cell.shapes(self.layer(key)).insert(db.Text(text, db.Trans(nm(x), nm(y))))


def new_layout():
    ly = db.Layout()
    ly.dbu = DBU
    return ly
