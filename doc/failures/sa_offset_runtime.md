# Offset testbench over its CPU time

## Failure

One run of the sa_offset testbench took 8.1 s of CPU against 6 s.

## Cause

`tran 5p` also caps ngspice's largest time step at 5 ps, and the search runs fourteen
transients.

## Fix

`tran 20p` and a shorter timeline (sae at 1.0 ns, decision read at 2.4 ns) bring a run to 3.8 s.
The offset of a sample did not change.
