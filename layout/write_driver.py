# ============================================================================
# write_driver.py  Write driver on the column pitch, gating under the stacks
# ============================================================================

import sys

from kit import Drawing, pya, um
from bitcell import BITLINE_X, DIN_LINE_X, VDD_LINE_X, VSSA_LINE_X, WIDTH

BLB_X      = (WIDTH - BITLINE_X[1], WIDTH - BITLINE_X[0])
VSS_RIGHT  = (WIDTH + VSSA_LINE_X[0], WIDTH + VSSA_LINE_X[1])
MIDDLE     = sum(VDD_LINE_X) / 2
BL_MIDDLE  = sum(BITLINE_X) / 2
BLB_MIDDLE = sum(BLB_X) / 2
DIN_MIDDLE = sum(DIN_LINE_X) / 2
PITCH      = 0.51                    # the PCell's gate and contact pitch at 0.13 um

# ---- Gate columns (um) ----------------------------------------------------------
# gate_blb and gate_bl climb on Metal1 along the column edges, 0.09 um inside
# them, because Metal2 is held by the bitlines and Metal4 by the through lines.
COLUMN_BLB = (0.09, 0.25)
COLUMN_BL  = (WIDTH - 0.25, WIDTH - 0.09)

# ---- Tracks on Metal2 between the bitlines (um) -------------------------------------
DIN_B_TRACK = (0.96, 1.16)
DIN_TRACK   = (1.92, 2.12)
VDD_SPINE   = VDD_LINE_X             # Metal2 and Metal3 under the vdd line
VSS_STACK_X = 2.06                   # vss vias of the pull-down strips

# ---- Nor pair (um) ------------------------------------------------------------------
# One diffusion each for the four NMOS and the four PMOS of both nor gates,
# gates from the left we_b, din_b, din, we_b. The NMOS outputs sit inside,
# the PMOS outputs on the ends.
RAIL_Y        = (0.46, 0.72)         # Metal1 vss under the nor NMOS
NOR_LEFT      = (WIDTH - 0.30 - 4 * PITCH) / 2
NOR_N_Y       = 0.95
NOR_N_TOP     = NOR_N_Y + 0.30
NOR_STRAP_Y   = NOR_N_TOP + 0.26     # NMOS outputs out to the gate columns
NOR_P_Y       = NOR_N_TOP + 0.93
NOR_CONTACT_Y = NOR_P_Y - 0.30       # din_b and din
NOR_P_TOP     = NOR_P_Y + 0.60
JOG_Y         = NOR_P_TOP + 0.18     # PMOS outputs out to the gate columns
BAR_Y         = (NOR_P_TOP + 0.36, NOR_P_TOP + 0.49)   # GatPoly joining both we_b gates
WE_B_CONTACT  = (2.20, NOR_P_TOP + 0.50)

# ---- Well tie and inverters (um) -----------------------------------------------------
TIE_Y            = NOR_P_TOP + 0.72
TIE_SIDE         = 0.52              # buried layer 1.00 um (NBL.a)
INVERTER_P_X     = MIDDLE - 0.15 - 0.68   # din_b, vdd and we_b strips, gates 0.30 um long
INVERTER_N_X     = MIDDLE - 0.15 - PITCH
INVERTER_P_Y     = TIE_Y + TIE_SIDE + 0.48
INVERTER_P_TOP   = INVERTER_P_Y + 0.30
DIN_CONTACT_Y    = INVERTER_P_TOP + 0.285
WE_CONTACT_Y     = INVERTER_P_TOP + 0.85
INVERTER_N_Y     = INVERTER_P_TOP + 1.21
INVERTER_STRAP_Y = INVERTER_N_Y + 0.065
INVERTER_N_TOP   = INVERTER_N_Y + 0.30
DIN_GATE_X       = INVERTER_N_X + 0.405
WE_GATE_X        = DIN_GATE_X + PITCH

# ---- Pull-down stacks (um) ----------------------------------------------------------
# Both bitlines share one diffusion of eight 1.75 um fingers, gates along x.
# Its strips hold, from the bottom, vss, bl, vss, blb and vss with a middle
# node between each pair, so each path is two stacks in parallel on a shared
# drain. The we gates are joined by GatPoly at both ends of the diffusion.
FINGER      = 1.75
STACK_LEFT  = (WIDTH - FINGER) / 2
STACK_RIGHT = STACK_LEFT + FINGER
STACK_Y     = INVERTER_N_TOP + 0.79
STACK_TOP   = STACK_Y + 0.30 + 8 * PITCH
WE_Y        = (round(STACK_Y - 0.65, 3), round(STACK_Y - 0.45, 3))
WE_CONTACT  = (1.20, STACK_Y - 0.28)
HEIGHT      = round(STACK_TOP + 0.40, 3)


def strip_y(index):
    return STACK_Y + 0.15 + PITCH * index


def gate_y(index):
    return STACK_Y + 0.34 + PITCH * index


def via1(drawing, x, y):
    drawing.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    drawing.box("Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def cut(drawing, layer, x, y):
    drawing.box(layer, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def gate_contact(drawing, x, y):
    drawing.device("via_stack", x, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def device(drawing, pcell, x, y, turned=False, **parameters):
    """One PCell with its active's lower left corner at (x, y)."""
    instance = drawing.device(pcell, 0, 0, 1 if turned else 0, False, **parameters)
    active = instance.bbox(drawing.layer("Activ"))
    instance.transform(pya.Trans(um(x) - active.left, um(y) - active.bottom))
    return instance


def draw_nor(drawing):
    """Both nor gates, the vss rail under them and the we_b bar over them."""
    device(drawing, "nmos", NOR_LEFT, NOR_N_Y, w=4 * 0.30e-6, l=0.13e-6, ng=4)
    device(drawing, "pmos", NOR_LEFT, NOR_P_Y, w=4 * 0.60e-6, l=0.13e-6, ng=4)
    regions = [NOR_LEFT + 0.15 + PITCH * index for index in range(5)]
    gates = [NOR_LEFT + 0.34 + PITCH * index for index in range(4)]

    # vss rail, tied to the substrate and to the vss lines on both edges
    drawing.box("Metal1", -0.25, RAIL_Y[0], WIDTH + 0.25, RAIL_Y[1])
    middle = sum(RAIL_Y) / 2
    for x in (0.0, WIDTH):
        drawing.device("ptap1", x - 0.45, middle - 0.15, w=0.90e-6, l=0.30e-6)
        drawing.box("Metal1", x - 0.145, middle - 0.105, x + 0.145, middle + 0.105)
        for layer in ("Via1", "Via2", "Via3"):
            cut(drawing, layer, x, middle)
        for layer in ("Metal2", "Metal3"):
            drawing.box(layer, x - 0.19, middle - 0.19, x + 0.19, middle + 0.19)
    for x in regions[0::2]:
        drawing.box("Metal1", x - 0.08, RAIL_Y[1] - 0.05, x + 0.08, NOR_N_Y + 0.05)

    # gates through from NMOS to PMOS, the we_b gates on to the bar
    for index, x in enumerate(gates):
        top = BAR_Y[1] if index in (0, 3) else NOR_P_Y
        drawing.box("GatPoly", x, NOR_N_TOP, x + 0.13, top)
    drawing.box("GatPoly", gates[0], BAR_Y[0], gates[3] + 0.13, BAR_Y[1])
    gate_contact(drawing, *WE_B_CONTACT)
    drawing.box("GatPoly", WE_B_CONTACT[0] - 0.15, BAR_Y[0], gates[3] + 0.13, WE_B_CONTACT[1] + 0.15)

    # NMOS outputs along the strap, PMOS outputs along the jog
    strap = (NOR_STRAP_Y - 0.08, NOR_STRAP_Y + 0.08)
    for x in (regions[1], regions[3]):
        drawing.box("Metal1", x - 0.08, NOR_N_TOP - 0.05, x + 0.08, strap[1])
    drawing.box("Metal1", COLUMN_BLB[0], strap[0], regions[1] + 0.08, strap[1])
    drawing.box("Metal1", regions[3] - 0.08, strap[0], COLUMN_BL[1], strap[1])
    jog = (JOG_Y - 0.08, JOG_Y + 0.08)
    for x in (regions[0], regions[4]):
        drawing.box("Metal1", x - 0.08, NOR_P_TOP - 0.05, x + 0.08, jog[1])
    drawing.box("Metal1", COLUMN_BLB[0], jog[0], regions[0] + 0.08, jog[1])
    drawing.box("Metal1", regions[4] - 0.08, jog[0], COLUMN_BL[1], jog[1])

    # din_b and din inputs from their tracks
    for index, track in ((1, DIN_B_TRACK), (2, DIN_TRACK)):
        x = gates[index] + 0.065
        gate_contact(drawing, x, NOR_CONTACT_Y)
        via_x = sum(track) / 2
        via1(drawing, via_x, NOR_CONTACT_Y)
        drawing.box("Metal1", min(x - 0.13, via_x), NOR_CONTACT_Y - 0.105,
                    max(x + 0.13, via_x), NOR_CONTACT_Y + 0.105)

    # vdd up the spine
    vdd_y = NOR_P_Y + 0.30
    via1(drawing, MIDDLE, vdd_y)
    cut(drawing, "Via2", MIDDLE, vdd_y)
    cut(drawing, "Via3", MIDDLE, vdd_y)

    # n-well band, full width so that the neighbours' bands merge with it
    drawing.box("NWell", 0.0, NOR_P_Y - 0.31, WIDTH, NOR_P_TOP + 0.31)
    return vdd_y


def draw_inverters(drawing):
    """din and we inverters over the well tie, PMOS below."""
    device(drawing, "ntap1", MIDDLE - TIE_SIDE / 2, TIE_Y, w=TIE_SIDE * 1e-6, l=TIE_SIDE * 1e-6)
    tie_y = TIE_Y + TIE_SIDE / 2
    via1(drawing, MIDDLE, tie_y)
    cut(drawing, "Via2", MIDDLE, tie_y)
    cut(drawing, "Via3", MIDDLE, tie_y)

    device(drawing, "pmos", INVERTER_P_X, INVERTER_P_Y, w=2 * 0.30e-6, l=0.30e-6, ng=2)
    device(drawing, "nmos", INVERTER_N_X, INVERTER_N_Y, w=2 * 0.30e-6, l=0.13e-6, ng=2)
    p_regions = [INVERTER_P_X + 0.15 + 0.68 * index for index in range(3)]
    n_regions = [INVERTER_N_X + 0.15 + PITCH * index for index in range(3)]

    # PMOS vdd down to the well tie, NMOS vss up to the pull-down strip
    drawing.box("Metal1", MIDDLE - 0.08, tie_y, MIDDLE + 0.08, INVERTER_P_Y + 0.05)
    drawing.box("Metal1", MIDDLE - 0.08, INVERTER_N_TOP - 0.05, MIDDLE + 0.08, strip_y(0))

    # gates bridged from PMOS to NMOS
    for x in (DIN_GATE_X, WE_GATE_X):
        drawing.box("GatPoly", x - 0.065, INVERTER_P_TOP, x + 0.065, INVERTER_N_Y)

    # outputs joined over the contacts, din_b on the left and we_b on the right
    strap = (INVERTER_STRAP_Y - 0.08, INVERTER_STRAP_Y + 0.08)
    for p_x, n_x in ((p_regions[0], n_regions[0]), (p_regions[2], n_regions[2])):
        drawing.box("Metal1", p_x - 0.08, INVERTER_P_TOP - 0.05, p_x + 0.08, strap[1])
        drawing.box("Metal1", min(p_x, n_x) - 0.08, strap[0], max(p_x, n_x) + 0.08, strap[1])
    drawing.box("Metal1", p_regions[0] - 0.08, WE_CONTACT_Y - 0.105, sum(DIN_B_TRACK) / 2, WE_CONTACT_Y + 0.105)
    via1(drawing, sum(DIN_B_TRACK) / 2, WE_CONTACT_Y)

    # we_b down to the bar over the nor gates
    x = p_regions[2]
    drawing.box("Metal1", x - 0.08, WE_B_CONTACT[1] - 0.08, x + 0.08, INVERTER_P_Y + 0.05)
    drawing.box("Metal1", WE_B_CONTACT[0] - 0.13, WE_B_CONTACT[1] - 0.08, x + 0.08, WE_B_CONTACT[1] + 0.08)

    # din from its line: Metal4 down to a Metal3 jog, which feeds the gate and the track
    drawing.box("Metal4", DIN_LINE_X[0], 0.0, DIN_LINE_X[1], DIN_CONTACT_Y + 0.145)
    drawing.box("Metal3", DIN_MIDDLE - 0.145, DIN_CONTACT_Y - 0.10,
                sum(DIN_TRACK) / 2 + 0.145, DIN_CONTACT_Y + 0.10)
    cut(drawing, "Via3", DIN_MIDDLE, DIN_CONTACT_Y)
    din_via_x = DIN_GATE_X + 0.16
    gate_contact(drawing, DIN_GATE_X, DIN_CONTACT_Y)
    drawing.box("Metal1", DIN_GATE_X - 0.13, DIN_CONTACT_Y - 0.105, din_via_x + 0.145, DIN_CONTACT_Y + 0.105)
    cut(drawing, "Via1", din_via_x, DIN_CONTACT_Y)
    cut(drawing, "Via2", din_via_x, DIN_CONTACT_Y)
    drawing.box("Metal2", din_via_x - 0.145, DIN_CONTACT_Y - 0.395, din_via_x + 0.145, DIN_CONTACT_Y + 0.105)
    cut(drawing, "Via2", sum(DIN_TRACK) / 2, DIN_CONTACT_Y)

    # we up to its line
    gate_contact(drawing, WE_GATE_X, WE_CONTACT_Y)
    via1(drawing, WE_GATE_X, WE_CONTACT_Y)
    drawing.box("Metal1", WE_GATE_X - 0.145, WE_CONTACT_Y - 0.16, WE_GATE_X + 0.145, WE_CONTACT_Y + 0.16)
    drawing.box("Metal2", WE_GATE_X - 0.145, WE_CONTACT_Y - 0.145, WE_GATE_X + 0.145, sum(WE_Y) / 2 + 0.145)
    cut(drawing, "Via2", WE_GATE_X, sum(WE_Y) / 2)

    # inverter PMOS in a narrower well on top of the band. The deck derives a buried
    # layer under any well 2.99 um wide both ways.
    drawing.box("NWell", INVERTER_P_X - 0.31, NOR_P_TOP, INVERTER_P_X + 1.66 + 0.31, INVERTER_P_TOP + 0.31)
    return tie_y


def draw_stack(drawing):
    """Both pull-down paths in one diffusion."""
    device(drawing, "nmos", STACK_LEFT, STACK_Y, turned=True, w=8 * FINGER * 1e-6, l=0.13e-6, ng=8)

    # vss strips up to Metal3 rails, which meet the vss lines on both edges
    for index in (0, 4, 8):
        y = strip_y(index)
        via1(drawing, VSS_STACK_X, y)
        cut(drawing, "Via2", VSS_STACK_X, y)
        bottom = y - 0.40 if index == 8 else y - 0.10     # clear of the top edge
        drawing.box("Metal2", VSS_STACK_X - 0.145, bottom, VSS_STACK_X + 0.145, bottom + 0.50)
        drawing.box("Metal3", -0.145, y - 0.10, WIDTH + 0.145, y + 0.10)
        for x in (0.0, WIDTH):
            cut(drawing, "Via3", x, y)

    # bitline strips out to their lines
    y = strip_y(2)
    drawing.box("Metal1", BL_MIDDLE, y - 0.08, STACK_LEFT + 0.10, y + 0.08)
    via1(drawing, BL_MIDDLE, y)
    y = strip_y(6)
    drawing.box("Metal1", STACK_RIGHT - 0.10, y - 0.08, BLB_MIDDLE, y + 0.08)
    via1(drawing, BLB_MIDDLE, y)

    # data gates: gate_bl on the right end, gate_blb on the left end
    for lower, x_stub, x_pad, column in ((1, STACK_RIGHT + 0.07, STACK_RIGHT + 0.31, COLUMN_BL),
                                         (5, STACK_LEFT - 0.20, STACK_LEFT - 0.31, COLUMN_BLB)):
        drawing.box("GatPoly", x_stub, gate_y(lower), x_stub + 0.13, gate_y(lower + 1) + 0.13)
        y = strip_y(lower + 1)
        gate_contact(drawing, x_pad, y)
        drawing.box("Metal1", min(x_pad - 0.13, column[0]), y - 0.08, max(x_pad + 0.13, column[1]), y + 0.08)
        drawing.box("Metal1", column[0], NOR_STRAP_Y - 0.08, column[1], y + 0.08)

    # we gates: bars at both ends, joined under the diffusion to the contact
    left_bar = (STACK_LEFT - 0.49, STACK_LEFT - 0.36)
    right_bar = (STACK_RIGHT + 0.36, STACK_RIGHT + 0.49)
    drawing.box("GatPoly", left_bar[0], STACK_Y - 0.20, left_bar[1], gate_y(4) + 0.13)
    drawing.box("GatPoly", right_bar[0], gate_y(3), right_bar[1], gate_y(7) + 0.13)
    for index in (0, 3, 4):
        drawing.box("GatPoly", left_bar[0], gate_y(index), STACK_LEFT - 0.10, gate_y(index) + 0.13)
    for index in (3, 4, 7):
        drawing.box("GatPoly", STACK_RIGHT + 0.10, gate_y(index), right_bar[1], gate_y(index) + 0.13)
    drawing.box("GatPoly", left_bar[0], STACK_Y - 0.20, WE_CONTACT[0], STACK_Y - 0.07)
    gate_contact(drawing, *WE_CONTACT)
    x, y = WE_CONTACT
    drawing.box("Metal1", x - 0.145, y - 0.16, x + 0.145, y + 0.16)
    cut(drawing, "Via1", x, y)
    drawing.box("Metal2", x - 0.145, sum(WE_Y) / 2 - 0.145, x + 0.145, y + 0.145)
    cut(drawing, "Via2", x, sum(WE_Y) / 2)
    drawing.box("Metal3", 0.0, WE_Y[0], WIDTH, WE_Y[1])


def draw(drawing):
    """One column pitch of write driver, origin at its lower left corner."""
    vdd_low = draw_nor(drawing)
    vdd_high = draw_inverters(drawing)
    draw_stack(drawing)

    # din_b, din and vdd between the bitlines
    drawing.box("Metal2", DIN_B_TRACK[0], NOR_CONTACT_Y - 0.145, DIN_B_TRACK[1], WE_CONTACT_Y + 0.145)
    drawing.box("Metal2", DIN_TRACK[0], NOR_CONTACT_Y - 0.145, DIN_TRACK[1], DIN_CONTACT_Y + 0.145)
    for layer in ("Metal2", "Metal3"):
        drawing.box(layer, VDD_SPINE[0], vdd_low - 0.145, VDD_SPINE[1], vdd_high + 0.145)

    # lines through the block
    for x1, x2 in (BITLINE_X, BLB_X):
        drawing.box("Metal2", x1, 0.0, x2, HEIGHT)
    for x1, x2 in (VSSA_LINE_X, VSS_RIGHT, VDD_LINE_X):
        drawing.box("Metal4", x1, 0.0, x2, HEIGHT)


def draw_ports(drawing):
    drawing.port("Metal2", "bl", BITLINE_X[0], 0.0, BITLINE_X[1], HEIGHT)
    drawing.port("Metal2", "blb", BLB_X[0], 0.0, BLB_X[1], HEIGHT)
    drawing.port("Metal4", "din", DIN_LINE_X[0], 0.0, DIN_LINE_X[1], 0.40)
    drawing.port("Metal3", "we", 0.0, WE_Y[0], WIDTH, WE_Y[1])
    drawing.port("Metal4", "vdd", VDD_LINE_X[0], 0.0, VDD_LINE_X[1], HEIGHT)
    drawing.port("Metal4", "vss", VSSA_LINE_X[0], 0.0, VSSA_LINE_X[1], HEIGHT)


def write_driver_cell(drawing, name="write_driver_core"):
    """The write driver as a cell of its own, for the column."""
    return drawing.subcell(name, draw)


if __name__ == "__main__":
    drawing = Drawing("write_driver")
    draw(drawing)
    draw_ports(drawing)
    drawing.write(sys.argv[1])
