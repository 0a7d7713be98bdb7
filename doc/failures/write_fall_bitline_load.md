# Write driver misses its bitline fall row once drawn

## Failure

The drawn write driver takes bl to 10% of vdd 1.33 ns after we at ss, 1.08 V, -40 C and 1.41 ns
at 105 C, against a limit of 1.25 ns (`signoff run signoff/write_driver.toml`, extracted). The
schematic gives 1.14 ns and 1.22 ns on the same testbench.

## Cause

The bitline is heavier than its 200 fF budget. With lumped_cells at 0.53 fF a cell of bitline
wire from the extracted tile, in place of the 0.3 fF estimate, each bitline carries 230 fF at
1.08 V and 256 fF at half supply (ss, 105 C, with the precharge, the sense amplifier and the
extracted driver). The earlier 0.97 ns figure was taken on the estimated wire, so the schematic
now keeps only 0.03 ns of margin.

The drawing's wire capacitance takes the rest. With the extracted devices but none of the
extracted wire capacitors, the figure is 1.17 ns at ss, 105 C. The gate nets are driven by the
two series nor PMOS (0.60/0.20 um), which are weak at ss, and bitline fall couples back into them:

| Extracted capacitors left out | write_0_ns | write_1_ns |
|---|---|---|
| None | 1.41 | 1.41 |
| On gate_bl (2.6 fF, 1.0 fF of it to bl) | 1.25 | 1.40 |
| On bl | 1.32 | 1.40 |
| On we_b (3.7 fF, 1.4 fF of it to blb) | 1.33 | 1.30 |
| All wire capacitors | 1.17 | 1.17 |

## Fix

Not fixed. The driver's widths and lengths are held, and the gate nets cannot be wired within the
0.03 ns that the schematic leaves. Schematic figures at ss, 105 C on the same testbench:

| Change | write_ns |
|---|---|
| As drawn (stack devices 2.5 um) | 1.22 |
| Nor PMOS 0.13 um long | 1.14 |
| Stack devices 3.0 um | 1.10 |
| Stack devices 3.5 um | 1.02 |

A 3.5 um stack, with the gate_bl and we_b runs moved off the bitlines, would leave room for the
drawing. Wider stack devices raise the hold leakage, which has little margin left, so the
choice is made with the leakage row.
