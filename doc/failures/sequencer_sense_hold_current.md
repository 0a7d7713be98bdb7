# Sense hold over the supply current row

## Failure

dout_q moved from the falling clk edge inside P2 to the P3 edge, with sae held until the falling
clk edge inside P3. The first sequencer that did so brought the slice to 83.06 uA at tt in the
supply testbench (transistors), against the 80 uA row and 78.43 uA before. Its sequencer drew
52.13 uA against 47.48 uA.

## Cause

sae was held by a kit latch (sg13g2_dlhrq_1), set through a NOR clock gate in the second half of
P2 of a read and cleared by the command clock through a nor2b, and dout_q was clocked by an AND of
clk and the latch. Splitting vdd_seq by cell in a copy of the deck gave the latch 1.95 uA, its
clear gate 0.71 uA, the OR gate that then drove sae 1.48 uA in place of the sense gate's 0.77 uA,
and the AND clock gate 0.77 uA. A flip-flop in place of the latch costs more, about 31 fJ a clock
in the typical Liberty, or 2.7 uA at one clock an access.

## Attempts

A set-reset pair of NOR gates with the command clock on its three-input gate, which drove sae
itself, gave 79.60 uA, but sae rose through three PMOS in series, read access at ss, 1.08 V,
-40 C grew from 2.65 to 3.16 ns, and the model's read access would have drifted from the
transistors' by the same amount. A NOR pair with a NAND driving sae gave 80.31 uA.

## Fix

sae is the output of a NAND of the sense term and a second NAND that holds it, and the command
clock clears the pair through an inverter. The duplicate inverter of q1 that synthesis added for
the counter was removed, so the counter takes q1_b from the command clock gate's inverter. With
dout_q clocked through an inverter by a NOR clock gate the slice drew 79.94 uA. With an OR of clk
and the inverted sense term as dout_q's clock it draws 79.83 uA (column 30.91 uA, sequencer
48.91 uA, `signoff sim signoff/gablecolumn.toml supply leakage -j 1 --out
build/runs/supply_leakage`), and read access at ss, 1.08 V, -40 C is 2.67 ns. Only 0.17 uA is
left under the row.
