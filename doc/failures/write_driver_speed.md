# Write driver slower than its budget

## Failure

Gating the write driver's data devices with we, to cut its hold leakage from 12.6 nA to 7.4 nA at
ff, 1.32 V, 105 C, slowed the bitline fall. bl reaches 10% of vdd 0.91 ns after we at ss, 1.08 V,
-40 C and 0.97 ns at 105 C, against a budget of 0.8 ns. The ungated driver took 0.64 and 0.68 ns.
The figures come from a scratch transient of the column driven by a kit buffer on we, which is not
kept in the project.

## Cause

The data gate is now a nor of din and we_b, so it rises one inverter and one nor after we. The nor
PMOS are 0.60/0.20 um to keep their own leakage near 1 nA.

## Fix

Not fixed. The write is still done within P1, and the function row is met at every corner. A
0.13 um nor PMOS restores 0.81 and 0.85 ns but leaks 8 nA more, which the hold leakage row
cannot take.
