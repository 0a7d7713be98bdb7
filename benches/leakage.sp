GableColumn hold leakage of the column on vdd
* ============================================================================
* leakage.sp  Column supply current in hold
* ============================================================================
* Controls sit at the levels that the sequencer drives with req low: precharge
* off, wl_en, we and sae low, and din_q and sel_q at their reset value. The
* bitlines float, and the operating point starts them at the level where their
* leakage balances, which a long idle reaches. The real cell holds 1 and the
* lumped rows hold 0. Other columns on the wordline have a rail of their own,
* so only this column's current is counted.

.include ../cells/column.spice

.param vdd=1.2

* ---- Supplies -------------------------------------------------------------
vsupply vdd      0 {vdd}
vbench  vdd_in   0 {vdd}
vrows   vdd_rows 0 {vdd}

* ---- Idle controls ----------------------------------------------------------
vpre    pre_src   0 {vdd}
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

.control
set num_threads=1
tran 50p 40n
let column_current = -i(vsupply)
meas tran hold_current avg column_current from=20n to=40n
let hold_leakage = hold_current*1e6
echo "hold_leakage_ua = $&hold_leakage"
.endc

.end
