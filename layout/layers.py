# SG13G2 layer numbers
import pathlib

import klayout.db as db

ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
PSD = (14, 0)
VIA1 = (19, 0)
METAL2 = (10, 0)
VIA2 = (29, 0)
METAL3 = (30, 0)
NWELL = (31, 0)
VIA3 = (49, 0)
METAL4 = (50, 0)
VIA4 = (66, 0)
METAL5 = (67, 0)
TOPMETAL1 = (126, 0)
TOPMETAL2 = (134, 0)

# pin shapes and their text
PIN = {METAL1: (8, 2), METAL2: (10, 2), METAL3: (30, 2)}
TEXT = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25)}

DBU = 0.001


class Canvas:
    """Rectangles in um on one cell of a layout."""

    def __init__(self, layout, cell, dx=0.0, dy=0.0):
        self.layout = layout
        self.cell = cell
        self.dx = dx
        self.dy = dy

    def rect(self, layer, left, bottom, right, top):
        index = self.layout.layer(*layer)
        left, right = sorted((left + self.dx, right + self.dx))
        bottom, top = sorted((bottom + self.dy, top + self.dy))
        self.cell.shapes(index).insert(db.DBox(left, bottom, right, top))

    def square(self, layer, x, y, side):
        self.rect(layer, x - side / 2, y - side / 2, x + side / 2, y + side / 2)

    def box(self, layer, x, y, width, height):
        self.rect(layer, x - width / 2, y - height / 2, x + width / 2, y + height / 2)

    def port(self, layer, name, x, y, width=0.16, height=0.16):
        self.box(PIN[layer], x, y, width, height)
        index = self.layout.layer(*TEXT[layer])
        self.cell.shapes(index).insert(db.DText(name, x + self.dx, y + self.dy))


def new_layout():
    layout = db.Layout()
    layout.dbu = DBU
    return layout


def write_cell(draw, name):
    """Draw one cell into a new layout and write build/gds/NAME.gds."""
    path = pathlib.Path(__file__).resolve().parent.parent / "build" / "gds" / f"{name}.gds"
    layout = new_layout()
    draw(layout)
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"wrote {path}")
