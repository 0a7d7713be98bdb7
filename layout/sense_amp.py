# ============================================================================
# sense_amp.py  Latch sense amplifier on one column pitch
# ============================================================================

import sys

from kit import Drawing, pya, um
from bitcell import BITLINE_X, DIN_LINE_X, VDD_LINE_X, VSSA_LINE_X, WIDTH

# ============================================================================
# Frame
# ============================================================================
# Every stack has horizontal gates and is centred on the column, and its
# strips leave through one via column on the centre line. Metal2 runs along
# y on fixed tracks, Metal3 along x, and Metal1 carries the gate lines beside
# each stack.

CENTRE = WIDTH / 2
EDGE   = 0.40                        # top and bottom margins, through lines only
GAP    = 0.25                        # active to active inside a group
BREAK  = 0.50                        # active to active where a via lands between
WELL   = 0.70                        # n-type to p-type active across a well edge
TAP    = 0.40                        # pull-up active to an n-well tie, clear of the implant

# ---- Metal2 tracks along y (um) ------------------------------------------------
LATCH_X   = 0.24                     # beside dout, which rises with latch
BL_X      = sum(BITLINE_X) / 2       # bl over the isolation stacks
INNER_X   = 1.10                     # sae above the rail, sae_b below it, dout in the output stacks
DOUT_X    = INNER_X                  # clear of the latch trunk beside BITLINE_X
DOUT_B_X  = WIDTH - DOUT_X
HOLD_X    = 0.87                     # Metal1 sae_b down the output stacks, clear of the latch trunk
SPARE_X   = WIDTH - INNER_X          # mirror spurs of sae and sae_b
BLB_X     = WIDTH - BL_X
LATCH_B_X = WIDTH - LATCH_X          # beside dout_b

# ---- Stack wiring (um) ------------------------------------------------------------
CONTACT_OUT = 0.30                   # active edge to the gate contact centre
LINE_OUT    = 0.26                   # active edge to the Metal1 gate line centre
PAD_RIGHT   = 2.26                   # Metal2 and Metal3 pads on the centre line end here
TIE_INSET   = 0.25                   # side edge to a tie's active
BURIED_LAYER = (32, 0)               # nBuLay, drawn by the kit's n-tie


# ============================================================================
# Stacks
# ============================================================================

class Stack:
    """One PCell turned so that its gates run along x, centred on the column.

    A finger under 0.3 um is drawn by the kit with 0.3 um contact heads and a
    wider strip pitch, and its left and right are those of the heads.
    """

    def __init__(self, pcell, bottom, finger, length, fingers, out=(CONTACT_OUT, LINE_OUT)):
        self.pcell = pcell
        self.contact_out, self.line_out = out
        self.finger = finger
        self.length = length
        self.fingers = fingers
        narrow = finger < 0.3
        self.offset = 0.37 if narrow else 0.34
        self.pitch = length + 2 * self.offset - 0.30
        self.bottom = bottom
        half = 0.15 if narrow else finger / 2
        self.left = CENTRE - half
        self.right = CENTRE + half
        self.top = bottom + self.pitch * fingers + 0.30

    def strip(self, index):
        return self.bottom + 0.15 + self.pitch * index

    def gate(self, index):
        return self.bottom + self.offset + self.length / 2 + self.pitch * index

    def side(self, side):
        return self.left if side < 0 else self.right

    def contact_x(self, side):
        return self.side(side) + side * self.contact_out

    def line_x(self, side):
        return self.side(side) + side * self.line_out


def above(stack, gap=GAP):
    return stack.top + gap


# ---- Floorplan, bottom to top (um) ------------------------------------------------
# Output stage: pull-downs na and holders nb as A B B A stacks, then the
# series pull-ups, one pa and pb pair a finger, as A | B B | A.
TIE_LOW     = EDGE + 0.05            # ptap under the outputs
JOG_Y       = TIE_LOW + 0.15
NA_LOW      = Stack("nmos", TIE_LOW + 0.30 + GAP, 0.5, 0.13, 1)
NA          = Stack("nmos", above(NA_LOW), 0.5, 0.13, 4, (0.45, 0.50))
NA_HIGH     = Stack("nmos", above(NA), 0.5, 0.13, 1)
NB_LOW      = Stack("nmos", above(NA_HIGH), 0.15, 0.13, 1)
NB          = Stack("nmos", above(NB_LOW), 0.15, 0.13, 4, (0.55, 0.72))
NB_HIGH     = Stack("nmos", above(NB), 0.15, 0.13, 1)

P_LOW       = Stack("pmos", above(NB_HIGH, WELL), 0.5, 0.13, 1)
P_A_LOW     = Stack("pmos", above(P_LOW), 0.5, 0.13, 2, (0.45, 0.62))
P_B         = Stack("pmos", above(P_A_LOW), 0.5, 0.13, 4, (0.45, 0.62))
P_A_HIGH    = Stack("pmos", above(P_B), 0.5, 0.13, 2, (0.45, 0.62))
P_HIGH      = Stack("pmos", above(P_A_HIGH), 0.5, 0.13, 1)
TIE_P       = above(P_HIGH, TAP)     # ntap between the output and latch pull-ups

# Latch pull-ups, strips latch_b head latch head latch_b, gates B A A B. The
# gate lines stand off the active, clear of the sae_b track.
LP_LOW      = Stack("pmos", TIE_P + 0.52 + TAP, 0.75, 0.50, 1)
LP          = Stack("pmos", above(LP_LOW), 0.75, 0.50, 4, (0.45, 0.50))
LP_HIGH     = Stack("pmos", above(LP), 0.75, 0.50, 1)
TIE_HEAD    = above(LP_HIGH, TAP)

# Enables: header, inverter, sae rail across the well edge, inverter, tail.
# The gap over the header is wider, for the Metal3 that ties the sae_b spur.
HEAD        = Stack("pmos", TIE_HEAD + 0.52 + TAP, 1.0, 0.20, 1)
INV_P       = Stack("pmos", above(HEAD, BREAK + 0.15), 0.5, 0.13, 1)
INV_N       = Stack("nmos", above(INV_P, 2 * WELL), 0.3, 0.13, 1)
TAIL        = Stack("nmos", above(INV_N), 1.0, 0.13, 1)
TIE_TAIL    = above(TAIL)

# Latch pull-downs, strips latch tail latch_b tail latch, gates A B B A
LN_LOW      = Stack("nmos", TIE_TAIL + 0.30 + GAP, 1.5, 0.50, 1)
LN          = Stack("nmos", above(LN_LOW), 1.5, 0.50, 4)
LN_HIGH     = Stack("nmos", above(LN), 1.5, 0.50, 1)
TIE_LATCH   = above(LN_HIGH)

# Bitline isolation as A | B B | A, all gates on sae
ISO_LOW     = Stack("pmos", TIE_LATCH + 0.30 + WELL, 0.5, 0.13, 1)
ISO_A_LOW   = Stack("pmos", above(ISO_LOW), 0.5, 0.13, 1)
ISO_B       = Stack("pmos", above(ISO_A_LOW, BREAK), 0.5, 0.13, 2)
ISO_A_HIGH  = Stack("pmos", above(ISO_B, BREAK), 0.5, 0.13, 1)
ISO_HIGH    = Stack("pmos", above(ISO_A_HIGH), 0.5, 0.13, 1)
TIE_ISO     = above(ISO_HIGH, TAP)

HEIGHT      = TIE_ISO + 0.52 + 0.24 + 0.62
RAIL_Y      = (INV_P.top + INV_N.bottom) / 2
SAE_Y       = (RAIL_Y - 0.10, RAIL_Y + 0.10)

# ---- Vias of sae and sae_b between the stacks (um) ---------------------------------------
HOLD_VIA_Y  = P_HIGH.gate(0)         # sae_b track onto the Metal1 line
HEAD_VIA_Y  = (HEAD.top + INV_P.bottom) / 2
ISO_VIA_Y   = (ISO_A_LOW.top + ISO_B.bottom) / 2
SPUR_TOP    = ISO_LOW.strip(1) - 0.615   # sae spur, clear of the isolation dummy's vdd pad

# ---- Well bands (um) ----------------------------------------------------------------
LOW_WELL_Y  = (P_LOW.bottom - WELL / 2, INV_P.top + WELL / 2)
HIGH_WELL_Y = (ISO_LOW.bottom - WELL / 2, TIE_ISO + 0.52 + 0.24)


# ============================================================================
# Primitives
# ============================================================================

def box(drawing, layer, x1, y1, x2, y2):
    drawing.box(layer, min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def metal(drawing, layer, x1, y1, x2, y2, half):
    box(drawing, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def metal1(drawing, x1, y1, x2, y2):
    metal(drawing, "Metal1", x1, y1, x2, y2, 0.08)


def metal3(drawing, x1, y1, x2, y2):
    metal(drawing, "Metal3", x1, y1, x2, y2, 0.10)


def track(drawing, x, y1, y2):
    """Metal2 along y, past its end vias by the endcap."""
    box(drawing, "Metal2", x - 0.10, min(y1, y2) - 0.145, x + 0.10, max(y1, y2) + 0.145)


def via1(drawing, x, y):
    """Via1 onto a Metal2 track, on a Metal1 pad along x."""
    box(drawing, "Via1", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(drawing, "Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)


def via2(drawing, x, y):
    """Via2 from a Metal2 track onto a Metal3 wire, its pad along the track."""
    box(drawing, "Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(drawing, "Metal3", x - 0.10, y - 0.145, x + 0.10, y + 0.145)


def via3(drawing, x, y):
    box(drawing, "Via3", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(drawing, "Metal3", x - 0.145, y - 0.10, x + 0.145, y + 0.10)


def stack_via(drawing, x, y):
    drawing.device("via_stack", x, y, b_layer="Metal1", t_layer="Metal3", vn_columns=1, vn_rows=1)


def gate_contact(drawing, x, y):
    drawing.device("via_stack", x, y, b_layer="GatPoly", t_layer="Metal1", vn_columns=1, vn_rows=1)


def pad(drawing, layer, x1, x2, y, half=0.10):
    """Landing grown along x for the layer's minimum area."""
    box(drawing, layer, x1, y - half, x2, y + half)


def centre_stack(drawing, y):
    """Metal1 up to Metal3 on the centre line; its Metal2 pad grows right for the minimum area."""
    stack_via(drawing, CENTRE, y)
    pad(drawing, "Metal2", CENTRE - 0.145, PAD_RIGHT, y)


def island(drawing, y):
    """Metal1 up to Metal3 on the centre line, its Metal2 pad square between the output tracks."""
    stack_via(drawing, CENTRE, y)
    box(drawing, "Metal2", CENTRE - 0.18, y - 0.20, CENTRE + 0.18, y + 0.20)


def to_vdd(drawing, y, square=False):
    """Metal1 up to the vdd line on the centre line; its Metal3 pad grows right for the minimum area."""
    (island if square else centre_stack)(drawing, y)
    pad(drawing, "Metal3", CENTRE - 0.145, PAD_RIGHT, y)
    via3(drawing, CENTRE, y)


def vss_rail(drawing, y, square=False):
    """Metal1 up to a Metal3 rail across the column, down the vss lines at both edges."""
    (island if square else centre_stack)(drawing, y)
    box(drawing, "Metal3", -0.145, y - 0.10, WIDTH + 0.145, y + 0.10)
    for edge in (0.0, WIDTH):
        box(drawing, "Via3", edge - 0.095, y - 0.095, edge + 0.095, y + 0.095)


# ---- Stack drawing ---------------------------------------------------------------------

def place(drawing, stack):
    instance = drawing.device(stack.pcell, 0, 0, 1, False, w=stack.finger * stack.fingers * 1e-6,
                              l=stack.length * 1e-6, ng=stack.fingers)
    active = instance.bbox(drawing.layer("Activ"))
    instance.transform(pya.Trans(um(stack.left) - active.left, um(stack.bottom) - active.bottom))


def contact(drawing, stack, index, side):
    """Gate contact beyond the active; returns its x."""
    x = stack.contact_x(side)
    y = stack.gate(index)
    half = max(stack.length / 2, 0.065)
    box(drawing, "GatPoly", stack.side(side), y - half, x, y + half)
    gate_contact(drawing, x, y)
    return x


def line(drawing, stack, side, y1, y2):
    x = stack.line_x(side)
    metal1(drawing, x, y1, x, y2)
    return x


def reach(drawing, stack, index, side):
    """Metal1 from a strip out to the gate line on its side."""
    y = stack.strip(index)
    metal1(drawing, stack.side(side), y, stack.line_x(side), y)


def stub(drawing, stack, index, x):
    """Metal1 from a gate contact out to a track at x, with its via."""
    y = stack.gate(index)
    metal(drawing, "Metal1", stack.contact_x(-1 if x < CENTRE else 1), y, x, y, 0.105)
    via1(drawing, x, y)


def to_track(drawing, stack, index, x):
    """Strip up to Metal3 on the centre line and along to the Metal2 track at x."""
    y = stack.strip(index)
    centre_stack(drawing, y)
    metal3(drawing, CENTRE, y, x, y)
    via2(drawing, x, y)


def to_output(drawing, stack, index, x):
    """Strip through Via1 on the centre line and along Metal2 to an output track at x."""
    y = stack.strip(index)
    drawing.device("via_stack", CENTRE, y, b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)
    metal(drawing, "Metal2", CENTRE, y, x, y, 0.10)


def dummy(drawing, stack, side):
    """Gate and both strips of a one-finger dummy joined beside it; returns the outer Metal1 edge."""
    place(drawing, stack)
    x = contact(drawing, stack, 0, side)
    outer = x + side * 0.13
    box(drawing, "Metal1", outer, stack.strip(0) - 0.105, CENTRE - side * 0.145, stack.strip(1) + 0.105)
    return outer


def tap(drawing, pcell, y, length):
    """Tie across the column, its contacts clear of the side edges.

    The mirrored neighbour's contacts would not fall on these, so the tie
    stops short of each edge. An n-tie's buried layer is carried across both
    edges instead, where it meets the neighbour's (NBL.b).
    """
    drawing.device(pcell, TIE_INSET, y, w=(WIDTH - 2 * TIE_INSET) * 1e-6, l=length * 1e-6)
    if pcell == "ntap1":
        for edge in (0.0, WIDTH):
            shape = pya.Box(um(edge - 0.30), um(y - 0.24), um(edge + 0.30), um(y + length + 0.24))
            drawing.top.shapes(drawing.layout.layer(*BURIED_LAYER)).insert(shape)
    return y + length / 2


# ============================================================================
# Layout
# ============================================================================

def draw(drawing):
    """Every shape of the block, origin at its lower left corner."""
    draw_outputs(drawing)
    draw_latch(drawing)
    draw_isolation(drawing)
    draw_lines(drawing)


def draw_outputs(drawing):
    # ---- Substrate tie ----------------------------------------------------------
    tie = tap(drawing, "ptap1", TIE_LOW, 0.30)
    vss_rail(drawing, tie, square=True)

    # ---- Pull-downs, gates latch_b latch latch latch_b --------------------------------
    outer = dummy(drawing, NA_LOW, -1)
    box(drawing, "Metal1", outer, tie, outer + 0.26, NA_LOW.strip(1))
    place(drawing, NA)
    for index, x in ((0, DOUT_X), (2, DOUT_B_X), (4, DOUT_X)):
        to_output(drawing, NA, index, x)
    for index in (1, 3):
        vss_rail(drawing, NA.strip(index), square=True)
    for index in (0, 3):
        contact(drawing, NA, index, +1)
    line(drawing, NA, +1, NA.gate(0), NA.gate(3))
    stub(drawing, NA, 0, LATCH_B_X)
    for index in (1, 2):
        contact(drawing, NA, index, -1)
    line(drawing, NA, -1, NA.gate(1), NA.gate(2))
    stub(drawing, NA, 1, LATCH_X)
    dummy(drawing, NA_HIGH, -1)
    vss_rail(drawing, NA_HIGH.strip(1), square=True)

    # ---- Holders, every gate on sae_b ----------------------------------------------------
    dummy(drawing, NB_LOW, +1)
    vss_rail(drawing, NB_LOW.strip(1), square=True)
    place(drawing, NB)
    for index, x in ((0, DOUT_X), (2, DOUT_B_X), (4, DOUT_X)):
        to_output(drawing, NB, index, x)
    for index in (1, 3):
        vss_rail(drawing, NB.strip(index), square=True)
    for index in range(5):
        pad(drawing, "Metal1", CENTRE, CENTRE + 0.30, NB.strip(index), 0.105)
    for index in range(4):
        contact(drawing, NB, index, -1)
    dummy(drawing, NB_HIGH, +1)
    vss_rail(drawing, NB_HIGH.strip(1), square=True)

    # ---- Series pull-ups, A | B B | A ---------------------------------------------------
    # Each A stack holds one pa and pb finger of dout with its own middle node,
    # and the B stack both fingers of dout_b around one vdd strip.
    dummy(drawing, P_LOW, +1)
    to_vdd(drawing, P_LOW.strip(0), square=True)
    for stack, vdd, out in ((P_A_LOW, 0, 2), (P_A_HIGH, 2, 0)):
        place(drawing, stack)
        to_vdd(drawing, stack.strip(vdd), square=True)
        to_output(drawing, stack, out, DOUT_X)
    place(drawing, P_B)
    to_vdd(drawing, P_B.strip(2), square=True)
    for index in (0, 4):
        to_output(drawing, P_B, index, DOUT_B_X)

    # the middle strips stand alone, so they are drawn a little taller for the minimum area
    for stack, index in ((P_A_LOW, 1), (P_B, 1), (P_B, 3), (P_A_HIGH, 1)):
        pad(drawing, "Metal1", stack.left, stack.right, stack.strip(index), 0.095)

    # sae_b on a Metal1 line down to the holders, clear of the output tracks;
    # the latch gates of dout_b are reached in poly under it
    for stack, index in ((P_A_LOW, 0), (P_B, 1), (P_B, 2), (P_A_HIGH, 1)):
        contact(drawing, stack, index, -1)
    metal1(drawing, HOLD_X, NB.gate(0), HOLD_X, HOLD_VIA_Y)
    via1(drawing, HOLD_X, HOLD_VIA_Y)
    box(drawing, "Metal2", HOLD_X - 0.145, HOLD_VIA_Y - 0.145, INNER_X + 0.10, HOLD_VIA_Y + 0.145)
    for index in (0, 3):
        y = P_B.gate(index)
        x = LATCH_X + 0.11
        box(drawing, "GatPoly", P_B.left, y - 0.065, x, y + 0.065)
        gate_contact(drawing, x, y)
        via1(drawing, LATCH_X, y)
        box(drawing, "Metal1", LATCH_X - 0.145, y - 0.125, x + 0.13, y + 0.125)

    # latch_b gates of dout on the right
    for stack, index in ((P_A_LOW, 1), (P_A_HIGH, 0)):
        contact(drawing, stack, index, +1)
        stub(drawing, stack, index, LATCH_B_X)
    dummy(drawing, P_HIGH, +1)
    to_vdd(drawing, P_HIGH.strip(1), square=True)

    # ---- Well tie ------------------------------------------------------------------------
    tie = tap(drawing, "ntap1", TIE_P, 0.52)
    to_vdd(drawing, tie, square=True)


def draw_latch(drawing):
    # ---- Latch pull-ups, gates B A A B -------------------------------------------------------
    outer = dummy(drawing, LP_LOW, -1)
    box(drawing, "Metal1", outer, TIE_P + 0.26, outer + 0.26, LP_LOW.strip(1))
    place(drawing, LP)
    for index in (0, 3):
        contact(drawing, LP, index, -1)
    line(drawing, LP, -1, LP.gate(0), LP.gate(3))
    reach(drawing, LP, 2, -1)
    stub(drawing, LP, 0, LATCH_X)
    for index in (1, 2):
        contact(drawing, LP, index, +1)
    line(drawing, LP, +1, LP.strip(0), LP.strip(4))
    for index in (0, 4):
        reach(drawing, LP, index, +1)
    stub(drawing, LP, 1, LATCH_B_X)
    for index in (1, 3):
        via1(drawing, CENTRE, LP.strip(index))
    outer = dummy(drawing, LP_HIGH, -1)
    box(drawing, "Metal1", outer, LP_HIGH.strip(0), outer + 0.26, TIE_HEAD + 0.26)
    tap(drawing, "ntap1", TIE_HEAD, 0.52)

    # ---- Header and inverter ------------------------------------------------------------
    place(drawing, HEAD)
    via1(drawing, CENTRE, HEAD.strip(0))
    track(drawing, CENTRE, LP.strip(1), HEAD.strip(0))
    to_vdd(drawing, HEAD.strip(1), square=True)
    x = HEAD.line_x(+1)
    reach(drawing, HEAD, 1, +1)
    metal1(drawing, x, TIE_HEAD + 0.26, x, HEAD.strip(1))
    place(drawing, INV_P)
    to_vdd(drawing, INV_P.strip(0))
    place(drawing, INV_N)
    place(drawing, TAIL)
    pad(drawing, "Metal1", INNER_X + 0.05, CENTRE, INV_N.strip(1), 0.105)
    box(drawing, "Metal1", INNER_X + 0.05, INV_N.strip(1), INV_N.left + 0.04, TAIL.strip(0))
    vss_rail(drawing, INV_N.strip(1), square=True)

    # sae_b on the left: both inverter drains and the header gate
    x = HEAD.line_x(-1)
    contact(drawing, HEAD, 0, -1)
    metal1(drawing, HEAD.contact_x(-1), HEAD.gate(0), x, HEAD.gate(0))
    metal1(drawing, x, HEAD.gate(0), x, INV_N.strip(0))
    for stack, index in ((INV_P, 1), (INV_N, 0)):
        y = stack.strip(index)
        metal1(drawing, stack.left, y, x, y)
    metal(drawing, "Metal1", x, HEAD_VIA_Y, INNER_X, HEAD_VIA_Y, 0.105)
    via1(drawing, INNER_X, HEAD_VIA_Y)
    for track_x in (INNER_X, SPARE_X):
        via2(drawing, track_x, HEAD_VIA_Y)
    metal3(drawing, INNER_X, HEAD_VIA_Y, SPARE_X, HEAD_VIA_Y)

    # sae on the right: inverter and tail gates, up to the rail
    x = TAIL.line_x(+1) + 0.10
    for stack in (INV_P, INV_N, TAIL):
        contact(drawing, stack, 0, +1)
        metal1(drawing, stack.contact_x(+1), stack.gate(0), x, stack.gate(0))
    metal1(drawing, x, INV_P.gate(0), x, TAIL.gate(0))
    stack_via(drawing, x, RAIL_Y)
    pad(drawing, "Metal2", x - 0.60, x + 0.145, RAIL_Y, 0.12)
    box(drawing, "Metal3", 0.0, SAE_Y[0], WIDTH, SAE_Y[1])
    via2(drawing, INNER_X, RAIL_Y)

    # tail up the centre line
    via1(drawing, CENTRE, TAIL.strip(1))
    track(drawing, CENTRE, TAIL.strip(1), LN.strip(3))
    tie = tap(drawing, "ptap1", TIE_TAIL, 0.30)
    x = TAIL.line_x(-1)
    reach(drawing, TAIL, 0, -1)
    metal1(drawing, x, TAIL.strip(0), x, tie)

    # ---- Latch pull-downs, gates A B B A --------------------------------------------------
    outer = dummy(drawing, LN_LOW, -1)
    box(drawing, "Metal1", outer, tie, outer + 0.26, LN_LOW.strip(1))
    place(drawing, LN)
    for index in (1, 2):
        contact(drawing, LN, index, -1)
    line(drawing, LN, -1, LN.strip(0), LN.strip(4))
    for index in (0, 4):
        reach(drawing, LN, index, -1)
    stub(drawing, LN, 1, LATCH_X)
    for index in (0, 3):
        contact(drawing, LN, index, +1)
    line(drawing, LN, +1, LN.gate(0), LN.gate(3))
    reach(drawing, LN, 2, +1)
    stub(drawing, LN, 0, LATCH_B_X)
    for index in (1, 3):
        via1(drawing, CENTRE, LN.strip(index))
    outer = dummy(drawing, LN_HIGH, -1)
    box(drawing, "Metal1", outer, LN_HIGH.strip(0), outer + 0.26, TIE_LATCH + 0.15)
    tie = tap(drawing, "ptap1", TIE_LATCH, 0.30)
    vss_rail(drawing, tie, square=True)


def draw_isolation(drawing):
    # ---- Isolation, A | B B | A ---------------------------------------------------------------
    dummy(drawing, ISO_LOW, +1)
    to_vdd(drawing, ISO_LOW.strip(1), square=True)
    for stack, source, drain in ((ISO_A_LOW, 0, 1), (ISO_A_HIGH, 1, 0)):
        place(drawing, stack)
        to_track(drawing, stack, source, BL_X)
        to_track(drawing, stack, drain, LATCH_X)
    place(drawing, ISO_B)
    to_track(drawing, ISO_B, 1, BLB_X)
    for index in (0, 2):
        to_track(drawing, ISO_B, index, LATCH_B_X)
    gates = [(ISO_A_LOW, 0), (ISO_B, 0), (ISO_B, 1), (ISO_A_HIGH, 0)]
    for stack, index in gates:
        contact(drawing, stack, index, -1)
    x = line(drawing, ISO_B, -1, ISO_A_LOW.gate(0), ISO_A_HIGH.gate(0))
    metal(drawing, "Metal1", x, ISO_VIA_Y, INNER_X, ISO_VIA_Y, 0.105)
    via1(drawing, INNER_X, ISO_VIA_Y)
    dummy(drawing, ISO_HIGH, +1)
    to_vdd(drawing, ISO_HIGH.strip(1))
    tie = tap(drawing, "ntap1", TIE_ISO, 0.52)
    to_vdd(drawing, tie)


def draw_lines(drawing):
    # ---- Wells and implant -----------------------------------------------------------------
    for y1, y2 in (LOW_WELL_Y, HIGH_WELL_Y):
        box(drawing, "NWell", -0.31, y1, WIDTH + 0.31, y2)
    for first, last in ((P_LOW, P_HIGH), (LP_LOW, LP_HIGH), (HEAD, INV_P), (ISO_LOW, ISO_HIGH)):
        box(drawing, "pSD", first.left - 0.30, first.bottom - 0.18, first.right + 0.30, last.top + 0.18)

    # ---- Metal2 tracks ------------------------------------------------------------------
    track(drawing, LATCH_X, NA.gate(1), ISO_A_HIGH.strip(0))
    track(drawing, LATCH_B_X, NA.gate(0), ISO_A_HIGH.strip(0))
    box(drawing, "Metal2", BITLINE_X[0], ISO_A_LOW.strip(0) - 0.145, BITLINE_X[1], HEIGHT)
    box(drawing, "Metal2", WIDTH - BITLINE_X[1], ISO_A_LOW.strip(0) - 0.145, WIDTH - BITLINE_X[0], HEIGHT)
    track(drawing, INNER_X, HOLD_VIA_Y, HEAD_VIA_Y)

    # sae and sae_b pass the latch rows on the left, so each has a spur of the
    # same run on the right, to load latch and latch_b alike
    track(drawing, SPARE_X, HOLD_VIA_Y, HEAD_VIA_Y)
    track(drawing, SPARE_X, RAIL_Y, SPUR_TOP)

    # dout and dout_b leave on BITLINE_X and step in to their own tracks
    for x1, x2, track_x, top in ((BITLINE_X[0], BITLINE_X[1], DOUT_X, P_A_HIGH.strip(0)),
                                 (WIDTH - BITLINE_X[1], WIDTH - BITLINE_X[0], DOUT_B_X, P_B.strip(4))):
        box(drawing, "Metal2", x1, 0.0, x2, JOG_Y + 0.10)
        metal(drawing, "Metal2", (x1 + x2) / 2, JOG_Y, track_x, JOG_Y, 0.10)
        track(drawing, track_x, JOG_Y, top)
    track(drawing, INNER_X, RAIL_Y, ISO_VIA_Y)

    # ---- Metal4 through lines ----------------------------------------------------------------
    for x1, x2 in (VSSA_LINE_X, (WIDTH + VSSA_LINE_X[0], WIDTH + VSSA_LINE_X[1]), VDD_LINE_X, DIN_LINE_X):
        box(drawing, "Metal4", x1, 0.0, x2, HEIGHT)


def draw_ports(drawing):
    """Pins on the lines that carry each port; din is left unlabelled."""
    drawing.port("Metal2", "bl", BITLINE_X[0], HEIGHT - 0.20, BITLINE_X[1], HEIGHT)
    drawing.port("Metal2", "blb", WIDTH - BITLINE_X[1], HEIGHT - 0.20, WIDTH - BITLINE_X[0], HEIGHT)
    drawing.port("Metal2", "dout", BITLINE_X[0], 0.0, BITLINE_X[1], 0.20)
    drawing.port("Metal2", "dout_b", WIDTH - BITLINE_X[1], 0.0, WIDTH - BITLINE_X[0], 0.20)
    drawing.port("Metal3", "sae", 0.0, SAE_Y[0], WIDTH, SAE_Y[1])
    drawing.port("Metal4", "vdd", VDD_LINE_X[0], 0.0, VDD_LINE_X[1], HEIGHT)
    drawing.port("Metal4", "vss", VSSA_LINE_X[0], 0.0, VSSA_LINE_X[1], HEIGHT)


def sense_amp_cell(drawing, name="sense_amp_core"):
    """The block as a cell of its own, for the column."""
    return drawing.subcell(name, draw)


if __name__ == "__main__":
    drawing = Drawing("sense_amp")
    draw(drawing)
    draw_ports(drawing)
    drawing.write(sys.argv[1])
