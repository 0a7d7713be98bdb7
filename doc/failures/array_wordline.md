# Wordline driver and lumped wires against the drawn array

## 1. Driver too weak for the strapped row

### Failure

With lumped_cells carrying the array's wordline wire of 1.19 fF a cell in place of the 0.4 fF
estimate, the wordline driver of the first drawing (pull-up 3.0/0.25 um, four fingers) rose its
wordline in 397 ps at ss, 1.08 V, 105 C (wl_rise testbench, extracted driver), against 300 ps. In
the drawn array the far end of row 7 rose in 356.6 ps at 105 C and 298.8 ps at -40 C
(`signoff sim signoff/array.toml wl_far_rise --corner ss`, extraction with wire resistance).

### Cause

The Metal3 strap keeps the wordline's resistance at 107 Ohm over 32 columns, so the far end
follows the near end within 2.4 ps, but the strap, the cell's poly and their coupling to the
bitlines and rails make 1.19 fF a cell, three times the estimate the driver was sized for.

### Fix

A pull-up of eight 0.25 um fingers (6.0 um) rose the far end in 230.3 ps at worst, and
`signoff run signoff/array.toml` ended in SIGNOFF PASS, but supply_current rose to 81.01 uA
against 80 uA (`signoff sim signoff/gablecolumn.toml supply`, extracted blocks). The wordline's
extra wire, 31 columns of 0.79 fF, costs about 2.9 uA at 100 MHz, and the wider pull-up's gate
about 1 uA more. A shorter gate gives the drive for less gate charge. On the schematic, at ss
(wl_rise, -40 and 105 C) and tt (supply), the candidates gave:

| Pull-up | wl_rise, -40 C | wl_rise, 105 C | supply_current |
|---|---|---|---|
| 6.0/0.25 um, 8 fingers | 200 ps | 239 ps | 78.22 uA |
| 3.0/0.18 um, 4 fingers | 264 ps | 302 ps | 76.43 uA |
| 3.75/0.18 um, 5 fingers | 221 ps | 252 ps | 76.82 uA |
| 4.5/0.18 um, 6 fingers | 193 ps | 220 ps | 77.14 uA |

The driver now has five 0.18 um fingers (3.75 um). Extracted, it gives a wl_rise of 254.6 ps at
ss, 105 C, supply_current of 79.57 uA and hold_leakage of 0.445 uA (`signoff sim` of wl_rise at
ss, and of supply and leakage). The far-end figure of the array is in the README.

## 2. Far-end testbench with no figure

### Failure

The first cut of the far-end testbench printed no figure: the wordline had not reached 90% when
the transient ended at 0.8 ns. It also took 8.5 minutes of CPU time a temperature.

### Cause

wl_en, from a sg13g2_buf_2, rose in about 220 ps into the inputs of 16 drivers and their Metal3
line, which delayed the wordline past the window.

### Fix

wl_en comes from a sg13g2_buf_4 with earlier edges, and the transient runs to 1.1 ns with a
10 ps step. The bitlines carry the rest of their column and the precharge, without the write
driver and sense amplifier: in a trial at ss, 105 C the rise moved by 0.1 ps without them and the
run took 3.4 minutes in place of 5.4.

## 3. Lumped bitline wire from the array

### Failure

With bitline_wire set to the array's inner-column wire less the lumped devices' 0.04 fF excess,
0.30 fF, tile_cap gave 4.2% at tt, 1.8% at ss and 10.26% at ff, over its 10% row
(`signoff sim signoff/tile.toml tile_cap`).

### Cause

The lumped devices' junction share moves over the corners differently from the drawn cell's, so
the spread of tile_cap over tt, ss and ff is about 12%, and 0.30 fF sat at its low edge.

### Fix

bitline_wire is 0.32 fF, the array's wire less half the excess. tile_cap gives 0.35% at tt,
5.98% at ss and 6.77% at ff, and lumped_cells carries at most 0.02 fF a cell more than the array
at tt, the slow side for a read.
