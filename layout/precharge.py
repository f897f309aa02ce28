# precharge layout
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from layers import ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, Canvas, write_cell
from sram_cell import BL_X, CONTACT, HALF, PAD, TAP, contact_stack, mirrored

# the cell hangs below the array's first row, its top edge being that row's bit-line edge
HEIGHT = 2.75
STRIP_Y = -1.20          # p-channel row
STRIP_TOP = -0.90
LOAD_GATE_X = 0.925      # restoring devices xpl and xpr
BAR_Y = -1.79            # gate bar and pre_n contact
VDD_Y = -2.31
NWELL_TOP = -0.50


def draw(layout, name="precharge", ports=True):
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, dx=HALF, dy=HEIGHT)

    # share the array's corner taps and ground rail on the top edge
    mirrored(canvas, ACTIV, -HALF - TAP / 2, -TAP / 2, -HALF + TAP / 2, TAP / 2)
    mirrored(canvas, PSD, -HALF - 0.26, -0.26, -HALF + 0.26, 0.26)
    for x in (-1, 1):
        contact_stack(canvas, x * HALF, 0, True)
    canvas.rect(METAL3, -HALF - 0.15, -0.15, HALF + 0.15, 0.15)

    # draw the p-channel row: 0.60 um restoring devices, 0.40 um equaliser between the bit lines
    mirrored(canvas, ACTIV, -HALF - PAD / 2, STRIP_TOP - 0.60, -BL_X + PAD / 2, STRIP_TOP)
    canvas.rect(ACTIV, -BL_X + PAD / 2, STRIP_TOP - 0.40, BL_X - PAD / 2, STRIP_TOP)
    canvas.rect(PSD, -HALF - 0.5, STRIP_TOP - 0.60 - 0.30, HALF + 0.5, STRIP_TOP + 0.30)
    canvas.rect(NWELL, -HALF - 0.5, -HEIGHT, HALF + 0.5, NWELL_TOP)
    canvas.square(ACTIV, 0, VDD_Y, TAP)

    # draw the three gates on one bar, contacted on the axis
    mirrored(canvas, GATPOLY, -LOAD_GATE_X - 0.065, BAR_Y - 0.09, -LOAD_GATE_X + 0.065, STRIP_TOP + 0.18)
    canvas.rect(GATPOLY, -0.065, BAR_Y - 0.09, 0.065, STRIP_TOP + 0.18)
    canvas.rect(GATPOLY, -LOAD_GATE_X - 0.065, BAR_Y - 0.09, LOAD_GATE_X + 0.065, BAR_Y + 0.09)
    canvas.square(GATPOLY, 0, BAR_Y, PAD)

    # place the contacts and lift bit lines and pre_n
    for x in (-1, 1):
        canvas.square(CONT, x * HALF, STRIP_Y, CONTACT)
        contact_stack(canvas, x * BL_X, STRIP_Y, False)
    canvas.square(CONT, 0, VDD_Y, CONTACT)
    contact_stack(canvas, 0, BAR_Y, True)

    # run the bit lines, pre_n and the supply rail
    mirrored(canvas, METAL2, -BL_X - 0.12, STRIP_Y - 0.15, -BL_X + 0.12, 0)
    canvas.rect(METAL3, -HALF, BAR_Y - 0.12, HALF, BAR_Y + 0.12)
    mirrored(canvas, METAL1, -HALF - 0.15, VDD_Y, -HALF + 0.15, STRIP_Y + 0.13)
    canvas.rect(METAL1, -HALF - 0.15, VDD_Y - 0.15, HALF + 0.15, VDD_Y + 0.15)

    if ports:
        canvas.port(METAL2, "bl", -BL_X, -0.6)
        canvas.port(METAL2, "blb", BL_X, -0.6)
        canvas.port(METAL3, "pre_n", 0, BAR_Y)
        canvas.port(METAL1, "vdd", 0, VDD_Y)
        canvas.port(METAL3, "vss", 0, 0)
    return cell


if __name__ == "__main__":
    write_cell(draw, "precharge")
