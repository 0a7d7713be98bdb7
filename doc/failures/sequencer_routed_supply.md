# Supply current of the routed sequencer

## Failure

The supply testbench ran the sequencer as the mapped netlist of 19 kit cells on their schematic
netlists, with no wire, and gave 78.65 uA at tt against the 80 uA row. Run on the routed
sequencer, the flow's final netlist with a capacitor on every net from the flow's own extraction
and each kit cell extracted from the kit's layout by Magic, the same testbench gave 149.33 uA
(vdd 29.85 uA, vdd_seq 119.48 uA). Every run wrote and read correctly.

## Cause

The testbench could not see the switching capacitance that the built sequencer carries.

- The flow had built a tree of three sg13g2_buf_2 and a dummy load on clk, and another on
  command_clk, put a buffer on every port and repaired hold with four delay cells
  (sg13g2_dlygate4sd3_1), two of them on the counter's outputs. The clk tree drew 39.0 uA on
  vdd_seq, the command_clk tree 9.4 uA, the delay cells 9.3 uA and the port buffers 9.5 uA.
- The kit cells' own layouts add wiring on nodes that switch with the clock. The mapped netlist
  on extracted cells with no wire gives 82.59 uA.
- The routed wire, 80.4 fF on the final netlist, and the 302 decap cells that the flow placed
  (0.19 uA of leakage at tt) add about 3.8 uA more.

## Fix

The supply testbench runs the routed netlist (tools/yosys_to_spice.py with --spef and --def),
and every kit cell of the slice's testbenches is simulated on its extraction. The flow builds no
clock tree (the clocks are set aside for that step), buffers no port, takes dout's earliest
change as 1.25 ns after the P3 edge, where sae releases it, and repairs hold to the SDC's own
margins, so no delay cell is placed. It fills the core with plain fill cells: the decap cells
leaked 0.19 uA at tt and 1.81 uA at ff, 1.32 V, 105 C on vdd_seq (bank_hold, with and without
them), which doubled a bank's hold current at tt.

## Attempts

Each figure is supply_current at tt from `signoff sim signoff/gablecolumn.toml supply --corner
tt` on the routed sequencer with extracted cells.

| Attempt | Change | Total (uA) | vdd (uA) | vdd_seq (uA) | Kept |
|---|---|---|---|---|---|
| 1 | No clock tree, no port buffers | 96.21 | 29.81 | 66.40 | yes |
| 2 | As 1, with dout's real earliest change and no hold repair margin beyond the SDC's | 86.42 | 29.92 | 56.51 | yes |
| 3 | As 2, with each counter flip-flop clocked through a gate (or2 and nand2b) that passes only the two edges an access where it changes, enabled by an xor2 of q0 and q1 | 92.00 | 29.87 | 62.13 | no |

Attempt 3 also left the xor2's input from q1 untimed in the flow. With plain fill in place of
the decap cells, attempt 2 gives 86.23 uA (vdd 29.92 uA, vdd_seq 56.32 uA), and the row stays
missed with that figure.

## Analysis

The table splits the vdd_seq current of attempt 2 by cell. It comes from a copy of that run's
deck in which each cell's supply pin has a 0 V source of its own and the decap cells are left
out (the total was then 86.24 uA).

| Cells | Current (uA) |
|---|---|
| Counter flip-flops q0 and q1 | 14.03 and 13.35 |
| Command flip-flops wr_q, din_q, req_q, sel_q | 4.56, 3.37, 1.86, 1.83 |
| dout_q flip-flop | 2.35 |
| command_clock_gate | 3.18 |
| Gates that drive the column (precharge, wordline, sense enable, write) | 2.39, 1.59, 1.43, 1.31 |
| Other decode (active, phase inverter, read clock gate, sense gate, clear, read, hold) | 5.10 |

The counter flip-flops are the floor. The typical Liberty gives sg13g2_dfrbpq_1 0.020 to
0.035 pJ on its clock pin an edge, by state, which is 8.9 uA for each Johnson flip-flop at
400 MHz before its load and its layout. A four-phase counter from a 400 MHz clock needs two
state bits that change at alternate edges, so that one bit changes at each edge and no decode
glitches, and each bit's flip-flop must see every edge or a gated clock. Gating saves about
2.5 uA a flip-flop, because the edges that are left out are the cheap ones with no change, while
the parity gate and the two gates cost more (attempt 3, and a standalone counter deck on
schematic cells: 35.7 uA gated against 30.3 uA free-running). The kit's other flip-flops do no
better: sg13g2_dfrbp_1, with q1_b from its Q_N, gave 33.6 uA against 33.1 uA for
sg13g2_dfrbpq_1 in the same deck on extracted cells. A ripple counter, with the second bit
clocked by the first, changes both bits at two of the four edges and glitches wl_en or pre_b.

The mapped netlist on extracted cells with no wire, 82.59 uA, is over the row before any route,
so no placement or route reaches it. The column's own 29.9 uA is the precharge restoring the
written and read bitlines (17.2 uA), row 0's wordline driver with 32 columns of wordline
(9.2 uA), the sense amplifier (2.4 uA) and the write driver (0.9 uA), from the same kind of split
of the column's supply in the run of the first routed netlist.
