# Clock gate enables left untimed

## Failure

The routed sequencer reported no unconstrained endpoint at either corner, yet asking every
endpoint for its slack found six with none: the inputs of command_clock_gate (A, B, C) and of
read_clock_gate (A, B_N), and the output of the clock tree's dummy load (clkload0/X). A glitch on
a gate's enable while clk is low would clock the command registers or dout_q a second time, and
no check would have shown it.

## Cause

OpenSTA infers no clock-gating check on a NOR gate of kit cells that passes clk while it is low,
and `check_setup -unconstrained_endpoints` does not count the inputs of a gate that a generated
clock leaves.

## Fix

Each enable has two data checks against its gate's clk pin in `flow/sequencer.sdc`: it must settle
0.05 ns before clk falls at the gate, half a cycle after the launching edge, and must not change
until 0.05 ns after that launching rising edge reaches the gate. Without the multicycle settings
OpenSTA took the falling edge before the launch and the rising edge a cycle early, which gave a
false setup miss of 1.87 ns and a hold slack of 2.77 ns in place of 0.27 ns. The flow script now
also counts every endpoint whose setup or hold slack is infinite, leaving out only unloaded cell
outputs and pins that carry a clock. With the checks in, the count is 0 at both corners, and the
worst hold slack at the fast corner is 0.058 ns, on command_clock_gate's enable from q0
(`signoff sim signoff/gablecolumn.toml sequencer_flow`). Setup at the slow corner is unchanged at
0.229 ns.
