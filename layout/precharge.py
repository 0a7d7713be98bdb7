# ============================================================================
# precharge.py  Bitline precharge and equalizer on the column pitch
# ============================================================================

import sys

from kit import Drawing, pya, um
from bitcell import BITLINE_X, VDD_LINE_X, VSSA_LINE_X, WIDTH

# ---- Stack (um) ----------------------------------------------------------------
# The three PMOS share one diffusion of five 1.00 um fingers, gates along x.
# Its strips hold, from the bottom, bl, vdd, bl, blb, vdd and blb, so the
# middle gate is the equalizer and each bitline lands on its own strips.
MIDDLE        = sum(VDD_LINE_X) / 2
FINGER        = 1.00
ACTIVE_LEFT   = MIDDLE - FINGER / 2
STRIP_PITCH   = 0.51                 # the PCell's gate and contact pitch
STACK_HEIGHT  = 0.30 + 5 * STRIP_PITCH
STRIPS        = ["bl", "vdd", "bl", "blb", "vdd", "blb"]
STRAP_X       = (0.75, 0.95)         # GatPoly joining the gate ends

# ---- Rows (um) -------------------------------------------------------------------
# The well tie sits under the stack, because its buried layer must keep 1.50 um
# (NBL.b) from the tap row's, which lies 0.12 um above the top edge.
NWELL_Y     = 0.62                   # NW.b from the bottom edge
TIE_Y       = NWELL_Y + 0.24
TIE_LENGTH  = 0.52                   # buried layer 1.00 um (NBL.a)
STACK_Y     = TIE_Y + TIE_LENGTH + 0.36
STACK_TOP   = STACK_Y + STACK_HEIGHT
GATE_Y      = STACK_TOP + 0.28       # pre_b contact over the stack
NWELL_TOP   = STACK_TOP + 0.31
HEIGHT      = round(NWELL_TOP + 0.62, 3)
PRE_B_Y     = (round(GATE_Y - 0.10, 3), round(GATE_Y + 0.10, 3))


def via_stack(drawing, x, y, top):
    """Vias from Metal1 up to the top layer named, on pads of the minimum area."""
    drawing.box("Metal1", x - 0.145, y - 0.105, x + 0.145, y + 0.105)
    for via, pad in (("Via1", "Metal2"), ("Via2", "Metal3"), ("Via3", "Metal4")):
        drawing.box(via, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        if pad == top:
            return
        drawing.box(pad, x - 0.19, y - 0.19, x + 0.19, y + 0.19)


def strip_y(index):
    return STACK_Y + 0.15 + STRIP_PITCH * index


def draw(drawing):
    """One column pitch of precharge, origin at its lower left corner."""
    blb_x = (WIDTH - BITLINE_X[1], WIDTH - BITLINE_X[0])
    bl_middle = sum(BITLINE_X) / 2
    blb_middle = sum(blb_x) / 2

    # stack, turned so that its fingers run along x
    stack = drawing.device("pmos", 0, 0, 1, False, w=5 * FINGER * 1e-6, l=0.13e-6, ng=5)
    active = stack.bbox(drawing.layer("Activ"))
    stack.transform(pya.Trans(um(ACTIVE_LEFT) - active.left, um(STACK_Y) - active.bottom))

    # strips out to their lines
    for index, net in enumerate(STRIPS):
        y = strip_y(index)
        if net == "bl":
            drawing.box("Metal1", bl_middle - 0.145, y - 0.08, ACTIVE_LEFT + 0.10, y + 0.08)
            via_stack(drawing, bl_middle, y, "Metal2")
        elif net == "blb":
            drawing.box("Metal1", ACTIVE_LEFT + FINGER - 0.10, y - 0.08, blb_middle + 0.145, y + 0.08)
            via_stack(drawing, blb_middle, y, "Metal2")
        else:
            via_stack(drawing, MIDDLE, y, "Metal4")

    # gate strap up to pre_b
    drawing.box("GatPoly", STRAP_X[0], STACK_Y + 0.34, STRAP_X[1], GATE_Y + 0.15)
    drawing.box("GatPoly", STRAP_X[0], GATE_Y - 0.15, MIDDLE + 0.15, GATE_Y + 0.15)
    drawing.device("via_stack", MIDDLE, GATE_Y, b_layer="GatPoly", t_layer="Metal1",
                   vn_columns=1, vn_rows=1)
    drawing.box("Metal1", MIDDLE - 0.145, GATE_Y - 0.16, MIDDLE + 0.145, GATE_Y + 0.16)
    via_stack(drawing, MIDDLE, GATE_Y, "Metal3")
    drawing.box("Metal3", 0.0, PRE_B_Y[0], WIDTH, PRE_B_Y[1])

    # well tie under the stack
    drawing.device("ntap1", ACTIVE_LEFT, TIE_Y, w=FINGER * 1e-6, l=TIE_LENGTH * 1e-6)
    via_stack(drawing, MIDDLE, TIE_Y + TIE_LENGTH / 2, "Metal4")
    drawing.box("NWell", ACTIVE_LEFT - 0.31, NWELL_Y, ACTIVE_LEFT + FINGER + 0.31, NWELL_TOP)

    # lines through the block
    for x1, x2 in (BITLINE_X, blb_x):
        drawing.box("Metal2", x1, 0.0, x2, HEIGHT)
    for x1, x2 in (VSSA_LINE_X, (WIDTH + VSSA_LINE_X[0], WIDTH + VSSA_LINE_X[1]), VDD_LINE_X):
        drawing.box("Metal4", x1, 0.0, x2, HEIGHT)


def draw_ports(drawing):
    drawing.port("Metal2", "bl", BITLINE_X[0], 0.0, BITLINE_X[1], HEIGHT)
    drawing.port("Metal2", "blb", WIDTH - BITLINE_X[1], 0.0, WIDTH - BITLINE_X[0], HEIGHT)
    drawing.port("Metal3", "pre_b", 0.0, PRE_B_Y[0], WIDTH, PRE_B_Y[1])
    drawing.port("Metal4", "vdd", VDD_LINE_X[0], 0.0, VDD_LINE_X[1], HEIGHT)


def precharge_cell(drawing, name="precharge_core"):
    """The precharge as a cell of its own, for the column."""
    return drawing.subcell(name, draw)


if __name__ == "__main__":
    drawing = Drawing("precharge")
    draw(drawing)
    draw_ports(drawing)
    drawing.write(sys.argv[1])
