sense_amp input offset and resolve time
* ============================================================================
* sa_offset.sp  Offset search and resolve time of sense_amp
* ============================================================================

.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include ../cells/sense_amp.spice

.param vdd = 1.2
.param dv  = 0.1

* ---- Supply ----------------------------------------------------------------
vvdd vdd 0 {vdd}
vvss vss 0 0

* ---- Bitlines --------------------------------------------------------------
* The differential dv = v(bl) - v(blb) is applied as a drop on one line only,
* as a read does, so the common mode follows the input.
vbl   bl_drive  0 pwl(0 {vdd} 0.1n {vdd} 0.2n {vdd - (abs(dv) - dv)/2})
vblb  blb_drive 0 pwl(0 {vdd} 0.1n {vdd} 0.2n {vdd - (abs(dv) + dv)/2})
rbl   bl_drive  bl  500
rblb  blb_drive blb 500
xcbl  bl  0 cparasitic c=200f
xcblb blb 0 cparasitic c=200f

* ---- Sense enable ----------------------------------------------------------
vsae_b  sae_b 0 pwl(0 {vdd} 1.0n {vdd} 1.1n 0)
xsae    sae sae_b vdd vss sg13g2_inv_1

* ---- Device under test and its next stage ----------------------------------
xsa     bl blb sae dout dout_b vdd vss sense_amp
xff     q   vss dout   vdd vdd vss sg13g2_dfrbpq_1
xff_b   q_b vss dout_b vdd vdd vss sg13g2_dfrbpq_1

.control
set num_threads=1
save v(vdd) v(sae) v(dout) v(dout_b)

* ---- Bracket reads at +100 mV and -100 mV ----------------------------------
* Every decision is read from the output levels at a fixed time, which cannot
* fail. The crossing times are measured only once the levels show that both
* edges happened.
set valid = 1

alterparam dv = 0.1
reset
tran 20p 2.5n
meas tran one_dout   find v(dout)   at=2.4n
meas tran one_dout_b find v(dout_b) at=2.4n
let half = v(vdd)[0]/2
set half = "$&half"
if (one_dout > 1.6*$half) & (one_dout_b < 0.4*$half)
  meas tran one_sae  when v(sae)=$half rise=1
  meas tran one_rise when v(dout)=$half rise=1
  let resolve_one = one_rise - one_sae
  set resolve_one = "$&resolve_one"
else
  set valid = 0
end

alterparam dv = -0.1
reset
tran 20p 2.5n
meas tran zero_dout   find v(dout)   at=2.4n
meas tran zero_dout_b find v(dout_b) at=2.4n
if (zero_dout_b > 1.6*$half) & (zero_dout < 0.4*$half)
  meas tran zero_sae  when v(sae)=$half rise=1
  meas tran zero_rise when v(dout_b)=$half rise=1
  let resolve_zero = zero_rise - zero_sae
  set resolve_zero = "$&resolve_zero"
else
  set valid = 0
end

* ---- Binary search on dv ---------------------------------------------------
set low  = -0.1
set high = 0.1
set step = 0
while $step < 11
  let mid = ($low + $high)/2
  set mid = "$&mid"
  alterparam dv = $mid
  reset
  tran 20p 2.5n
  meas tran end_dout   find v(dout)   at=2.4n
  meas tran end_dout_b find v(dout_b) at=2.4n
  if end_dout > end_dout_b
    set high = $mid
  else
    set low = $mid
  end
  destroy all
  let next = $step + 1
  set step = "$&next"
end

* ---- Figures ---------------------------------------------------------------
if $valid = 1
  let offset_mv  = 500*($low + $high)
  let resolve_ns = 1e9*$resolve_one
  if $resolve_zero > $resolve_one
    let resolve_ns = 1e9*$resolve_zero
  end
  print offset_mv
  print resolve_ns
else
  echo Error: sense_amp gave a wrong or unresolved read at 100 mV and the offset lies outside the search
end
.endc

.end
