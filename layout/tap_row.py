# ============================================================================
# tap_row.py  Substrate and well ties of one column, between cell rows
# ============================================================================

import sys

from kit import Drawing
from bitcell import BITLINE_X, NWELL_X, VDD_LINE_X, VSSA_LINE_X, WIDTH

# ---- Pitch (um) --------------------------------------------------------------
# The row's top edge meets the bottom edge of a cell row, so every cell
# overhang (diffusion 0.15, Metal2 pads 0.19) lies within the ties' spacing.
# Its bottom edge holds the n-tie's buried layer 0.12 um inside, where a
# cell's p+ overhang would form a pnpMPA, so it meets the periphery or the
# bottom edge of another tap row, never a cell row.
HEIGHT = 1.60

# ---- Repeat ----------------------------------------------------------------------
# LU.a and LU.b allow 20 um from any part of a p+ diffusion in the n-well, or
# of an n+ diffusion in the substrate, to a well or substrate tie. The ties sit
# up to 0.92 um inside this row, so a cell row k rows away lies within
# k x 1.38 + 0.92 um of one, and at most 27 cell rows fit between two tap rows
# (13.5 rows each way, 19.6 um). The array and the column place 16 rows
# between a tap row and its mirror, which divides the 256 rows evenly and
# keeps every cell within 8 rows (12.0 um). The kit's deck judges a diffusion
# shape as a whole, and the cell strips run unbroken between tap rows, so the
# deck alone would pass longer runs.
ROWS_BETWEEN = 16

# ---- Ties (um) ------------------------------------------------------------------------
WELL_TIE_Y           = 0.36          # n+ tie in the n-well band, on vdd
WELL_TIE_WIDTH       = 0.90
WELL_TIE_LENGTH      = 0.52          # its buried layer needs 1.00 um (NBL.a)
SUBSTRATE_TIE_Y      = 0.92          # p+ ties on both column edges, shared with the next column
SUBSTRATE_TIE_LENGTH = 0.30
VSS_Y                = (0.97, 1.18)  # Metal1 vss along the row


def stack(drawing, x, y, top):
    """Vias from Metal1 up to the top layer named, on 0.38 um pads."""
    for via, pad in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4")):
        drawing.box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pad == top:
            return
        drawing.box(pad, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def draw(drawing):
    """One column pitch of tap row, origin at its lower left corner."""
    middle = sum(NWELL_X) / 2

    # n-well band and its tie, up to the vdd line
    drawing.box("NWell", NWELL_X[0], 0.0, NWELL_X[1], HEIGHT)
    drawing.device("ntap1", middle - WELL_TIE_WIDTH / 2, WELL_TIE_Y,
                   w=WELL_TIE_WIDTH * 1e-6, l=WELL_TIE_LENGTH * 1e-6)
    stack(drawing, sum(VDD_LINE_X) / 2, WELL_TIE_Y + WELL_TIE_LENGTH / 2, "Metal4")

    # substrate ties on the column edges
    for x in (0.0, WIDTH):
        drawing.device("ptap1", x - 0.45, SUBSTRATE_TIE_Y, w=0.90e-6, l=SUBSTRATE_TIE_LENGTH * 1e-6)
    drawing.box("Metal1", -0.45, VSS_Y[0], WIDTH + 0.45, VSS_Y[1])

    # vssa tied to vss: Metal1 up and down to the cells' vssa corners, vias to the other edge's line
    drawing.box("Metal1", -0.105, 0.0, 0.105, HEIGHT)
    stack(drawing, WIDTH, sum(VSS_Y) / 2, "Metal4")

    # lines through the row
    for x1, x2 in (BITLINE_X, (WIDTH - BITLINE_X[1], WIDTH - BITLINE_X[0])):
        drawing.box("Metal2", x1, 0.0, x2, HEIGHT)
    for x1, x2 in (VSSA_LINE_X, (WIDTH + VSSA_LINE_X[0], WIDTH + VSSA_LINE_X[1]), VDD_LINE_X):
        drawing.box("Metal4", x1, 0.0, x2, HEIGHT)


def draw_ports(drawing):
    drawing.port("Metal2", "bl", BITLINE_X[0], 0.0, BITLINE_X[1], HEIGHT)
    drawing.port("Metal2", "blb", WIDTH - BITLINE_X[1], 0.0, WIDTH - BITLINE_X[0], HEIGHT)
    drawing.port("Metal4", "vdd", VDD_LINE_X[0], 0.0, VDD_LINE_X[1], HEIGHT)
    drawing.port("Metal4", "vssa", VSSA_LINE_X[0], 0.0, VSSA_LINE_X[1], HEIGHT)
    drawing.port("Metal1", "vss", 0.20, VSS_Y[0], WIDTH - 0.20, VSS_Y[1])


def tap_cell(drawing, name="tap_row_core"):
    """The row as a cell of its own, for arrays and tiles."""
    return drawing.subcell(name, draw)


if __name__ == "__main__":
    drawing = Drawing("tap_row")
    draw(drawing)
    draw_ports(drawing)
    drawing.write(sys.argv[1])
