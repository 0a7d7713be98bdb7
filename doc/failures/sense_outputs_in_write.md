# Sense outputs swinging in every write

## Failure

In the column testbench at ss, 1.08 V, 105 C, dout or dout_b rose to 0.43 to 0.67 V in P1 and P2 of
every write. dout_q was safe, since it is clocked in a read only, but an output crossed half supply
outside any read and the output stages drew current.

## Cause

The sense amplifier's isolation devices are PMOS gated by sae, so they conduct whenever sae is low.
The write driver pulls one bitline to 0 V in P1, a latch node follows it, and the output inverter
on that node switched. A long idle with the bitlines floating did the same.

## Fix

The outputs are NOR gates of the latch nodes and sae_b, so both stay low while sae is low at any
latch-node level, and a PMOS header gated by sae_b cuts the latch's pull-ups off the bitlines. The
column testbench now counts every output sample above half supply outside the sense window (sae
high plus 0.5 ns) as an error, and prints the highest output level in each stretch between reads
(output_outside_read). At tt, 1.20 V and 1.08 V, it stays under 8 mV (`signoff sim
signoff/gablecolumn.toml column --corner tt`, extracted precharge and wordline driver, the other
blocks schematic).
