* ============================================================================
* tile.spice  Four by four bitcells
* ============================================================================

.include bitcell.spice

.subckt tile bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 wl2 wl3 vdd vss

* row 0
xcell_r0_c0  bl0 blb0 wl0 vdd vss bitcell
xcell_r0_c1  bl1 blb1 wl0 vdd vss bitcell
xcell_r0_c2  bl2 blb2 wl0 vdd vss bitcell
xcell_r0_c3  bl3 blb3 wl0 vdd vss bitcell

* row 1
xcell_r1_c0  bl0 blb0 wl1 vdd vss bitcell
xcell_r1_c1  bl1 blb1 wl1 vdd vss bitcell
xcell_r1_c2  bl2 blb2 wl1 vdd vss bitcell
xcell_r1_c3  bl3 blb3 wl1 vdd vss bitcell

* row 2
xcell_r2_c0  bl0 blb0 wl2 vdd vss bitcell
xcell_r2_c1  bl1 blb1 wl2 vdd vss bitcell
xcell_r2_c2  bl2 blb2 wl2 vdd vss bitcell
xcell_r2_c3  bl3 blb3 wl2 vdd vss bitcell

* row 3
xcell_r3_c0  bl0 blb0 wl3 vdd vss bitcell
xcell_r3_c1  bl1 blb1 wl3 vdd vss bitcell
xcell_r3_c2  bl2 blb2 wl3 vdd vss bitcell
xcell_r3_c3  bl3 blb3 wl3 vdd vss bitcell

.ends tile
