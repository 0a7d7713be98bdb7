sense_amp resolve time on the column's bitline load
* ============================================================================
* sa_resolve.sp  Resolve time of sense_amp with a 100 mV split
* ============================================================================
* Each bitline carries 256 unselected rows and 10.3 fF, an estimate
* of periphery routing, which stands here for the wiring of the precharge and
* write driver, left out of this bench. The split is set by a source behind 500 ohm and settles before sae.

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/lumped_cells.spice
.include ../cells/sense_amp.spice

.param vdd = 1.2
.param dv  = 0.1

* ---- Supplies -------------------------------------------------------------
vvdd   vdd    0 {vdd}
vbench vdd_in 0 {vdd}

* ---- Bitlines on the column's load ------------------------------------------
vbl       bl_drive  0 pwl(0 {vdd} 0.1n {vdd} 0.2n {vdd - (abs(dv) - dv)/2})
vblb      blb_drive 0 pwl(0 {vdd} 0.1n {vdd} 0.2n {vdd - (abs(dv) + dv)/2})
rbl       bl_drive  bl  500
rblb      blb_drive blb 500
xrows     bl blb 0 vdd 0 0 lumped_cells rows=256
xwire_bl  bl  0 cparasitic c=10.3f
xwire_blb blb 0 cparasitic c=10.3f

* ---- Sense enable from a kit inverter ---------------------------------------
vsae_b sae_b 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0)
xsae   sae sae_b vdd_in 0 sg13g2_inv_1

* ---- Block and its next stage ------------------------------------------------
xdut  bl blb sae dout dout_b vdd 0 sense_amp
xff   q   0 dout   vdd_in vdd_in 0 sg13g2_dfrbpq_1
xff_b q_b 0 dout_b vdd_in vdd_in 0 sg13g2_dfrbpq_1

.ic v(xrows.q)={vdd} v(xrows.qb)=0

.control
set num_threads=1
save v(vdd) v(sae) v(bl) v(blb) v(dout) v(dout_b)
set failed = 0

* ---- bl high, dout rises ------------------------------------------------------
tran 10p 2.5n
meas tran supply find v(vdd) at=0.5n
let half = supply/2
set half = "$&half"
meas tran one_dout   find v(dout)   at=2.4n
meas tran one_dout_b max  v(dout_b) from=0 to=2.5n
if (one_dout > 1.6*$half) & (one_dout_b < 0.5*$half)
  meas tran one_sae  when v(sae)=$half rise=1
  meas tran one_rise when v(dout)=$half rise=1
  let resolve_one = one_rise - one_sae
  set resolve_one = "$&resolve_one"
else
  set failed = 1
end
wrdata sa_resolve_one.txt v(sae) v(bl) v(blb) v(dout) v(dout_b)

* ---- blb high, dout_b rises -----------------------------------------------------
alterparam dv = -0.1
reset
tran 10p 2.5n
meas tran zero_dout_b find v(dout_b) at=2.4n
meas tran zero_dout   max  v(dout)   from=0 to=2.5n
if (zero_dout_b > 1.6*$half) & (zero_dout < 0.5*$half)
  meas tran zero_sae  when v(sae)=$half rise=1
  meas tran zero_rise when v(dout_b)=$half rise=1
  let resolve_zero = zero_rise - zero_sae
  set resolve_zero = "$&resolve_zero"
else
  set failed = 1
end
wrdata sa_resolve_zero.txt v(sae) v(bl) v(blb) v(dout) v(dout_b)

* ---- Figure -------------------------------------------------------------------
if $failed = 0
  let resolve_ns = 1e9*$resolve_one
  if $resolve_zero > $resolve_one
    let resolve_ns = 1e9*$resolve_zero
  end
  print resolve_ns
else
  echo Error: sense_amp gave a wrong read or moved the losing output with a 100 mV split
end
.endc

.end
