* ============================================================================
* tile.spice  Four by four bitcells over their tap row
* ============================================================================
* The tap row ties vssa to vss, so every cell's vssa is on vss here.

.include bitcell.spice
.include tap_row.spice

.subckt tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 wl2 wl3 vdd vss

* tap row
xtap_c0     vdd vss vss bl0 blb0 tap_row
xtap_c1     vdd vss vss bl1 blb1 tap_row
xtap_c2     vdd vss vss bl2 blb2 tap_row
xtap_c3     vdd vss vss bl3 blb3 tap_row

* row 0
xcell_r0_c0  bl0 blb0 wl0 vdd vss vss bitcell
xcell_r0_c1  bl1 blb1 wl0 vdd vss vss bitcell
xcell_r0_c2  bl2 blb2 wl0 vdd vss vss bitcell
xcell_r0_c3  bl3 blb3 wl0 vdd vss vss bitcell

* row 1
xcell_r1_c0  bl0 blb0 wl1 vdd vss vss bitcell
xcell_r1_c1  bl1 blb1 wl1 vdd vss vss bitcell
xcell_r1_c2  bl2 blb2 wl1 vdd vss vss bitcell
xcell_r1_c3  bl3 blb3 wl1 vdd vss vss bitcell

* row 2
xcell_r2_c0  bl0 blb0 wl2 vdd vss vss bitcell
xcell_r2_c1  bl1 blb1 wl2 vdd vss vss bitcell
xcell_r2_c2  bl2 blb2 wl2 vdd vss vss bitcell
xcell_r2_c3  bl3 blb3 wl2 vdd vss vss bitcell

* row 3
xcell_r3_c0  bl0 blb0 wl3 vdd vss vss bitcell
xcell_r3_c1  bl1 blb1 wl3 vdd vss vss bitcell
xcell_r3_c2  bl2 blb2 wl3 vdd vss vss bitcell
xcell_r3_c3  bl3 blb3 wl3 vdd vss vss bitcell

.ends tile
