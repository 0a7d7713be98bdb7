GableColumn model parameters: bitline capacitance, write fall and write trip
* ============================================================================
* bitline.sp  Three idle columns: capacitance, write driver, write trip
* ============================================================================
* The first column's bl is ramped 0.4 V down from vdd, and its charge gives
* the capacitance of the line with every block on it. In the second, we rises
* with din low and bl falls through the write driver. In the third, the row
* is on and bl is ramped slowly down until the cell flips, as in the write
* margin testbench. Every column's rows hold the opposite of its cell.


* ---- Supplies and shared controls ---------------------------------------------
vsupply vdd    0 {vdd}
vbench  vdd_in 0 {vdd}
vpre    pre_src 0 {vdd}
rpre    pre_src pre_b 500
vlow    low_src 0 0
rlow    low_src low 500
vsel    sel_src 0 {vdd}
rsel    sel_src sel 500

* ---- Capacitance ------------------------------------------------------------------
vramp      ramp_src 0 pwl(0 {vdd} 1n {vdd} 3n {vdd - 0.4})
vfeed_ramp ramp_src ramp_feed 0
rramp      ramp_feed bl_cap 10
vhigh      high_src 0 {vdd}
rhigh      high_src blb_cap 10
xcap pre_b low sel low low low dout_cap dout_b_cap bl_cap blb_cap wl_cap vdd 0 column

* ---- Write fall ---------------------------------------------------------------------
vwe     we_src 0 pwl(0 0 1n 0 1.1n {vdd})
xwe     we we_src vdd_in 0 sg13g2_buf_1
xfall pre_b low sel we low low dout_fall dout_b_fall bl_fall blb_fall wl_fall vdd 0 column

* ---- Write trip ---------------------------------------------------------------------
vwl_en  wl_en_src 0 {vdd}
rwl_en  wl_en_src wl_en 500
vtrip   trip_src 0 pwl(0 {vdd} 1n {vdd} 3n {0.8*vdd} 143n {0.1*vdd})
rtrip   trip_src bl_trip 1
rtrip_b high_src blb_trip 1
xtrip pre_b wl_en sel low low low dout_trip dout_b_trip bl_trip blb_trip wl_trip vdd 0 column

* ---- Loads ----------------------------------------------------------------------------
xload_cap    q_cap    0 dout_cap    vdd_in vdd_in 0 sg13g2_dfrbpq_1
xload_cap_b  q_cap_b  0 dout_b_cap  vdd_in vdd_in 0 sg13g2_dfrbpq_1
xload_fall   q_fall   0 dout_fall   vdd_in vdd_in 0 sg13g2_dfrbpq_1
xload_fall_b q_fall_b 0 dout_b_fall vdd_in vdd_in 0 sg13g2_dfrbpq_1
xload_trip   q_trip   0 dout_trip   vdd_in vdd_in 0 sg13g2_dfrbpq_1
xload_trip_b q_trip_b 0 dout_b_trip vdd_in vdd_in 0 sg13g2_dfrbpq_1

.ic v(xcap.xcell.q)=0 v(xcap.xcell.qb)={vdd} v(xcap.xrows.q)={vdd} v(xcap.xrows.qb)=0
.ic v(xfall.xcell.q)={vdd} v(xfall.xcell.qb)=0 v(xfall.xrows.q)=0 v(xfall.xrows.qb)={vdd}
.ic v(xtrip.xcell.q)={vdd} v(xtrip.xcell.qb)=0 v(xtrip.xrows.q)=0 v(xtrip.xrows.qb)={vdd}
.ic v(bl_cap)={vdd} v(blb_cap)={vdd} v(bl_fall)={vdd} v(blb_fall)={vdd}

.control
set num_threads=1
save v(vdd) v(we) v(bl_cap) v(bl_fall) v(bl_trip) v(xtrip.xcell.q) i(vfeed_ramp)
tran 50p 145n
meas tran supply find v(vdd) at=0.5n
let half = supply/2
let low = 0.1*supply

* capacitance from the charge of the ramp, after its leakage
meas tran idle   find i(vfeed_ramp) at=0.9n
meas tran charge integ i(vfeed_ramp) from=1n to=3.5n
meas tran top    find v(bl_cap) at=0.9n
meas tran bottom find v(bl_cap) at=3.5n
let c_bl_ff = -(charge - idle*2.5e-9)/(top - bottom)*1e15

* write fall and trip, whose edges are checked before use
let t_we = 0
let t_half = 0
let t_fall = 0
let trip = 0
meas tran t_we   when v(we)=$&half rise=1
meas tran t_half when v(bl_fall)=$&half fall=1
meas tran t_fall when v(bl_fall)=$&low fall=1
meas tran trip   find v(bl_trip) when v(xtrip.xcell.q)=$&half fall=1 from=1n
if (t_we le 1n) or (t_half le t_we) or (t_fall le t_half) or (trip le 0)
  echo "the driven bitline never fell or the cell never flipped, so no figure is printed"
else
  * a dead time, then an RC fall through half and a tenth of supply
  let tau_write_ns = (t_fall - t_half)/ln(5)*1e9
  let t_write_ns = (t_half - t_we)*1e9 - tau_write_ns*ln(2)
  let v_trip_mv = trip*1000
  print c_bl_ff t_write_ns tau_write_ns v_trip_mv
end
.endc

.end
