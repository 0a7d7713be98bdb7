# Sense amplifier on the column pitch over its resolve time and offset

## Failure

The first drawing of the sense amplifier at one column pitch (3.22 x 51.3 um) passed DRC and LVS,
but resolved in 0.617 ns at ss, 105 C on its extraction against the 0.5 ns of the sa_resolve row.
Once the row was met, the same extraction with no mismatch gave a systematic offset of -27 mV at
tt.

## Cause

Every stack is centred on the column, so the Metal2 tracks along y sit 0.21 to 0.25 um apart over
most of the block's height. The dout track at BITLINE_X ran beside the latch_b trunk for 15 um
(3.57 fF, and dout_b beside latch 3.34 fF), which couples each output gate's input to its own
output. The sae_b track beside dout added 2.65 fF more. Both nodes rise and fall together, so the
coupling counts about twice.

The offset came from sae and sae_b, which both pass the latch rows on the left track, next to the
latch side of the wiring. The extraction gave latch 1.08 fF to sae and 1.15 fF to sae_b, and latch_b
0.39 fF and 0.19 fF.

## Attempt 1

The latch trunks were exchanged, so that each output track runs beside the latch node that rises
with it, and sae_b went down the output stacks in Metal1. The resolve time fell to 0.514 ns.

## Fix

In the output stacks, dout and dout_b step in from BITLINE_X to their own tracks at 1.10 um and
2.12 um, 0.76 um from the latch trunks, and sae_b runs on a Metal1 line at 0.87 um. Each latch node
fell from 13.4 fF to 11.2 fF of wire and each output from 8.1 fF to 5.0 fF. sae and sae_b each gained
a spur of the same run on the right track, tied at one end, and the trunks and the bitline lines
were given equal lengths.

| Figure | First drawing | Fixed |
|---|---|---|
| sa_resolve, ss, 105 C (ns) | 0.617 | 0.461 |
| latch / latch_b wire (fF) | 13.59 / 12.25 | 11.10 / 10.82 |
| Offset with no mismatch, tt (mV) | -27.25 | -4.25 |

The remaining offset comes from the drain area. The 1.5 um pull-down stack gives its two outer
strips to latch and the 0.75 um pull-up stack gives them to latch_b, which leaves latch 0.23 um2 more
diffusion. The opposite strip order was tried. It balanced the wire to 10.97 / 10.96 fF, but the
offset moved to +7.75 mV, so the order above was kept.
