# ============================================================================
# write_driver.py  Write driver layout, stacked pull-downs and gating
# ============================================================================

import sys

from kit import Drawing

# ---- Column frame (um) -----------------------------------------------------
WIDTH   = 2.50
BASE    = 0.65                       # room for the bitline jogs at the bottom edge
HEIGHT  = BASE + 14.70
BL_X    = (0.10, 0.30)               # Metal2 bitlines inside the cell
BLB_X   = (2.20, 2.40)
BL_EDGE  = (0.55, 0.75)              # bitlines at the top and bottom edges, as the precharge's
BLB_EDGE = (1.75, 1.95)
JOG      = 0.20
VSS_X   = (0.00, 0.16)               # Metal1 column joining the vss rails
VDD_X   = (2.34, 2.50)               # Metal1 column joining the vdd rails
GBL_X   = (0.565, 0.855)             # Metal3 gate_bl, stack up to row A
DIN_X   = (0.625, 0.915)             # Metal2 din, row A up to row C
DIN_B_X = (0.515, 0.805)             # Metal2 din_b, row C up to row B
WE_B_X  = (1.79, 1.99)               # Metal2 we_b, row A up to row B
WE_X    = (1.15, 1.35)               # Metal3 we, stack up to row C
GBLB_X  = (1.80, 2.00)               # Metal3 gate_blb, stack up to row B

# ---- Pull-down stack ---------------------------------------------------------
STACK_X = 0.06                       # bl, gate_bl, mid_bl, we, vss, we, mid_blb, gate_blb, blb
FINGER  = 1.75                       # two rows of fingers, half of each device
STACK_Y = (BASE + 0.95, BASE + 0.95 + FINGER + 0.30)
GATE_Y  = BASE + 0.15                # gate_bl and gate_blb contacts
WE_Y    = BASE + 0.65                # we strap and its contact

# ---- Rails (bottom of each Metal1 rail) -----------------------------------
# The taps' pSD must stay 0.30 um from every NMOS gate (pSD.j), and the ntap
# is 0.52 um long so that its buried layer is 1 um wide (NBL.a).
V1_Y     = BASE + 5.11
D1_Y     = V1_Y + 3.14
V2_Y     = V1_Y + 5.72
D2_Y     = V1_Y + 8.86
VSS_RAIL = 0.30
VDD_RAIL = 0.46

drawing = Drawing("write_driver")


def gate_contact(x, y):
    drawing.device("via_stack", x, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def via(x, y, top="Metal2"):
    drawing.device("via_stack", x, y, b_layer="Metal1", t_layer=top, vn_columns=1, vn_rows=1)


def region(left, index, pitch):
    """Centre of source or drain region index of a chain of equal devices."""
    return left + 0.15 + pitch * index


def strip(x, y1, y2):
    drawing.box("Metal1", x - 0.08, y1, x + 0.08, y2)


# ---- Stack devices ------------------------------------------------------------
for bottom in STACK_Y:
    for finger in range(4):
        drawing.device("nmos", STACK_X + 0.51 * finger, bottom, w=FINGER * 1e-6, l=0.13e-6, ng=1)

GAP       = (STACK_Y[0] + FINGER, STACK_Y[1])
STACK_TOP = STACK_Y[1] + FINGER
for index in range(5):
    strip(region(STACK_X, index, 0.51), *GAP)
for finger in range(4):
    x = STACK_X + 0.34 + 0.51 * finger
    drawing.box("GatPoly", x, GAP[0], x + 0.13, GAP[1])

# ---- Bitlines ----------------------------------------------------------------
for bottom in STACK_Y:
    for y in (bottom + 0.35, bottom + 0.875, bottom + 1.40):
        via(region(STACK_X, 0, 0.51), y)
        via(region(STACK_X, 4, 0.51), y)

# ---- Stack vss to rail V1 --------------------------------------------------------
strip(region(STACK_X, 2, 0.51), STACK_TOP, V1_Y)

# ---- Stack gates ---------------------------------------------------------------
GBL_GATE  = STACK_X + 0.34
GBLB_GATE = STACK_X + 0.34 + 0.51 * 3
for x in (GBL_GATE, GBLB_GATE):
    drawing.box("GatPoly", x, GATE_Y, x + 0.13, STACK_Y[0])
    gate_contact(x + 0.065, GATE_Y)

WE_LEFT  = STACK_X + 0.34 + 0.51
WE_RIGHT = STACK_X + 0.34 + 0.51 * 2 + 0.13
for x in (WE_LEFT, WE_RIGHT - 0.13):
    drawing.box("GatPoly", x, WE_Y, x + 0.13, STACK_Y[0])
drawing.box("GatPoly", WE_LEFT, WE_Y - 0.15, WE_RIGHT, WE_Y + 0.15)
gate_contact(1.23, WE_Y)

# gate_bl, gate_blb and we leave on Metal3
# The Metal2 pads of the Metal3 stacks are grown to the minimum Metal2 area.
drawing.box("Metal1", GBL_GATE - 0.065, GATE_Y - 0.105, GBL_X[1], GATE_Y + 0.105)
via(0.71, GATE_Y, "Metal3")
drawing.box("Metal2", 0.565, GATE_Y - 0.10, 0.855, GATE_Y + 0.40)
drawing.box("Metal1", 1.695, GATE_Y - 0.15, GBLB_GATE + 0.195, GATE_Y + 0.15)
via(1.84, GATE_Y, "Metal3")
drawing.box("Metal2", 1.695, GATE_Y - 0.10, 1.985, GATE_Y + 0.40)
drawing.box("Metal1", 1.00, WE_Y - 0.105, 1.50, WE_Y + 0.105)
via(1.25, WE_Y, "Metal3")
drawing.box("Metal2", 1.105, WE_Y - 0.10, 1.395, WE_Y + 0.40)


# ---- Nor rows A and B ------------------------------------------------------
def nor_row(bottom):
    """Nor of a data input and we_b, NMOS on the vss side, both NMOS drains
    and the PMOS drain on one strap. Returns the contact and strap heights."""
    left     = 0.45
    top      = bottom + 0.30
    strap    = top + 0.285
    contact  = top + 0.70
    p_bottom = top + 1.10

    for finger in range(2):
        drawing.device("nmos", left + 0.51 * finger, bottom, w=0.3e-6, l=0.13e-6, ng=1)
        drawing.device("pmos", left + 0.51 * finger, p_bottom, w=0.6e-6, l=0.13e-6, ng=1)

    # supplies
    strip(left + 0.66, bottom - 0.36, bottom)
    strip(left + 0.15, p_bottom + 0.60, p_bottom + 1.08)

    # output strap
    drawing.box("Metal1", left + 0.07, strap - 0.105, left + 1.36, strap + 0.105)
    drawing.box("Metal1", left + 0.07, top, left + 0.23, strap)
    drawing.box("Metal1", left + 1.09, top, left + 1.25, strap)
    drawing.box("Metal1", left + 1.16, strap, left + 1.36, p_bottom + 0.30)

    # gates bridged from NMOS to PMOS
    for gate in (left + 0.34, left + 0.85):
        drawing.box("GatPoly", gate, top, gate + 0.13, p_bottom)

    # data input on the left, we_b on the right
    for gate, landing, x1, x2 in ((0.35, 0.32, 0.175, 0.48), (0.85, 0.82, 0.675, 0.98)):
        gate_contact(left + gate, contact)
        via(left + landing, contact)
        drawing.box("Metal1", left + x1, contact - 0.105, left + x2, contact + 0.215)
    return contact, strap


ROW_A = V1_Y + VSS_RAIL + 0.36
ROW_B = V2_Y + VSS_RAIL + 0.36
CONTACT_A, STRAP_A = nor_row(ROW_A)
CONTACT_B, STRAP_B = nor_row(ROW_B)
via(0.71, STRAP_A, "Metal3")
drawing.box("Metal2", 0.565, STRAP_A - 0.40, 0.855, STRAP_A + 0.10)
via(1.40, STRAP_B, "Metal3")
drawing.box("Metal2", 1.255, STRAP_B - 0.40, 1.545, STRAP_B + 0.10)

# ---- Inverter row C ----------------------------------------------------------------
P_C       = D1_Y + VDD_RAIL + 0.48
N_C       = P_C + 0.98
C_CONTACT = P_C + 0.585
for finger in range(2):
    drawing.device("pmos", 0.33 + 0.68 * finger, P_C, w=0.3e-6, l=0.3e-6, ng=1)
    drawing.device("nmos", 0.50 + 0.51 * finger, N_C, w=0.3e-6, l=0.13e-6, ng=1)

# supplies
strip(1.16, D1_Y + VDD_RAIL, P_C)
strip(1.16, N_C + 0.30, V2_Y)

# din_b on the left, we_b on the right
OUTPUT_Y = (N_C, N_C + 0.16)
drawing.box("Metal1", 0.40, P_C + 0.30, 0.56, OUTPUT_Y[1])
drawing.box("Metal1", 0.40, OUTPUT_Y[0], 0.73, OUTPUT_Y[1])
drawing.box("Metal1", 1.76, P_C + 0.30, 1.92, OUTPUT_Y[1])
drawing.box("Metal1", 1.59, OUTPUT_Y[0], 1.92, OUTPUT_Y[1])

# gates bridged from PMOS to NMOS
for p_left, n_left in ((0.67, 0.84), (1.35, 1.35)):
    drawing.box("GatPoly", p_left, P_C + 0.30, p_left + 0.30, N_C - 0.18)
    drawing.box("GatPoly", n_left, N_C - 0.20, n_left + 0.13, N_C)
for x in (0.90, 1.43):
    gate_contact(x, C_CONTACT)
    drawing.box("Metal1", x - 0.145, C_CONTACT - 0.105, x + 0.145, C_CONTACT + 0.215)
via(0.90, C_CONTACT)
via(1.43, C_CONTACT, "Metal3")
drawing.box("Metal2", 1.285, C_CONTACT - 0.40, 1.575, C_CONTACT + 0.10)
via(0.66, N_C + 0.15)
via(1.845, N_C + 0.15)

# ---- Rails and wells ------------------------------------------------------------
for y in (V1_Y, V2_Y):
    drawing.box("Metal1", VSS_X[0], y, 2.16, y + VSS_RAIL)
    drawing.device("ptap1", 0.42, y - 0.03, w=1.6e-6, l=0.36e-6)
for y in (D1_Y, D2_Y):
    drawing.box("Metal1", 0.34, y, WIDTH, y + VDD_RAIL)
    drawing.device("ntap1", 0.42, y - 0.03, w=1.6e-6, l=0.52e-6)
drawing.box("Metal1", VSS_X[0], V1_Y, VSS_X[1], V2_Y + VSS_RAIL)
drawing.box("Metal1", VDD_X[0], D1_Y, VDD_X[1], D2_Y + VDD_RAIL)
drawing.box("NWell", 0.02, ROW_A + 1.10 + 0.30 - 0.31, 2.31, P_C + 0.61)
drawing.box("NWell", 0.07, ROW_B + 1.10 + 0.30 - 0.31, 2.29, HEIGHT)

# ---- Metal2 and Metal3 runs -----------------------------------------------------------
drawing.box("Metal3", GBL_X[0], GATE_Y, GBL_X[1], STRAP_A)
drawing.box("Metal2", DIN_X[0], CONTACT_A, DIN_X[1], C_CONTACT)
drawing.box("Metal2", DIN_X[0], C_CONTACT - 0.10, 1.045, C_CONTACT + 0.10)
drawing.box("Metal2", DIN_B_X[0], N_C + 0.15, DIN_B_X[1], CONTACT_B)
drawing.box("Metal2", DIN_B_X[0], CONTACT_B - 0.10, 0.915, CONTACT_B + 0.10)
for y in (CONTACT_A, CONTACT_B):
    drawing.box("Metal2", 1.125, y - 0.10, WE_B_X[1], y + 0.10)
drawing.box("Metal2", WE_B_X[0], CONTACT_A, WE_B_X[1], CONTACT_B)
drawing.box("Metal3", GBLB_X[0], GATE_Y - 0.10, GBLB_X[1], STRAP_B + 0.10)
drawing.box("Metal3", 1.255, STRAP_B - 0.10, GBLB_X[1], STRAP_B + 0.10)
drawing.box("Metal3", WE_X[0], WE_Y, WE_X[1], C_CONTACT + 0.10)
drawing.box("Metal3", WE_X[0], C_CONTACT - 0.10, 1.575, C_CONTACT + 0.10)

# ---- Ports -----------------------------------------------------------------------------
drawing.port("Metal2", "bl", BL_X[0], JOG, BL_X[1], HEIGHT - JOG)
drawing.port("Metal2", "blb", BLB_X[0], JOG, BLB_X[1], HEIGHT - JOG)
# The bitlines step over to the precharge's tracks at both edges.
for edge, jog in ((0.0, JOG), (HEIGHT - 2 * JOG, HEIGHT - 2 * JOG)):
    drawing.box("Metal2", BL_EDGE[0], edge, BL_EDGE[1], edge + 2 * JOG)
    drawing.box("Metal2", BLB_EDGE[0], edge, BLB_EDGE[1], edge + 2 * JOG)
    drawing.box("Metal2", BL_X[0], jog, BL_EDGE[1], jog + JOG)
    drawing.box("Metal2", BLB_EDGE[0], jog, BLB_X[1], jog + JOG)
drawing.port("Metal2", "din", DIN_X[0], CONTACT_A, DIN_X[1], C_CONTACT)
drawing.port("Metal3", "we", WE_X[0], WE_Y, WE_X[1], C_CONTACT)
drawing.port("Metal1", "vss", VSS_X[0], V1_Y, 2.16, V1_Y + VSS_RAIL)
drawing.port("Metal1", "vdd", 0.34, D1_Y, WIDTH, D1_Y + VDD_RAIL)

drawing.write(sys.argv[1])
