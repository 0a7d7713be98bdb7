# ============================================================================
# precharge.py  Bitline precharge and equalizer layout
# ============================================================================

import sys

from kit import Drawing, pya, um

# ---- Column frame (um) -----------------------------------------------------
PITCH       = 2.50
ACTIVE_LEFT = 0.75                   # finger width runs along x
FINGER      = 1.00
BL_X        = (0.55, 0.75)           # Metal2 bitlines run the full height
BLB_X       = (1.75, 1.95)
VDD_X       = (1.10, 1.40)
STRAP_X     = (0.35, 0.65)           # GatPoly joining every gate end

drawing = Drawing("precharge")


def place(pcell, bottom, **parameters):
    """One device turned so that its gates run along x, active at (ACTIVE_LEFT, bottom)."""
    instance = drawing.device(pcell, 0, 0, 1, False, **parameters)
    active = instance.bbox(drawing.layer("Activ"))
    instance.transform(pya.Trans(um(ACTIVE_LEFT) - active.left, um(bottom) - active.bottom))
    return bottom


def via(x, y):
    drawing.device("via_stack", x, y, b_layer="Metal1", t_layer="Metal2", vn_columns=1, vn_rows=1)


def strip(bottom, index, x1, x2):
    """Metal1 over source or drain strip index, stretched from x1 to x2."""
    y = bottom + 0.07 + 0.51 * index
    drawing.box("Metal1", x1, y, x2, y + 0.16)
    return y + 0.08


# ---- Devices ----------------------------------------------------------------
EQUAL_Y    = place("pmos", 0.90, w=1.0e-6, l=0.13e-6, ng=1)
PULL_BLB_Y = place("pmos", 2.00, w=2.0e-6, l=0.13e-6, ng=2)
PULL_BL_Y  = place("pmos", 3.60, w=2.0e-6, l=0.13e-6, ng=2)
TAP_Y      = 5.35
drawing.device("ntap1", 0.75, TAP_Y, w=1.0e-6, l=0.78e-6)
HEIGHT     = 6.60

# ---- Equalizer between the lines ----------------------------------------------
via(sum(BL_X) / 2, strip(EQUAL_Y, 0, BL_X[0], ACTIVE_LEFT + 0.05))
via(sum(BLB_X) / 2, strip(EQUAL_Y, 1, ACTIVE_LEFT + FINGER - 0.05, BLB_X[1]))

# ---- Pull-ups ---------------------------------------------------------------------
via(sum(BLB_X) / 2, strip(PULL_BLB_Y, 1, ACTIVE_LEFT + FINGER - 0.05, BLB_X[1]))
via(sum(BL_X) / 2, strip(PULL_BL_Y, 1, BL_X[0], ACTIVE_LEFT + 0.05))
for bottom in (PULL_BLB_Y, PULL_BL_Y):
    for index in (0, 2):
        via(sum(VDD_X) / 2, bottom + 0.15 + 0.51 * index)

# ---- Gate strap and pre_b -----------------------------------------------------------
drawing.box("GatPoly", STRAP_X[0], 0.35, STRAP_X[1], PULL_BL_Y + 0.98)
drawing.device("via_stack", sum(STRAP_X) / 2, 0.50, b_layer="GatPoly", t_layer="Metal1",
               vn_columns=1, vn_rows=1)
drawing.port("Metal1", "pre_b", 0.0, 0.42, PITCH, 0.58)

# ---- Well tie -------------------------------------------------------------------
via(sum(VDD_X) / 2, TAP_Y + 0.39)
drawing.box("NWell", 0.0, 0.0, PITCH, HEIGHT)

# ---- Ports ---------------------------------------------------------------------
drawing.port("Metal2", "bl", BL_X[0], 0.0, BL_X[1], HEIGHT)
drawing.port("Metal2", "blb", BLB_X[0], 0.0, BLB_X[1], HEIGHT)
drawing.port("Metal2", "vdd", VDD_X[0], 1.90, VDD_X[1], HEIGHT)

drawing.write(sys.argv[1])
