# Wide-short bitcell, tap row and tile

## 1. Bitline load over its budget

### Failure

The first drawing of the 3.22 x 1.38 um cell gave a bitline load of 0.685 fF a cell at tt in the
4 x 4 tile (tile_cap testbench, extracted), against the cell's budget of 0.50 fF in all. Of
this, 0.535 fF was wiring on bl and 0.670 fF on blb (`signoff extract signoff/tile.toml tile`).

### Cause

Magic's extraction couples Metal2 lines strongly and far: two parallel 10 um lines give
0.228 fF/um at 0.21 um spacing, 0.152 fF/um at 0.30 um and still 0.042 fF/um at 1.0 um, against
0.072 fF/um for a lone line (scratch extractions of test lines). Each bitline ran beside three
Metal2 stubs that joined Metal1 to the Metal3 rails: the wordline drop (0.30 um away), the vssa
corner pad (0.21 um) and a vdd drop (0.265 um), which made up about half of its wiring. The vdd
drop beside blb ran over 1.11 um of the 1.38 um row and through the tap row, which made blb the
heavier line. Bitlines on Metal4 over the rails were also tried and gave 0.63 fF a cell of
wiring, because Magic couples the Metal4 lines as strongly to the Metal3 rails under them and to
the next column's bitline.

### Fix

Metal2 now holds the bitlines and 0.38 um via pads only. The wordline poly runs down the column
edge to a contact on the cell's centre line, under a Metal3 wordline there. vdd and vssa take
the row edges on Metal3 in segments that alternate between the two edges, each reached by a via
stack on its contact, and Metal4 joins the two edges (vssa on the column edges, vdd on the
centre line). The bitlines moved to 0.55 to 0.75 um from the column edge. An inner cell now
carries 0.31 fF of wiring on each of bl and blb, taken as the difference between 4-row and
8-row tiles (scratch extractions). With the access device the tile gives 0.520 fF a cell at tt,
which still counts a quarter of its tap row in each cell. A column with a tap row every 16 rows
carries 0.31 fF of wiring, 0.25 to 0.37 fF of tap row over 16 cells and 0.15 fF of access device,
0.47 to 0.48 fF a cell.

## 2. Wordline wiring

### Failure

The first drawing gave 1.93 fF a cell of wiring on an inner wordline of the tile, and the
redrawn cell 1.22 fF, against the 0.4 fF a cell that lumped_cells estimates and 0.30 to 0.32 fF
in the first tile.

### Cause

The Metal3 wordline crosses the whole 3.22 um of the cell with a rail on each side. In the
first drawing these were 0.21 um (vdd) and 0.30 um (vssa) away, in the redrawn cell 0.49 um on
both sides, where Metal4 lines cross it on both column edges and on the centre line.

### Fix

Not fixed in the cell. The wordline driver's row and lumped_cells' wordline estimate belong to
the array, where the wordline is extracted with its resistance.

## 3. Lumped cells against the new tile

### Failure

With bitline_wire at the first tile's 0.53 fF, tile_cap gave 4.7% at tt, 12.5% at ss and 3.2%
at ff, above the 10% row at ss. On the redrawn tile, the old 0.50 fF gave 22% to 41%.

### Cause

The lumped devices have no drawn junctions, and the kit's default junction gives them 0.04 fF a
cell more than the drawn cell, where neighbouring rows share the bitline contact. On top of that
the kit's cparasitic grows by 10% at ss and shrinks by 10% at ff while the extraction does not.

### Fix

bitline_wire is the tile's extracted wiring less that 0.04 fF, 0.33 fF, so that lumped_cells
carries the tile's whole bitline load at tt. The row gives 0.6% at tt, 5.9% at ss and 7.1% at ff.

## 4. Drawing rules met on the way

### Failure

The drawings gave NW.c at the pull-up contacts that cross the row edge, M3.c1, V1.c1 and M1.d at
the wordline and vdd vias, and NBL.a at the tap row's well tie. A 4 x 4 mirrored abutment with
no ties gave NW.b1 between the n-well bands of neighbouring columns. The first redrawn tile
failed LVS with the sources on the right column edge cut off from vss.

### Cause

The n-well ended 0.16 um past the pull-up diffusion that overhangs the edge. The rails ended
0.005 um past the vias on two sides of a corner, and the vdd landing held 0.06 um2 of Metal1. The
well tie's PCell draws its buried layer 0.48 um larger than the tie, which at 0.36 um long is
under the 1.00 um minimum. The bands of two columns are 1.76 um apart, under the 1.8 um that
NW.b1 asks of wells on different nets. The tap row tied vssa to vss only at the corner where the
cells' own vssa contacts meet it, which is the left column edge.

### Fix

The n-well overhangs each row edge by 0.46 um, the rails carry a 0.05 um endcap past every via,
the vdd landing is 0.44 um long and the well tie 0.52 um. The tap row stacks vias from its vss
line to the vssa line on the right column edge. NW.b1 holds because every band is tied to vdd in
the tap rows and the vdd lines join the columns, so an array must keep each band on that one
net.
