# Write driver misses its bitline fall row on the extracted bitline

## Failure

The drawn write driver takes bl to 10% of vdd 1.41 ns after we at ss, 1.08 V, -40 C and 1.51 ns
at 105 C, against a limit of 1.25 ns (`signoff run signoff/write_driver.toml`, extracted). The
schematic gives 1.24 ns and 1.32 ns on the same testbench, so the row is missed before layout.

## Cause

The bitline is heavier than its 200 fF budget. Since lumped_cells took 0.62 fF a cell of bitline
wire from the extracted tile, in place of the 0.3 fF estimate, each bitline carries 256 fF at
1.08 V and 281 fF at half supply (ss, 105 C, with the precharge, the sense amplifier and the
extracted driver). The earlier 0.97 ns figure was taken on the estimated wire.

The drawing adds 0.19 ns at ss, 105 C. Of that, 0.12 ns is in the gate path (we to we_b to
gate_bl), where gate_bl couples 1.0 fF to bl and sags about 40 mV as bl falls, and 0.07 ns is
in the discharge, because each row of stack fingers puts bl on an outer diffusion strip.

## Fix

Not fixed, because the driver's widths and lengths are held. Schematic figures at ss, 105 C on
the same testbench:

| Change | write_ns |
|---|---|
| As drawn (stack devices 2.5 um) | 1.32 |
| Nor PMOS 0.13 um long | 1.23 |
| Stack devices 3.0 um | 1.18 |
| Stack devices 3.5 um | 1.09 |

If the drawing keeps adding 0.19 ns, a 3.5 um stack lands near 1.28 ns extracted. A fix needs a
wider stack and a drawing with bl on a shared middle strip. Wider stack devices raise the hold
leakage, which has little margin left, so the choice is made with the leakage row.
