GableColumn storage-node capacitance of q against qb, cell alone
* ============================================================================
* node_cap.sp  Storage-node capacitance match of one cell
* ============================================================================
* Each storage node is held at its hold level by a bench source through the
* cell's own net, and a 1 V ac signal on one node at a time gives its whole
* capacitance (devices, junctions and extracted wiring) from the imaginary
* part of the source current. The other node is an ac ground, so the q to qb
* coupling counts in both. q low is compared with qb low, and q high with qb
* high, because the cell is meant to be the same seen from either side.

.param vdd=1.2

* ---- Supplies and held ports ---------------------------------------------------
vsupply vdd 0 {vdd}
vbl     bl  0 {vdd}
vblb    blb 0 {vdd}
vwl     wl  0 0

* ---- Cell and node sources -----------------------------------------------------------
xdut bl blb wl vdd 0 0 bitcell
vq   xdut.q  0 dc 0      ac 0
vqb  xdut.qb 0 dc {vdd}  ac 0

.control
set num_threads=1
op
let supply = v(vdd)
set supply_volts = $&supply

* q low, qb high
alter vq  acmag = 1
ac lin 1 100meg 100meg
alter vq  acmag = 0
alter vqb acmag = 1
ac lin 1 100meg 100meg

* q high, qb low
alter vq  dc = $supply_volts
alter vqb dc = 0
ac lin 1 100meg 100meg
alter vqb acmag = 0
alter vq  acmag = 1
ac lin 1 100meg 100meg

* each source's current leads its voltage by 90 degrees
let omega      = 2*pi*100e6
let q_low_ff   = -imag(ac1.vq#branch)/omega*1e15
let qb_high_ff = -imag(ac2.vqb#branch)/omega*1e15
let qb_low_ff  = -imag(ac3.vqb#branch)/omega*1e15
let q_high_ff  = -imag(ac4.vq#branch)/omega*1e15

* match, in % of the mean of each pair
let low_pct  = 200*(q_low_ff - qb_low_ff)/(q_low_ff + qb_low_ff)
let high_pct = 200*(q_high_ff - qb_high_ff)/(q_high_ff + qb_high_ff)
let diff_pct = abs(low_pct)
if abs(high_pct) gt diff_pct
  let diff_pct = abs(high_pct)
end
print q_low_ff qb_low_ff q_high_ff qb_high_ff low_pct high_pct diff_pct
.endc

.end
