# sram_array layout
import pathlib
import sys

import klayout.db as db

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
import precharge
import sram_cell
from layers import METAL1, METAL2, METAL3, VIA1, VIA2, Canvas, write_cell

ROWS = 16
COLUMNS = 16
WIDTH = sram_cell.WIDTH
HEIGHT = sram_cell.HEIGHT

# supply straps beside column 15
VDD_STRAP_X = COLUMNS * WIDTH + 0.70
VSS_STRAP_X = COLUMNS * WIDTH + 1.40
STRAP = 0.30


def row_y(row, local_y):
    """Height in the array of a point at local_y in a cell of this row; odd rows are mirrored."""
    if row % 2:
        return (row + 1) * HEIGHT - local_y
    return row * HEIGHT + local_y


def draw(layout):
    bit = sram_cell.draw(layout, ports=False)
    pre = precharge.draw(layout, ports=False)
    top = layout.create_cell("sram_array")
    canvas = Canvas(layout, top)

    # abut the cells, mirroring every odd row across its shared edge
    for row in range(ROWS):
        for column in range(COLUMNS):
            if row % 2:
                trans = db.DTrans(db.DTrans.M0, db.DVector(column * WIDTH, (row + 1) * HEIGHT))
            else:
                trans = db.DTrans(db.DVector(column * WIDTH, row * HEIGHT))
            top.insert(db.DCellInstArray(bit.cell_index(), trans))

    # hang the precharge row below row 0
    for column in range(COLUMNS):
        top.insert(db.DCellInstArray(pre.cell_index(), db.DTrans(db.DVector(column * WIDTH, -precharge.HEIGHT))))

    # run the supply straps on Metal2 beside the last column
    low = precharge.VDD_Y - 0.3
    high = ROWS * HEIGHT + 0.3
    canvas.rect(METAL2, VDD_STRAP_X - STRAP / 2, low, VDD_STRAP_X + STRAP / 2, high)
    canvas.rect(METAL2, VSS_STRAP_X - STRAP / 2, low, VSS_STRAP_X + STRAP / 2, high)

    # reach the VDD rails on Metal1, one for each pair of rows and one for the precharge row
    vdd_rails = [row * HEIGHT for row in range(1, ROWS, 2)] + [precharge.VDD_Y]
    for y in vdd_rails:
        canvas.rect(METAL1, COLUMNS * WIDTH, y - 0.15, VDD_STRAP_X + STRAP / 2, y + 0.15)
        canvas.square(VIA1, VDD_STRAP_X, y, sram_cell.VIA)

    # reach the VSS rails on Metal3, on every bit-line edge
    for y in [row * HEIGHT for row in range(0, ROWS + 1, 2)]:
        canvas.rect(METAL3, COLUMNS * WIDTH, y - 0.15, VSS_STRAP_X + STRAP / 2, y + 0.15)
        canvas.square(VIA2, VSS_STRAP_X, y, sram_cell.VIA)

    # label the ports
    for column in range(COLUMNS):
        middle = column * WIDTH + sram_cell.HALF
        canvas.port(METAL2, f"bl{column}", middle - sram_cell.BL_X, sram_cell.HEIGHT / 2)
        canvas.port(METAL2, f"blb{column}", middle + sram_cell.BL_X, sram_cell.HEIGHT / 2)
    for row in range(ROWS):
        canvas.port(METAL3, f"wl{row}", 0.3, row_y(row, sram_cell.WL_CONTACT_Y))
    canvas.port(METAL3, "pre_n", 0.3, precharge.BAR_Y)
    canvas.port(METAL2, "vdd", VDD_STRAP_X, ROWS * HEIGHT / 2)
    canvas.port(METAL2, "vss", VSS_STRAP_X, ROWS * HEIGHT / 2)
    return top


if __name__ == "__main__":
    write_cell(draw, "sram_array")
