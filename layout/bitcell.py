# ============================================================================
# bitcell.py  Six-transistor SRAM cell with its test frame
# ============================================================================

import sys

from kit import Drawing, pya, um

# ---- Pitch (um) --------------------------------------------------------------
WIDTH  = 2.50
HEIGHT = 3.04                        # rows mirror, sharing bitline and vdd contacts

# ---- Left half, mirrored for the right (um) ---------------------------------------
STRIP_X     = 0.45                   # access and pull-down diffusion, gates along x
PULLUP_X    = 0.45
PULLUP_Y    = 1.85
BITLINE_X   = (0.55, 0.75)           # Metal2, over the strip, far from the next column
NODE_X      = (0.10, 0.26)           # Metal1 storage node on the outer edge
GATE_X      = (0.85, 0.98)           # GatPoly joining pull-down and pull-up gates
VSS_X       = (1.15, 1.35)           # Metal3 on the centre line, off the bitline layer
WORDLINE_Y  = (0.22, 0.35)
VSS_BAR_Y   = (0.97, 1.19)
CROSS_LOW_Y = (0.49, 0.65)           # q to the right gate
CROSS_UP_Y  = (1.40, 1.56)           # qb to the left gate

CONTACT = 0.16
VIA     = 0.19

ACCESS   = dict(w=0.20e-6, l=0.13e-6, ng=1)
PULLDOWN = dict(w=0.30e-6, l=0.13e-6, ng=1)
PULLUP   = dict(w=0.15e-6, l=0.60e-6, ng=1)


def flip(x1, x2):
    return WIDTH - x2, WIDTH - x1


def place(drawing, pcell, x, y, **parameters):
    """Kit device turned so that its gate runs along x, diffusion corner at (x, y)."""
    instance = drawing.device(pcell, 0, 0, 1, False, **parameters)
    active = instance.bbox(drawing.layer("Activ"))
    instance.transform(pya.Trans(um(x) - active.left, um(y) - active.bottom))
    return instance


def both(drawing, layer, x1, y1, x2, y2):
    left, right = flip(x1, x2)
    drawing.box(layer, x1, y1, x2, y2)
    drawing.box(layer, left, y1, right, y2)


def contact(drawing, x, y):
    drawing.box("Cont", x, y, x + CONTACT, y + CONTACT)


def via1(drawing, x, y):
    drawing.box("Via1", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def vss_drop(drawing, x, y):
    """Metal1 up to the vss track, through a Metal2 landing."""
    via1(drawing, x, y)
    drawing.box("Metal2", x - 0.15, y - 0.25, x + 0.15, y + 0.25)
    drawing.box("Via2", x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


# ============================================================================
# Core
# ============================================================================

def draw_core(drawing):
    """One cell, origin at the bitline contact edge, pull-ups under the top edge."""
    right_strip = WIDTH - STRIP_X - 0.30
    right_pullup = WIDTH - PULLUP_X - 0.30

    # access and pull-down stacked on one strip, sharing the storage contact
    for x in (STRIP_X, right_strip):
        place(drawing, "nmos", x, -0.15, **ACCESS)
        place(drawing, "nmos", x, 0.42, **PULLDOWN)
    for x in (PULLUP_X, right_pullup):
        place(drawing, "pmos", x, PULLUP_Y, **PULLUP)
    drawing.box("NWell", 0, PULLUP_Y - 0.31, WIDTH, HEIGHT)

    # wordline
    drawing.box("GatPoly", 0, WORDLINE_Y[0], WIDTH, WORDLINE_Y[1])

    # inverter gates, pull-down to pull-up
    gate_top = PULLUP_Y + 0.97
    both(drawing, "GatPoly", GATE_X[0], 0.76, GATE_X[1], gate_top)
    both(drawing, "GatPoly", STRIP_X + 0.30, 0.76, GATE_X[1], 0.89)
    both(drawing, "GatPoly", PULLUP_X + 0.30, PULLUP_Y + 0.37, GATE_X[1], gate_top)

    # left gate contact, above the pull-downs
    drawing.box("GatPoly", GATE_X[0], CROSS_UP_Y[0] - 0.07, GATE_X[0] + 0.30, CROSS_UP_Y[1] + 0.07)
    contact(drawing, GATE_X[0] + 0.07, CROSS_UP_Y[0])

    # right gate contact, between the wordline and the pull-down gate
    right_gate = flip(*GATE_X)
    drawing.box("GatPoly", right_gate[1] - 0.36, 0.53, right_gate[1], 0.83)
    contact(drawing, right_gate[1] - 0.29, 0.60)

    # q: storage contact, outer edge, pull-up drain, right gate
    drawing.box("Metal1", NODE_X[0], CROSS_LOW_Y[0], right_gate[1] - 0.08, CROSS_LOW_Y[1])
    drawing.box("Metal1", right_gate[1] - 0.34, 0.60, right_gate[1] - 0.08, 0.76)
    drawing.box("Metal1", NODE_X[0], CROSS_LOW_Y[0], NODE_X[1], PULLUP_Y + 0.23)
    drawing.box("Metal1", NODE_X[0], PULLUP_Y + 0.07, PULLUP_X + 0.28, PULLUP_Y + 0.23)

    # qb: storage contact, outer edge, pull-up drain, left gate
    outer = flip(*NODE_X)
    drawing.box("Metal1", right_strip + 0.07, 0.44, WIDTH - NODE_X[0], 0.70)
    drawing.box("Metal1", outer[0], 0.44, outer[1], PULLUP_Y + 0.23)
    drawing.box("Metal1", right_pullup + 0.02, PULLUP_Y + 0.07, outer[1], PULLUP_Y + 0.23)
    drawing.box("Metal1", GATE_X[0] + 0.02, CROSS_UP_Y[0], outer[1], CROSS_UP_Y[1])

    # vss: pull-down sources to the centre track
    drawing.box("Metal1", STRIP_X + 0.03, VSS_BAR_Y[0], right_strip + 0.27, VSS_BAR_Y[1])
    vss_drop(drawing, WIDTH / 2, sum(VSS_BAR_Y) / 2)
    drawing.box("Metal3", VSS_X[0], 0, VSS_X[1], HEIGHT)

    # bitlines, contact shared with the row below
    both(drawing, "Metal1", STRIP_X - 0.05, -0.115, BITLINE_X[1] + 0.09, 0.115)
    via1(drawing, sum(BITLINE_X) / 2, 0)
    via1(drawing, WIDTH - sum(BITLINE_X) / 2, 0)
    both(drawing, "Metal2", BITLINE_X[0], 0, BITLINE_X[1], HEIGHT)

    # vdd rail, shared with the row above
    drawing.box("Metal1", 0, HEIGHT - 0.10, WIDTH, HEIGHT + 0.10)


def core_cell(drawing, name="bitcell_core"):
    """The core as a cell of its own, for arrays."""
    cell = drawing.layout.create_cell(name)
    top, drawing.top = drawing.top, cell
    draw_core(drawing)
    drawing.top = top
    return cell


# ============================================================================
# Test frame
# ============================================================================

def draw_frame(drawing):
    """Substrate tie under the cell, well tie over it, wordline contact at the side."""
    middle = WIDTH / 2

    # substrate tie to the vss track
    drawing.device("ptap1", middle - 0.39, -1.40, w=0.78e-6, l=0.78e-6)
    drawing.box("Metal3", VSS_X[0], -1.20, VSS_X[1], 0)
    vss_drop(drawing, middle, -1.01)

    # well tie to the vdd rail
    drawing.device("ntap1", middle - 0.50, 3.55, w=1.0e-6, l=0.78e-6)
    drawing.box("NWell", 0, HEIGHT, WIDTH, 4.60)
    drawing.box("Metal1", middle - 0.35, HEIGHT, middle + 0.35, 3.80)

    # wordline contact
    drawing.box("GatPoly", WIDTH, WORDLINE_Y[0], WIDTH + 0.45, WORDLINE_Y[1])
    drawing.box("GatPoly", WIDTH + 0.15, 0.135, WIDTH + 0.45, 0.435)
    contact(drawing, WIDTH + 0.22, 0.205)


def draw_ports(drawing):
    drawing.port("Metal2", "bl", BITLINE_X[0], -0.30, BITLINE_X[1], HEIGHT)
    left, right = flip(*BITLINE_X)
    drawing.port("Metal2", "blb", left, -0.30, right, HEIGHT)
    drawing.port("Metal3", "vss", VSS_X[0], -1.20, VSS_X[1], HEIGHT)
    drawing.port("Metal1", "vdd", 0, HEIGHT - 0.10, WIDTH, HEIGHT + 0.10)
    drawing.port("Metal1", "wl", WIDTH + 0.12, 0.105, WIDTH + 0.48, 0.465)


if __name__ == "__main__":
    drawing = Drawing("bitcell")
    draw_core(drawing)
    draw_frame(drawing)
    draw_ports(drawing)
    drawing.write(sys.argv[1])
