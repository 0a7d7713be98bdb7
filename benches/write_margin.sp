GableColumn write margin: bitline voltage that flips the cell
* ============================================================================
* write_margin.sp  Write trip point of the real cell on the column
* ============================================================================
* The wordline is raised through its driver, precharge and write driver are
* off, and each bitline in turn is swept down from supply with the other held
* high. The smaller of the two trip voltages is the margin.

.include ../cells/column.spice

.param vdd=1.2
.param side=1

* ---- Supplies and controls ------------------------------------------------
vsupply vdd    0 {vdd}
vpre    pre_src 0 {vdd}
rpre    pre_src pre_b 500
vwl_en  wl_en_src 0 {vdd}
rwl_en  wl_en_src wl_en 500
vsel    sel_src 0 {vdd}
rsel    sel_src sel 500
vwe     we_src  0 0
rwe     we_src  we 500
vdin    din_src 0 0
rdin    din_src din 500
vsae    sae_src 0 0
rsae    sae_src sae 500

* ---- Column -----------------------------------------------------------------
xcol pre_b wl_en sel we din sae dout dout_b bl blb wl vdd 0 column
xload_dout   dout_q   0 dout   0 vdd 0 sg13g2_dfrbpq_1
xload_dout_b dout_b_q 0 dout_b 0 vdd 0 sg13g2_dfrbpq_1

* ---- Bitline sources --------------------------------------------------------
vbl  bl_src  0 {vdd}
rbl  bl_src  bl  1
vblb blb_src 0 {vdd}
rblb blb_src blb 1

.nodeset v(xcol.xcell.q)={vdd*side} v(xcol.xcell.qb)={vdd*(1-side)}
.nodeset v(xcol.xrows.q)={vdd*(1-side)} v(xcol.xrows.qb)={vdd*side}

.control
set num_threads=1
set margin = 1e9

foreach side 1 0
  alterparam side = $side
  reset
  op
  let supply_now = v(vdd)
  let step_now = supply_now/1000
  let half_now = supply_now/2
  set supply = "$&supply_now"
  set step = "$&step_now"
  set half = "$&half_now"

  if $side eq 1
    dc vbl $supply 0 -$step
    let trip = 0
    meas dc trip when v(xcol.xcell.q)=$half fall=1
  else
    dc vblb $supply 0 -$step
    let trip = 0
    meas dc trip when v(xcol.xcell.qb)=$half fall=1
  end
  let trip_mv = trip*1000
  echo "write_trip_{$side}_mv = $&trip_mv"
  if trip_mv lt $margin
    set margin = "$&trip_mv"
  end
end

echo "write_margin_mv = $margin"
.endc

.end
