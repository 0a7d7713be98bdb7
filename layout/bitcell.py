# ============================================================================
# bitcell.py  Wide and short six-transistor SRAM cell with its test frame
# ============================================================================

import sys

from kit import Drawing, pya, um

# ============================================================================
# Footprint
# ============================================================================
# The array and the tap row are drawn on these figures. Cells abut mirrored
# in x and in y, so shapes on an edge are drawn whole and overhang it, and the
# neighbour draws the same shape again.

# ---- Pitch (um) --------------------------------------------------------------
WIDTH  = 3.22
HEIGHT = 1.38

# ---- Column lines, Metal2, full height (um) -------------------------------------
BITLINE_X   = (0.40, 0.60)           # bl; blb at WIDTH - x
VSSA_LINE_X = (1.51, 1.71)           # vssa strap on the centre line, to the tap rows

# ---- Row lines, Metal3, full width (um) ----------------------------------------------
WORDLINE_Y  = (0.40, 0.65)
VDD_Y       = (0.86, 1.07)
VSSA_HALF   = 0.10                   # vssa rails centred on both row edges

# ---- Metal2 vdd drops that cross a row edge (um) ----------------------------------
# Each drop joins the vdd rails of the two rows that share the edge, so vdd is
# continuous along the column as well.
VDD_DROP_BOTTOM_X = (2.155, 2.355)   # crosses y = 0
VDD_DROP_TOP_X    = (0.865, 1.065)   # crosses y = HEIGHT

# ---- Wells and diffusion at the edges (um) ---------------------------------------------
NWELL_X      = (0.88, 2.34)          # one n-well band a column, continuous through the rows
PSD_X        = (0.89, 2.33)
NMOS_X       = (0.27, 0.57)          # left strip, continuous through the rows; right at WIDTH - x
PMOS_X       = (1.19, 1.49)          # crosses the bottom edge only; top edge at WIDTH - x
EDGE_OVERHANG = 0.46                 # n-well past each row edge; other layers stay within it

# ============================================================================
# Layout of one half
# ============================================================================
# The cell is point-symmetric about its centre, so q and qb see the same wiring.
# HALF holds the shapes of the q side (left pull-down strip, left pull-up, the
# gate of the right inverter's contact), and the qb side is its half-turn.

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
        (0.73, 0.19, 1.03, 0.49),        # qb contact pad
        (1.01, 0.22, 1.52, 0.82),        # left pull-up gate, 0.60 um long
        (-0.15, 1.03, 0.65, 1.16),       # left access gate
        (-0.15, 0.94, 0.15, 1.25),       # wordline contact pad, shared with the next column
    ],
    "Cont": [
        (0.34, -0.08, 0.50, 0.08),       # vssa
        (0.34, 0.60, 0.50, 0.76),        # q, pull-down side
        (0.34, 1.30, 0.50, 1.46),        # bl
        (1.26, -0.08, 1.42, 0.08),       # vdd
        (1.26, 0.96, 1.42, 1.12),        # q, pull-up side
        (2.26, 0.96, 2.42, 1.12),        # q onto the right inverter's gate
        (-0.08, 1.015, 0.08, 1.175),     # wordline
    ],
    "Metal1": [
        (-0.55, -0.105, 0.55, 0.105),    # vssa corner, four cells
        (1.21, -0.08, 2.40, 0.08),       # vdd contact to its via
        (2.11, -0.105, 2.40, 0.105),
        (0.34, 1.22, 0.625, 1.54),       # bl
        (0.29, 0.60, 1.42, 0.76),        # q
        (1.21, 0.60, 1.42, 1.12),
        (1.21, 0.96, 2.47, 1.12),
        (-0.15, 0.94, 0.15, 1.25),       # wordline
    ],
    "Via1": [
        (-0.095, -0.095, 0.095, 0.095),  # vssa
        (2.16, -0.095, 2.35, 0.095),     # vdd
        (0.405, 1.285, 0.595, 1.475),    # bl
        (-0.095, 1.0, 0.095, 1.19),      # wordline
    ],
    "Metal2": [
        (0.40, 0.0, 0.60, HEIGHT + 0.145),   # bl
        (-0.19, -0.19, 0.19, 0.19),      # vssa corner pad
    ],
}


def turn(box):
    """Half-turn about the cell centre."""
    x1, y1, x2, y2 = box
    return WIDTH - x2, HEIGHT - y2, WIDTH - x1, HEIGHT - y1


def via2(drawing, x, y):
    drawing.box("Via2", x - 0.095, y - 0.095, x + 0.095, y + 0.095)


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

    # wordline drops at the cell sides, shared with the next column
    wordline_via = 0.55                  # clears the vssa corner pads above and below
    drawing.box("Metal2", -0.10, wordline_via - 0.145, 0.10, 1.24)
    drawing.box("Metal2", WIDTH - 0.10, 0.14, WIDTH + 0.10, 0.88)
    via2(drawing, 0.0, wordline_via)
    via2(drawing, WIDTH, wordline_via)

    # vdd drops, each shared with the row across its edge
    vdd_via = sum(VDD_Y) / 2
    drawing.box("Metal2", VDD_DROP_BOTTOM_X[0], -0.145, VDD_DROP_BOTTOM_X[1], vdd_via + 0.145)
    drawing.box("Metal2", VDD_DROP_TOP_X[0], vdd_via - 0.145, VDD_DROP_TOP_X[1], HEIGHT + 0.145)
    via2(drawing, sum(VDD_DROP_BOTTOM_X) / 2, vdd_via)
    via2(drawing, sum(VDD_DROP_TOP_X) / 2, vdd_via)

    # vssa: corners up to the edge rails, centre strap down the column
    via2(drawing, 0.0, 0.0)
    via2(drawing, WIDTH, HEIGHT)
    middle = sum(VSSA_LINE_X) / 2
    drawing.box("Metal2", VSSA_LINE_X[0], -0.145, VSSA_LINE_X[1], HEIGHT + 0.145)
    via2(drawing, middle, 0.0)
    via2(drawing, middle, HEIGHT)

    # row lines
    drawing.box("Metal3", -0.145, WORDLINE_Y[0], WIDTH + 0.145, WORDLINE_Y[1])
    drawing.box("Metal3", 0.0, VDD_Y[0], WIDTH, VDD_Y[1])
    drawing.box("Metal3", -0.145, -VSSA_HALF, WIDTH, VSSA_HALF)
    drawing.box("Metal3", 0.0, HEIGHT - VSSA_HALF, WIDTH + 0.145, HEIGHT + VSSA_HALF)


def core_cell(drawing, name="bitcell_core"):
    """The core as a cell of its own, for arrays."""
    cell = drawing.layout.create_cell(name)
    top, drawing.top = drawing.top, cell
    draw_core(drawing)
    drawing.top = top
    return cell


# ============================================================================
# Test frame
# ============================================================================

def draw_frame(drawing):
    """Substrate tie under the cell, well tie over it, the two vssa rails joined."""
    # substrate tie, on its own vss
    drawing.device("ptap1", -0.30, -1.30, w=0.78e-6, l=0.78e-6)

    # well tie in the n-well band, up the top vdd drop
    tie_x = sum(NWELL_X) / 2 - 0.50
    drawing.device("ntap1", tie_x, HEIGHT + 0.60, w=1.0e-6, l=0.78e-6)
    drawing.box("NWell", NWELL_X[0], HEIGHT, NWELL_X[1], HEIGHT + 1.62)
    drop = sum(VDD_DROP_TOP_X) / 2
    drawing.box("Metal2", VDD_DROP_TOP_X[0], HEIGHT, VDD_DROP_TOP_X[1], HEIGHT + 1.14)
    drawing.box("Via1", drop - 0.095, HEIGHT + 0.90, drop + 0.095, HEIGHT + 1.09)
    drawing.box("Metal1", drop - 0.105, HEIGHT + 0.84, tie_x + 0.20, HEIGHT + 1.14)

    # the array joins the vssa rails through the centre strap and the tap rows
    drawing.box("Metal3", WIDTH, -VSSA_HALF, WIDTH + 0.70, VSSA_HALF)
    drawing.box("Metal3", WIDTH, HEIGHT - VSSA_HALF, WIDTH + 0.70, HEIGHT + VSSA_HALF)
    drawing.box("Metal3", WIDTH + 0.40, -VSSA_HALF, WIDTH + 0.70, HEIGHT + VSSA_HALF)


def draw_ports(drawing):
    drawing.port("Metal2", "bl", BITLINE_X[0], 0.0, BITLINE_X[1], HEIGHT)
    drawing.port("Metal2", "blb", WIDTH - BITLINE_X[1], 0.0, WIDTH - BITLINE_X[0], HEIGHT)
    drawing.port("Metal3", "wl", 0.0, WORDLINE_Y[0], WIDTH, WORDLINE_Y[1])
    drawing.port("Metal3", "vdd", 0.0, VDD_Y[0], WIDTH, VDD_Y[1])
    drawing.port("Metal3", "vssa", 0.0, -VSSA_HALF, WIDTH, VSSA_HALF)
    drawing.port("Metal1", "vss", -0.16, -1.16, 0.34, -0.66)


if __name__ == "__main__":
    drawing = Drawing("bitcell")
    draw_core(drawing)
    draw_frame(drawing)
    draw_ports(drawing)
    drawing.write(sys.argv[1])
