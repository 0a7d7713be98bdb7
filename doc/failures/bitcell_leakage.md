# Bitcell leakage above its budget

## Failure

The first bitcell (access 0.15/0.13 um, pull-down 0.225/0.13 um, pull-up 0.15/0.25 um) leaked
2.66 nA at ff, 1.32 V, 105 C against a budget of 1.65 nA, so 256 cells alone exceeded the
column's 0.6 uA. The figure came from a scratch transient of one cell with ideal bitlines, which is not kept in
the project.

## Cause

The kit's NMOS shows an inverse narrow-width effect. A 0.15 um NMOS at minimum length leaks
1.11 nA, more than a 0.20 um one (0.87 nA), which is the least of any width. Two NMOS leak in every
held cell (the off pull-down and the off access device), so the NMOS alone take about 1.8 nA.

## Fix

The access devices went to 0.20 um and the pull-downs to 0.30 um, to keep a beta ratio of 1.5.
With 0.15/0.50 um pull-ups the column leaked 0.613 uA in the leakage testbench at ff, 1.32 V,
105 C (schematic), of which about 31 nA came from the periphery. Three changes then brought it to
0.596 uA: the write driver's data devices are gated by we, so both devices of each stack are off
in hold (12.6 nA to 7.4 nA for the driver), the sense amplifier's tail went from 1.5 to 1.0 um,
and the cell's pull-ups went to 0.60 um length.

A longer pull-up costs read SNM. In scratch runs of one cell with ideal bitlines (30 samples at
ff, 105 C, 1.08 V), 0.15/0.50 um gives 2.27 nA and a read SNM mean minus 3 sigma of 68 mV, and
0.15/1.0 um gives 2.16 nA and 42 mV. On the column, 0.15/0.60 um gives 61.6 mV in the snm
testbench at ff, 105 C, 1.08 V (50 samples, schematic), which meets the 50 mV row and falls 0.4 mV
short of the 62 mV budget.
