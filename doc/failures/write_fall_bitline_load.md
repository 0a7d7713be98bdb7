# Write driver missed its bitline fall row once drawn

## Failure

The first drawn write driver (stack devices 2.5 um, nor PMOS 0.60/0.20 um) took bl to 10% of vdd
1.33 ns after we at ss, 1.08 V, -40 C and 1.41 ns at 105 C, against a limit of 1.25 ns
(`signoff run signoff/write_driver.toml`, extracted). The schematic gave 1.14 ns and 1.22 ns on
the same testbench.

## Cause

The bitline is heavier than its 200 fF budget. With lumped_cells at 0.53 fF a cell of bitline
wire from the extracted tile, in place of the 0.3 fF estimate, each bitline carries 230 fF at
1.08 V and 256 fF at half supply (ss, 105 C, with the precharge, the sense amplifier and the
extracted driver). The earlier 0.97 ns figure was taken on the estimated wire, so the schematic
kept only 0.03 ns of margin.

The drawing's wire capacitance took the rest. With the extracted devices but none of the
extracted wire capacitors, the figure was 1.17 ns at ss, 105 C. The gate nets are driven by the
two series nor PMOS, which were weak at ss, and bitline fall couples back into them:

| Extracted capacitors left out | write_0_ns | write_1_ns |
|---|---|---|
| None | 1.41 | 1.41 |
| On gate_bl (2.6 fF, 1.0 fF of it to bl) | 1.25 | 1.40 |
| On bl | 1.32 | 1.40 |
| On we_b (3.7 fF, 1.4 fF of it to blb) | 1.33 | 1.30 |
| All wire capacitors | 1.17 | 1.17 |

## Fix

The stack devices are 3.5 um wide and the nor PMOS 0.60/0.13 um, and the stack is drawn with
1.75 um fingers. The drawn driver now takes 1.04 ns at ss, -40 C and 1.07 ns at 105 C
(schematic 0.88 ns and 0.92 ns). Hold leakage of the column is 0.40 uA at ff, 1.32 V, 105 C
(leakage testbench, schematic), inside its 0.6 uA row. Schematic figures at ss, 105 C for the
single changes, on the 2.5 um drawing's testbench:

| Change | write_ns |
|---|---|
| Stack devices 2.5 um, nor PMOS 0.20 um long | 1.22 |
| Nor PMOS 0.13 um long | 1.14 |
| Stack devices 3.0 um | 1.10 |
| Stack devices 3.5 um | 1.02 |
