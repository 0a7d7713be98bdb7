# Wide-short bitcell, tap row and tile

## 1. Bitline load over its budget

### Failure

The 4 x 4 tile of the 3.22 x 1.38 um cell gives a bitline load of 0.685 fF a cell at tt and
0.690 fF at ss (tile_cap testbench, extracted, bl1 with its tap row's share), against the
cell's budget of 0.50 fF in all. Of this, 0.535 fF is wiring (2.14 fF over four cells and the
tap row, `signoff extract signoff/tile.toml tile`) and about 0.15 fF is the access device. The
budget is held by the stretch row bitline_cell of the tile's configuration.

### Cause

Magic's extraction couples Metal2 lines strongly and far: two parallel 10 um lines give
0.228 fF/um at 0.21 um spacing, 0.152 fF/um at 0.30 um and still 0.042 fF/um at 1.0 um, against
0.072 fF/um for a lone line (scratch extractions of test lines). In the 3.22 um pitch each
bitline has the wordline drop (0.30 um away), the vssa corner pad (0.21 um) and a vdd drop
(0.265 um) beside it, and these three make up about half of its wiring. Each of them joins Metal1
to a Metal3 rail, and the point-symmetric cell puts the vssa and vdd contacts on both row edges,
so there is no room to move them further. Bitlines on Metal4 over the rails were tried: the
tile's wiring rose to 0.63 fF a cell, because Magic couples the Metal4 lines to the Metal3 rails
under them and to the next column's bitline as strongly.

### Fix

Not fixed. The column still reads in 2.64 ns with a 260 mV split at ss, 105 C (column
testbench), against 2.65 ns and 251.8 mV on the first cell.

## 2. blb heavier than bl

### Failure

In the same extraction blb carries 0.670 fF a cell of wiring against bl's 0.535 fF.

### Cause

The vdd drop that crosses the cell's bottom edge runs 0.265 um from blb over 1.11 um of the
1.38 um row and through the tap row, while the drop beside bl spans only the top 0.56 um. With a
tap row every 16 rows in place of every 4, about 0.05 fF of the difference goes away (estimate).

### Fix

Not fixed. lumped_cells carries one bitline_wire for both lines, set from bl1, which the
tile_cap testbench measures. Its blb is therefore about 0.1 fF a cell light.

## 3. Wordline wiring

### Failure

The extracted tile gives 7.72 fF of wiring on an inner wordline, 1.93 fF a cell, against the
0.4 fF a cell that lumped_cells estimates and 0.30 to 0.32 fF in the first tile.

### Cause

The Metal3 wordline runs the whole row 0.21 um from the vdd rail and 0.30 um from the vssa
rail, and Magic's sidewall coupling over 3.22 um of each cell gives most of the figure (3.0 fF
to vdd and 2.8 fF to vss and vssa over four cells).

### Fix

Not fixed in the cell. The wordline driver's row and lumped_cells' wordline estimate belong to
the array, where the wordline is extracted with its resistance.

## 4. Lumped cells against the new tile at ss

### Failure

With bitline_wire at the tile's 0.53 fF, tile_cap gave 4.7% at tt, 12.5% at ss and 3.2% at ff,
above the 10% row at ss.

### Cause

The lumped devices have no drawn junctions, and the kit's default junction gives them 0.04 fF a
cell more than the drawn cell, where neighbouring rows share the bitline contact. On top of that
the kit's cparasitic grows by 10% at ss while the extraction does not.

### Fix

bitline_wire is 0.50 fF, so that lumped_cells carries the tile's whole bitline load at tt. The
row gives 0.3% at tt, 7.7% at ss and -7.2% at ff.

## 5. Drawing rules met on the way

### Failure

The first drawings gave NW.c at the pull-up contacts that cross the row edge, M3.c1 and V1.c1 at
the wordline and vdd vias, and NBL.a at the tap row's well tie. A 4 x 4 mirrored abutment with
no ties gave NW.b1 between the n-well bands of neighbouring columns.

### Cause

The n-well ended 0.16 um past the pull-up diffusion that overhangs the edge. The rails ended
0.005 um past the vias on two sides of a corner. The well tie's PCell draws its buried layer
0.48 um larger than the tie, which at 0.36 um long is under the 1.00 um minimum. The bands of two
columns are 1.76 um apart, under the 1.8 um that NW.b1 asks of wells on different nets.

### Fix

The n-well overhangs each row edge by 0.46 um, the rails carry a 0.05 um endcap past every via,
and the well tie is 0.52 um long. NW.b1 holds because every band is tied to vdd in the tap rows
and the vdd rails join the columns, so an array must keep each band tied to that one net.
