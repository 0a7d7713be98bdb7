# ============================================================================
# tile.py  Four by four bitcells over their tap row
# ============================================================================

import sys

from kit import Drawing, pya
from bitcell import BITLINE_X, HEIGHT, VDD_LINE_X, WIDTH, WORDLINE_Y, core_cell, placement
import tap_row

# ---- Array -------------------------------------------------------------------
COLUMNS = 4
ROWS    = 4

drawing = Drawing("tile")
core = core_cell(drawing)
taps = tap_row.tap_cell(drawing)
bottom = tap_row.HEIGHT
top = bottom + ROWS * HEIGHT


def row_y(row, y1, y2):
    """A span of the cell's own y in row's place, row 0 upright."""
    if row % 2:
        base = bottom + (row + 1) * HEIGHT
        return base - y2, base - y1
    base = bottom + row * HEIGHT
    return base + y1, base + y2


# ---- Tap row and cells --------------------------------------------------------------
# Row 0 sits upright on the tap row, so the tap row meets the cells' bottom edge.
for column in range(COLUMNS):
    drawing.top.insert(pya.CellInstArray(taps.cell_index(), placement(column, 0.0, False)))
    for row in range(ROWS):
        y = bottom + (row + 1) * HEIGHT if row % 2 else bottom + row * HEIGHT
        drawing.top.insert(pya.CellInstArray(core.cell_index(), placement(column, y, row % 2 == 1)))

# ---- Ports ----------------------------------------------------------------------------
right = COLUMNS * WIDTH
for row in range(ROWS):
    y1, y2 = row_y(row, *WORDLINE_Y)
    drawing.port("Metal3", f"wl{row}", 0.0, y1, right, y2)
drawing.port("Metal4", "vdd", VDD_LINE_X[0], 0.0, VDD_LINE_X[1], top)
drawing.port("Metal1", "vss", 0.0, tap_row.VSS_Y[0], right, tap_row.VSS_Y[1])
for column in range(COLUMNS):
    left = column * WIDTH
    near = (BITLINE_X[0], BITLINE_X[1])
    far = (WIDTH - BITLINE_X[1], WIDTH - BITLINE_X[0])
    bl, blb = (far, near) if column % 2 else (near, far)
    drawing.port("Metal2", f"bl{column}", left + bl[0], 0.0, left + bl[1], top)
    drawing.port("Metal2", f"blb{column}", left + blb[0], 0.0, left + blb[1], top)

drawing.write(sys.argv[1])
