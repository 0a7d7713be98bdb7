# Offset search over the CI budget

## Failure

One run of the sa_offset testbench took 5.7 s of CPU, and CI needs about 2 s to fit 500 samples at
five corners.

## Cause

Every step of the search set the split with `alterparam` and `reset`, which parses the whole netlist
with the standard cells again and cost about as much as the transient itself. The bisection also
started from the full 200 mV window, so it needed eleven transients of 2.5 ns at a 20 ps step.

## Fix

The bitline sources are changed with `alter` on their PWL values, so the netlist is parsed once. The
search steps out from 0 V by 4, 8, 16, 32 and 64 mV until the decision flips and then halves that
bracket down to 0.5 mV, which takes five to eight transients for the offsets seen. These transients
end at 1.9 ns and use a 100 ps largest step. Their decision is read from the latch nodes at 1.8 ns,
because near the offset both outputs stay high for more than a nanosecond at 1.08 V while the latch
nodes have already parted.

On 20 samples at tt, ss and ff, each at -40 C and 105 C, no offset moved by 0.5 mV or more against
the old search and the resolve time did not change.
