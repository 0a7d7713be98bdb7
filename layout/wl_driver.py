# ============================================================================
# wl_driver.py  Wordline driver layout, NAND2 and inverter
# ============================================================================

import sys

from kit import Drawing

# ---- Row frame (um) ----------------------------------------------------------
ACTIVE_Y = 0.60                      # every active starts here, gates run along y
RAIL_Y   = (0.10, 0.40)              # Metal1 supply pieces under the devices
VSS_Y    = (0.10, 0.30)              # Metal2 vss across the cell
WL_B_Y   = 0.72                      # Metal2 tracks over the actives
WL_Y     = 1.14
INPUT_Y  = 1.70                      # gate contacts of sel and wl_en
STRAP_Y  = (1.70, 1.88)              # GatPoly joining the inverter gates
WIDTH    = 11.00
HEIGHT   = 2.00

NAND_N_X = 1.38                      # series pull-down, wl_en then sel
NAND_P_X = 3.40                      # parallel pull-up, shared wl_b drain
STRAP_X  = 4.85                      # strap contact, over the NAND's vdd end
INV_P_X  = 5.05
TAP_N_X  = 8.30
INV_N_X  = 10.00

drawing = Drawing("wl_driver")


def gate_contact(x, y):
    drawing.device("via_stack", x, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def via(x, y):
    drawing.device("via_stack", x, y, b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)


def landing(x, y):
    """Metal1 grown upward around a lone via, for the minimum area."""
    drawing.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.21)


def strip_x(left, region, pitch):
    """Centre of the source or drain strip numbered region."""
    return left + 0.15 + pitch * region


def to_rail(x):
    drawing.box("Metal1", x - 0.08, RAIL_Y[0], x + 0.08, ACTIVE_Y + 0.05)


# ---- Devices --------------------------------------------------------------------
drawing.device("ptap1", 0.20, ACTIVE_Y, w=0.78e-6, l=0.78e-6)
drawing.device("nmos", NAND_N_X, ACTIVE_Y, w=0.8e-6, l=0.13e-6, ng=1)
drawing.device("nmos", NAND_N_X + 0.51, ACTIVE_Y, w=0.8e-6, l=0.13e-6, ng=1)
drawing.device("pmos", NAND_P_X, ACTIVE_Y, w=0.6e-6, l=0.13e-6, ng=1)
drawing.device("pmos", NAND_P_X + 0.51, ACTIVE_Y, w=0.6e-6, l=0.13e-6, ng=1)
drawing.device("pmos", INV_P_X, ACTIVE_Y, w=3.0e-6, l=0.25e-6, ng=4)
drawing.device("ntap1", TAP_N_X, ACTIVE_Y, w=1.0e-6, l=0.78e-6)
drawing.device("nmos", INV_N_X, ACTIVE_Y, w=1.0e-6, l=0.13e-6, ng=1)
drawing.box("NWell", 3.05, ACTIVE_Y - 0.31, 9.60, 1.70)

# ---- Supplies ---------------------------------------------------------------------
drawing.box("Metal1", 0.20, RAIL_Y[0], 1.70, RAIL_Y[1])
drawing.box("Metal1", 0.34, RAIL_Y[1] - 0.05, 0.84, ACTIVE_Y + 0.20)
to_rail(strip_x(NAND_N_X, 0, 0.51))
via(0.60, sum(VSS_Y) / 2)

for region in (0, 2):
    to_rail(strip_x(NAND_P_X, region, 0.51))
for region in (0, 2, 4):
    to_rail(strip_x(INV_P_X, region, 0.63))
drawing.box("Metal1", TAP_N_X + 0.08, RAIL_Y[1] - 0.05, TAP_N_X + 0.92, ACTIVE_Y + 0.20)
drawing.port("Metal1", "vdd", 3.30, RAIL_Y[0], TAP_N_X + 1.00, RAIL_Y[1])

drawing.box("Metal1", 10.40, RAIL_Y[0], 10.90, RAIL_Y[1])
to_rail(strip_x(INV_N_X, 1, 0.51))
via(10.66, sum(VSS_Y) / 2)
drawing.port("Metal2", "vss", 0.20, VSS_Y[0], WIDTH, VSS_Y[1])

# ---- Inputs ------------------------------------------------------------------------
EN_N_X  = NAND_N_X + 0.405
SEL_N_X = NAND_N_X + 0.915
SEL_P_X = NAND_P_X + 0.405
EN_P_X  = NAND_P_X + 0.915
for x, top in ((EN_N_X, 1.40), (SEL_N_X, 1.40), (SEL_P_X, 1.20), (EN_P_X, 1.20)):
    drawing.box("GatPoly", x - 0.065, top, x + 0.065, INPUT_Y)
    gate_contact(x, INPUT_Y)
for x in (EN_N_X, EN_P_X):
    via(x, INPUT_Y)
    landing(x, INPUT_Y)
drawing.port("Metal1", "sel", SEL_N_X - 0.13, INPUT_Y - 0.08, SEL_P_X + 0.13, INPUT_Y + 0.08)
drawing.port("Metal2", "wl_en", EN_N_X - 0.145, INPUT_Y - 0.10, EN_P_X + 0.145, INPUT_Y + 0.10)

# ---- NAND output to the inverter gates ------------------------------------------------
via(strip_x(NAND_N_X + 0.51, 1, 0.51), WL_B_Y)
via(strip_x(NAND_P_X, 1, 0.51), WL_B_Y)
drawing.box("Metal2", strip_x(NAND_N_X + 0.51, 1, 0.51) - 0.145, WL_B_Y - 0.10, STRAP_X + 0.10, WL_B_Y + 0.10)
STRAP_MID = sum(STRAP_Y) / 2
drawing.box("Metal2", STRAP_X - 0.10, WL_B_Y - 0.10, STRAP_X + 0.10, STRAP_MID)
via(STRAP_X, STRAP_MID)
landing(STRAP_X, STRAP_MID)
gate_contact(STRAP_X, STRAP_MID)
drawing.box("GatPoly", STRAP_X - 0.15, STRAP_Y[0], INV_N_X + 0.47, STRAP_Y[1])
for finger in range(4):
    x = INV_P_X + 0.34 + 0.63 * finger
    drawing.box("GatPoly", x, ACTIVE_Y + 0.75, x + 0.25, STRAP_Y[0] + 0.05)

# ---- Wordline ----------------------------------------------------------------------------
for region in (1, 3):
    via(strip_x(INV_P_X, region, 0.63), WL_Y)
via(strip_x(INV_N_X, 0, 0.51), WL_Y)
drawing.port("Metal2", "wl", strip_x(INV_P_X, 1, 0.63) - 0.145, WL_Y - 0.10, WIDTH, WL_Y + 0.10)

drawing.write(sys.argv[1])
