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

.subckt lumped_cells bl blb wl vdd vssa vss rows=255 bitline_wire=0.32f wordline_wire=1.19f leak=1.06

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
* Both wires are taken from the drawn 32 x 16 array with its two tap rows
* (signoff extract signoff/array.toml array, read by tools/wordline_probe.py).
* A bitline of an inner column there carries 0.338 fF (bl) and 0.347 fF (blb)
* of wire a cell, to ground and to other nets; their mean is 0.342 fF. The
* lumped devices, with no drawn junctions, hold 0.04 fF a cell more than the
* drawn ones at tt, but their share moves differently over the corners, so the
* wire here is 0.32 fF, the array's less half that excess: the block's bitline
* load a cell is then within 7% of the tile's at tt, ss and ff (tile_cap), and
* at most 0.02 fF over the array's at tt, the slow side. A wordline carries
* 1.19 fF of wire a cell along its Metal3 strap, the cell's poly and its
* coupling to the bitlines; its 107 Ohm over 32 columns is held by the
* array's own row, wl_far_rise.
xwire_bl      bl  vss cparasitic c={rows*bitline_wire}  $ bitline, extracted
xwire_blb     blb vss cparasitic c={rows*bitline_wire}  $ bitline, extracted
xwire_wl      wl  vss cparasitic c={rows*wordline_wire} $ wordline, extracted

.ends lumped_cells
