GableColumn precharge restore of a fully written bitline pair
* ============================================================================
* precharge.sp  Bitline restore after a full write
* ============================================================================
* bl starts at 0 V and blb at supply, as a write leaves them. Precharge is
* asserted through a kit buffer, and both lines are read 2.5 ns after pre_b
* crosses half supply. When the column leaves idle, pre_b falls from the
* command register, and the sequencer's timing constraints hold it to the P0
* edge, so precharge has at least the 2.5 ns of P0 before P1.

.include ../cells/column.spice

.param vdd=1.2

* ---- Supplies -------------------------------------------------------------
vsupply vdd      0 {vdd}
vbench  vdd_in   0 {vdd}
vrows   vdd_rows 0 {vdd}

* ---- Controls ---------------------------------------------------------------
vpre    pre_src   0 pwl(0 {vdd} 0.5n {vdd} 0.6n 0)
xpre    pre_b pre_src vdd_in 0 sg13g2_buf_1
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

.ic v(bl)=0 v(blb)={vdd}
.ic v(xcol.xcell.q)={vdd} v(xcol.xcell.qb)=0
.ic v(xcol.xrows.q)=0 v(xcol.xrows.qb)={vdd}
.ic v(xother.q)=0 v(xother.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(pre_b) v(bl) v(blb)
tran 10p 6n
meas tran supply find v(vdd) at=0.2n
let half = supply/2
meas tran t_pre when v(pre_b)=$&half fall=1
let t_restored = t_pre + 2.5n
meas tran bl_end  find v(bl)  at=$&t_restored
meas tran blb_end find v(blb) at=$&t_restored
let restore_mv = (supply - bl_end)*1000
if (supply - blb_end) gt (supply - bl_end)
  let restore_mv = (supply - blb_end)*1000
end
let equal_mv = abs(bl_end - blb_end)*1000
echo "restore_mv = $&restore_mv"
echo "equal_mv = $&equal_mv"
.endc

.end
