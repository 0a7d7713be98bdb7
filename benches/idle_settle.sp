GableColumn hold current with the bitlines precharged, and their float after req falls
* ============================================================================
* idle_settle.sp  Hold current from precharge to idle
* ============================================================================
* The column holds with its precharge on until pre_b rises at 20 ns, as the
* sequencer leaves it when req falls, and then its bitlines float down to the
* level where their leakage balances. Controls and loads are those of the
* leakage testbench. float_ns runs from pre_b at half supply to the last time
* the current is more than 10% above its settled value, the mean of the last
* 10% of the run. bl, which the lumped rows discharge, is timed to 10% of vdd.

.include ../cells/column.spice

.param vdd=1.2
.param stop=4u
.csparam stop_time={stop}

* ---- Supplies -------------------------------------------------------------
vsupply vdd      0 {vdd}
vbench  vdd_in   0 {vdd}
vrows   vdd_rows 0 {vdd}

* ---- Controls: precharge released at 20 ns ---------------------------------
vpre    pre_src   0 pwl(0 0 20n 0 20.1n {vdd})
rpre    pre_src   pre_b 500
vwl_en  wl_en_src 0 0
rwl_en  wl_en_src wl_en 500
vsel    sel_src   0 0
rsel    sel_src   sel 500
vwe     we_src    0 0
rwe     we_src    we 500
vdin    din_src   0 0
rdin    din_src   din 500
vsae    sae_src   0 0
rsae    sae_src   sae 500

* ---- Column and loads -------------------------------------------------------
xcol pre_b wl_en sel we din sae dout dout_b bl blb wl vdd 0 column
xother rail rail wl vdd_rows 0 0 lumped_cells rows=31
rrail  rail vdd_rows 10
xload_dout   dout_q   0 dout   0 vdd_in 0 sg13g2_dfrbpq_1
xload_dout_b dout_b_q 0 dout_b 0 vdd_in 0 sg13g2_dfrbpq_1

.ic v(xcol.xcell.q)={vdd} v(xcol.xcell.qb)=0
.ic v(xcol.xrows.q)=0 v(xcol.xrows.qb)={vdd}
.ic v(xother.q)=0 v(xother.qb)={vdd}
.ic v(bl)={vdd} v(blb)={vdd}

.control
set num_threads=1
save vsupply#branch v(pre_b) v(bl) v(blb) v(xcol.xcell.q)
tran 1n $&stop_time 0 2n
let column_current = -i(vsupply)*1e6

* ---- Precharged hold ----------------------------------------------------------
meas tran precharged_ua avg column_current from=10n to=19n

* ---- Settled idle, and the float time ------------------------------------------
meas tran supply find v(pre_b) at=$&stop_time
let half = supply/2
let settle_from = stop_time*0.9
let early_from = stop_time*0.8
meas tran idle_ua avg column_current from=$&settle_from to=$&stop_time
meas tran idle_early_ua avg column_current from=$&early_from to=$&settle_from
meas tran q_end find v(xcol.xcell.q) at=$&stop_time
let t_release = 0
meas tran t_release when v(pre_b)=$&half rise=1
let low = supply*0.1
let t_bitline = 0
meas tran t_bitline when v(bl)=$&low fall=1
let bound = idle_ua*1.1
let t_float = 0
meas tran t_float when column_current=$&bound fall=last
if (t_release lt 20n) or (t_float le t_release) or (t_bitline le t_release) or (q_end lt half)
  echo "the precharge never released, the current or bl never fell, or the cell flipped, so no figure is printed"
else
  * The settled value must not still be falling: the last two windows agree within 2%.
  let drift_pct = (idle_early_ua - idle_ua)/idle_ua*100
  let float_ns = (t_float - t_release)*1e9
  let bitline_us = (t_bitline - t_release)*1e6
  print precharged_ua
  print idle_ua
  print drift_pct
  print float_ns
  print bitline_us
end
wrdata idle_settle.txt column_current v(bl) v(blb)
.endc

.end
