# Transistors of the drawn column that do not conduct under a top-level .param

## Failure

The pin capacitance testbench of the drawn column (benches/pin_cap.sp) showed nodes that move
where they must not: with sae low, the sense amplifier's sae_b sat at 1.16 V instead of vdd, and
with sae high its latch node and head followed bl down after pre_b fell, while the sense
amplifier's own extraction, driven the same way in its own configuration, held them at vdd. The
drawn column then drew 0.66 nA, or exactly 0 A, from vdd in idle, where the simulated column
draws 4.75 nA at tt (bank_hold).

## Cause

Every deck that signoff writes ends with top-level `.param` lines, among them
`.param signoff_spare0=0 ... signoff_spare99=0`. With a top-level `.param` that defines a new name
after the netlist beside the drawn column's flat extraction (1,615 transistors, 5,261 capacitors,
268 ports), ngspice 45 simulates the column as if its transistors did not conduct. The same
signoff deck, run by hand with the spare-parameter line left out, gives sae_b at vdd and 4.48 nA
in idle, and a hand deck of the same netlist behaves until a single `.param foo=0` is added after
the netlist, while `.param vdd=1.2` there does no harm. Line
length is not the cause: wrapping the 1,500-character `.subckt` line, or shortening the instance
line to 841 characters, changed nothing. The array's testbench (wl_far_rise at ss, -40 C, 512 cells) and the column testbench at tt gave the same figures with and without the line, to every printed digit.

## Effect and stand-in

The row column_cap holds either way. signoff's run gives 5.21, 5.66 and 4.90 % at tt, ss and ff.
The same decks without the spare-parameter line, run by hand with ngspice and the kit's OSDI
models, give 4.25, 4.63 and 3.92 % (drawn column 158.0, 150.4 and 163.9 fF). The pin
capacitances move by up to 15 % (pre_b 6.18 fF in signoff's deck, 7.09 fF without the line),
so the datasheet gives the figures of the deck without the line. The item stays open in the
project's list of open items, because signoff's own run of the drawn column does not simulate
its transistors.
