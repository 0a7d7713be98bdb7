# Write margin lost the cell's state under mismatch

## Failure

The first write_margin testbench swept each bitline down in a DC sweep after a `.nodeset` of the
cell's state. In the first whole sign-off run many samples printed 0 mV for one side, so the mean
minus 3 sigma came out at -562 mV at ff, 105 C, 1.08 V.

## Cause

A `.nodeset` is only a starting guess. Under mismatch the operating point at the start of the
second sweep settled in the other state, the swept node was already low, and the trip measure
found no falling edge.

## Fix

The sweep became a slow transient ramp from an initial condition (1.08 V over 200 ns), bl first
and then blb, so each trip starts from a known state. At tt, 1.20 V the ramp reads 509 mV against
518 mV for the DC sweep, a conservative error of 9 mV.
