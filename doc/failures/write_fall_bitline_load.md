# Write driver misses its bitline fall row once drawn

## 1. Failure

The first drawing of the write driver took bl to 10% of vdd 1.33 ns after we at ss, 1.08 V, -40 C
and 1.41 ns at 105 C, against a limit of 1.25 ns (`signoff run signoff/write_driver.toml`,
extracted). The schematic gave 1.14 ns and 1.22 ns on the same testbench.

## 2. Cause

The bitline is heavier than its 200 fF budget. With lumped_cells at 0.53 fF a cell of bitline
wire from the extracted tile, in place of the 0.3 fF estimate, each bitline carries 230 fF at
1.08 V and 256 fF at half supply (ss, 105 C, with the precharge, the sense amplifier and the
extracted driver). The schematic kept only 0.03 ns of margin on that load.

The drawing's wire capacitance took the rest. The gate nets were driven by two series nor PMOS
(0.60/0.20 um), which are weak at ss, and the gate_bl and we_b runs lay beside the bitlines, so
bitline fall coupled back into them. The table gives the extracted figures at ss, 105 C with
some of the wire capacitors left out.

| Extracted capacitors left out | write_0_ns | write_1_ns |
|---|---|---|
| None | 1.41 | 1.41 |
| On gate_bl (2.6 fF, 1.0 fF of it to bl) | 1.25 | 1.40 |
| On bl | 1.32 | 1.40 |
| On we_b (3.7 fF, 1.4 fF of it to blb) | 1.33 | 1.30 |
| All wire capacitors | 1.17 | 1.17 |

## 3. Fix

Each pull-down path was widened to 3.5 um, and the nor PMOS were shortened to 0.13 um. The
schematic then gives 0.92 ns at ss, 105 C with each path as one two-finger stack, and 0.95 ns
as drawn, with two single-finger stacks in parallel. The stack is drawn as two parallel stacks of 1.75 um
fingers, one a row, and the gating between the two rows is crossed by the bitlines on Metal4,
so that the gate nets run on Metal2 and Metal3 two layers away. The redrawn layout is described
in the note on abutment at the column pitch. Coupling to the bitlines after the redraw is given
in the following table.

| Net | Total wire capacitance | To bl | To blb |
|---|---|---|---|
| gate_bl | 2.55 fF | 0.40 fF | 0.32 fF |
| gate_blb | 2.32 fF | 0.33 fF | 0.37 fF |
| we_b | 2.64 fF | 0.05 fF | 0.01 fF |

`signoff run signoff/write_driver.toml` ends in SIGNOFF PASS with these figures (extracted, worse
data value):

| Corner | -40 C | 105 C |
|---|---|---|
| tt, 1.20 V | 0.61 ns | 0.66 ns |
| ss, 1.08 V | 1.01 ns | 1.04 ns |
| ff, 1.32 V | 0.41 ns | 0.47 ns |

The wider stack leaves the hold leakage at 0.403 uA against 0.398 uA before (limit 0.6 uA, ff,
`signoff sim signoff/gablecolumn.toml leakage --corner ff`), and the column testbench at ss
counts no wrong read or stored value (`signoff sim signoff/gablecolumn.toml column --corner ss`).
