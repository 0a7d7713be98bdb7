# Bitcell and tile drawing

## 1. Cross-coupling contact against the pull-down pad

### Failure

The first drawing of the bitcell gave one M1.b violation (Metal1 space 0.18 um) at
(1.69, 0.625), between the right gate contact and the right pull-down's storage contact.

### Cause

The kit's nmos PCell, turned so that its gate runs along x, carries the Metal1 of each contact
across the whole 0.30 um pad. The gate contact's Metal1 stood 0.12 um from it.

### Fix

The right gate contact and its poly pad were moved 0.06 um toward the cell centre, which leaves
0.18 um of Metal1 space.

## 2. Bitline coupling to the next column

### Failure

With the bitlines on Metal2 at the cell edges (0.11 to 0.39 um), the extracted tile gave an
inner bitline 4.36 fF over four cells, of which 2.87 fF was to the next column's blb.

### Cause

The two bitlines of neighbouring columns ran 0.22 um apart over the whole height, with their
Metal1 contact stubs 0.20 um apart.

### Fix

The bitlines were moved inward to 0.30 to 0.50 um, 0.60 um from the next column's blb. The inner
bitline fell to 2.52 fF over four cells, 0.95 fF of it to the next column.

## 3. Via endcap after the bitline move

### Failure

The tile gave 24 V1.c1 violations at the bitline vias.

### Cause

The Metal1 contact stub ended 0.015 um past the via, and a via at a Metal1 end needs 0.05 um.

### Fix

The stub was extended 0.05 um past the via on the outer side.

## 4. Lumped cells against the tile

### Failure

With the estimated 0.3 fF a cell of bitline wire in lumped_cells, the tile_cap testbench gave
0.81 fF a cell for the extracted tile and 0.45 to 0.52 fF for lumped_cells, an error of 36% to
43%.

### Cause

The estimate left out most of the drawn bitline's coupling to the vss track, the next column and
the storage node.

### Fix

lumped_cells now carries bitline_wire = 0.62 fF, the extracted wire of the tile's inner bitline
(2.48 fF) divided by four. The error is 1.6% at tt, 9.2% at ss and 6.2% at ff. The kit's cparasitic scales
by 1.1 at ss and 0.9 at ff while the extraction does not, so about 8 points of the error at ss
and ff come from the capacitor corner alone.
