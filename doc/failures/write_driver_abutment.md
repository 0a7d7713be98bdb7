# Write driver does not abut at the 2.50 um pitch

## Failure

The write driver passes DRC alone, but two of them side by side at the column pitch would not.
The pull-down stack has rows of four fingers, 2.34 um wide, so its active lies
0.06 um inside the cell's left and right edges and neighbouring stacks would sit 0.12 um apart
(Act.b asks 0.21 um). The inner bitline runs (Metal2 at 0.10 to 0.30 um and 2.20 to 2.40 um) and
the bl tap pads come within 0.10 um and 0.065 um of the edges (M2.b asks 0.21 um between cells).

## Cause

The stack was drawn with bl and blb on its outer strips, right under bitline runs at the cell
edges. The bitcell and the precharge later moved their bitlines to 0.55 to 0.75 um and 1.75 to
1.95 um, which the write driver meets only at its top and bottom edges, through short jogs.

## Fix

Not fixed. The stack is to be redrawn as rows of at most three fingers, or turned so that its
fingers run across the cell, with bl and blb on shared middle strips under the bitcell's
bitline tracks. The same redraw moves gate_bl and we_b away from the bitlines (see the note on
the bitline fall row).
