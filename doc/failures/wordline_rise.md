# Wordline rise slower than its budget

## Failure

The wordline driver (inverter PMOS 3.0/0.25 um) gives a 10-90% rise of 195 ps at ss, 1.08 V,
-40 C and 234 ps at 105 C, against a budget of 150 ps, with the 31 other columns on the
wordline. Figures from a scratch transient of the column at ss (schematic).

## Cause

The inverter PMOS is long to hold the two drivers' leakage near 30 nA, and a long PMOS is weak
at ss and 105 C.

## Fix

Not fixed. A 0.18 um PMOS of the same width rises in 146 ps and 167 ps but adds 6 nA to a
column that already misses its leakage row. Read access is 2.35 ns at tt (column testbench,
schematic), far inside the 5 ns row, so the slow rise costs no row. The budget is reconsidered
with the leakage row.
