# Drawn sense amplifier over its resolve time

## Failure

The first drawn sense_amp resolved in 0.68 ns at ss, 105 C on its extracted netlist against the
0.5 ns row, while the schematic took 0.32 ns. The same extraction gave a systematic offset of
-19 mV at tt with no mismatch, so the sa_offset row would also have failed once held on the drawing.

## Cause

Every device row had a band of Metal2 tracks below and above it, joined by Metal3 trunks that ran
the full height of the cell, with supply shields between the tracks of each pair. Each latch node
carried 27 fF of wire, and latch carried 6 fF more than latch_b, because its drains sat at the ends
of the rows next to the dummies and its tracks ran to the far side of the cell.

## Attempt 1

The latch was redrawn as a pair of inverters. Each NMOS finger shares its gate poly with the PMOS
finger above it, the drains of both run as one Metal1 column, and the cross-coupling is made in
Metal1 between the two rows. The isolation drains sit straight above the drain columns. The latch
rows are interdigitated A B A B, so the core is its own mirror image with latch and latch_b
exchanged. Each latch node fell to about 11 fF of wire, the two sides within 0.1 fF, and the
systematic offset to 0.25 mV, but the resolve time was still 0.61 ns.

## Attempt 2

The gate pull-up and pull-down rows were moved together under the core, so sae_b, dout and dout_b
no longer cross the core. The matched tracks were no longer stretched to a common length, which
had made the dout and dout_b tracks run side by side across the whole cell, and the latch trunks
were placed between the bitline and supply trunks. The resolve time fell to 0.4994 ns, which met
the row by less than a picosecond.

## Fix

The series pull-up of each output gate that is switched by sae_b (xdout_nor_pa, xdout_b_nor_pa)
went from 0.25 um to the minimum 0.13 um. In hold it is in series with the pull-up switched by the
latch node, and the column's hold leakage rose from 0.403 uA to 0.412 uA against 0.6 uA (ff, 1.32 V,
105 C, schematic). The extracted resolve time is now 0.44 ns at ss, 105 C, and the losing output
moves by at most 0.20 V at ff, 105 C.
