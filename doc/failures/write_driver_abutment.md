# Write driver does not abut at the 2.50 um pitch

## 1. Failure

The first drawing of the write driver passed DRC alone, but two of them side by side at the
column pitch would not. The pull-down stack was one diffusion of four 1.25 um fingers, 2.34 um
wide, so its active lay 0.06 um inside the cell's left and right edges and neighbouring stacks
sat 0.12 um apart (Act.b asks 0.21 um). The inner bitline runs (Metal2 at 0.10 to 0.30 um and
2.20 to 2.40 um) and the bl tap pads came within 0.10 um and 0.065 um of the edges (M2.b asks
0.21 um between cells). A vss column on Metal1 at the left edge and a vdd column at the right
edge also met the neighbour's opposite column.

## 2. Cause

The stack was drawn with bl and blb on its outer strips, right under bitline runs at the cell
edges. The bitcell and the precharge later moved their bitlines to 0.55 to 0.75 um and 1.75 to
1.95 um, which the drawing met only at its top and bottom edges through short jogs. The supply
columns were placed for a single cell.

## 3. Fix

The driver was redrawn at 2.50 x 21.90 um (54.75 um2, against 2.50 x 14.35 um before). From the
bottom it contains the blb pull-down block, nor B, the we and din inverters, nor A and the bl
pull-down block. Each block holds two rows of one 1.75 um finger per stack device, 1.32 um of
active, with the line on a strip of its own right under the bitcell's track, and the gates run
through a 1.05 um gap between the rows where they are contacted. The bitlines stay on the
bitcell's Metal2 tracks from edge to edge and climb to Metal4 over the gating.

The following rules set the cell edges.

| Item | Position | Reason |
|---|---|---|
| Stack active | at least 0.50 um from an edge | Act.b between cells |
| Metal2 and Metal3 off the bitlines | at least 0.34 um from an edge | M2.b, M3.b between cells |
| vss column, Metal1 | 0.00 to 0.16 um | joins the vss rails |
| vdd column, Metal1 | 2.16 to 2.32 um | 0.18 um from the next cell's vss column (M1.b) |
| ntap | 0.52 um square, centred | its buried layer 1.5 um from the next cell's (NBL.b) |
| NWell | full width | merges with the neighbours' |

The ntap was first drawn 1.6 um wide, and its buried layer came 0.42 um from the next cell's,
which a DRC run on three instances at -2.50, 0 and +2.50 um found (NBL.b, 4 errors). With the
square ntap, that run of the kit's deck finds no error, and the driver alone ends in SIGNOFF
PASS (`signoff run signoff/write_driver.toml`).
