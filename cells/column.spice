* ============================================================================
* column.spice  Column slice assembly of the drawn blocks
* ============================================================================
* The leaf blocks are listed cells, so sign-off supplies their netlists and
* drops these includes. They are kept for runs by hand. The blocks abut in the
* column, so their extractions carry all of the bitline and wordline wiring,
* and the unselected rows carry the per-cell wiring of the drawn array in
* lumped_cells.

.include bitcell.spice
.include lumped_cells.spice
.include precharge.spice
.include write_driver.spice
.include sense_amp.spice
.include wl_driver.spice

.subckt column pre_b wl_en sel we din sae dout dout_b bl blb wl vdd vss

* array
xcell     bl blb wl      vdd vss vss bitcell
xrows     bl blb wl_rows vdd vss vss lumped_cells rows=255

* periphery
xprecharge bl blb pre_b vdd precharge
xwrite     bl blb din we vdd vss write_driver
xsense     bl blb sae dout dout_b vdd vss sense_amp

* wordlines
xwl_row0  sel wl_en wl      vdd vss wl_driver
xwl_rows  vss wl_en wl_rows vdd vss wl_driver $ holds the 255 unselected rows low

.ends column
