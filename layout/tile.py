# ============================================================================
# tile.py  Four by four bitcells with substrate and well ties
# ============================================================================

import sys

from kit import Drawing, pya, um
from bitcell import BITLINE_X, HEIGHT, VSS_X, WIDTH, WORDLINE_Y, contact, core_cell, flip, vss_drop

# ---- Array -------------------------------------------------------------------
COLUMNS = 4
ROWS    = 4

# ---- Frame (um) -----------------------------------------------------------------
TIE_Y       = -1.40                  # substrate tie strip under row 0
TIE_VIA_Y   = -1.01
WELL_TIE_X  = -1.45                  # well ties left of column 0
STRAP_X     = (-1.45, -1.15)         # Metal1 joining the vdd rails
CONTACT_X   = COLUMNS * WIDTH + 0.15 # wordline poly contacts right of the last column
PORT_MARGIN = 0.15                   # bitline Metal2 endcap past the outer vias

drawing = Drawing("tile")
core = core_cell(drawing)
top = ROWS * HEIGHT


def wordline_centre(row):
    """Rows alternate in y, so odd rows have their wordline under the top edge."""
    middle = sum(WORDLINE_Y) / 2
    if row % 2:
        return (row + 1) * HEIGHT - middle
    return row * HEIGHT + middle


# ---- Cells ----------------------------------------------------------------------
for row in range(ROWS):
    for column in range(COLUMNS):
        x = um(column * WIDTH)
        if row % 2:
            placement = pya.Trans(pya.Trans.M0, x, um((row + 1) * HEIGHT))
        else:
            placement = pya.Trans(x, um(row * HEIGHT))
        drawing.top.insert(pya.CellInstArray(core.cell_index(), placement))

# ---- Substrate tie and vss --------------------------------------------------------
drawing.device("ptap1", 0.30, TIE_Y, w=(COLUMNS * WIDTH - 0.60) * 1e-6, l=0.78e-6)
for column in range(COLUMNS):
    offset = column * WIDTH
    drawing.box("Metal3", VSS_X[0] + offset, TIE_VIA_Y - 0.19, VSS_X[1] + offset, 0)
    vss_drop(drawing, offset + WIDTH / 2, TIE_VIA_Y)
drawing.port("Metal1", "vss", 0.60, TIE_VIA_Y - 0.16, COLUMNS * WIDTH - 0.60, TIE_VIA_Y + 0.16)

# ---- Well ties and vdd --------------------------------------------------------------
# Every pair of rows shares one n-well under its vdd rail.
for rail in range(1, ROWS, 2):
    rail_y = rail * HEIGHT
    drawing.device("ntap1", WELL_TIE_X, rail_y - 0.39, w=1.0e-6, l=0.78e-6)
    drawing.box("NWell", WELL_TIE_X - 0.25, rail_y - 1.50, 0, rail_y + 1.50)
    drawing.box("Metal1", STRAP_X[0], rail_y - 0.10, 0, rail_y + 0.10)
drawing.port("Metal1", "vdd", STRAP_X[0], HEIGHT - 0.10, STRAP_X[1], (ROWS - 1) * HEIGHT + 0.10)

# ---- Wordline contacts -----------------------------------------------------------------
for row in range(ROWS):
    centre = wordline_centre(row)
    drawing.box("GatPoly", COLUMNS * WIDTH, centre - 0.065, CONTACT_X + 0.30, centre + 0.065)
    drawing.box("GatPoly", CONTACT_X, centre - 0.15, CONTACT_X + 0.30, centre + 0.15)
    contact(drawing, CONTACT_X + 0.07, centre - 0.08)
    drawing.port("Metal1", f"wl{row}", CONTACT_X - 0.03, centre - 0.18, CONTACT_X + 0.33, centre + 0.18)

# ---- Bitlines ------------------------------------------------------------------------------
for column in range(COLUMNS):
    offset = column * WIDTH
    left, right = flip(*BITLINE_X)
    drawing.port("Metal2", f"bl{column}", BITLINE_X[0] + offset, -PORT_MARGIN,
                 BITLINE_X[1] + offset, top + PORT_MARGIN)
    drawing.port("Metal2", f"blb{column}", left + offset, -PORT_MARGIN, right + offset, top + PORT_MARGIN)

drawing.write(sys.argv[1])
