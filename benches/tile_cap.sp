GableColumn bitline capacitance of the extracted tile against lumped_cells
* ============================================================================
* tile_cap.sp  Per-cell bitline capacitance, tile and lumped cells
* ============================================================================
* bl1 is an inner column, so it sees a neighbouring column on each side as
* it would in the array. Each bitline is pulled from vdd to half supply by
* a ramp through 20 kOhm, and its capacitance is the charge drawn over the
* linear part of the ramp divided by its swing there. Every wordline is low
* and every cell holds q high. The other bitlines rest at vdd through the
* same 20 kOhm, so their coupling counts as load.

.include ../cells/lumped_cells.spice

.param vdd=1.2

* ---- Supplies -------------------------------------------------------------
vsupply vdd 0 {vdd}

* ---- Ramps, one per block --------------------------------------------------------
vramp_tile   ramp_tile   0 pwl(0 {vdd} 1n {vdd} 5n {vdd/2})
vramp_lumped ramp_lumped 0 pwl(0 {vdd} 1n {vdd} 5n {vdd/2})
rfeed_tile   ramp_tile   bl1        20k
rfeed_lumped ramp_lumped bl_lumped  20k

* ---- Tile, other bitlines and wordlines at rest -------------------------------------
rrest_bl0  vdd bl0  20k
rrest_bl2  vdd bl2  20k
rrest_bl3  vdd bl3  20k
rrest_blb0 vdd blb0 20k
rrest_blb1 vdd blb1 20k
rrest_blb2 vdd blb2 20k
rrest_blb3 vdd blb3 20k
rrest_wl0  wl0 0    1k
rrest_wl1  wl1 0    1k
rrest_wl2  wl2 0    1k
rrest_wl3  wl3 0    1k
xdut bl0 bl1 bl2 bl3 blb0 blb1 blb2 blb3 wl0 wl1 wl2 wl3 vdd 0 tile

* ---- Lumped cells, four rows ---------------------------------------------------------
rrest_blb_lumped vdd blb_lumped 20k
rrest_wl_lumped  wl_lumped 0    1k
xlumped bl_lumped blb_lumped wl_lumped vdd 0 0 lumped_cells rows=4

* ---- Held data ----------------------------------------------------------------------
.ic v(xdut.xcell_r0_c0.q)={vdd} v(xdut.xcell_r0_c1.q)={vdd} v(xdut.xcell_r0_c2.q)={vdd} v(xdut.xcell_r0_c3.q)={vdd}
.ic v(xdut.xcell_r1_c0.q)={vdd} v(xdut.xcell_r1_c1.q)={vdd} v(xdut.xcell_r1_c2.q)={vdd} v(xdut.xcell_r1_c3.q)={vdd}
.ic v(xdut.xcell_r2_c0.q)={vdd} v(xdut.xcell_r2_c1.q)={vdd} v(xdut.xcell_r2_c2.q)={vdd} v(xdut.xcell_r2_c3.q)={vdd}
.ic v(xdut.xcell_r3_c0.q)={vdd} v(xdut.xcell_r3_c1.q)={vdd} v(xdut.xcell_r3_c2.q)={vdd} v(xdut.xcell_r3_c3.q)={vdd}
.ic v(xdut.xcell_r0_c0.qb)=0 v(xdut.xcell_r0_c1.qb)=0 v(xdut.xcell_r0_c2.qb)=0 v(xdut.xcell_r0_c3.qb)=0
.ic v(xdut.xcell_r1_c0.qb)=0 v(xdut.xcell_r1_c1.qb)=0 v(xdut.xcell_r1_c2.qb)=0 v(xdut.xcell_r1_c3.qb)=0
.ic v(xdut.xcell_r2_c0.qb)=0 v(xdut.xcell_r2_c1.qb)=0 v(xdut.xcell_r2_c2.qb)=0 v(xdut.xcell_r2_c3.qb)=0
.ic v(xdut.xcell_r3_c0.qb)=0 v(xdut.xcell_r3_c1.qb)=0 v(xdut.xcell_r3_c2.qb)=0 v(xdut.xcell_r3_c3.qb)=0
.ic v(xlumped.q)={vdd} v(xlumped.qb)=0

.control
set num_threads=1
save v(vdd) v(ramp_tile) v(bl1) v(ramp_lumped) v(bl_lumped) v(blb0) v(blb1) v(xdut.xcell_r0_c1.q) v(xlumped.q)
tran 10p 6n
meas tran supply find v(vdd) at=0.5n
let half = supply/2

* ramp and held data, checked before use
meas tran bl_end     find v(bl1)                   at=5.5n
meas tran q_tile     find v(xdut.xcell_r0_c1.q)    at=5.5n
meas tran q_lumped   find v(xlumped.q)             at=5.5n
if (bl_end gt 0.6*supply) or (q_tile lt half) or (q_lumped lt half)
  echo "the ramp did not reach the bitline or a cell flipped, so no figure is printed"
else
  let feed_ohm      = @rfeed_tile[r]
  let current_tile   = (v(bl1) - v(ramp_tile))/feed_ohm
  let current_lumped = (v(bl_lumped) - v(ramp_lumped))/feed_ohm
  meas tran charge_tile   integ current_tile   from=2n to=5n
  meas tran charge_lumped integ current_lumped from=2n to=5n
  meas tran start_tile    find v(bl1)       at=2n
  meas tran stop_tile     find v(bl1)       at=5n
  meas tran start_lumped  find v(bl_lumped) at=2n
  meas tran stop_lumped   find v(bl_lumped) at=5n
  let tile_ff      = charge_tile/(start_tile - stop_tile)/4*1e15
  let lumped_ff    = charge_lumped/(start_lumped - stop_lumped)/4*1e15
  let offset_pct   = (lumped_ff - tile_ff)/tile_ff*100
  let error_pct    = abs(offset_pct)
  print tile_ff lumped_ff offset_pct error_pct
end
wrdata tile_cap.txt v(ramp_tile) v(bl1) v(bl_lumped) v(blb0) v(blb1) v(xdut.xcell_r0_c1.q)
.endc

.end
