# Tap rows of the drawn column

## 1. A tap row cannot sit between two cell rows

### Failure

The tap row was first meant to repeat every 16 rows with a cell row on each side, 17 tap rows in
a column of 256. Its bottom edge holds the n-tie's buried layer 0.12 um inside the row, and the
cells' p+ overhang (0.15 um past the cell edge at the pull-ups) crosses it, which forms a pnpMPA
device. The array already met this and placed a tap row under row 0 and a mirrored one over
row 15, with none between.

### Cause

The n-tie sits low in the 1.60 um row (at 0.36 um), because the ptaps and the vss Metal1 line
take its upper half, and its buried layer must be 1.00 um wide (NBL.a).

### Fix

The column is drawn as 16 groups of 16 rows, each between a tap row and its mirror, as in the
signed-off array, so two tap rows meet at their bottom edges at each of the 15 group boundaries.
Their buried layers then end 0.24 um apart, and the first DRC of the column gave 15 NBL.b
errors (1.5 um spacing). A bridge of buried layer over each boundary joins the two ties, and DRC
is then clean. The pairs cost 15 tap rows more than one tap row at each boundary, 24.0 um of the
column's height. A tap row with its n-tie centred, so that both edges meet cells, would give it
back.
