GableColumn input pin capacitance of the drawn column
* ============================================================================
* pin_cap.sp  Input charge of each pin of the drawn column
* ============================================================================
* Each input swings once through 500 Ohm, and its capacitance is the charge
* that it draws over its swing. wl_en rises with sel low and falls before sel
* rises, so row 0's wordline stays low. we rises with din high, so the write
* driver pulls blb down, and sae then fires the latch on a real split. we and
* sae fall outside every window, pre_b then falls and restores blb without a
* fight, and wl1 rises on the precharged pair.

.param vdd=1.2

* ---- Supplies -------------------------------------------------------------
vsupply vdd 0 {vdd}

* ---- Inputs, one swing each ------------------------------------------------
vdin    din_src 0 pwl(0 0 1n 0 1.1n {vdd})
rdin    din_src din 500
vwl_en  wl_en_src 0 pwl(0 0 3n 0 3.1n {vdd} 14n {vdd} 14.1n 0)
rwl_en  wl_en_src wl_en 500
vwe     we_src 0 pwl(0 0 5n 0 5.1n {vdd} 8.9n {vdd} 9n 0)
rwe     we_src we 500
vsae    sae_src 0 pwl(0 0 7n 0 7.1n {vdd} 9.3n {vdd} 9.4n 0)
rsae    sae_src sae 500
vpre_b  pre_b_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
rpre_b  pre_b_src pre_b 500
vwl1    wl1_src 0 pwl(0 0 12n 0 12.1n {vdd})
rwl1    wl1_src wl1 500
vsel    sel_src 0 pwl(0 0 15n 0 15.1n {vdd})
rsel    sel_src sel 500
rwl     wl_rest 0 10

* ---- Drawn column, bitlines precharged -------------------------------------------------
xdrawn pre_b wl_en sel we din sae dout dout_b bl blb wl
+ wl1 wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest wl_rest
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

* ---- Output loads, the sequencer's dout flip-flop -------------------------------------
xload_dout   dout_q   0 dout   0 vdd 0 sg13g2_dfrbpq_1
xload_dout_b dout_b_q 0 dout_b 0 vdd 0 sg13g2_dfrbpq_1

* ---- Held data ---------------------------------------------------------------------
.include column_state.ic
.ic v(bl)={vdd} v(blb)={vdd}

.control
set num_threads=1
save v(vdd) v(bl) v(blb) v(wl) v(wl1) v(dout) v(dout_b)
+ v(din) v(din_src) v(sel) v(sel_src) v(wl_en) v(wl_en_src) v(we) v(we_src) v(sae) v(sae_src) v(pre_b) v(pre_b_src) v(wl1) v(wl1_src)
tran 10p 17n
meas tran supply find v(vdd) at=0.5n

* the wordline of row 0 stays low, and the latch resolves on the split
meas tran wl_peak  max v(wl)  from=0 to=17n
meas tran blb_low   min v(blb)   from=5n to=7n
meas tran dout_high find v(dout) at=8.5n
if (wl_peak gt 0.1*supply) or (blb_low gt 0.5*supply) or (dout_high lt 0.5*supply)
  echo "a wordline rose, the write driver did not pull blb or the latch did not resolve, so no figure is printed"
else
  let feed_ohm = @rdin[r]
  let current_din = (v(din_src) - v(din))/feed_ohm
  meas tran charge_din integ current_din from=0.9n to=2.8n
  meas tran before_din find v(din) at=0.9n
  meas tran after_din  find v(din) at=2.8n
  let din_ff = abs(charge_din/(after_din - before_din))*1e15
  let current_wl_en = (v(wl_en_src) - v(wl_en))/feed_ohm
  meas tran charge_wl_en integ current_wl_en from=2.9n to=4.8n
  meas tran before_wl_en find v(wl_en) at=2.9n
  meas tran after_wl_en  find v(wl_en) at=4.8n
  let wl_en_ff = abs(charge_wl_en/(after_wl_en - before_wl_en))*1e15
  let current_we = (v(we_src) - v(we))/feed_ohm
  meas tran charge_we integ current_we from=4.9n to=6.8n
  meas tran before_we find v(we) at=4.9n
  meas tran after_we  find v(we) at=6.8n
  let we_ff = abs(charge_we/(after_we - before_we))*1e15
  let current_sae = (v(sae_src) - v(sae))/feed_ohm
  meas tran charge_sae integ current_sae from=6.9n to=8.8n
  meas tran before_sae find v(sae) at=6.9n
  meas tran after_sae  find v(sae) at=8.8n
  let sae_ff = abs(charge_sae/(after_sae - before_sae))*1e15
  let current_pre_b = (v(pre_b_src) - v(pre_b))/feed_ohm
  meas tran charge_pre_b integ current_pre_b from=9.9n to=11.8n
  meas tran before_pre_b find v(pre_b) at=9.9n
  meas tran after_pre_b  find v(pre_b) at=11.8n
  let pre_b_ff = abs(charge_pre_b/(after_pre_b - before_pre_b))*1e15
  let current_wl1 = (v(wl1_src) - v(wl1))/feed_ohm
  meas tran charge_wl1 integ current_wl1 from=11.9n to=13.8n
  meas tran before_wl1 find v(wl1) at=11.9n
  meas tran after_wl1  find v(wl1) at=13.8n
  let wl1_ff = abs(charge_wl1/(after_wl1 - before_wl1))*1e15
  let current_sel = (v(sel_src) - v(sel))/feed_ohm
  meas tran charge_sel integ current_sel from=14.9n to=16.8n
  meas tran before_sel find v(sel) at=14.9n
  meas tran after_sel  find v(sel) at=16.8n
  let sel_ff = abs(charge_sel/(after_sel - before_sel))*1e15
  print din_ff wl_en_ff we_ff sae_ff pre_b_ff wl1_ff sel_ff
end
wrdata pin_cap.txt v(bl) v(blb) v(wl) v(wl1) v(dout) v(dout_b) v(din) v(sel) v(wl_en) v(we) v(sae) v(pre_b) v(wl1)
.endc

.end
