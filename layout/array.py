# ============================================================================
# array.py  32 x 16 bitcells, tap row and wordline drivers
# ============================================================================

import sys

import tap_row
import wl_driver
from bitcell import BITLINE_X, HEIGHT, VDD_LINE_X, VSSA_LINE_X, WIDTH, WORDLINE_Y, core_cell, placement
from kit import Drawing, pya, um

# ---- Array -------------------------------------------------------------------
# A tap row lies under row 0 and another, mirrored, over row 15, so each
# meets a cell row's bottom edge with its own top edge. Its bottom edge holds
# the n-tie's buried layer 0.12 um from the edge, where a cell's p+ overhang
# would form a pnpMPA, so one tap row between rows 7 and 8 is not drawn.
COLUMNS  = 32
ROWS     = 16
RIGHT    = COLUMNS * WIDTH
TOP      = ROWS * HEIGHT + 2 * tap_row.HEIGHT

# ---- Drivers (um) -----------------------------------------------------------------
# Even rows are driven from the left, odd rows from the right, so the 2.00 um
# driver has two row pitches. The driver's wl pin faces the array.
GAP        = 1.00                    # driver edge to the array edge
LEFT_X     = -GAP - wl_driver.WIDTH
RIGHT_X    = RIGHT + GAP + wl_driver.WIDTH
STRAP_HALF = 0.15                    # Metal3 vss, vdd and wl_en lines over the drivers
VSS_BAR_Y  = (-1.00, -0.80)          # Metal3 under the array to the vssa lines
VDD_BAR_Y  = (-1.80, -1.60)          # Metal3 under the array to the vdd lines
WL_EN_BAR_Y = (TOP + 0.90, TOP + 1.20)
STRAP_LOW  = VDD_BAR_Y[0]

drawing = Drawing("array")
core = core_cell(drawing)
taps = tap_row.tap_cell(drawing)
driver = wl_driver.driver_cell(drawing)


def row_base(row):
    return tap_row.HEIGHT + row * HEIGHT


def wordline_y(row):
    """The wordline lies on the cell's centre line, so mirrored rows keep it in place."""
    return row_base(row) + sum(WORDLINE_Y) / 2


def on_driver(row, x, y):
    """A point of the driver of row, in the array's coordinates."""
    if row % 2:
        return RIGHT_X - x, wordline_y(row) + wl_driver.WL_Y - y
    return LEFT_X + x, wordline_y(row) - wl_driver.WL_Y + y


def box(layer, x1, y1, x2, y2):
    drawing.box(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def via(layer, x, y):
    drawing.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


# ---- Cells and tap rows ------------------------------------------------------------
for column in range(COLUMNS):
    drawing.top.insert(pya.CellInstArray(taps.cell_index(), placement(column, 0.0, False)))
    drawing.top.insert(pya.CellInstArray(taps.cell_index(), placement(column, TOP, True)))
    for row in range(ROWS):
        y = row_base(row) + (HEIGHT if row % 2 else 0.0)
        drawing.top.insert(pya.CellInstArray(core.cell_index(), placement(column, y, row % 2 == 1)))

# ---- Drivers and their wordlines -----------------------------------------------------
for row in range(ROWS):
    y = wordline_y(row)
    if row % 2:
        trans = pya.Trans(pya.Trans.R180, um(RIGHT_X), um(y + wl_driver.WL_Y))
        box("Metal3", RIGHT_X - wl_driver.WIDTH, y - 0.10, RIGHT, y + 0.10)
    else:
        trans = pya.Trans(um(LEFT_X), um(y - wl_driver.WL_Y))
        box("Metal3", LEFT_X + wl_driver.WIDTH, y - 0.10, 0.0, y + 0.10)
    drawing.top.insert(pya.CellInstArray(driver.cell_index(), trans))

    x1, y1 = on_driver(row, wl_driver.SEL_N_X - 0.13, wl_driver.INPUT_Y - 0.08)
    x2, y2 = on_driver(row, wl_driver.SEL_P_X + 0.13, wl_driver.INPUT_Y + 0.08)
    drawing.port("Metal1", f"sel{row}", min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))

# ---- Lines over the drivers ------------------------------------------------------------
# Each side has its own vss, vdd and wl_en lines on Metal3. The vss and vdd
# lines reach the array's own vssa (joined to vss in the tap row) and vdd
# lines under row 0, and only wl_en crosses over the array, above row 15.
ends = {side: [on_driver(row, 0, y)[1] for row in range(side, ROWS, 2) for y in (0, wl_driver.HEIGHT)] for side in (0, 1)}
lowest = {side: min(ends[side]) for side in (0, 1)}
top = max(max(ends[0]), max(ends[1])) + 0.10
for side in (0, 1):
    for name, (x, y), bottom, end in (("vss", wl_driver.VSS_TAP, VSS_BAR_Y[0], top),
                                      ("vdd", wl_driver.VDD_TAP, VDD_BAR_Y[0], top),
                                      ("wl_en", wl_driver.WL_EN_TAP, lowest[side] - 0.20, WL_EN_BAR_Y[1])):
        line_x = on_driver(side, x, y)[0]
        shape = drawing.port if side == 0 else (lambda layer, label, *corners: box(layer, *corners))
        shape("Metal3", name, line_x - STRAP_HALF, bottom, line_x + STRAP_HALF, end)
        for row in range(side, ROWS, 2):
            via("Via2", *on_driver(row, x, y))

# wl_en across the top
left_en = on_driver(0, *wl_driver.WL_EN_TAP)[0]
right_en = on_driver(1, *wl_driver.WL_EN_TAP)[0]
box("Metal3", left_en - STRAP_HALF, WL_EN_BAR_Y[0], right_en + STRAP_HALF, WL_EN_BAR_Y[1])

# vss and vdd under row 0, to the vssa lines on the array's edges and the vdd lines of the edge columns
for side, edge, column, inward in ((0, 0.0, 0, 0.15), (1, RIGHT, COLUMNS - 1, -0.15)):
    vss_x = on_driver(side, *wl_driver.VSS_TAP)[0]
    vdd_x = on_driver(side, *wl_driver.VDD_TAP)[0]
    centre = column * WIDTH + (WIDTH - sum(VDD_LINE_X) / 2 if column % 2 else sum(VDD_LINE_X) / 2)
    box("Metal3", vss_x - inward, VSS_BAR_Y[0], edge + inward, VSS_BAR_Y[1])
    box("Metal4", edge + VSSA_LINE_X[0], VSS_BAR_Y[0] - 0.05, edge + VSSA_LINE_X[1], 0.0)
    via("Via3", edge, sum(VSS_BAR_Y) / 2)
    box("Metal3", vdd_x - inward, VDD_BAR_Y[0], centre + inward, VDD_BAR_Y[1])
    box("Metal4", centre - 0.10, VDD_BAR_Y[0] - 0.05, centre + 0.10, 0.0)
    via("Via3", centre, sum(VDD_BAR_Y) / 2)

# ---- Bitlines ------------------------------------------------------------------------------
for column in range(COLUMNS):
    left = column * WIDTH
    near = BITLINE_X
    far = (WIDTH - BITLINE_X[1], WIDTH - BITLINE_X[0])
    bl, blb = (far, near) if column % 2 else (near, far)
    drawing.port("Metal2", f"bl{column}", left + bl[0], 0.0, left + bl[1], TOP)
    drawing.port("Metal2", f"blb{column}", left + blb[0], 0.0, left + blb[1], TOP)

drawing.write(sys.argv[1])
