GableColumn write margin: bitline voltage that flips the cell
* ============================================================================
* write_margin.sp  Write trip point of the real cell on the column
* ============================================================================
* The wordline is raised through its driver, precharge and write driver are
* off, and each bitline in turn is ramped down from supply with the other held
* high. The smaller of the two trip voltages is the margin. A DC operating
* point picks the cell's state by its mismatch, so a slow transient ramp from
* an initial condition stands in for the DC sweep. At 5.4 mV/ns (1.08 V over
* 200 ns) the trip reads 9 mV below the DC sweep's at tt, 1.20 V.

.include ../cells/column.spice

.param vdd=1.2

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

* sae stays low, so the outputs hold low, and a kit inverter loads each one
* in place of the sequencer's flip-flop, whose model slows each run by 20 to 35%
xload_dout   dout_load   dout   vdd 0 sg13g2_inv_1
xload_dout_b dout_b_load dout_b vdd 0 sg13g2_inv_1

* ---- Bitline ramps, bl first, then blb ------------------------------------
vbl  bl_src  0 pwl(0 {vdd} 1n {vdd} 3n {0.8*vdd} 143n {0.1*vdd} 145n 0 147n 0 149n {vdd})
rbl  bl_src  bl  1
vblb blb_src 0 pwl(0 {vdd} 150n {vdd} 152n {0.8*vdd} 292n {0.1*vdd} 294n 0 296n 0 298n {vdd})
rblb blb_src blb 1

.ic v(xcol.xcell.q)={vdd} v(xcol.xcell.qb)=0
.ic v(xcol.xrows.q)=0 v(xcol.xrows.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(bl) v(blb) v(xcol.xcell.q) v(xcol.xcell.qb)
tran 200p 298n
meas tran supply find v(vdd) at=0.5n
let half = supply/2

* trips, which are absent where the cell never flips
let trip_1 = 0
let trip_0 = 0
meas tran trip_1 find v(bl)  when v(xcol.xcell.q)=$&half  fall=1 from=1n   to=147n
meas tran trip_0 find v(blb) when v(xcol.xcell.qb)=$&half fall=1 from=150n to=296n
let trip_1_mv = trip_1*1000
let trip_0_mv = trip_0*1000
echo "write_trip_1_mv = $&trip_1_mv"
echo "write_trip_0_mv = $&trip_0_mv"
let write_margin_mv = trip_1_mv
if trip_0_mv lt trip_1_mv
  let write_margin_mv = trip_0_mv
end
echo "write_margin_mv = $&write_margin_mv"
.endc

.end
