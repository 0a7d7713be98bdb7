GableColumn static noise margin: read and hold butterflies on the column
* ============================================================================
* snm.sp  Butterflies of the real cell on the column
* ============================================================================
* Each storage node is forced in turn through a small resistance, and the
* other node is written out for the snm tool. The force resistors stay at
* 1 Tohm while their node is free. Read SNM has the wordline up, hold SNM has
* sel low.

.include ../cells/column.spice

.param vdd=1.2

* ---- Supplies and controls ------------------------------------------------
vsupply vdd    0 {vdd}
vpre    pre_src 0 0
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

* ---- Node forcing ---------------------------------------------------------
vforce_q  force_q  0 0
rforce_q  force_q  xcol.xcell.q  1e12
vforce_qb force_qb 0 0
rforce_qb force_qb xcol.xcell.qb 1e12

.nodeset v(xcol.xrows.q)=0 v(xcol.xrows.qb)={vdd}

.control
set num_threads=1
op
let supply_now = v(vdd)
let step_now = supply_now/200
set supply = "$&supply_now"
set step = "$&step_now"

* ---- One butterfly a run ---------------------------------------------------
* Below 0.9 V the column is in retention, so only the hold butterfly is swept.
* Above it only the read butterfly is, which the read rows use. The snm tool
* takes its arguments from butterfly.txt.
if $supply lt 0.9
  set mode = hold
  alter vsel dc=0
else
  set mode = read
end

alter rforce_q  1e-3
alter rforce_qb 1e12
dc vforce_q 0 $supply $step
wrdata {$mode}_a.txt v(xcol.xcell.qb)

alter rforce_q  1e12
alter rforce_qb 1e-3
dc vforce_qb 0 $supply $step
wrdata {$mode}_b.txt v(xcol.xcell.q)

echo "{$mode}_snm_mv" > butterfly.txt
echo "{$mode}_a.txt" >> butterfly.txt
echo "{$mode}_b.txt" >> butterfly.txt
.endc

.end
