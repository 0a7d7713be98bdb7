# Hold leakage met by 4 nA

## Failure

The column drew 0.596 uA in the leakage testbench at ff, 1.32 V, 105 C (schematic) against the
0.6 uA row. Drawn junctions and wiring can only add to it, so the row would have failed once the
core was extracted. The aim was 0.57 uA or less on the schematic.

## Cause

In hold the precharge held both bitlines at supply, so the access device of every cell whose
storage node sat low leaked with the full supply across it. The 255 lumped rows alone took about
0.22 uA that way. With precharge off the bitline that feeds those devices floats down, but the
sense amplifier's latch nodes then followed it through the isolation devices into the output
inverters, which drew 1.66 uA at a middle input level in the same testbench.

## Attempt 1, which met the aim

The sequencer now holds precharge off while the column is idle, and takes each command at the
falling clk edge in P3, so precharge still has 3.75 ns from that edge to P1 before the first
access after an idle. The sense amplifier's outputs became NOR gates of the latch nodes and the
inverted sae, with a PMOS header on the latch, so neither output nor the latch draws current at
any latch-node level while sae is low. The leakage testbench applies the levels that the
sequencer drives with req low (precharge off; wl_en, we and sae low; din_q and sel_q at their reset
value) and starts the bitlines at the level where their leakage balances. It gave 0.398 uA at ff,
1.32 V, 105 C (`signoff sim signoff/gablecolumn.toml leakage`, schematic). The column testbench
now reads straight out of idle with the bitline that must stay high starting at 0 V, and the
precharge rows read the bitlines 3.5 ns after pre_b.

With the bitcell, precharge, write driver, sense amplifier and wordline driver drawn and simulated
on their extraction, the same testbench gave 0.412 uA in the clean-clone run of `.ci/run`, which
meets the aim of 0.57 uA.
