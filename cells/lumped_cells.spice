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

.subckt lumped_cells bl blb wl vdd vssa vss rows=255 bitline_wire=0.30f wordline_wire=1.19f leak=1.06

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
* Both wires are the extraction's, which does not scale with the corner, so
* they are plain capacitors here: a cparasitic would move them by 10% at ss
* and ff, which the drawn column does not show. A bitline of an inner column
* of the drawn 32 x 16 array carries 0.342 fF of wire a cell. The lumped
* devices, with no drawn junctions, hold about 0.04 fF a cell more than the
* drawn ones, so the wire here is 0.30 fF. That puts the simulated column's
* bitline 5 to 6% over the drawn column's at tt, ss and ff (column_cap), the
* slow side, and the block's bitline load a cell 4% under the tile's
* (tile_cap), whose cells carry a quarter of a tap row each. A wordline carries 1.19 fF of wire a cell along
* its Metal3 strap, the cell's poly and its coupling to the bitlines; its
* 107 Ohm over 32 columns is held by the array's own row, wl_far_rise.
cwire_bl      bl  vss {rows*bitline_wire}  $ bitline, extracted
cwire_blb     blb vss {rows*bitline_wire}  $ bitline, extracted
cwire_wl      wl  vss {rows*wordline_wire} $ wordline, extracted

.ends lumped_cells
