# ============================================================================
# wl_driver.py  Wordline driver layout, NAND2 and inverter
# ============================================================================

import sys

import bitcell
from kit import Drawing

# ---- Row frame (um) ----------------------------------------------------------
ACTIVE_Y = 0.60                      # every active starts here, gates run along y
RAIL_Y   = (0.10, 0.40)              # Metal1 supply pieces under the devices
VSS_Y    = (0.10, 0.30)              # Metal2 vss across the cell
WL_B_Y   = 0.72                      # Metal2 tracks over the actives
WL_Y     = 1.14
INPUT_Y  = 1.70                      # gate contacts of sel and wl_en
STRAP_Y  = (1.70, 1.88)              # GatPoly joining the inverter gates
FINGERS  = 5                         # inverter pull-up, 0.75 um each
GATE_L   = 0.18
FINGER_PITCH = GATE_L + 0.38         # the PCell's gate and contact pitch
SHIFT    = FINGERS * FINGER_PITCH - 4 * 0.63   # against the first drawing's four 0.25 um fingers
WIDTH    = 11.00 + SHIFT
HEIGHT   = 2.00
PITCH    = 2 * bitcell.HEIGHT        # drivers alternate sides, one every second row

NAND_N_X = 1.38                      # series pull-down, wl_en then sel
NAND_P_X = 3.40                      # parallel pull-up, shared wl_b drain
STRAP_X  = 4.85                      # strap contact, over the NAND's vdd end
INV_P_X  = 5.05
TAP_N_X  = 8.30 + SHIFT
INV_N_X  = 10.00 + SHIFT

EN_N_X  = NAND_N_X + 0.405
SEL_N_X = NAND_N_X + 0.915
SEL_P_X = NAND_P_X + 0.405
EN_P_X  = NAND_P_X + 0.915

# ---- Vertical supply and wl_en lines of an array, Via2 spots (um) ---------------
VSS_TAP   = (9.75 + SHIFT, sum(VSS_Y) / 2)
VDD_TAP   = (TAP_N_X + 0.50, 0.65)   # Metal2 island over the well tie's Metal1
WL_EN_TAP = (2.70, INPUT_Y)
WL_OUT_X  = 10.85 + SHIFT            # Via2 up to the wordline's Metal3


def gate_contact(drawing, x, y):
    drawing.device("via_stack", x, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def via(drawing, x, y):
    drawing.device("via_stack", x, y, b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)


def landing(drawing, x, y):
    """Metal1 grown upward around a lone via, for the minimum area."""
    drawing.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.21)


def strip_x(left, region, pitch):
    """Centre of the source or drain strip numbered region."""
    return left + 0.15 + pitch * region


def to_rail(drawing, x):
    drawing.box("Metal1", x - 0.08, RAIL_Y[0], x + 0.08, ACTIVE_Y + 0.05)


def draw(drawing, port):
    """The driver, origin at its lower left. port(layer, name, x1, y1, x2, y2) draws each pin."""

    # devices
    drawing.device("ptap1", 0.20, ACTIVE_Y, w=0.78e-6, l=0.78e-6)
    drawing.device("nmos", NAND_N_X, ACTIVE_Y, w=0.8e-6, l=0.13e-6, ng=1)
    drawing.device("nmos", NAND_N_X + 0.51, ACTIVE_Y, w=0.8e-6, l=0.13e-6, ng=1)
    drawing.device("pmos", NAND_P_X, ACTIVE_Y, w=0.6e-6, l=0.13e-6, ng=1)
    drawing.device("pmos", NAND_P_X + 0.51, ACTIVE_Y, w=0.6e-6, l=0.13e-6, ng=1)
    drawing.device("pmos", INV_P_X, ACTIVE_Y, w=FINGERS * 0.75e-6, l=GATE_L * 1e-6, ng=FINGERS)
    drawing.device("ntap1", TAP_N_X, ACTIVE_Y, w=1.0e-6, l=0.78e-6)
    drawing.device("nmos", INV_N_X, ACTIVE_Y, w=1.0e-6, l=0.13e-6, ng=1)
    drawing.box("NWell", 3.05, ACTIVE_Y - 0.31, 9.60 + SHIFT, 1.70)

    # supplies
    drawing.box("Metal1", 0.20, RAIL_Y[0], 1.70, RAIL_Y[1])
    drawing.box("Metal1", 0.34, RAIL_Y[1] - 0.05, 0.84, ACTIVE_Y + 0.20)
    to_rail(drawing, strip_x(NAND_N_X, 0, 0.51))
    via(drawing, 0.60, sum(VSS_Y) / 2)

    for region in (0, 2):
        to_rail(drawing, strip_x(NAND_P_X, region, 0.51))
    for region in range(0, FINGERS + 1, 2):
        to_rail(drawing, strip_x(INV_P_X, region, FINGER_PITCH))
    drawing.box("Metal1", TAP_N_X + 0.08, RAIL_Y[1] - 0.05, TAP_N_X + 0.92, ACTIVE_Y + 0.20)
    drawing.box("Via1", VDD_TAP[0] - 0.095, VDD_TAP[1] - 0.095, VDD_TAP[0] + 0.095, VDD_TAP[1] + 0.095)
    drawing.box("Metal2", VDD_TAP[0] - 0.30, VDD_TAP[1] - 0.13, VDD_TAP[0] + 0.30, VDD_TAP[1] + 0.13)
    port("Metal1", "vdd", 3.30, RAIL_Y[0], TAP_N_X + 1.00, RAIL_Y[1])

    drawing.box("Metal1", 10.40 + SHIFT, RAIL_Y[0], 10.90 + SHIFT, RAIL_Y[1])
    to_rail(drawing, strip_x(INV_N_X, 1, 0.51))
    via(drawing, 10.66 + SHIFT, sum(VSS_Y) / 2)
    port("Metal2", "vss", 0.20, VSS_Y[0], WIDTH, VSS_Y[1])

    # inputs
    for x, top in ((EN_N_X, 1.40), (SEL_N_X, 1.40), (SEL_P_X, 1.20), (EN_P_X, 1.20)):
        drawing.box("GatPoly", x - 0.065, top, x + 0.065, INPUT_Y)
        gate_contact(drawing, x, INPUT_Y)
    for x in (EN_N_X, EN_P_X):
        via(drawing, x, INPUT_Y)
        landing(drawing, x, INPUT_Y)
    port("Metal1", "sel", SEL_N_X - 0.13, INPUT_Y - 0.08, SEL_P_X + 0.13, INPUT_Y + 0.08)
    port("Metal2", "wl_en", EN_N_X - 0.145, INPUT_Y - 0.10, EN_P_X + 0.145, INPUT_Y + 0.10)

    # NAND output to the inverter gates
    via(drawing, strip_x(NAND_N_X + 0.51, 1, 0.51), WL_B_Y)
    via(drawing, strip_x(NAND_P_X, 1, 0.51), WL_B_Y)
    drawing.box("Metal2", strip_x(NAND_N_X + 0.51, 1, 0.51) - 0.145, WL_B_Y - 0.10, STRAP_X + 0.10, WL_B_Y + 0.10)
    strap_middle = sum(STRAP_Y) / 2
    drawing.box("Metal2", STRAP_X - 0.10, WL_B_Y - 0.10, STRAP_X + 0.10, strap_middle)
    via(drawing, STRAP_X, strap_middle)
    landing(drawing, STRAP_X, strap_middle)
    gate_contact(drawing, STRAP_X, strap_middle)
    drawing.box("GatPoly", STRAP_X - 0.15, STRAP_Y[0], INV_N_X + 0.47, STRAP_Y[1])
    for finger in range(FINGERS):
        x = INV_P_X + 0.34 + FINGER_PITCH * finger
        drawing.box("GatPoly", x, ACTIVE_Y + 0.75, x + GATE_L, STRAP_Y[0] + 0.05)

    # wordline
    for region in range(1, FINGERS + 1, 2):
        via(drawing, strip_x(INV_P_X, region, FINGER_PITCH), WL_Y)
    via(drawing, strip_x(INV_N_X, 0, 0.51), WL_Y)
    drawing.box("Metal2", strip_x(INV_P_X, 1, FINGER_PITCH) - 0.145, WL_Y - 0.10, WIDTH, WL_Y + 0.10)

    # up to the row's Metal3 wordline, which runs on into the array
    drawing.box("Via2", WL_OUT_X - 0.095, WL_Y - 0.095, WL_OUT_X + 0.095, WL_Y + 0.095)
    port("Metal3", "wl", WIDTH - 0.75, WL_Y - 0.10, WIDTH, WL_Y + 0.10)


def driver_cell(drawing, name="wl_driver_core"):
    """The driver as a cell of its own, without pin shapes or labels, for arrays."""
    return drawing.subcell(name, draw, lambda layer, label, *box: drawing.box(layer, *box))


if __name__ == "__main__":
    drawing = Drawing("wl_driver")
    draw(drawing, drawing.port)
    drawing.write(sys.argv[1])
