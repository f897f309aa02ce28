# sram_cell layout
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))
from layers import (ACTIV, CONT, GATPOLY, METAL1, METAL2, METAL3, NWELL, PSD, VIA1, VIA2,
                    Canvas, write_cell)

# pitch, set by the inverter row and the cross-coupling band
WIDTH = 2.74
HEIGHT = 2.63
HALF = WIDTH / 2

# column positions from the cell's axis
BL_X = 0.48              # bit-line contact and Metal2 line
GATE_INNER = 0.83        # inner edge of each inverter's gate

# row positions from the bit-line edge
WL_Y = 0.29              # pass-gate poly
WL_CONTACT_Y = 0.60      # word-line contact stack and Metal3 line
PD_Y = 0.87              # pull-down row
CROSS_LOW_Y = 1.26       # cross-coupling poly from the left gate
CROSS_HIGH_Y = 1.665     # cross-coupling poly from the right gate
PU_Y = 2.04              # pull-up row
NWELL_BOTTOM = 1.45

CONTACT = 0.16
VIA = 0.19
PAD = 0.30               # Activ and poly around a contact
M1_PAD = 0.31
M2_PAD = (0.29, 0.50)
TAP = 0.36


def mirrored(canvas, layer, left, bottom, right, top):
    canvas.rect(layer, left, bottom, right, top)
    canvas.rect(layer, -right, bottom, -left, top)


def contact_stack(canvas, x, y, to_metal3):
    canvas.square(CONT, x, y, CONTACT)
    canvas.square(METAL1, x, y, M1_PAD)
    canvas.square(VIA1, x, y, VIA)
    if to_metal3:
        canvas.box(METAL2, x, y, *M2_PAD)
        canvas.square(VIA2, x, y, VIA)


def draw(layout, name="sram_cell", ports=True):
    # draw about the vertical axis, shifted so that the cell spans 0 to WIDTH
    cell = layout.create_cell(name)
    canvas = Canvas(layout, cell, dx=HALF)

    # draw the n-channel Activ: bit-line pad, pass gate, pull-down row
    mirrored(canvas, ACTIV, -BL_X - PAD / 2, -PAD / 2, -BL_X + PAD / 2, PAD / 2)
    mirrored(canvas, ACTIV, -BL_X - 0.075, PAD / 2, -BL_X + 0.075, PD_Y - 0.15)
    mirrored(canvas, ACTIV, -HALF - PAD / 2, PD_Y - 0.15, -BL_X + PAD / 2, PD_Y + 0.15)

    # draw the p-channel Activ: source pad, 0.15 um channel, drain pad
    mirrored(canvas, ACTIV, -HALF - PAD / 2, PU_Y - PAD / 2, -HALF + PAD / 2, PU_Y + PAD / 2)
    mirrored(canvas, ACTIV, -HALF + PAD / 2, PU_Y - 0.075, -BL_X - PAD / 2, PU_Y + 0.075)
    mirrored(canvas, ACTIV, -BL_X - PAD / 2, PU_Y - PAD / 2, -BL_X + PAD / 2, PU_Y + PAD / 2)

    # place substrate ties on the corners and the n-well tie on the supply edge
    mirrored(canvas, ACTIV, -HALF - TAP / 2, -TAP / 2, -HALF + TAP / 2, TAP / 2)
    mirrored(canvas, PSD, -HALF - 0.26, -0.26, -HALF + 0.26, 0.26)
    canvas.square(ACTIV, 0, HEIGHT, TAP)

    # draw the wells and the p+ implant of the pull-up row
    canvas.rect(NWELL, -HALF - 0.5, NWELL_BOTTOM, HALF + 0.5, HEIGHT + TAP / 2 + 0.24)
    canvas.rect(PSD, -HALF - 0.5, PU_Y - 0.075 - 0.30, HALF + 0.5, PU_Y + 0.075 + 0.30)

    # draw the word-line poly across both pass gates, with its contact pad on the axis
    canvas.rect(GATPOLY, -BL_X - 0.255, WL_Y - 0.065, BL_X + 0.255, WL_Y + 0.065)
    canvas.rect(GATPOLY, -PAD / 2, WL_Y, PAD / 2, WL_CONTACT_Y + PAD / 2)

    # draw each inverter's gate, 0.13 um on the pull-down and 0.30 um on the pull-up
    mirrored(canvas, GATPOLY, -GATE_INNER - 0.13, PD_Y - 0.15 - 0.18, -GATE_INNER, PU_Y)
    mirrored(canvas, GATPOLY, -GATE_INNER - 0.30, PU_Y - 0.29, -GATE_INNER, PU_Y + 0.075 + 0.18)

    # cross-couple: the left gate reaches qb low, the right gate reaches q high
    canvas.rect(GATPOLY, -GATE_INNER - 0.13, CROSS_LOW_Y - 0.065, BL_X + PAD / 2, CROSS_LOW_Y + 0.065)
    canvas.square(GATPOLY, BL_X, CROSS_LOW_Y, PAD)
    canvas.rect(GATPOLY, -BL_X - PAD / 2, CROSS_HIGH_Y - 0.065, GATE_INNER + 0.13, CROSS_HIGH_Y + 0.065)
    canvas.square(GATPOLY, -BL_X, CROSS_HIGH_Y, PAD)

    # place the contacts
    for x in (-1, 1):
        for y in (PD_Y, PU_Y):
            canvas.square(CONT, x * BL_X, y, CONTACT)
            canvas.square(CONT, x * HALF, y, CONTACT)
        canvas.square(CONT, x * BL_X, CROSS_LOW_Y if x > 0 else CROSS_HIGH_Y, CONTACT)
    canvas.square(CONT, 0, HEIGHT, CONTACT)

    # join each storage node: pull-down drain, cross-coupling contact, pull-up drain
    mirrored(canvas, METAL1, -BL_X - 0.10, PD_Y - 0.13, -BL_X + 0.10, PU_Y + 0.13)

    # tie the pull-down sources to the corner taps, the pull-up sources to the rail
    mirrored(canvas, METAL1, -HALF - 0.15, -0.15, -HALF + 0.15, PD_Y + 0.13)
    mirrored(canvas, METAL1, -HALF - 0.15, PU_Y - 0.13, -HALF + 0.15, HEIGHT)
    canvas.rect(METAL1, -HALF - 0.15, HEIGHT - 0.15, HALF + 0.15, HEIGHT + 0.15)

    # stack the bit-line contacts to Metal2, the corner taps and word line to Metal3
    for x in (-1, 1):
        contact_stack(canvas, x * BL_X, 0, False)
        contact_stack(canvas, x * HALF, 0, True)
    contact_stack(canvas, 0, WL_CONTACT_Y, True)

    # run the bit lines, word line and ground rail
    mirrored(canvas, METAL2, -BL_X - 0.12, -0.15, -BL_X + 0.12, HEIGHT)
    canvas.rect(METAL3, -HALF - 0.15, -0.15, HALF + 0.15, 0.15)
    canvas.rect(METAL3, -HALF, WL_CONTACT_Y - 0.12, HALF, WL_CONTACT_Y + 0.12)

    if ports:
        canvas.port(METAL2, "bl", -BL_X, HEIGHT / 2)
        canvas.port(METAL2, "blb", BL_X, HEIGHT / 2)
        canvas.port(METAL3, "wl", 0, WL_CONTACT_Y)
        canvas.port(METAL1, "vdd", 0, HEIGHT)
        canvas.port(METAL3, "vss", 0, 0)
    return cell


if __name__ == "__main__":
    write_cell(draw, "sram_cell")
