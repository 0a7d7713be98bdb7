# ============================================================================
# write_driver.py  Write driver layout, turned pull-down stacks and gating
# ============================================================================

import sys

from kit import Drawing

# ---- Column frame (um) -----------------------------------------------------
WIDTH      = 2.50
BL_X       = 0.65                    # centres of the bitcell's Metal2 tracks
BLB_X      = 1.85
TRACK      = 0.10                    # half width of a bitline track
CENTRE_X   = 1.25                    # via column between the bitlines
VSS_COLUMN = (0.00, 0.16)            # Metal1, joins every vss rail
VDD_COLUMN = (2.16, 2.32)            # Metal1, held 0.18 um off the next column's vss
VSS_RAIL_X = (0.00, 1.98)
VDD_RAIL_X = (0.34, 2.32)
VSS_RAIL   = 0.30
VDD_RAIL   = 0.46

# ---- Pull-down blocks ------------------------------------------------------
FINGER = 1.75                        # one finger of each stack device a row
GAP    = 1.05                        # gate contacts between the two rows
LOWER  = 0.30                        # contact heights above the lower row
UPPER  = 0.75

drawing = Drawing("write_driver")


def via(x, y, bottom="Metal1", top="Metal2"):
    drawing.device("via_stack", x, y, b_layer=bottom, t_layer=top, vn_columns=1, vn_rows=1)


def gate_contact(x, y):
    drawing.device("via_stack", x, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def vss_rail(y):
    drawing.box("Metal1", VSS_RAIL_X[0], y, VSS_RAIL_X[1], y + VSS_RAIL)
    drawing.device("ptap1", 0.42, y - 0.03, w=1.6e-6, l=0.36e-6)
    return y


# The ntap is a 0.52 um square, so that its buried layer is 1 um wide (NBL.a)
# and stays 1.5 um from the next column's (NBL.b).
def vdd_rail(y):
    drawing.box("Metal1", VDD_RAIL_X[0], y, VDD_RAIL_X[1], y + VDD_RAIL)
    drawing.device("ntap1", 0.99, y - 0.03, w=0.52e-6, l=0.52e-6)
    return y


def patch(layer, x, y, reach):
    """Via landing stretched along y to the layer's minimum area."""
    drawing.box(layer, x - 0.145, min(y - 0.10, y + reach), x + 0.145, max(y + 0.10, y + reach))


def riser(x, y1, y2):
    drawing.box("Metal1", x - 0.08, y1, x + 0.08, y2)


# ---- Pull-down block ---------------------------------------------------------
def stack_block(rail, left, line_x, vss_x, contacts):
    """Two rows of one finger per stack device, gates run through the gap.
    contacts holds (gate x, lower or upper, via top layer) per gate."""
    row_low  = rail + VSS_RAIL + 0.36
    gap      = row_low + FINGER
    row_high = gap + GAP
    top      = row_high + FINGER
    for bottom in (row_low, row_high):
        for finger in range(2):
            drawing.device("nmos", left + 0.51 * finger, bottom, w=FINGER * 1e-6, l=0.13e-6, ng=1)
        for offset in (0.30, 0.875, 1.45):
            via(line_x, bottom + offset)

    # gates through the gap
    for finger in range(2):
        x = left + 0.34 + 0.51 * finger
        drawing.box("GatPoly", x, gap, x + 0.13, row_high)

    # gate contacts to the via column
    for gate_x, height, layer in contacts:
        y = gap + height
        gate_contact(gate_x, y)
        drawing.box("Metal1", min(gate_x - 0.13, CENTRE_X - 0.145), y - 0.105,
                    max(gate_x + 0.13, CENTRE_X + 0.145), y + 0.105)
        via(CENTRE_X, y, top=layer)
        if layer == "Metal3":
            patch("Metal2", CENTRE_X, y, 0.40 if height == UPPER else -0.40)

    # vss strips to both rails
    riser(vss_x, rail + VSS_RAIL, row_low)
    riser(vss_x, top, top + 0.36)
    return gap, top + 0.36


# ---- Nor row -----------------------------------------------------------------
def nor_row(rail):
    """Nor with its vdd strip on the right and its output on the left.
    Returns the NMOS top, the contact height and the PMOS bottom."""
    left     = 0.45
    n_bottom = rail + VSS_RAIL + 0.36
    n_top    = n_bottom + 0.30
    strap    = n_top + 0.285
    contact  = n_top + 0.70
    p_bottom = n_top + 1.10
    for finger in range(2):
        drawing.device("nmos", left + 0.51 * finger, n_bottom, w=0.3e-6, l=0.13e-6, ng=1)
        drawing.device("pmos", left + 0.51 * finger, p_bottom, w=0.6e-6, l=0.13e-6, ng=1)
        x = left + 0.34 + 0.51 * finger
        drawing.box("GatPoly", x, n_top, x + 0.13, p_bottom)
        gate_contact(x + 0.065, contact)
        via(x + 0.065, contact)
        drawing.box("Metal1", x - 0.08, contact - 0.105, x + 0.21, contact + 0.215)

    # supplies
    riser(left + 0.66, rail + VSS_RAIL, n_bottom)
    riser(left + 1.17, p_bottom + 0.60, p_bottom + 1.08)

    # output strap and riser, kept 0.2 um off the input contacts
    riser(left + 0.15, n_top, strap)
    riser(left + 1.17, n_top, strap)
    drawing.box("Metal1", left - 0.09, strap - 0.105, left + 1.25, strap + 0.105)
    drawing.box("Metal1", left - 0.09, strap, left + 0.07, p_bottom + 0.30)
    return n_top, contact, p_bottom


# ---- Inverter row ------------------------------------------------------------
def inverter_row(rail):
    """we and din inverters, PMOS on the vdd rail below. Returns the PMOS
    bottom, the contact height and the NMOS top."""
    p_bottom = rail + VDD_RAIL + 0.48
    n_bottom = p_bottom + 0.98
    contact  = p_bottom + 0.585
    for finger in range(2):
        drawing.device("pmos", 0.33 + 0.68 * finger, p_bottom, w=0.3e-6, l=0.3e-6, ng=1)
        drawing.device("nmos", 0.50 + 0.51 * finger, n_bottom, w=0.3e-6, l=0.13e-6, ng=1)

    # supplies
    riser(1.16, rail + VDD_RAIL, p_bottom)
    riser(1.16, n_bottom + 0.30, n_bottom + 0.66)

    # we_b on the left, din_b on the right
    drawing.box("Metal1", 0.40, p_bottom + 0.30, 0.56, n_bottom + 0.16)
    drawing.box("Metal1", 0.40, n_bottom, 0.73, n_bottom + 0.16)
    drawing.box("Metal1", 1.76, p_bottom + 0.30, 1.92, n_bottom + 0.16)
    drawing.box("Metal1", 1.59, n_bottom, 1.92, n_bottom + 0.16)

    # gates bridged from PMOS to NMOS
    for x in (0.84, 1.35):
        drawing.box("GatPoly", x, p_bottom + 0.30, x + 0.13, n_bottom)
        gate_contact(x + 0.065, contact)
        drawing.box("Metal1", x - 0.08, contact - 0.105, x + 0.21, contact + 0.215)
    return p_bottom, contact, n_bottom + 0.30


# ---- Floorplan, bottom to top ------------------------------------------------
RAIL_A = vss_rail(0.20)
BLB_GAP, RAIL_B = stack_block(RAIL_A, 0.68, BLB_X, 0.83,
                              ((1.085, LOWER, "Metal3"), (1.595, UPPER, "Metal2")))
vss_rail(RAIL_B)
NOR_B_NMOS, NOR_B_CONTACT, NOR_B_PMOS = nor_row(RAIL_B)
RAIL_C = vdd_rail(NOR_B_PMOS + 0.60 + 0.48)
INVERTER_PMOS, INVERTER_CONTACT, INVERTER_NMOS = inverter_row(RAIL_C)
RAIL_D = vss_rail(INVERTER_NMOS + 0.36)
NOR_A_NMOS, NOR_A_CONTACT, NOR_A_PMOS = nor_row(RAIL_D)
RAIL_E = vdd_rail(NOR_A_PMOS + 0.60 + 0.48)
RAIL_F = vss_rail(RAIL_E + VDD_RAIL + 0.74)
BL_GAP, RAIL_G = stack_block(RAIL_F, 0.50, BL_X, 1.67,
                             ((0.905, LOWER, "Metal2"), (1.415, UPPER, "Metal3")))
vss_rail(RAIL_G)
HEIGHT = RAIL_G + VSS_RAIL + 0.20

# ---- Supply columns and wells ------------------------------------------------
drawing.box("Metal1", VSS_COLUMN[0], RAIL_A, VSS_COLUMN[1], RAIL_G + VSS_RAIL)
drawing.box("Metal1", VDD_COLUMN[0], RAIL_C, VDD_COLUMN[1], RAIL_E + VDD_RAIL)
drawing.box("NWell", 0.0, NOR_B_PMOS - 0.31, WIDTH, INVERTER_PMOS + 0.61)
drawing.box("NWell", 0.0, NOR_A_PMOS - 0.31, WIDTH, RAIL_E + 0.73)

# ---- Bitlines ------------------------------------------------------------------
# Over the gating the bitlines climb to Metal4, which leaves Metal2 and
# Metal3 to the gate nets and keeps them two layers off the bitlines.
LOW_HOP  = RAIL_B + 0.15
HIGH_HOP = RAIL_F + 0.15
for x in (BL_X, BLB_X):
    drawing.box("Metal2", x - TRACK, 0.0, x + TRACK, LOW_HOP + 0.10)
    drawing.box("Metal2", x - TRACK, HIGH_HOP - 0.10, x + TRACK, HEIGHT)
    drawing.box("Metal4", x - TRACK, LOW_HOP - 0.10, x + TRACK, HIGH_HOP + 0.10)
    for y in (LOW_HOP, HIGH_HOP):
        via(x, y, "Metal2", "Metal4")
        patch("Metal3", x, y - 0.25, 0.50)

# ---- Gate nets ---------------------------------------------------------------
LEFT_INPUT  = 0.855                  # nor gate next to the output
RIGHT_INPUT = 1.365                  # nor gate next to the vdd strip
STRAP_B     = NOR_B_NMOS + 0.285

# gate_blb down to its block
via(CENTRE_X, STRAP_B)
drawing.box("Metal2", CENTRE_X - 0.10, BLB_GAP + UPPER, CENTRE_X + 0.10, STRAP_B)

# gate_bl up from the nor output strip to its block
GATE_BL_Y = NOR_A_PMOS + 0.30
via(0.60, GATE_BL_Y)
drawing.box("Metal2", 0.50, GATE_BL_Y, 0.70, RAIL_E + 0.23)
drawing.box("Metal2", 0.50, RAIL_E + 0.13, CENTRE_X + 0.10, RAIL_E + 0.33)
drawing.box("Metal2", CENTRE_X - 0.10, RAIL_E + 0.13, CENTRE_X + 0.10, BL_GAP + LOWER)

# we_b from the left inverter output to the left input of both nors
WE_B_Y = INVERTER_PMOS + 0.15
via(0.485, WE_B_Y)
drawing.box("Metal2", 0.34, WE_B_Y, 0.54, INVERTER_NMOS + 0.35)
drawing.box("Metal2", 0.34, INVERTER_NMOS + 0.15, LEFT_INPUT + 0.10, INVERTER_NMOS + 0.35)
drawing.box("Metal2", LEFT_INPUT - 0.10, INVERTER_NMOS + 0.15, LEFT_INPUT + 0.10, NOR_A_CONTACT)
drawing.box("Metal2", 0.34, RAIL_C, 0.54, WE_B_Y)
drawing.box("Metal2", 0.34, RAIL_C, LEFT_INPUT + 0.10, RAIL_C + 0.20)
drawing.box("Metal2", LEFT_INPUT - 0.10, NOR_B_CONTACT, LEFT_INPUT + 0.10, RAIL_C + 0.20)

# din_b from the right inverter output to the right input of nor B
DIN_B_Y = INVERTER_PMOS + 0.15
via(1.83, DIN_B_Y)
drawing.box("Metal2", 1.73, RAIL_C + 0.25, 1.93, DIN_B_Y)
drawing.box("Metal2", RIGHT_INPUT - 0.10, RAIL_C + 0.25, 1.93, RAIL_C + 0.45)
drawing.box("Metal2", RIGHT_INPUT - 0.10, NOR_B_CONTACT, RIGHT_INPUT + 0.10, RAIL_C + 0.45)

# din from the inverter to the right input of nor A
via(1.415, INVERTER_CONTACT)
drawing.box("Metal2", RIGHT_INPUT - 0.10, INVERTER_CONTACT, RIGHT_INPUT + 0.10, NOR_A_CONTACT)

# we on Metal3 from block to block, jogging to the inverter
via(0.905, INVERTER_CONTACT, top="Metal3")
patch("Metal2", 0.905, INVERTER_CONTACT, 0.40)
drawing.box("Metal3", CENTRE_X - 0.10, BLB_GAP + LOWER, CENTRE_X + 0.10, BL_GAP + UPPER)
drawing.box("Metal3", 0.905, INVERTER_CONTACT - 0.10, CENTRE_X + 0.10, INVERTER_CONTACT + 0.10)

# ---- Ports -----------------------------------------------------------------------
drawing.port("Metal2", "bl", BL_X - TRACK, HIGH_HOP - 0.10, BL_X + TRACK, HEIGHT)
drawing.port("Metal2", "blb", BLB_X - TRACK, HIGH_HOP - 0.10, BLB_X + TRACK, HEIGHT)
drawing.port("Metal2", "din", RIGHT_INPUT - 0.10, INVERTER_CONTACT, RIGHT_INPUT + 0.10, NOR_A_CONTACT)
drawing.port("Metal3", "we", CENTRE_X - 0.10, BLB_GAP + LOWER, CENTRE_X + 0.10, BL_GAP + UPPER)
drawing.port("Metal1", "vss", VSS_RAIL_X[0], RAIL_D, VSS_RAIL_X[1], RAIL_D + VSS_RAIL)
drawing.port("Metal1", "vdd", VDD_RAIL_X[0], RAIL_C, VDD_RAIL_X[1], RAIL_C + VDD_RAIL)

drawing.write(sys.argv[1])
