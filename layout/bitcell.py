# ============================================================================
# bitcell.py  Wide and short six-transistor SRAM cell with its test frame
# ============================================================================

import sys

from kit import Drawing, pya, um

# ============================================================================
# Footprint
# ============================================================================
# The array and the tap row are drawn on these figures. Cells abut mirrored
# in x and in y, so a contact or pad on an edge is drawn whole and overhangs
# it, and the neighbour draws the same shape again. Every layer is point-symmetric about
# the cell centre, so q and qb see the same wiring.

# ---- Pitch (um) --------------------------------------------------------------
WIDTH  = 3.22
HEIGHT = 1.38

# ---- Column lines, full height (um) -------------------------------------------------
# Metal2 holds the bitlines and short via pads only. A stub beside a bitline
# costs about 0.15 fF/um at 0.30 um in the extraction, so every rail is reached
# by a via stack on its contact.
BITLINE_X   = (0.55, 0.75)           # Metal2 bl; blb at WIDTH - x
VSSA_LINE_X = (-0.10, 0.10)          # Metal4 vssa on both column edges, through the corners
VDD_LINE_X  = (1.51, 1.71)           # Metal4 vdd on the centre line
DIN_LINE_X  = (0.81, 1.01)           # Metal4 din, through the sense amplifier to the write driver

# ---- Row lines, Metal3 (um) ----------------------------------------------------------
# The row edges carry vssa and vdd in segments that alternate between the
# edges, so each rail runs the row as a zigzag and the Metal4 lines join the
# two edges. A cell draws its own part of each segment, and the mirrored
# neighbour draws the rest.
WORDLINE_Y     = (0.59, 0.79)        # full width, on the centre line
RAIL_HALF      = 0.10                # edge segments, centred on y = 0 and y = HEIGHT
VSSA_BOTTOM_X  = (-0.70, 0.70)       # y = 0; on y = HEIGHT at WIDTH - x
VDD_BOTTOM_X   = (0.91, 5.53)        # y = 0, into the column mirrored at WIDTH; on y = HEIGHT at WIDTH - x

# ---- Wells and diffusion at the edges (um) ---------------------------------------------
NWELL_X      = (0.88, 2.34)          # one n-well band a column, continuous through the rows
PSD_X        = (0.89, 2.33)
NMOS_X       = (0.27, 0.57)          # left strip, continuous through the rows; right at WIDTH - x
PMOS_X       = (1.19, 1.49)          # crosses the bottom edge only; top edge at WIDTH - x
EDGE_OVERHANG = 0.46                 # n-well past each row edge; other layers stay within it

# ============================================================================
# Layout of one half
# ============================================================================
# HALF holds the shapes of the q side (left pull-down strip, left pull-up, the
# contact on the right inverter's gate), and the qb side is its half-turn.

HALF = {
    "Activ": [
        (0.27, -0.15, 0.57, 0.96),       # vssa contact, pull-down, q contact
        (0.27, 0.96, 0.47, 1.23),        # access, 0.20 um
        (0.27, 1.23, 0.57, 1.53),        # bl contact, shared with the row above
        (1.19, -0.15, 1.49, 0.15),       # vdd contact, shared with the row below
        (1.19, 0.15, 1.34, 0.89),        # pull-up, 0.15 um
        (1.19, 0.89, 1.49, 1.19),        # q contact
    ],
    "GatPoly": [
        (0.09, 0.19, 1.01, 0.32),        # left pull-down gate to the pull-up
        (0.73, 0.215, 1.03, 0.515),      # qb contact pad
        (1.01, 0.22, 1.52, 0.82),        # left pull-up gate, 0.60 um long
        (-0.15, 1.03, 0.65, 1.16),       # left access gate
        (-0.065, 0.84, 0.065, 1.16),     # down the column edge to the wordline pad
        (-0.15, 0.54, 0.15, 0.84),       # wordline pad on the centre line, shared with the next column
    ],
    "Cont": [
        (0.34, -0.08, 0.50, 0.08),       # vssa
        (0.34, 0.625, 0.50, 0.785),      # q, pull-down side
        (0.34, 1.30, 0.50, 1.46),        # bl
        (1.26, -0.08, 1.42, 0.08),       # vdd
        (1.26, 0.96, 1.42, 1.12),        # q, pull-up side
        (2.26, 0.935, 2.42, 1.095),      # q onto the right inverter's gate
        (-0.08, 0.61, 0.08, 0.77),       # wordline
    ],
    "Metal1": [
        (-0.145, -0.105, 0.55, 0.105),   # vssa corner, four cells
        (1.12, -0.105, 1.56, 0.105),     # vdd
        (0.29, 1.275, 0.795, 1.485),     # bl
        (0.29, 0.625, 1.42, 0.785),      # q
        (1.21, 0.625, 1.42, 1.12),
        (1.21, 0.96, 1.47, 1.12),
        (1.21, 0.935, 2.47, 1.095),
        (-0.105, 0.475, 0.105, 0.905),   # wordline
    ],
    "Via1": [
        (-0.095, -0.095, 0.095, 0.095),  # vssa
        (1.245, -0.095, 1.435, 0.095),   # vdd
        (0.555, 1.285, 0.745, 1.475),    # bl
        (-0.095, 0.595, 0.095, 0.785),   # wordline
    ],
    "Metal2": [
        (BITLINE_X[0], 0.0, BITLINE_X[1], HEIGHT + 0.145),
        (-0.19, -0.19, 0.19, 0.19),      # vssa pad
        (1.15, -0.19, 1.53, 0.19),       # vdd pad
        (-0.19, 0.50, 0.19, 0.88),       # wordline pad
    ],
    "Via2": [
        (-0.095, -0.095, 0.095, 0.095),
        (1.245, -0.095, 1.435, 0.095),
        (-0.095, 0.595, 0.095, 0.785),
    ],
    "Metal3": [
        (-0.145, -RAIL_HALF, VSSA_BOTTOM_X[1], RAIL_HALF),
        (VDD_BOTTOM_X[0], -RAIL_HALF, WIDTH, RAIL_HALF),
    ],
    "Via3": [
        (-0.095, -0.095, 0.095, 0.095),  # vssa down the column edge
        (1.515, -0.095, 1.705, 0.095),   # vdd down the centre line
    ],
    "Metal4": [
        (VSSA_LINE_X[0], -0.145, VSSA_LINE_X[1], HEIGHT + 0.145),
        (VDD_LINE_X[0], -0.145, VDD_LINE_X[1], HEIGHT + 0.145),
    ],
}


def turn(box):
    """Half-turn about the cell centre."""
    x1, y1, x2, y2 = box
    return WIDTH - x2, HEIGHT - y2, WIDTH - x1, HEIGHT - y1


# ============================================================================
# Core
# ============================================================================

def draw_core(drawing):
    """One cell, origin at its lower left corner, the q side on the left."""
    for layer, boxes in HALF.items():
        for box in boxes:
            drawing.box(layer, *box)
            drawing.box(layer, *turn(box))

    # wells, continuous through the rows
    drawing.box("NWell", NWELL_X[0], -EDGE_OVERHANG, NWELL_X[1], HEIGHT + EDGE_OVERHANG)
    drawing.box("pSD", PSD_X[0], -0.33, PSD_X[1], HEIGHT + 0.33)

    # wordline, fed at both column edges
    drawing.box("Metal3", -0.145, WORDLINE_Y[0], WIDTH + 0.145, WORDLINE_Y[1])


def core_cell(drawing, name="bitcell_core"):
    """The core as a cell of its own, for arrays."""
    return drawing.subcell(name, draw_core)


def placement(column, y, mirror_y):
    """Odd columns mirror in x, and the caller says whether the row mirrors in y."""
    x = um(column * WIDTH + (WIDTH if column % 2 else 0))
    if column % 2 and mirror_y:
        return pya.Trans(2, False, x, um(y))
    if column % 2:
        return pya.Trans(pya.Trans.M90, x, um(y))
    if mirror_y:
        return pya.Trans(pya.Trans.M0, x, um(y))
    return pya.Trans(x, um(y))


# ============================================================================
# Test frame
# ============================================================================

def draw_frame(drawing):
    """Substrate tie under the cell, well tie over it, the two vssa lines joined under it."""
    drawing.device("ptap1", -0.30, -1.30, w=0.78e-6, l=0.78e-6)

    # well tie up the centre vdd line
    middle = sum(VDD_LINE_X) / 2
    tie_y = HEIGHT + 0.60
    drawing.device("ntap1", middle - 0.45, tie_y, w=0.90e-6, l=0.52e-6)
    drawing.box("NWell", NWELL_X[0], HEIGHT, NWELL_X[1], tie_y + 0.76)
    via_y = tie_y + 0.26
    for layer in ("Via1", "Via2", "Via3"):
        drawing.box(layer, middle - 0.095, via_y - 0.095, middle + 0.095, via_y + 0.095)
    for layer in ("Metal2", "Metal3"):
        drawing.box(layer, middle - 0.19, via_y - 0.19, middle + 0.19, via_y + 0.19)
    drawing.box("Metal4", VDD_LINE_X[0], HEIGHT, VDD_LINE_X[1], via_y + 0.145)

    # the array joins the vssa lines of the two column edges in its tap rows
    drawing.box("Metal4", VSSA_LINE_X[0], -0.60, VSSA_LINE_X[1], 0.0)
    drawing.box("Metal4", WIDTH + VSSA_LINE_X[0], -0.60, WIDTH + VSSA_LINE_X[1], HEIGHT)
    drawing.box("Metal4", VSSA_LINE_X[0], -0.60, WIDTH + VSSA_LINE_X[1], -0.40)


def draw_ports(drawing):
    drawing.port("Metal2", "bl", BITLINE_X[0], 0.0, BITLINE_X[1], HEIGHT)
    drawing.port("Metal2", "blb", WIDTH - BITLINE_X[1], 0.0, WIDTH - BITLINE_X[0], HEIGHT)
    drawing.port("Metal3", "wl", 0.0, WORDLINE_Y[0], WIDTH, WORDLINE_Y[1])
    drawing.port("Metal4", "vdd", VDD_LINE_X[0], 0.0, VDD_LINE_X[1], HEIGHT)
    drawing.port("Metal4", "vssa", VSSA_LINE_X[0], 0.0, VSSA_LINE_X[1], HEIGHT)
    drawing.port("Metal1", "vss", -0.16, -1.16, 0.34, -0.66)


if __name__ == "__main__":
    drawing = Drawing("bitcell")
    draw_core(drawing)
    draw_frame(drawing)
    draw_ports(drawing)
    drawing.write(sys.argv[1])
