<!--
============================================================================
README.md  GableColumn 6T SRAM column slice on IHP SG13G2
============================================================================
-->

# GableColumn

GableColumn is one column of a 256-row by 32-column SRAM bank for the data memory of a
microcontroller, on IHP SG13G2. It holds one bitline pair with 256 six-transistor cells in sg13_lv
devices, a PMOS precharge and equalizer, a data-gated NMOS write driver, a latch sense amplifier
with PMOS isolation, a CMOS wordline driver, and a four-phase sequencer written in SystemVerilog
and mapped to sg13g2_stdcell. Read access is held at 5 ns at 1.08 V from wordline rise to sense
output. The supply range is 1.08 to 1.32 V and the temperature range is -40 to 105 C.

Every margin is measured on the column, not on a lone cell with ideal bitlines. The real cell
shares its bitlines with one lumped equivalent of the other 255 cells, which holds the opposite
value, so bitline capacitance and unselected-cell leakage take their worst size and sign. The same
arrangement of one real cell and 255 replaced ones is used in *Design of an SRAM memory block in
16 nm nanometric CMOS technologies* (Gomes, Meinhardt, Butzen), section D, Integration of the
circuits and validation.

## 1. Block diagram

```
 clk (400 MHz) --+                   +---------------------- column -------------------------+
 rst_n req wr    |                   | precharge and equalizer (PMOS)         <-- pre_b       |
 din sel      ---+->+------------+   | bl ===+==============+=================== blb          |
                    | sequencer  |-->|       | bitcell      | lumped_cells                    |
 dout_q <-----------+ (sg13g2    |   |       | (row 0)      | (255 rows, opposite value)      |
                    |  stdcells) |   | write driver (gated NMOS stacks)       <-- we din_q    |
                    +------------+   | sense amplifier (latch, tail)          <-- sae --> dout |
  pre_b wl_en we din_q sel_q sae     | wordline driver, row 0                 <-- sel_q wl_en |
  (vdd_seq rail)                     | wordline driver, 255 rows held low                     |
                                     +------------------------- vdd rail ---------------------+
                                       wl --> 31 other columns (lumped_cells, own rail)
```

A 400 MHz clock gives four 2.5 ns phases for each 10 ns access, as the following table shows.
The command of the next access is registered at the falling clk edge inside P3. While req is low
the precharge is off and the bitlines float, which keeps the hold current low, and the first access
after an idle still gets the second half of P3 and all of P0 to precharge.

| Phase | Read | Write |
|---|---|---|
| P0 | Precharge | Precharge |
| P1 | Precharge off, wl_en high | Precharge off, wl_en high, we high |
| P2 | wl_en low, sae high | wl_en low, we high |
| P3 | dout_q captured at the P3 edge, precharge, sae low at the falling clk edge, next command registered | we low, precharge, next command registered |

dout_q is captured at the P3 edge, at least 1.0 ns after dout settles at every corner (row
capture_margin), and sae is held until the falling clk edge inside P3, so dout holds past the
capture. The sense amplifier's outputs are NOR gates of the latch nodes and the inverted sae, so
dout and dout_b stay low outside P2 and the first half of P3 of a read, whatever the bitlines do.

## 2. Results

The figures below come from one run of `.ci/run` on a clean clone, which runs
`signoff run signoff/gablecolumn.toml` and the configurations of the drawn blocks, the array and
the drawn column.
The bitcell, precharge, write driver, sense amplifier and wordline driver are simulated on their
extracted netlists (Magic, with wiring capacitance). lumped_cells is never drawn and carries the
per-cell wiring of the drawn column and array, 0.30 fF on each bitline and 1.19 fF on the
wordline, as plain capacitors like the extraction's, and the mean leakage of the mismatched cell.
The sequencer's standard cells, and the kit cells that load the testbenches, are simulated on
Magic's extraction of the kit's own cell layouts in every testbench of the slice but the model's,
whose own column run takes the kit's schematic netlists. The supply testbench and the bank testbenches
run the routed sequencer, the flow's final netlist with the wire capacitance of the flow's own
extraction on every net, while the other testbenches run the mapped netlist with no wire.
Because lumped_cells has no layout, the sign-off table labels every row "met on the schematic"
or "missed on the schematic".
Rows held at 1.08 V run every corner at -40 and 105 C, and mismatch rows take 50 fixed-seed
samples at each point.

The table lists every row of the specification and the project's own rows, with the worst figure
over the corners, where it occurred and the netlist it comes from. The sequencer's rows are
judged by command testbenches that no process corner reaches: the testbench and reset test run
in Icarus, and the flow times its own slow and fast corners. The last column gives the figure of
the previous landing, whose sequencer cells were the kit's schematic netlists and whose supply
testbench ran the mapped sequencer with no wire.

| Row (testbench) | Limit | Figure | Where | Netlist | Before |
|---|---|---|---|---|---|
| function_typical (column) | 0 errors | 0 | tt | extracted | 0 |
| function (column) | 0 errors | 0 | every corner | extracted | 0 |
| read_snm (snm) | at least 50 mV | 60.42 mV | ff, 105 C, 1.08 V | extracted | 60.42 mV |
| write_margin (write_margin) | at least 150 mV | 278.97 mV | ss, -40 C, 1.08 V | extracted | 278.97 mV |
| read_access (column) | at most 5 ns | 2.650 ns | ss, -40 C, 1.08 V | extracted | 2.646 ns |
| sa_offset (sa_offset) | at most 15 mV | 5.94 mV | ff, 105 C, 1.08 V | extracted | 5.94 mV |
| bitline_split (column) | at least 100 mV | 361.9 mV | ss, 105 C, 1.08 V | extracted | 361.2 mV |
| hold_leakage (leakage) | at most 0.6 uA | 0.446 uA | ff, 105 C, 1.32 V | extracted | 0.446 uA |
| supply_current (supply) | at most 80 uA | 86.23 uA, missed | tt | extracted, routed sequencer | 78.65 uA |
| model_read_access (model) | at most 15 % | 3.43 % | tt | model against extracted | 3.43 % |
| hold_snm_retention, stretch (snm) | at least 50 mV | 256.5 mV | ff, 105 C, 0.8 V | extracted | 256.5 mV |
| sequencer_bench (sequencer_bench) | 0 failed checks | 0 in 1,200 accesses | no corner | RTL with the model | 0 |
| sequencer_reset (sequencer_bench) | 0 unknown outputs | 0 | no corner | mapped netlist | 0 |
| sequencer_routed (sequencer_flow) | 0 violations | 0 | no corner | routed | 0 |
| sequencer_slack_slow (sequencer_flow) | at least 0 ns | 0.174 ns, removal | slow, 1.08 V, 125 C, 5 % derate | routed | 0.084 ns |
| sequencer_slack_fast (sequencer_flow) | at least 0 ns | 0.027 ns, hold | fast, 1.32 V, -40 C, 5 % derate | routed | 0.052 ns |
| sequencer_constrained (sequencer_flow) | 0 endpoints | 0 | slow and fast | routed | 0 |
| precharge_restore (precharge) | at most 10 mV | 0.255 mV | ss, 105 C | extracted | 0.254 mV |
| precharge_equal (precharge) | at most 10 mV | 0.004 mV | ss, 105 C | extracted | 0.003 mV |
| capture_margin (column) | at least 1.0 ns | 1.670 ns | ss, -40 C, 1.08 V | extracted | 1.645 ns |
| model_split (model) | at most 10 % | 4.04 % | tt | model against extracted | 4.04 % |
| model_split_slow (model) | at most 10 % | 1.79 % | ss, 105 C, 1.08 V | model against extracted | 1.79 % |
| lumped_leakage (cell_leakage) | at most 1.0 | 0.983 | ff, 105 C, 1.32 V, mean of 50 samples | extracted cell | 0.983 |
| sequencer_reset_idle (sequencer_bench) | 0 samples with pre_b low | 0 | no corner | mapped netlist | 0 |

The CI run ended in SIGNOFF OPEN on the slice, whose one failing row, supply_current, stands in
`signoff/pending`, and in SIGNOFF PASS on every drawn block, on the array and on the drawn column.
It took 30.6 minutes of wall time and 188.6 CPU minutes on 8 cores, over the limits that CI is
held to (section 6). The
planted faults were caught: `write_driver_open_bl`, which opens the write driver's bl pin in the
column assembly, by function_typical with 5 wrong values; `lumped_pulldown_width`, which types one
pull-down of lumped_cells 3.0 um wide in place of 0.30 um, by hold_leakage with 4.01 uA;
`sequencer_sense_read_term`, which builds the sense gate without its read term, by
sequencer_bench with 2,328 failed checks; `model_bitline_pair`, which doubles the model's bitline
capacitance, by model_split with 46.7 % while model_read_access stays met; `sense_amp_open_tail`
by the sense amplifier's LVS (17 nets against 16); `array_one_tap_row` by the array's DRC, with
96 LU.a errors; and `column_write_driver_track` by the drawn column's LVS (803 nets against 801,
bl split).

supply_current is missed. On the routed sequencer with its cells' own layouts the slice draws
86.23 uA at tt, 29.92 uA on the column's vdd and 56.32 uA on the sequencer's vdd_seq, of which
the two counter flip-flops, which see every 400 MHz edge, draw 27.4 uA. Three recorded attempts
left the row over its limit, and the mapped netlist on extracted cells with no wire already
draws 82.59 uA, so no placement or route reaches it (`doc/failures/sequencer_routed_supply.md`).
The flow builds no clock tree, buffers no port, places no delay cell and fills the core with
plain fill cells, because the first routed sequencer, with clock trees, port buffers and hold
delay cells, drew 149.33 uA in the same testbench. The extracted kit cells moved the other rows'
figures by less than 2%. The sense amplifier's pitch-wide drawing carries 11.10 and
10.82 fF of wire on its latch nodes and has a residual systematic offset of about -4 mV at tt
(`doc/failures/sense_amp_pitch_resolve.md`). lumped_cells carries 0.30 fF of bitline wire a cell
as a plain capacitor, 5 to 6% over the drawn column's bitline
(`doc/failures/column_bitline_cap.md`). lumped_leakage holds lumped_cells to the mean hold current of 50 sampled cells at ff, 1.32 V,
105 C, which is 1.053 times the nominal cell's (cell_leakage testbench), and lumped_cells scales
its devices by 1.06 for it. The array's wordline wire of 1.19 fF a cell costs about 2.9 uA of
supply current at 100 MHz, and the wordline driver was resized to rise it with the least gate
charge (`doc/failures/array_wordline.md`). capture_margin's worst read is at ss, -40 C, where
dout reaches half supply 0.934 ns after the P2 edge.

The enables of the sequencer's two clock gates are timed by data checks against the gates' clk
pins, which OpenSTA does not infer (`doc/failures/sequencer_clock_gate_checks.md`). The worst
slacks are 0.174 ns at the slow corner, in the removal of rst_n at dout_q, and 0.027 ns of hold
at the fast corner, on command_clock_gate's enable from q0. sae is held to the falling clk edge
inside P3 by a set-reset pair of gates, because a latch or flip-flop for it broke supply_current
(`doc/failures/sequencer_sense_hold_current.md`).

With the bitlines precharged the idle column holds 0.654 uA at ff, 1.32 V, 105 C, and with them
floating 0.440 uA. Reset leaves the column idle with the precharge off, which the row
sequencer_reset_idle holds. The vdd current comes within 10 % of its idle value 0.55 ns after
pre_b rises, and a floating bitline falls to 10 % of vdd in 1.47 us (idle_settle testbench,
`signoff sim signoff/gablecolumn.toml idle_settle --corner ff --at vdd=1.32 --at temp=105`,
extracted blocks). The sequencer raises pre_b at the command edge of the first access after req
falls, within one 10 ns access.

The column testbench also prints the time from wl at half supply to a 100 mV bitline split, a
figure with no row, and the highest dout or dout_b outside the read, which it counts as an error
above half supply. The table gives the worst of the four reads at each corner at 1.08 V, from the
CI run.

| Corner | Temperature | wl to 100 mV split | Outputs outside the read |
|---|---|---|---|
| tt | -40 C | 0.48 ns | 3.2 mV |
| tt | 105 C | 0.50 ns | 3.7 mV |
| ss | -40 C | 0.64 ns | 9.8 mV |
| ss | 105 C | 0.66 ns | 9.2 mV |
| ff | -40 C | 0.37 ns | 3.9 mV |
| ff | 105 C | 0.40 ns | 4.5 mV |
| sf | -40 C | 0.55 ns | 4.0 mV |
| sf | 105 C | 0.56 ns | 4.6 mV |
| fs | -40 C | 0.43 ns | 2.7 mV |
| fs | 105 C | 0.46 ns | 2.9 mV |

The real-number model (`model/column.sv`) takes its parameters from four block decks simulated at
the run's corner on the extracted blocks, runs with the sequencer's RTL in Icarus, and is compared
with the column testbench on the same blocks, whose sequencer takes its cells from the kit's
schematic netlists in the model's own run. Its read current falls with the bitline, so its
split at sae follows the transistors' read by read. The table gives its worst read beside the
transistors', and the largest difference of the four reads' splits, at tt and at ss, 1.08 V,
105 C, from the CI run. The datasheet (section 8) gives its equations and
parameters.

| Corner | Model access | Transistor access | Difference | Model split | Transistor split | Split difference |
|---|---|---|---|---|---|---|
| tt | 2.478 ns | 2.566 ns | 3.43 % | 711.7 mV | 684.1 mV | 4.04 % |
| ss, 105 C, 1.08 V | 2.527 ns | 2.645 ns | 4.47 % | 359.4 mV | 361.2 mV | 1.79 % |

The corners are tt (1.20 V, 25 C), ss (1.08 V, -40 C, worst-case passives), ff (1.32 V, 105 C,
best-case passives), sf (1.08 V, -40 C) and fs (1.08 V, 105 C). The rows precharge_restore and
precharge_equal are the project's own and are not locked. The corner crossings (slow devices
cold, fast devices hot at low supply, and passives against the devices) are run outside CI by
`make crossings`. Every row held there on the first cell, as `doc/crossings.md` shows, and the
crossings have not been run again on the wide-short cell and the array's wordline load.

## 3. Drawn blocks

Each block is drawn by one KLayout script under `layout/` from the kit's PCells (sg13_lv_nmos,
sg13_lv_pmos, ptap1, ntap1), with wires, contacts and vias placed by coordinates. The bitcell's
transistors are drawn on the kit's diffusion and poly layers directly, so that rows share their
bitline, vdd and vssa contacts. `make layout`
writes `build/gds/CELL.gds`, and no GDS is committed. Each block has its own configuration
`signoff/CELL.toml` of kind analog, with DRC in the kit's KLayout deck, LVS by Magic and netgen,
and one row simulated on its extraction at tt, ss and ff, at -40 and 105 C. The column pitch is the
bitcell's width, 3.22 um, and every block of the column is one pitch wide. The
table gives each block's size on the pitch and its row from the same CI run, where every block
configuration, the array's and the drawn column's ended in SIGNOFF PASS with no DRC error and an
LVS match, and the figure of the previous landing. The kit's own SRAM cell is given beside the bitcell for comparison.

| Block | Size (um) | Area (um2) | Width in column pitches | Row | Limit | Figure (extracted) | Before |
|---|---|---|---|---|---|---|---|
| bitcell | 3.22 x 1.38 | 4.44 | 1 | read current | at least 15 uA | 28.05 uA, ss, 105 C | 28.05 uA |
| | | | | q against qb capacitance | within 3 % | 0.08 %, ss | 0.08 % |
| kit SRAM macro's cell pitch | 2.81 x 1.07 | 3.01 | | | | | |
| tap_row | 3.22 x 1.60 | 5.15 | 1 | checked in the tile and the array | | | |
| tile (4 x 4 bitcells over a tap row) | 12.88 x 7.12 | 91.71 | 4 | bitline capacitance against lumped_cells | within 10 % | 4.45 %, ff | 4.45 % |
| | | | | bitline load a cell, a quarter of the tap row in each (stretch) | at most 0.50 fF | 0.525 fF, ss, missed | 0.525 fF |
| precharge | 3.22 x 5.52 | 17.77 | 1 | restore 2.5 ns after pre_b, from a full write | at most 10 mV | 0.13 mV, ff, 105 C | 0.13 mV |
| write_driver | 3.22 x 11.88 | 38.25 | 1 | bitline fall | at most 1.25 ns | 0.78 ns, ss, 105 C | 0.78 ns |
| sense_amp | 3.22 x 50.33 | 162.06 | 1 | resolve time, 100 mV split | at most 0.5 ns | 0.46 ns, ss, 105 C | 0.46 ns |
| wl_driver | 11.11 x 1.91 | 21.17 | on the row side, two row pitches | wl rise with 32 columns of the array's wordline wire | at most 300 ps | 241.2 ps, ss, 105 C | 241.2 ps |
| array (32 x 16 bitcells, two tap rows, 16 wordline drivers) | 127.26 x 28.33 | 3,605 | 32 | far-end wordline rise, wire resistance extracted | at most 300 ps | 236.8 ps, ss, 105 C | 236.8 ps |
| column_drawn (256 rows, 32 tap rows, periphery) | 3.22 x 472.21 | 1,520.5 | 1 | bitline capacitance of the simulated column against the drawn one | within 10 % | 5.66 %, ss | 5.66 % |

The bitcell is point-symmetric, so q and qb see the same wiring, and it abuts mirrored in x and in
y. Metal2 holds its bitlines and via pads alone. The wordline runs along the row on Metal3 through
the cell's centre, vdd and vssa run along the row on Metal3 in segments on the row edges, and
Metal4 carries vssa on the column's edges and vdd on its centre line. Its signed-off layout adds a
test frame with a substrate tie under the core and a well tie over it, 3.74 x 4.07 um (15.22 um2)
with the shapes that overhang the core's edges, and its core is the one the tile abuts. The
tile's size is given on the pitch and includes its tap row; with the overhanging shapes it is
13.84 x 7.58 um (104.91 um2). The tap row's top edge meets a cell row, but its bottom edge holds
the n-tie's buried layer 0.12 um inside, where a cell's p+ overhang forms a pnpMPA, so the array
and the column place 16 rows between a tap row and its mirror, which the latch-up rules LU.a and
LU.b allow up to 27. The tile counts a quarter of its tap row in each cell's bitline load, so its
0.525 fF misses the cell's 0.50 fF budget, while the drawn column carries an eighth. The
wordline driver sits on the row's side, 1.91 um tall against the wide-short cell's 1.38 um row
pitch, at two row pitches.

The precharge, write driver and sense amplifier carry bl and blb on Metal2 at the cell's x, vdd
on the Metal4 centre line and vss on the Metal4 lines of the column edges through every edge that
meets another block, their control lines (pre_b, we and sae) on Metal3 across the whole pitch,
and din on a Metal4 line up through the sense amplifier. The precharge's three PMOS share one
five-finger strip, and the write driver's eight pull-downs one strip with the bl and blb drains
in the middle. In the sense amplifier each matched pair (latch NMOS, latch PMOS, isolation and
output gates) is common-centroid as A B B A, each half has one finger with its source under its
drain and one over it, a dummy ends each matched row, and substrate ties run on both sides of the
latch NMOS rows. The planted fault `sense_amp_open_tail` is a patch to `layout/sense_amp.py` that
leaves out the via from the tail device's drain strip to its Metal2 track, so the latch sources
are cut off from the tail. LVS catches it in `signoff/sense_amp.toml`.

The array (`layout/array.py`, `signoff/array.toml`) is 32 columns by 16 rows of the wide-short
cell between two tap rows, one under row 0 and one, mirrored, over row 15, so that no cell lies
more than eight rows from a tap row. vssa runs on Metal4 on the column edges and is joined to vss
by the tap rows' metal ties and by a Metal3 bar under the array. Each wordline is the cell's
Metal3 strap across the row. The wordline drivers stand at two row pitches on alternate sides,
even rows driven from the left and odd rows from the right, each 1.00 um from the array's edge,
with Metal3 vss, vdd and wl_en lines over them. Its schematic `cells/array.spice` is a
hierarchical netlist of rows, tap rows and drivers, kept by hand. The array's configuration runs
DRC with the latch-up rules, LVS, and one row, wl_far_rise, on the extraction with wire
resistance. The row holds the far-end 10-90% rise of row 7 at ss, 1.08 V, -40 and 105 C, with the
rest of each 256-row column on its bitlines. The testbench finds the driver's output and the far access gate
among the extracted wordline's pieces (`tools/wordline_probe.py`), and prints the near-end rise,
the wordline's resistance between them (107 Ohm over the 32 columns) and its wire capacitance a
cell (1.20 fF). In the CI run the far end rose in 210.5 ps at -40 C and 236.8 ps at 105 C. The
figure at 105 C came out between 235.5 and 238.4 ps in runs of the same drawing, because
each extraction splits the nets into pieces of its own. The planted fault `array_one_tap_row` draws the array without its top
tap row, so the top rows lie more than 20 um from a well tie, and DRC must report LU.a.

The array takes 3,605 um2 for its 512 bits, 7.04 um2 a bit with its drivers, straps and two tap
rows, against 6.04 um2 a bit for the kit's 256 x 32 macro with all its periphery. Its cells and
tap rows alone take 5.09 um2 a bit. LU.a ran on the array at line 239 of `build/signoff/array/drc/extra.log`
("Rule LU.a: 0 error(s)") and LU.b at line 414 of `build/signoff/array/drc/front.log`, as on
every block.

The drawn column (`layout/column_drawn.py`, `signoff/column_drawn.toml`) stacks, from its
bottom edge, the sense amplifier (50.33 um), the write driver (11.88 um), the precharge
(5.52 um) and sixteen groups of a tap row, sixteen cell rows and a mirrored tap row (25.28 um
each), all by abutment. Row 0 is the row next to the precharge, and its wordline driver stands
1.00 um to its left as in the array. Where two groups meet, the buried layers of their tap rows'
n-ties are bridged, because they end 0.24 um apart against NBL.b's 1.5 um. The column is
3.22 um wide and 472.21 um tall on the pitch (1,520.5 um2), and 15.81 um wide with row 0's
driver and the shapes that overhang its edges. Its schematic `cells/column_drawn.spice` is a
hand-written netlist of groups, periphery and driver. The configuration runs DRC with the
latch-up rules, LVS, the extraction and one row, column_cap: the bitline capacitance of the
simulated column (one cell and lumped_cells) within 10% of the drawn column's, both taken by one
testbench that pulls bl from vdd to half supply through 2 kOhm. It also checks the LEF abstract
`lef/column_drawn.lef` against the layout (size, each pin on its own net's metal, every metal
under a pin or an obstruction). The LEF is written from the GDS by `tools/column_lef.py`
(`make lef`) and committed with it. The planted fault `column_write_driver_track` draws the write
driver's bl track one Metal2 track towards the column edge, where it meets neither neighbour's,
and LVS of the drawn column must find bl split.

A bank of 256 x 32 is 32 such columns side by side with 256 wordline drivers on both sides as the
array places them, 127.26 x 472.21 um, and the routed sequencer's core of 4,226 um2: 64,319 um2,
7.85 um2 a bit (7.34 um2 a bit without the sequencer), against 6.04 um2 a bit for the kit's
256 x 32 macro. The cell's 4.44 um2 against the kit's 3.01 um2 pitch and the tap-row pairs
(51.2 um of the height) make most of the difference. The bank's currents, leakage and energy an
access are given in the datasheet (section 6.1), scaled from runs of the slice by `make bank`.

The latch-up rule LU.b and the wide-line spacing rules M1.e, M2.e to M5.e and TM2.bR are in the
kit's KLayout deck that signoff runs, and every one of them ran on every block. The DRC logs under
`build/signoff/CELL/drc/` name each rule as it is executed, at the same lines for every block.

| Rule | Log line |
|---|---|
| LU.b | front.log, line 414 |
| M1.e | back.log, line 354 |
| M2.e | back.log, line 361 |
| M3.e | back.log, line 367 |
| M4.e | back.log, line 373 |
| M5.e | back.log, line 379 |
| TM2.bR | back.log, line 428 |

![Drawn column with its periphery inset, and the array](doc/plots/layout.png)

The picture is generated by `doc/plots/layout.py` from the GDS files (`make plots`).

The sequencer is not drawn by hand. The kit's stock OpenROAD flow places and routes it
(`flow/sequencer_flow.py`, with `flow/config.mk` and `flow/sequencer.sdc`) on a core of
4,226 um2, the smallest that the platform's power grid takes, with the 19 cells of the mapped
netlist and plain fill. It builds no clock tree, because clk reaches four pins and command_clk
five, buffers no port and places no delay cell. The flow took 120 s of wall time and 129 s of CPU
time in the CI run. The build runs it once more (`make routed`) and writes its final netlist as
SPICE with the wire capacitance of the flow's own extraction on every net
(`tools/yosys_to_spice.py`), which the supply and bank testbenches simulate.

## 4. Blocks and ports

Each block is one hand-written SPICE file with the reason for each size beside the device. The
table lists them.

| File | Block | Ports |
|---|---|---|
| `cells/bitcell.spice` | 6T cell, no parameters, pull-down sources on vssa | bl blb wl vdd vssa vss |
| `cells/lumped_cells.spice` | unselected rows, parameters rows, bitline_wire, wordline_wire and leak | bl blb wl vdd vssa vss |
| `cells/tap_row.spice` | substrate and well ties of one column, vssa tied to vss, no devices | vdd vssa vss bl blb |
| `cells/tile.spice` | 4 x 4 bitcells over a tap row, the drawn tile's schematic | bl0 to bl3, blb0 to blb3, wl0 to wl3, vdd, vss |
| `cells/precharge.spice` | PMOS pull-ups and equalizer | bl blb pre_b vdd |
| `cells/write_driver.spice` | we-gated stacked NMOS pull-downs | bl blb din we vdd vss |
| `cells/sense_amp.spice` | latch over an NMOS tail, PMOS isolation, NOR outputs | bl blb sae dout dout_b vdd vss |
| `cells/wl_driver.spice` | NAND2 and inverter | sel wl_en wl vdd vss |
| `cells/array.spice` | 32 x 16 bitcells between two tap rows, a wordline driver a row; the drawn array's schematic | bl0 to bl31, blb0 to blb31, sel0 to sel15, wl_en, vdd, vss |
| `cells/column_drawn.spice` | 256 rows in sixteen tap-row groups, periphery and row 0's driver; the drawn column's schematic | as `cells/column.spice`, with wl1 to wl255 after wl |
| `cells/column.spice` | assembly of the blocks | pre_b wl_en sel we din sae dout dout_b bl blb wl vdd vss |
| `rtl/sequencer.sv` | phase counter and decode | clk rst_n req wr din sel dout pre_b wl_en we din_q sel_q sae dout_q |
| `model/column.sv` | real-number model of the column | as `cells/column.spice`, with real bl, blb, wl, vdd, vss |
| `model/slice.sv` | the sequencer driving the model, for the Icarus testbenches | clk rst_n req wr din sel, the control signals, dout_q |

The blocks abut in the column, so their extractions carry all of the bitline and wordline wiring,
and lumped_cells carries the wiring of the 255 unselected rows: 0.30 fF of bitline wire a cell,
which puts the simulated column 5 to 6% over the drawn column and 4% under the tile, and
1.19 fF of wordline wire a cell from the drawn array. They are plain capacitors, because the
extraction does not scale with the corner. `benches/array_state.ic` and
`benches/column_state.ic`, the initial states of the array's and the drawn column's cells, are
written by `tools/array_state.py`.

## 5. Use

The project needs the sign-off command `signoff`, which is installed on the machine and judges
the benches, corners, layouts and rows. Only a run whose last line is SIGNOFF PASS is signed off.
It also needs ngspice 45, Yosys with read_slang, Icarus Verilog, OpenROAD with
OpenROAD-flow-scripts, KLayout with its Python module, Magic, netgen, Python 3 with pytest, and
the IHP SG13G2 PDK under `$PDK_ROOT`. pytest comes from Debian's package python3-pytest, because
Debian's Python refuses a pip install, and the Makefile runs the tests on Debian's own
/usr/bin/python3, whatever python3 comes first on PATH.

The main job draws the layout, maps the sequencer and runs the column testbench at the typical
corner on the extracted blocks, printing its figures. On a clean clone with an empty HOME and only
the system folders on PATH it took 113 s:

```
make column
```

The tests build everything from source, draw the layouts, place and route the sequencer for the
supply testbench (`make routed`), run the pytest tests, run `signoff run` on every configuration
under `signoff/`, and print the open items:

```
make check
```

`.ci/run` checks and installs what it uses, then calls `make check`. Outside CI, `make crossings`
runs the corner crossings, `make lef` writes the drawn column's LEF abstract again from its GDS,
`make bank` runs the slice at the points of the datasheet's bank table under `build/bank` and
prints the table, and `make plots` runs the read butterfly, column and offset simulations
under `build/plots` and redraws the four pictures of the datasheet, `doc/datasheet.rst`. The flow
needs OpenROAD-flow-scripts under `$FLOW_HOME` (`/opt/orfs/flow` by default) with its ihp-sg13g2
platform.

## 6. Testbenches

Every transistor testbench is a plain ngspice deck under `benches/`, and the model, the sequencer
testbench and the flow are command testbenches (`model/run.py`, `benches/sequencer_bench.py` and
`flow/sequencer_flow.py`). Inputs arrive through a source
resistance with 100 ps edges or through a kit cell on a bench rail, and dout and dout_b each load a
kit flip-flop's D pin. The table gives the mean time of one run in the CI run above, taken from
each run's files, with eight runs in parallel on eight cores. Each run has one thread, so its time
is close to its CPU time.

| Testbench | Method | Runs in CI | Time a run (s) | CPU in CI (min) |
|---|---|---|---|---|
| column | transient, two passes of read, write, opposite write and read, with the mapped sequencer | 15 | 120.7 | 30.2 |
| snm | DC butterfly, read or hold, then `tools/snm.py` | 1,000 | 2.8 | 46.4 |
| write_margin | slow transient ramp of each bitline | 500 | 6.3 | 52.5 |
| sa_offset | transient bracket and bisection to 0.5 mV | 500 | 4.1 | 33.8 |
| cell_leakage | transient hold of two sampled cells and the lumped rows | 50 | 0.7 | 0.6 |
| leakage | transient hold, average vdd current | 1 | 4.7 | 0.08 |
| supply | transient, alternating write and read, vdd plus vdd_seq, with the routed sequencer | 1 | 111.0 | 1.9 |
| precharge | transient restore from a full write | 2 | 5.1 | 0.17 |
| model | command: four block decks, the model in Icarus and the column testbench, at tt and at ss, 105 C | 2 | 194 | 6.5 |
| sequencer_bench | command: 1,200 accesses of the RTL with the model, and the reset tests of the mapped netlist, in Icarus | 1 | under 1 | 0.01 |
| sequencer_flow | command: the stock OpenROAD flow and OpenSTA at the slow and fast corners, with the pin timing | 1 | 122 | 2.2 |
| wl_far_rise (array) | transient of the extracted array with wire resistance, 32 columns loaded | 2 | 741 | 24.7 |
| column_cap (drawn column) | transient ramp of bl on the drawn column and the simulated column | 3 | 79.8 | 4.0 |

The block testbenches (bitcell_read, node_cap, tile_cap, precharge_restore, write_fall,
sa_resolve and wl_rise) take 2 to 7 s of wall time for all the runs of their row, and DRC takes
10 to 16 s a block. The planted faults of the slice took 166 s together. The array's and the
drawn column's configurations run beside the others, because the array's two long transients
would otherwise add about 12 minutes to the run. The build places and routes the sequencer once
before the tests, which takes about 120 s more. idle_settle, pin_cap, bank_active and
bank_hold have no row and are not run in CI. The read SNM and write margin testbenches load the
sense outputs, which stay low there, with kit inverters in place of the flip-flop's model, which
gave the same figures at 20 to 35% less time a run.

The whole of `.ci/run` on a clean clone, with an empty HOME and only the system folders on PATH,
took 30.6 minutes of wall time and 188.6 CPU minutes on 8 cores, with 87 tests, SIGNOFF OPEN on
the slice (supply_current, listed in `signoff/pending`) and SIGNOFF PASS on every other
configuration. That is over the 20 minutes and 130 CPU minutes that CI is held to. An earlier run
of the same code, before the Makefile's last change, took 28.6 minutes and 182.6 CPU minutes. The
machine ran slower than at the previous landing: the previous landing's commit, run by `.ci/run`
on a clean clone on the same machine on the same day, took 26.2 minutes and 173.9 CPU minutes,
where it had taken 15.4 minutes and 102.8 CPU minutes when it landed. This landing adds 2.4 to
4.4 minutes and 8.7 to 14.7 CPU minutes to it: the sequencer's place and route in the build, the
supply testbench on the routed sequencer and the extracted kit cells in every testbench of the
slice. From its CPU time, a machine with 2 cores would take about 94 minutes.

## 7. Open items

Every row not met and every part not built yet is listed in `signoff/pending`, which CI prints.
One row of the specification is not met: supply_current, 86.23 uA at tt against 80 uA on the
routed sequencer with its cells' own layouts. Three recorded attempts left it over its limit, and
it stands in the list as unmet with that figure (`doc/failures/sequencer_routed_supply.md`). The
list also holds four parts of the plan that are not built yet, each under a key of its
own: the sleep mode's footer, sequencer input, clock gate and bias block (footer, sleep_mode,
sequencer_clock_gate and sleep_bias). It also holds the tile's stretch row bitline_cell, 0.525 fF
a cell against 0.50 fF, which gates nothing but is not yet met (bitline_cell), and one fault of
the sign-off run itself (column_drawn_sim): with the top-level parameter line that signoff adds
to every deck, ngspice simulates the drawn column's flat extraction as if its transistors did not
conduct. column_cap holds in signoff's run (5.66 %) and in the same decks without that line, run
by hand (4.63 % at worst), and the datasheet's pin capacitances of the column come from decks
without it (`doc/failures/column_drawn_ngspice_param.md`). The column testbench at tt and the
array's at ss, -40 C gave the same figures with and without the line. The design review lists the finding behind
each. Design failures met on the way are described in `doc/failures/`, the
review of the plan is in `doc/design_review.rst`, and the datasheet is `doc/datasheet.rst`.
