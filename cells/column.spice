* ============================================================================
* column.spice  Column slice assembly with estimated wire loads
* ============================================================================
* The leaf blocks are listed cells, so sign-off supplies their netlists and
* drops these includes. They are kept for runs by hand.

.include bitcell.spice
.include lumped_cells.spice
.include precharge.spice
.include write_driver.spice
.include sense_amp.spice
.include wl_driver.spice

.subckt column pre_b wl_en sel we din sae dout dout_b bl blb wl vdd vss

* array
xcell     bl blb wl      vdd vss bitcell
xrows     bl blb wl_rows vdd vss lumped_cells rows=255

* periphery
xprecharge bl blb pre_b vdd precharge
xwrite     bl blb din we vdd vss write_driver
xsense     bl blb sae dout dout_b vdd vss sense_amp

* wordlines
xwl_row0  sel wl_en wl      vdd vss wl_driver
xwl_rows  vss wl_en wl_rows vdd vss wl_driver $ holds the 255 unselected rows low

* wire load
xwire_bl  bl  vss cparasitic c=10.3f $ row 0 pitch and periphery routing
xwire_blb blb vss cparasitic c=10.3f $ same as bl
xwire_wl  wl  vss cparasitic c=0.4f  $ row 0 pitch, other columns hang on the port

.ends column
