# ============================================================================
# column_drawn.py  Whole column of 256 rows with its periphery
# ============================================================================

import sys

import precharge
import sense_amp
import tap_row
import wl_driver
import write_driver
from bitcell import BITLINE_X, DIN_LINE_X, HEIGHT, NWELL_X, VDD_LINE_X, VSSA_LINE_X, WIDTH, WORDLINE_Y, core_cell, placement
from kit import Drawing, pya, um

# ---- Stack (um) -----------------------------------------------------------------
# The periphery sits under the array, sense amplifier first. The array is
# sixteen groups of sixteen rows, each between two tap rows as in the signed
# off array, because a tap row meets a cell row with its top edge only: its
# bottom edge holds the n-tie's buried layer 0.12 um inside, where a cell's
# p+ overhang forms a pnpMPA. Two groups meet at the bottom edges of their tap
# rows.
ROWS         = 256
GROUP_ROWS   = tap_row.ROWS_BETWEEN
GROUPS       = ROWS // GROUP_ROWS
GROUP_HEIGHT = GROUP_ROWS * HEIGHT + 2 * tap_row.HEIGHT
BLOCKS       = [sense_amp, write_driver, precharge]
BASE         = {block: sum(other.HEIGHT for other in BLOCKS[:index]) for index, block in enumerate(BLOCKS)}
ARRAY_Y      = sum(block.HEIGHT for block in BLOCKS)
TOP          = ARRAY_Y + GROUPS * GROUP_HEIGHT

# The n-ties' buried layers of two tap rows that meet end 0.24 um apart,
# which NBL.b (1.5 um) forbids, so a bridge joins them.
BRIDGE_HALF  = tap_row.WELL_TIE_Y
BRIDGE_X     = (sum(NWELL_X) / 2 - tap_row.WELL_TIE_WIDTH / 2 - 0.24,
                sum(NWELL_X) / 2 + tap_row.WELL_TIE_WIDTH / 2 + 0.24)

# ---- Row 0's wordline driver (um) --------------------------------------------------
# Placed as the array places an even row's driver. Its vss strip reaches the
# corner pad of row 0's vssa on Metal2, and its vdd runs down on Metal3 to the
# lower tap row's vdd stack, through the tap row's free band under its ties.
GAP       = 1.00
DRIVER_X  = -GAP - wl_driver.WIDTH
VDD_BAR_Y = (0.43, 0.81)             # in the lower tap row, over its vdd stack's Metal3 pad
VDD_PAD_X = 1.80                     # right side of that pad
STUB      = 0.80                     # Metal3 input stubs over the driver


def row_y(row):
    """Lower edge of the cell row, in the column."""
    group, inner = divmod(row, GROUP_ROWS)
    return ARRAY_Y + group * GROUP_HEIGHT + tap_row.HEIGHT + inner * HEIGHT


def wordline_y(row):
    return row_y(row) + sum(WORDLINE_Y) / 2


def box(drawing, layer, x1, y1, x2, y2):
    drawing.box(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def via(drawing, layer, x, y):
    drawing.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def draw_group(drawing, core, taps):
    """Sixteen rows between a tap row and its mirror, origin at the lower tap row's corner."""
    drawing.top.insert(pya.CellInstArray(taps.cell_index(), placement(0, 0.0, False)))
    drawing.top.insert(pya.CellInstArray(taps.cell_index(), placement(0, GROUP_HEIGHT, True)))
    for inner in range(GROUP_ROWS):
        y = tap_row.HEIGHT + inner * HEIGHT + (HEIGHT if inner % 2 else 0.0)
        drawing.top.insert(pya.CellInstArray(core.cell_index(), placement(0, y, inner % 2 == 1)))


def draw(drawing):
    """The column, origin at the sense amplifier's lower left corner."""
    core = core_cell(drawing)
    taps = tap_row.tap_cell(drawing)
    group = drawing.subcell("column_group", draw_group, core, taps)
    for index in range(GROUPS):
        y = ARRAY_Y + index * GROUP_HEIGHT
        drawing.top.insert(pya.CellInstArray(group.cell_index(), pya.Trans(0, um(y))))
        if index:
            drawing.box("nBuLay", BRIDGE_X[0], y - BRIDGE_HALF, BRIDGE_X[1], y + BRIDGE_HALF)

    # periphery
    for block, cell in ((sense_amp, sense_amp.sense_amp_cell(drawing)),
                        (write_driver, write_driver.write_driver_cell(drawing)),
                        (precharge, precharge.precharge_cell(drawing))):
        drawing.top.insert(pya.CellInstArray(cell.cell_index(), pya.Trans(0, um(BASE[block]))))

    # row 0's driver and its wordline
    driver = wl_driver.driver_cell(drawing)
    driver_y = wordline_y(0) - wl_driver.WL_Y
    drawing.top.insert(pya.CellInstArray(driver.cell_index(), pya.Trans(um(DRIVER_X), um(driver_y))))
    box(drawing, "Metal3", DRIVER_X + wl_driver.WIDTH, wordline_y(0) - 0.10, 0.0, wordline_y(0) + 0.10)

    # its vss, onto row 0's vssa corner pad
    box(drawing, "Metal2", DRIVER_X + wl_driver.WIDTH - 0.20, driver_y + wl_driver.VSS_Y[0],
        0.19, driver_y + wl_driver.VSS_Y[1])

    # its vdd, down to the tap row's vdd stack
    vdd_x = DRIVER_X + wl_driver.VDD_TAP[0]
    vdd_y = driver_y + wl_driver.VDD_TAP[1]
    via(drawing, "Via2", vdd_x, vdd_y)
    box(drawing, "Metal3", vdd_x - 0.15, ARRAY_Y + VDD_BAR_Y[0], vdd_x + 0.15, vdd_y + 0.15)
    box(drawing, "Metal3", vdd_x - 0.15, ARRAY_Y + VDD_BAR_Y[0], VDD_PAD_X, ARRAY_Y + VDD_BAR_Y[1])

    # wl_en up to a Metal3 stub over the driver
    en_x, en_y = DRIVER_X + wl_driver.WL_EN_TAP[0], driver_y + wl_driver.WL_EN_TAP[1]
    via(drawing, "Via2", en_x, en_y)
    box(drawing, "Metal3", en_x - 0.15, en_y - 0.15, en_x + 0.15, en_y + STUB)


def draw_ports(drawing):
    """Pins at the bottom edge, control lines at both side edges, bitlines at the top, wordlines at the right."""
    reach = 0.40
    lines = {
        "dout":   ("Metal2", BITLINE_X),
        "dout_b": ("Metal2", (WIDTH - BITLINE_X[1], WIDTH - BITLINE_X[0])),
        "din":    ("Metal4", DIN_LINE_X),
        "vdd":    ("Metal4", VDD_LINE_X),
        "vss":    ("Metal4", VSSA_LINE_X),
    }
    for name, (layer, (x1, x2)) in lines.items():
        drawing.port(layer, name, x1, 0.0, x2, reach)
    drawing.port("Metal2", "bl", BITLINE_X[0], TOP - reach, BITLINE_X[1], TOP)
    drawing.port("Metal2", "blb", WIDTH - BITLINE_X[1], TOP - reach, WIDTH - BITLINE_X[0], TOP)

    for name, block, (y1, y2) in (("sae", sense_amp, sense_amp.SAE_Y), ("we", write_driver, write_driver.WE_Y),
                                  ("pre_b", precharge, precharge.PRE_B_Y)):
        for x1 in (0.0, WIDTH - reach):
            drawing.port("Metal3", name, x1, BASE[block] + y1, x1 + reach, BASE[block] + y2)

    # row 0's driver inputs
    driver_y = wordline_y(0) - wl_driver.WL_Y
    en_x, en_y = DRIVER_X + wl_driver.WL_EN_TAP[0], driver_y + wl_driver.WL_EN_TAP[1]
    drawing.port("Metal3", "wl_en", en_x - 0.15, en_y + STUB - 0.30, en_x + 0.15, en_y + STUB)
    sel_y = driver_y + wl_driver.INPUT_Y
    drawing.port("Metal1", "sel", DRIVER_X + wl_driver.SEL_N_X - 0.13, sel_y - 0.08,
                 DRIVER_X + wl_driver.SEL_P_X + 0.13, sel_y + 0.08)

    # every wordline at the right edge, row 0's as wl
    for row in range(ROWS):
        y = wordline_y(row)
        drawing.port("Metal3", f"wl{row}" if row else "wl", WIDTH - reach, y - 0.10, WIDTH, y + 0.10)


if __name__ == "__main__":
    drawing = Drawing("column_drawn")
    draw(drawing)
    draw_ports(drawing)
    drawing.write(sys.argv[1])
