# Sequencer current above its budget

## Failure

The mapped sequencer drew 65.9 uA at tt, 1.20 V, 400 MHz, alternating write and read, in the
supply testbench (transistors), against a share of 45 uA. The slice drew 92.1 uA against the
80 uA row.

## Cause

The two counter flip-flops draw about 24 uA. The two sg13g2_lgcp_1 clock gates and the clock
inverter, which all see every 400 MHz edge, draw about 20 uA more.

## Fix

Both clock gates and the clock inverter were removed. The command registers are clocked by a
nor3 of q1, q0 and clk, which rises at the falling clk edge inside P0, and dout_q by a nor2b of q0
and sae, which rises at the start of P3 of a read. The sequencer then drew 45.9 uA and the slice
71.6 uA in the supply testbench at tt (transistors), which meets the row.
