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
Metal1 contact stubs 0.20 um apart. The vss track on Metal2 at the centre line added 0.65 um
spacing on the other side.

### Fix

The bitlines were moved over the access strips (0.55 to 0.75 um), 1.10 um from the next
column's blb, and the vss track was moved up to Metal3 with a Metal2 landing at each via. The
inner bitline fell to 2.13 fF over four cells.

## 3. Via endcap and Metal1 area at the bitline contact

### Failure

An intermediate drawing gave 24 V1.c1 violations at the bitline vias in the tile, and a later
one 24 M1.d violations (Metal1 area 0.09 um2) at the same stubs.

### Cause

The Metal1 stub ended 0.015 um past the via, where a via at a Metal1 end needs 0.05 um. When
the bitline moved over the strip, the stub was cut to 0.07 um2.

### Fix

The stub now runs from 0.05 um outside the strip to 0.09 um past the via and is 0.23 um tall.

## 4. Lumped cells against the tile

### Failure

With the estimated 0.3 fF a cell of bitline wire in lumped_cells, the tile_cap testbench gave
0.81 fF a cell for the extracted tile and 0.45 to 0.52 fF for lumped_cells, an error of 36% to
43%.

### Cause

The estimate left out most of the drawn bitline's coupling to the vss track, the next column and
the storage node.

### Fix

lumped_cells now carries bitline_wire = 0.53 fF, the extracted wire of the tile's inner bitline
(2.13 fF) divided by four. The error is 1.4% at tt, 8.7% at ss and 6.0% at ff. The kit's
cparasitic scales by 1.1 at ss and 0.9 at ff while the extraction does not, so about 7 points of
the error at ss and ff come from the capacitor corner alone.

The heavier bitline slows the write driver's write_fall testbench at ss, 105 C from 1.16 ns to
1.41 ns, above its 1.25 ns row.
