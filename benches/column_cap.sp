GableColumn bitline capacitance of the drawn column against the simulated column
* ============================================================================
* column_cap.sp  Bitline capacitance, drawn column and lumped column
* ============================================================================
* Both columns sit idle: precharge off, write driver off, sense amplifier
* off with its isolation devices on, every wordline low. bl of each is pulled
* from vdd to half supply by a ramp through 2 kOhm, and its capacitance is the
* charge drawn over the linear part of the ramp divided by its swing there.
* blb rests at vdd through the same 2 kOhm. Every cell holds 1.

.include ../cells/column.spice

.param vdd=1.2

* ---- Supplies -------------------------------------------------------------
vsupply vdd 0 {vdd}

* ---- Ramps -------------------------------------------------------------------
vramp_drawn ramp_drawn 0 pwl(0 {vdd} 1n {vdd} 5n {vdd/2})
vramp_sim   ramp_sim   0 pwl(0 {vdd} 1n {vdd} 5n {vdd/2})
rfeed_drawn ramp_drawn bl_drawn 2k
rfeed_sim   ramp_sim   bl_sim   2k
rrest_drawn vdd blb_drawn 2k
rrest_sim   vdd blb_sim   2k

* ---- Controls at rest, through 500 Ohm -----------------------------------------
rpre_b  vdd pre_b 500
rwe     we    0   500
rdin    din   0   500
rsae    sae   0   500
rsel    sel   0   500
rwl_en  wl_en 0   500
rwl     wl_rest 0 10

* ---- Drawn column ----------------------------------------------------------------
xdrawn pre_b wl_en sel we din sae dout_drawn dout_b_drawn bl_drawn blb_drawn wl_drawn
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
+ vdd 0 column_drawn

* ---- Simulated column: one cell and lumped_cells ------------------------------------
xsim pre_b wl_en sel we din sae dout_sim dout_b_sim bl_sim blb_sim wl_sim vdd 0 column

* ---- Held data ---------------------------------------------------------------------
.include column_state.ic
.ic v(xsim.xcell.q)={vdd} v(xsim.xcell.qb)=0 v(xsim.xrows.q)={vdd} v(xsim.xrows.qb)=0

.control
set num_threads=1
save v(vdd) v(ramp_drawn) v(bl_drawn) v(ramp_sim) v(bl_sim) v(blb_drawn) v(blb_sim) v(wl_drawn) v(wl_sim)
+ v(xdrawn.xgroup0_xcell0_q) v(xdrawn.xgroup15_xcell15_q) v(xsim.xcell.q) v(xsim.xrows.q)
tran 10p 6n
meas tran supply find v(vdd) at=0.5n
let half = supply/2

* ramp and held data, checked before use
meas tran bl_end_drawn find v(bl_drawn) at=5.5n
meas tran bl_end_sim   find v(bl_sim)   at=5.5n
meas tran q_near       find v(xdrawn.xgroup0_xcell0_q)   at=5.5n
meas tran q_far        find v(xdrawn.xgroup15_xcell15_q) at=5.5n
meas tran q_cell       find v(xsim.xcell.q)              at=5.5n
meas tran q_rows       find v(xsim.xrows.q)              at=5.5n
meas tran blb_drawn_low min v(blb_drawn) from=1n to=6n
meas tran blb_sim_low   min v(blb_sim)   from=1n to=6n
if (bl_end_drawn gt 0.6*supply) or (bl_end_sim gt 0.6*supply) or (q_near lt half) or (q_far lt half) or (q_cell lt half) or (q_rows lt half) or (blb_drawn_low lt 0.9*supply) or (blb_sim_low lt 0.9*supply)
  echo "the ramp did not reach a bitline, blb moved or a cell flipped, so no figure is printed"
else
  let feed_ohm      = @rfeed_drawn[r]
  let current_drawn = (v(bl_drawn) - v(ramp_drawn))/feed_ohm
  let current_sim   = (v(bl_sim) - v(ramp_sim))/feed_ohm
  meas tran charge_drawn integ current_drawn from=2n to=5n
  meas tran charge_sim   integ current_sim   from=2n to=5n
  meas tran start_drawn  find v(bl_drawn) at=2n
  meas tran stop_drawn   find v(bl_drawn) at=5n
  meas tran start_sim    find v(bl_sim)   at=2n
  meas tran stop_sim     find v(bl_sim)   at=5n
  let drawn_ff   = charge_drawn/(start_drawn - stop_drawn)*1e15
  let sim_ff     = charge_sim/(start_sim - stop_sim)*1e15
  let offset_pct = (sim_ff - drawn_ff)/drawn_ff*100
  let error_pct  = abs(offset_pct)
  print drawn_ff sim_ff offset_pct error_pct
end
wrdata column_cap.txt v(ramp_drawn) v(bl_drawn) v(bl_sim) v(blb_drawn) v(blb_sim) v(wl_drawn) v(xdrawn.xgroup0_xcell0_q)
.endc

.end
