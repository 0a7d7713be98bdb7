# Sequencer testbench counted known outputs as unknown

## Failure

The first run of the sequencer testbench printed failures = 3600, three for each of its 1,200
accesses. Every failure was an unknown output, while the printed levels of pre_b, wl_en, we, din_q,
sel_q, sae and dout_q were all 0 or 1.

## Cause

Icarus 13.0 returns 1 from `$isunknown` on a concatenation even when every bit is known.
On a single signal it gives the right answer.

## Fix

The testbench takes the reduction XOR of the outputs and compares it with X by `===`, which is
X exactly when one bit is X or Z. The run then printed failures = 0.

A second trap was tried on purpose. With the phase rules taken straight from the outputs, in place
of the 1 ps inertial delay, the run counted 445 failures of "we high while pre_b is low", one in
each write. Each is a delta-cycle overlap at the P3 edge, where q0 falls and the zero-delay gate
of pre_b updates before that of we. The inertial delay stays.
