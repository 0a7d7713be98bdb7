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
save v(vdd) v(sae) v(dout) v(dout_b) v(xsa.latch) v(xsa.latch_b)

* ---- Read at +100 mV -------------------------------------------------------
* Every decision is read from the output levels at a fixed time, which cannot
* fail. The crossing times are measured only once the levels show that both
* edges happened.
set valid = 1

tran 20p 1.9n
meas tran one_dout   find v(dout)   at=1.8n
meas tran one_dout_b find v(dout_b) at=1.8n
let supply = v(vdd)[0]
set supply = "$&supply"
let half = $supply/2
set half = "$&half"
if (one_dout > 1.6*$half) & (one_dout_b < 0.4*$half)
  meas tran one_sae  when v(sae)=$half rise=1
  meas tran one_rise when v(dout)=$half rise=1
  let resolve_one = one_rise - one_sae
  set resolve_one = "$&resolve_one"
else
  set valid = 0
end

* ---- Read at -100 mV -------------------------------------------------------
* The sources are altered in place, because alterparam with reset parses the
* whole netlist again and cost as much as the transient itself.
let drop_level = $supply - 0.1
alter @vbl[pwl]  = [ 0 $supply 0.1n $supply 0.2n $&drop_level ]
alter @vblb[pwl] = [ 0 $supply 0.1n $supply 0.2n $supply ]
tran 20p 1.9n
meas tran zero_dout   find v(dout)   at=1.8n
meas tran zero_dout_b find v(dout_b) at=1.8n
if (zero_dout_b > 1.6*$half) & (zero_dout < 0.4*$half)
  meas tran zero_sae  when v(sae)=$half rise=1
  meas tran zero_rise when v(dout_b)=$half rise=1
  let resolve_zero = zero_rise - zero_sae
  set resolve_zero = "$&resolve_zero"
else
  set valid = 0
end
destroy all

* ---- Bracket, then bisection on dv -----------------------------------------
* The probe steps out from 0 by 4, 8, 16, 32 and 64 mV towards the offset
* until the decision flips, and then halves the bracket down to 0.5 mV. A
* probe only needs the sign of the decision, so it runs with a coarser step.
* The sign is read from the latch nodes, because close to the offset both
* outputs stay high for over a nanosecond at 1.08 V before one falls, while
* the latch nodes have parted 0.7 ns after sae.
set low   = -0.1
set high  = 0.1
set probe = 0
set reach = 0.004
set step  = 0
let width = $high - $low
while (width > 0.50001m) & ($step < 16)
  let bl_level  = $supply - (abs($probe) - $probe)/2
  let blb_level = $supply - (abs($probe) + $probe)/2
  alter @vbl[pwl]  = [ 0 $supply 0.1n $supply 0.2n $&bl_level ]
  alter @vblb[pwl] = [ 0 $supply 0.1n $supply 0.2n $&blb_level ]
  tran 50p 1.9n 0 100p
  meas tran end_latch   find v(xsa.latch)   at=1.8n
  meas tran end_latch_b find v(xsa.latch_b) at=1.8n
  set above = 0
  if end_latch > end_latch_b
    set above = 1
  end
  destroy all

  if $above = 1
    set high = $probe
    let outward = -$reach
  else
    set low = $probe
    let outward = $reach
  end
  let next = ($low + $high)/2
  if ($reach > 0) & (outward > $low) & (outward < $high)
    let next = outward
    let wider = 2*$reach
    set reach = "$&wider"
  else
    set reach = 0
  end
  set probe = "$&next"
  let width = $high - $low
  let count = $step + 1
  set step = "$&count"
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
