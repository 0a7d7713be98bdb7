# Bitline capacitance of the drawn column against lumped_cells

## Failure

The first run of the drawn column's row column_cap put the simulated column's bitline (one cell
and lumped_cells) 8.4% over the drawn column's at tt, 3.0% at ff and 14.6% at ss, against 10%
(scratch run of benches/column_cap.sp, extracted blocks, lumped_cells with 0.32 fF of bitline
wire a cell as a cparasitic). The drawn column gave 148.9, 156.5 and 162.4 fF at ss, tt and ff,
the simulated one 170.6, 169.7 and 167.3 fF.

## Cause

lumped_cells drew its wires as the kit's cparasitic, which scales with the corner's cap_cpara,
1.1 at ss (wcs) and 0.9 at ff (bcs). Magic's extraction is the same at every corner, so the drawn
column's wires do not move, and 81.6 fF of lumped wire moved 8 fF each way. Junction areas and
the pre_layout overlap of the lumped devices were tried too (drawn areas and pre_layout=0 in a
scratch copy) and moved the bitline by 3 to 6 fF at every corner alike, which does not explain
the spread. The 0.32 fF had also been set against the tile, whose cells carry a quarter of a tap
row each, where a column's carry an eighth.

## Fix

The wires are plain capacitors, as the extraction is. With 0.32 fF the tile's row tile_cap came
within 0.6% at every corner and column_cap to 8.0 to 9.1%. With 0.29 fF column_cap gave 3.3 to
3.9% and tile_cap -5.8 to -6.4%. lumped_cells takes 0.30 fF, which gave column_cap 4.9 to 5.7%
(the simulated column on the slow side) and tile_cap -3.9 to -4.4% at tt, ss and ff.
