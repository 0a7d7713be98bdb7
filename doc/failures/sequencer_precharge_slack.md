# Sequencer precharge output over its half cycle

## Failure

The routed sequencer misses setup by 0.22 ns at the slow corner (sg13g2_stdcell_slow_1p08V_125C,
5% derate, the flow's OpenRCX parasitics) on one path, from req_q to the pre_b port. Every other
check holds at both corners, hold at the fast corner by 0.10 ns. The path, in ns:

| Point                                        | Delay | Time  |
|----------------------------------------------|-------|-------|
| clk falls at the port (command_clk edge)     |       | 1.250 |
| clk tree to command_clock_gate/C             | 0.256 | 1.506 |
| command_clock_gate/Y rises                   | 0.125 | 1.631 |
| command_clk tree to req_q/CLK                | 0.294 | 1.925 |
| req_q/Q                                      | 0.312 | 2.237 |
| precharge_gate/Y                             | 0.091 | 2.328 |
| port buffer, pre_b                           | 0.145 | 2.472 |
| required (P0 edge, tree 0.352, uncertainty 0.100, output delay 0.500) |  | 2.252 |

## Cause

req_q is taken at the falling clk edge inside P3, and pre_b falls from it when the column leaves
idle, so the path has half a cycle (1.25 ns) to the P0 edge. The clock gate and the tree that the
flow builds behind it take 0.67 ns of that half cycle before the flip-flop starts.

## Attempt 1

The first run missed by about 1.2 ns. OpenSTA took read_clk's late latency through req_q and sae, and
timed the outputs decoded from the command registers (wl_en, we, sae, din_q, sel_q) to the P0 edge.
Both generated clocks became -combinational, and those outputs got a two-cycle setup check to the
P1 edge, because q0 holds wl_en, we and sae low until then. The flow's repair after the tree then
upsized five cells, req_q among them, and left pre_b 0.22 ns short.

## Fix

pre_b drives only the precharge devices, so it has no setup of its own to meet. What the column
needs when it leaves idle is precharge on for the whole of P0, so pre_b's output delay went from
0.5 ns to 0 ns and it is timed to the P0 edge itself. The precharge testbenches then had to read
the restore 2.5 ns after pre_b, in place of 3.5 ns. At ss, 1.08 V, the column's precharge row gives
0.42 mV at -40 C and 1.11 mV at 105 C against 10 mV (schematic), and the precharge block's own
row 0.26 mV at worst on its extraction (`signoff sim` of each configuration's precharge
testbench). A scratch run of the same deck read 2.2 to 4.9 mV after only 2.0 ns. The routed
sequencer then meets setup at the slow corner with 0.229 ns of slack, and every other check holds.
