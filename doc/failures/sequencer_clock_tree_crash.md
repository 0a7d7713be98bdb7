# Clock tree synthesis crash on the sense hold

## Failure

With the command clock clearing sae, the stock flow stopped in its clock tree step (4_1_cts) with
signal 11, first after "Balancing latency for clock command_clk" (CTS-0033), and, once the sense
hold was a set-reset pair of gates, before any clock net was reported.

## Cause

TritonCTS splits a clock's sinks into gates and registers and balances the two trees' latency,
which crashed when command_clk fed a gate besides its four flip-flops. Before that, when it
clones clock gates, it follows a clock through every cell that is neither a buffer nor an
inverter and keeps no record of the nets it has seen, so the loop of the set-reset pair recursed
without end. `set_sense -stop_propagation` and `set_cts_config -skip_nets` did not stop either.

## Attempt

sae's return to sense_hold was first given data checks against the P3 clk edge, like the clock
gate enables. OpenSTA then related the command clock's launch at the falling clk edge inside P3
to the rising clk edge before it and showed -2.5 ns. The flow's repair put chains of more than 30
buffers on the sense term and on sae for it and stopped in global routing (ODB-0445). The return is now held by a
max and a min delay.

## Fix

The command clock reaches the pair through the inverter clear_invert, where the cloning stops,
and `flow/config.mk` gives clock_tree_synthesis its stock arguments with -no_insertion_delay
(CTS_ARGS), so no latency balancing is run. The SDC cuts the pair's loop at sae's return to
sense_hold, holds that return to one phase with a max and min delay, and stops command_clk at
sense_hold, so sae is timed as data from the sense term and from the command clock. The routed
sequencer then has no violation, 0.084 ns of setup slack at the slow corner, 0.052 ns of hold
slack at the fast corner and no unconstrained endpoint (`signoff sim signoff/gablecolumn.toml
sequencer_bench sequencer_flow -j 1 --out build/runs/sequencer`).
