* ============================================================================
* lumped_cells.spice  Unselected rows as one scaled cell
* ============================================================================
* The devices must equal those of bitcell, which a test compares. Copies made
* with m share one mismatch draw, and the kit divides their threshold spread
* by sqrt(m), so this block adds almost no offset to the column.
*
* One shrunk draw leaks the nominal current, while 255 mismatched cells leak
* their mean, which is higher because subthreshold current grows exponentially
* with the threshold shift. leak scales every device's m to that mean. It
* raises the devices' junction and gate capacitance by the same factor, which
* adds about 6% of the access drains' share to the bitlines and slows a read
* slightly, the safe side. The wire capacitors below are not scaled.

.subckt lumped_cells bl blb wl vdd vssa vss rows=255 bitline_wire=0.33f leak=1.06

* leak is the mean hold current of 50 sampled real cells over the nominal
* cell's, 1.053 at ff, 1.32 V, 105 C (cell_leakage testbench), rounded up.

* access
xaccess_left  bl  wl q  vss sg13_lv_nmos w=0.20u l=0.13u ng=1 m={rows*leak} $ bitcell size, rows copies at the mean leakage
xaccess_right blb wl qb vss sg13_lv_nmos w=0.20u l=0.13u ng=1 m={rows*leak} $ bitcell size, rows copies at the mean leakage

* pull-down
xdown_left    q  qb vssa vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m={rows*leak} $ bitcell size, rows copies at the mean leakage
xdown_right   qb q  vssa vss sg13_lv_nmos w=0.30u l=0.13u ng=1 m={rows*leak} $ bitcell size, rows copies at the mean leakage

* pull-up
xup_left      q  qb vdd vdd sg13_lv_pmos w=0.15u l=0.60u ng=1 m={rows*leak} $ bitcell size, rows copies at the mean leakage
xup_right     qb q  vdd vdd sg13_lv_pmos w=0.15u l=0.60u ng=1 m={rows*leak} $ bitcell size, rows copies at the mean leakage

* wire load a cell pitch
* bitline_wire is set from bl1 of the drawn tile, whose wiring is 1.48 fF over
* four cells and their tap row (signoff extract signoff/tile.toml tile). The
* lumped devices, with no drawn junctions, hold 0.04 fF a cell more than the
* drawn ones (tile_cap at tt), so the wire is 0.33 fF and not 0.37 fF, and the
* block's whole bitline load a cell equals the tile's at tt.
xwire_bl      bl  vss cparasitic c={rows*bitline_wire} $ bitline, extracted
xwire_blb     blb vss cparasitic c={rows*bitline_wire} $ bitline, extracted
xwire_wl      wl  vss cparasitic c={rows*0.4f}         $ wordline, 0.4 fF a cell estimated; the drawn tile carries 1.22 fF a cell

.ends lumped_cells
