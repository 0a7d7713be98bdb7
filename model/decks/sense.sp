GableColumn model parameters: sense resolve time against split, and sense energy
* ============================================================================
* sense.sp  Sense amplifier on the column at two splits
* ============================================================================
* The bitlines of the idle column are set through 500 ohm, bl to vdd and blb
* below it by the split, and settle before sae rises through a kit inverter.
* dout and dout_b each load a kit flip-flop, as in the column testbench.

.param split=0.05

* ---- Supplies -------------------------------------------------------------
vsupply vdd    0 {vdd}
vbench  vdd_in 0 {vdd}

* ---- Idle column with its bitlines set -----------------------------------------
vpre    pre_src 0 {vdd}
rpre    pre_src pre_b 500
vwl_en  wl_en_src 0 0
rwl_en  wl_en_src wl_en 500
vsel    sel_src 0 {vdd}
rsel    sel_src sel 500
vwe     we_src 0 0
rwe     we_src we 500
vdin    din_src 0 0
rdin    din_src din 500
vbl     bl_src  0 {vdd}
rbl     bl_src  bl 500
vblb    blb_src 0 {vdd - split}
rblb    blb_src blb 500
vsae_b  sae_b 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0)
xsae    sae sae_b vdd_in 0 sg13g2_inv_1

xcol pre_b wl_en sel we din sae dout dout_b bl blb wl vdd 0 column
xff   q   0 dout   vdd_in vdd_in 0 sg13g2_dfrbpq_1
xff_b q_b 0 dout_b vdd_in vdd_in 0 sg13g2_dfrbpq_1

.ic v(xcol.xcell.q)={vdd} v(xcol.xcell.qb)=0
.ic v(xcol.xrows.q)=0 v(xcol.xrows.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(sae) v(dout) v(dout_b) i(vsupply)
set failed = 0
foreach level 0.05 0.3
  alterparam split = $level
  reset
  tran 10p 3n
  meas tran supply find v(vdd) at=0.5n
  let half = supply/2
  let t_sae = 0
  let t_dout = 0
  meas tran t_sae   when v(sae)=$&half  rise=1
  meas tran t_dout  when v(dout)=$&half rise=1
  meas tran loser   max v(dout_b) from=0 to=3n
  if (t_sae le 1n) or (t_dout le t_sae) or (loser gt half)
    set failed = 1
  else
    let resolve_ns = (t_dout - t_sae)*1e9
    meas tran idle  find i(vsupply) at=0.9n
    meas tran drawn integ i(vsupply) from=0.95n to=2.95n
    let energy_fj = -(drawn - idle*2e-9)*supply*1e15
    echo "resolve_{$level}_ns = $&resolve_ns"
    echo "sense_energy_{$level}_fj = $&energy_fj"
  end
end
if $failed eq 1
  echo "the sense amplifier read wrong or never resolved, so no figure is printed"
end
.endc

.end
