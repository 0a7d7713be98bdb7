# Write driver stack rows do not match one stack in LVS

## 1. Failure

The redrawn driver failed LVS with 14 NMOS in the layout against 10 in the schematic (parallel
devices merged), and 16 nets against 14 (`signoff run signoff/write_driver.toml`).

## 2. Cause

The schematic held each pull-down as one data device and one we device of two fingers, with one
middle node. The layout places one finger of each in each of two rows, and the middle strips of
the two rows cannot be joined, because the gap between the rows is filled by the gate contacts
and their via column. The layout therefore holds two stacks in parallel.

## 3. Fix

The schematic describes two parallel stacks of 1.75 um devices per bitline, one a row. The
total width of each path stays 3.5 um, and the two stacks are equal, so the middle nodes stay
at the same voltage. LVS then matches 20 devices and 6 ports. The schematic figure at ss,
105 C moves from 0.92 ns to 0.95 ns, and the extracted one is 1.04 ns.
