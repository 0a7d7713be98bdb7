..
   ============================================================================
   datasheet.rst  GableColumn 6T SRAM column slice datasheet
   ============================================================================

=======================================
GableColumn 6T SRAM column slice
=======================================

1. Description
==============

GableColumn is one column of a 256-row by 32-column SRAM bank for the data memory of a
microcontroller, on the IHP SG13G2 PDK. The slice holds one bitline pair with 256 six-transistor
cells in sg13_lv devices, a PMOS precharge and equalizer, a data-gated NMOS write driver, a latch
sense amplifier with PMOS isolation, a CMOS wordline driver, and a four-phase sequencer written
in SystemVerilog and mapped to sg13g2_stdcell. A 400 MHz clock divides each 10 ns access into four
2.5 ns phases. Read access is at most 5 ns at 1.08 V from wordline rise to sense output, and is
2.65 ns at the slowest corner (CI run, extracted blocks).

The cell is drawn wide and short, 3.22 x 1.38 um, with its pull-down sources on a net of their
own (vssa) and its wordline strapped on Metal3. The precharge, write driver and sense amplifier
are each one cell wide, so the whole column of 256 rows is drawn by abutment alone, 3.22 x
472.21 um, and is handed over with a LEF abstract. A drawn array of 32 x 16 cells with its
wordline drivers and the drawn column are signed off beside the slice (section 7).

One cell is simulated as drawn and extracted. It shares its bitlines with one lumped equivalent of
the other 255 cells, which holds the opposite value. The lumped cells carry the bitline and
wordline wire a cell taken from the drawn array's and column's extraction, and leak the mean current of
mismatched cells rather than the nominal cell's, so bitline capacitance and unselected-cell
leakage take their worst size and sign in every figure below.

The block diagram shows the sequencer, the column and the wordline that leaves the slice for the
other 31 columns of the row.

::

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

The sense amplifier's outputs are NOR gates of the latch nodes and the inverted sae, so dout and
dout_b stay low outside the sense window of a read, which runs from the P2 edge to the falling clk
edge inside P3. Precharge is off while the column is idle and after reset, so the bitlines float
and the hold current stays low.

2. Pins
=======

The slice has the pins in the following table. Inputs are registered by the sequencer, which runs
from its own rail vdd_seq.

.. list-table::
   :header-rows: 1
   :widths: 12 10 12 66

   * - Pin
     - Direction
     - Rail
     - Function
   * - clk
     - input
     - vdd_seq
     - Phase clock, 400 MHz. Four periods make one access.
   * - rst_n
     - input
     - vdd_seq
     - Asynchronous reset, active low. Clears every flip-flop, puts the counter in P0 and leaves
       the column idle with precharge off.
   * - req
     - input
     - vdd_seq
     - Access request for the next access. With req low the column is idle and precharge is off.
   * - wr
     - input
     - vdd_seq
     - High for a write, low for a read.
   * - din
     - input
     - vdd_seq
     - Write data.
   * - sel
     - input
     - vdd_seq
     - Row select. High raises the wordline of row 0, low leaves it low (an access to another row).
   * - dout_q
     - output
     - vdd_seq
     - Read data, registered at the P3 edge of a read and held through writes and idle accesses.
   * - wl
     - output
     - vdd
     - Wordline of row 0, which continues to the other 31 columns of the row.
   * - vdd
     - supply
     -
     - Column supply: cells, precharge, write driver, sense amplifier and wordline drivers.
   * - vdd_seq
     - supply
     -
     - Sequencer supply, never below vdd. Both are normally one supply, on separate pins only so
       that hold leakage can be measured on the column alone.
   * - vss
     - ground
     -
     - Ground and substrate. The cells' vssa is tied to it by metal in the tap rows.

The sequencer drives the column through the internal signals listed below.

.. list-table::
   :header-rows: 1
   :widths: 14 86

   * - Signal
     - Function
   * - pre_b
     - Precharge and equalize while low.
   * - wl_en
     - Wordline enable, ANDed with sel_q in the wordline driver.
   * - we
     - Write enable of the write driver.
   * - din_q, sel_q
     - Registered data and row select, stable through the access.
   * - sae
     - Sense enable. Fires the latch and isolates it from the bitlines, from the P2 edge to the
       falling clk edge inside P3.
   * - dout, dout_b
     - Sense outputs, each loaded by a kit flip-flop's D pin.

2.1 Pin timing
--------------

The sequencer takes req, wr, din and sel at the falling clk edge inside P3 of the access before
the one that they command, and registers dout_q at the rising clk edge that begins P3 of a read
(the P3 edge).
The following table gives each input's setup and hold at its pin against the clk edge at the clk
pin that takes it, and clk to dout_q, from the routed sequencer's timing at the slow (1.08 V,
125 C) and fast (1.32 V, -40 C) Liberty corners on the flow's own parasitic extraction (run
bank, `sequencer_flow`). The rows are held with clk at 400 MHz (2.5 ns phases, one access every
10 ns). Setup is negative at the slow corner because the command registers are clocked through
the clock gate, which delays the edge behind the clk pin, so an input may still change shortly
after the edge and must then hold until the hold time has passed. rst_n is asynchronous, and its
rows give the recovery and removal of its rising edge at the registers clocked by each clk edge.
Pin capacitance is the routed net's wire and pin load at the port. No pin is buffered, so rst_n
carries the reset pins of all seven flip-flops, and clk the four pins that it clocks.

.. list-table::
   :header-rows: 1
   :widths: 14 22 16 16 16 16

   * - Pin
     - Against
     - Setup, slow (ns)
     - Hold, slow (ns)
     - Setup, fast (ns)
     - Hold, fast (ns)
   * - req
     - falling clk
     - -0.088
     - 0.451
     - 0.021
     - 0.204
   * - wr
     - falling clk
     - -0.090
     - 0.449
     - 0.023
     - 0.204
   * - din
     - falling clk
     - -0.090
     - 0.449
     - 0.023
     - 0.204
   * - sel
     - falling clk
     - -0.090
     - 0.449
     - 0.023
     - 0.204
   * - rst_n (recovery, removal)
     - rising clk
     - 0.325
     - -0.022
     - 0.186
     - 0.027
   * - rst_n (recovery, removal)
     - falling clk
     - -0.055
     - 0.266
     - 0.034
     - 0.142

The output and the pin loads are given in the following table, from the same run.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure
     - Slow, max
     - Slow, min
     - Fast, max
     - Fast, min
   * - clk rising (P3 edge of a read) to dout_q (ns)
     - 0.444
     - 0.394
     - 0.185
     - 0.164
   * - Pin capacitance at the slow corner (fF)
     - clk 16.8
     - req 5.0, wr 4.6
     - din 5.5, sel 4.8
     - rst_n 45.1

A read's data is therefore at dout_q 0.44 ns after its P3 edge, 3.5 periods (8.75 ns) after the
falling edge that took its command, at the slow corner. The column's
own pins, which the sequencer drives and a bank shares between columns, are given in section 7.4.

3. Operating conditions
=======================

Every figure in this datasheet is held over the conditions in the following table.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply vdd and vdd_seq
     - 1.08
     - 1.20
     - 1.32
     - V
   * - vdd_seq above vdd
     - 0
     - 0
     -
     - V
   * - Retention supply, hold only (stretch row)
     -
     - 0.80
     -
     - V
   * - Temperature
     - -40
     - 25
     - 105
     - C
   * - Clock frequency
     -
     - 400
     -
     - MHz
   * - Access rate
     -
     - 100
     -
     - MHz

vdd_seq sets the high level of pre_b. With vdd_seq below vdd, that level leaves the precharge
PMOS partly on in idle, and the column leaks about as it does with its bitlines held precharged,
0.654 uA at ff, 1.32 V, 105 C (section 6), over the hold_leakage limit of 0.6 uA.

The corners are listed in the next table. Rows held at 1.08 V run every corner at that supply and
at both -40 and 105 C, in addition to the corner's own point.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors, capacitors, bipolar
   * - tt
     - typical
     - 1.20
     - 25
     - typical
   * - ss
     - slow NMOS, slow PMOS
     - 1.08
     - -40
     - wcs
   * - ff
     - fast NMOS, fast PMOS
     - 1.32
     - 105
     - bcs
   * - sf
     - slow NMOS, fast PMOS
     - 1.08
     - -40
     - typical
   * - fs
     - fast NMOS, slow PMOS
     - 1.08
     - 105
     - typical

In the testbenches, every input arrives with 100 ps edges through a source resistance (100 ohm
for clk, 500 ohm for the others) or from a kit cell on a testbench rail, and dout and dout_b each
drive the D pin of a kit flip-flop (sg13g2_dfrbpq_1).

4. Access timing
================

4.1 Phases
----------

Each access takes four phases of the 400 MHz clock, as the following table shows. The command of
the next access (req, wr, din and sel) is registered at the falling clk edge inside P3, so the
inputs must be stable around that edge (section 2.1). The testbenches change them 0.5 ns after it.
The routed sequencer needs them held 0.45 ns after the edge at the slow corner.

.. list-table::
   :header-rows: 1
   :widths: 10 45 45

   * - Phase
     - Read
     - Write
   * - P0
     - Precharge
     - Precharge
   * - P1
     - Precharge off, wl_en high
     - Precharge off, wl_en high, we high
   * - P2
     - wl_en low, sae high
     - wl_en low, we high
   * - P3
     - dout_q captured at the P3 edge, precharge, sae low at the falling clk edge, next command
       registered
     - we low, precharge, next command registered

The first access after an idle still gets all of P0 to precharge, because precharge turns on
as soon as req is registered and the sequencer's timing constraints hold pre_b to the P0 edge. In
the transistor runs it also gets most of the second half of P3. When req falls, the sequencer
raises pre_b at the command edge, at most one 10 ns access later, and the column rests with
precharge off. Reset leaves the column in the same idle state (row sequencer_reset_idle). rst_n
clears the data and select registers, so a reset asserted during a write can leave row 0 with the
cleared value, and an access must not be reset if its row is to be kept.

4.2 Signal edges
----------------

The edges of the single control signals (pre_b, wl, sae, dout and the read clock) were last
measured at ss, 1.08 V, 105 C in run column_ss105, on the earlier design with the 2.50 x 3.04 um
cell, the first wordline driver and the earlier lumped_cells. That run has not been repeated on
the present design, so no table of edge delays is given. The column testbench of the CI run gives
read access, split, capture margin and the output's arrival and release at every point
(sections 4.3 and 4.4).

wl_en falls and sae rises at the same clock edge, and in run column_ss105 the wordline fell after
sae had risen, because the wordline driver is the slower path. The overlap does no harm, because
the cell keeps pulling down the bitline that is already lower, while the isolation devices cut
the latch off from the bitlines as sae completes its rise. Precharge returns at the P3 edge while
sae is still high, which does no harm either, because the isolation devices keep the resolved
latch off the bitlines until sae falls.

.. figure:: plots/read_waveform.png
   :width: 100%

   Second read of 1 and of 0 at ss, 1.08 V, 105 C, with the phases shaded (generated by
   ``doc/plots/read_waveform.py`` from run column_ss105). The run was made on the earlier design
   and has not been repeated, so the picture shows the phases but not the present edges.

4.3 Read access and split
-------------------------

Read access is set mostly by the sequencer's phases, so the column testbench also prints the time
from wl at half supply to a 100 mV bitline split, a figure with no row. The following table gives
the worst of the four reads at each point, with the highest level of dout or dout_b outside the
read (CI run, extracted blocks). The testbench counts an output above half supply outside the read
as an error.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Temperature (C)
     - Read access (ns)
     - Split at sae (mV)
     - wl to 100 mV split (ns)
     - Outputs outside the read (mV)
   * - tt
     - 1.08
     - -40
     - 2.596
     - 501.4
     - 0.48
     - 3.2
   * - tt
     - 1.08
     - 105
     - 2.592
     - 462.9
     - 0.50
     - 3.7
   * - ss
     - 1.08
     - -40
     - 2.646
     - 376.1
     - 0.64
     - 8.5
   * - ss
     - 1.08
     - 105
     - 2.645
     - 361.2
     - 0.66
     - 8.4
   * - ff
     - 1.08
     - -40
     - 2.561
     - 632.5
     - 0.37
     - 3.9
   * - ff
     - 1.08
     - 105
     - 2.558
     - 550.1
     - 0.40
     - 4.5
   * - sf
     - 1.08
     - -40
     - 2.602
     - 441.0
     - 0.55
     - 4.0
   * - sf
     - 1.08
     - 105
     - 2.598
     - 414.7
     - 0.56
     - 4.6
   * - fs
     - 1.08
     - -40
     - 2.593
     - 569.6
     - 0.43
     - 2.7
   * - fs
     - 1.08
     - 105
     - 2.590
     - 509.3
     - 0.46
     - 3.0
   * - tt
     - 1.20
     - 25
     - 2.566
     - 684.1
     - 0.35
     - 3.9
   * - ff
     - 1.32
     - 105
     - 2.536
     - 869.7
     - 0.24
     - 5.9

4.4 Read capture
----------------

dout_q is captured at the P3 edge by a flip-flop whose clock is an OR of clk and the inverted
sense term, which falls at the falling clk edge inside P2 of a read and rises at the P3 edge. sae
is held by a set-reset pair of gates until the command clock rises at the falling clk edge inside
P3, so the sense outputs hold past the capture. The following table gives, for the worst of the
four reads at each point, the capture margin (dout_q's clock at half supply after the later of
dout and dout_b at half supply), the output's arrival after the P2 edge at the clk pin, and its
release after the P3 edge (CI run, extracted blocks). The row capture_margin holds the margin at
1.0 ns at every corner at 1.08 V and both temperatures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply (V)
     - Temperature (C)
     - Capture margin (ns)
     - dout arrival (ns)
     - dout release (ns)
   * - tt
     - 1.08
     - -40
     - 1.86
     - 0.73
     - 2.03
   * - tt
     - 1.08
     - 105
     - 1.86
     - 0.72
     - 2.00
   * - ss
     - 1.08
     - -40
     - 1.67
     - 0.93
     - 2.26
   * - ss
     - 1.08
     - 105
     - 1.67
     - 0.93
     - 2.22
   * - ff
     - 1.08
     - -40
     - 2.01
     - 0.57
     - 1.85
   * - ff
     - 1.08
     - 105
     - 2.01
     - 0.57
     - 1.83
   * - sf
     - 1.08
     - -40
     - 1.86
     - 0.72
     - 2.01
   * - sf
     - 1.08
     - 105
     - 1.87
     - 0.72
     - 1.98
   * - fs
     - 1.08
     - -40
     - 1.85
     - 0.74
     - 2.05
   * - fs
     - 1.08
     - 105
     - 1.85
     - 0.74
     - 2.02
   * - tt
     - 1.20
     - 25
     - 2.00
     - 0.57
     - 1.85
   * - ff
     - 1.32
     - 105
     - 2.15
     - 0.40
     - 1.66

The sequencer's timing constraints take dout to arrive 1.18 ns after clk, which is the worst
arrival in this table (0.93 ns at ss, 1.08 V, -40 C) with more than 0.2 ns added, and to change
no sooner than 1.25 ns after the P3 edge, where sae releases it. The routed sequencer meets setup
on the path from dout to dout_q with 1.124 ns of slack at the slow corner (CI run).

5. Electrical characteristics
=============================

5.1 Rows of the specification
-----------------------------

The following table lists every row of the specification with its limit, the worst figure over
its corners and where it occurred, all from the CI run. "Extracted" means that the bitcell,
precharge, write driver, sense amplifier and wordline driver are simulated on their extracted
netlists, and the sequencer's kit cells on Magic's extraction of the kit's cell layouts, while
lumped_cells, which has no layout, stays a netlist. The sign-off command therefore prints these
rows as met or missed on the schematic.

.. list-table::
   :header-rows: 1
   :widths: 16 12 12 12 16 12 20

   * - Row (testbench)
     - Limit
     - Figure
     - Status
     - Where
     - Netlist
     - Run
   * - function_typical (column)
     - 0 errors
     - 0
     - met
     - tt
     - extracted
     - CI
   * - function (column)
     - 0 errors
     - 0
     - met
     - every corner
     - extracted
     - CI
   * - read_snm (snm), mean minus 3 sigma
     - at least 50 mV
     - 60.4 mV
     - met
     - ff, 1.08 V, 105 C
     - extracted
     - CI
   * - write_margin (write_margin), mean minus 3 sigma
     - at least 150 mV
     - 279.0 mV
     - met
     - ss, 1.08 V, -40 C
     - extracted
     - CI
   * - read_access (column)
     - at most 5 ns
     - 2.65 ns
     - met
     - ss, 1.08 V, -40 C
     - extracted
     - CI
   * - sa_offset (sa_offset), sigma
     - at most 15 mV
     - 5.94 mV
     - met
     - ff, 1.08 V, 105 C
     - extracted
     - CI
   * - bitline_split (column)
     - at least 100 mV
     - 361.9 mV
     - met
     - ss, 1.08 V, 105 C
     - extracted
     - CI
   * - hold_leakage (leakage)
     - at most 0.6 uA
     - 0.446 uA
     - met
     - ff, 1.32 V, 105 C
     - extracted
     - CI
   * - supply_current (supply)
     - at most 80 uA
     - 86.23 uA
     - missed
     - tt
     - extracted, routed sequencer
     - CI
   * - model_read_access (model)
     - at most 15 %
     - 3.43 %
     - met
     - tt
     - model against extracted
     - CI
   * - hold_snm_retention (snm), stretch, mean minus 3 sigma
     - at least 50 mV
     - 256.5 mV
     - met
     - ff, 0.8 V, 105 C
     - extracted
     - CI
   * - sequencer_bench (sequencer_bench)
     - 0 failed checks
     - 0 in 1,200 accesses
     - met
     - no corner
     - RTL with the model
     - CI
   * - sequencer_reset (sequencer_bench)
     - 0 unknown outputs
     - 0 in 4,375 samples
     - met
     - no corner
     - mapped netlist
     - CI
   * - sequencer_routed (sequencer_flow)
     - 0 violations
     - 0
     - met
     - no corner
     - routed layout
     - CI
   * - sequencer_slack_slow (sequencer_flow)
     - at least 0 ns
     - 0.174 ns (removal)
     - met
     - slow, 1.08 V, 125 C, 5 % derate
     - routed layout
     - CI
   * - sequencer_slack_fast (sequencer_flow)
     - at least 0 ns
     - 0.027 ns (hold)
     - met
     - fast, 1.32 V, -40 C, 5 % derate
     - routed layout
     - CI

The slow corner's worst setup slack is 0.186 ns and the fast corner's worst setup slack 0.683 ns.
supply_current is missed and stands in the open items (section 10).

5.2 Rows of the project
-----------------------

The project adds the rows in the following table. The precharge rows of the slice's configuration
run on the column's precharge testbench at ss, -40 and 105 C, and read the bitlines 2.5 ns after
pre_b, the whole of P0 that the sequencer's timing guarantees when the column leaves idle.
lumped_leakage holds the leakage that lumped_cells carries for each row to at least the mean of
sampled real cells, and sequencer_reset_idle holds the column idle with precharge off from reset
until the first command is taken. sequencer_constrained holds every endpoint of the routed
sequencer timed, so that no slack is met by leaving a path out. capture_margin holds dout_q's
capture clear of the sense outputs (section 4.4), and model_split and model_split_slow hold the
model's split at sae to the transistors' (section 8.3).

Each drawn block also has a configuration of its own, simulated on that block's extraction at tt,
ss and ff. node_cap_match, tile_cap and bitline_cell run at each corner's own point, and the other
block rows at -40 and 105 C. The array's configuration holds wl_far_rise at ss, 1.08 V, -40 and
105 C, on the extraction with wire resistance. bitline_cell is a stretch row and gates nothing.

.. list-table::
   :header-rows: 1
   :widths: 20 24 12 12 14 8 10

   * - Row (configuration)
     - Quantity
     - Limit
     - Figure
     - Where
     - Netlist
     - Run
   * - precharge_restore (slice)
     - lower bitline below vdd 2.5 ns after precharge, from a full write
     - at most 10 mV
     - 0.255 mV
     - ss, 105 C
     - extracted
     - CI
   * - precharge_equal (slice)
     - bitline difference 2.5 ns after precharge, from a full write
     - at most 10 mV
     - 0.004 mV
     - ss, 105 C
     - extracted
     - CI
   * - lumped_leakage (slice)
     - mean hold current of 50 sampled real cells over what lumped_cells carries for each row
     - at most 1.0
     - 0.983
     - ff, 1.32 V, 105 C
     - extracted cell
     - CI
   * - sequencer_reset_idle (slice)
     - samples with pre_b not high from reset until the first command is taken
     - 0
     - 0 in 112 samples
     - no corner
     - mapped netlist
     - CI
   * - sequencer_constrained (slice)
     - timing endpoints of the routed sequencer left unconstrained, either corner
     - 0
     - 0
     - slow and fast
     - routed layout
     - CI
   * - capture_margin (slice)
     - dout_q's clock at half supply after the later of dout and dout_b at half supply, 1.08 V
     - at least 1.0 ns
     - 1.67 ns
     - ss, -40 C
     - extracted
     - CI
   * - model_split (slice)
     - model's split at sae against the transistors', largest difference of the four reads
     - at most 10 %
     - 4.04 %
     - tt
     - model against extracted
     - CI
   * - model_split_slow (slice)
     - the same at ss, 1.08 V, 105 C
     - at most 10 %
     - 1.79 %
     - ss, 1.08 V, 105 C
     - model against extracted
     - CI
   * - bitcell_read (bitcell)
     - read current into the low node, bitline near vdd, 1.08 V
     - at least 15 uA
     - 28.05 uA
     - ss, 105 C
     - extracted
     - CI
   * - node_cap_match (bitcell)
     - storage-node capacitance of q against qb, each held low and high, magnitude
     - at most 3 %
     - 0.08 %
     - ss
     - extracted
     - CI
   * - tile_cap (tile)
     - per-cell bitline capacitance of lumped_cells against the tile, magnitude
     - at most 10 %
     - 4.45 %
     - ff
     - extracted
     - CI
   * - bitline_cell (tile), stretch
     - bitline capacitance a cell of the tile, junction and wire, with a quarter of its tap row
     - at most 0.50 fF
     - 0.525 fF, missed
     - ss
     - extracted
     - CI
   * - precharge_restore (precharge)
     - lower bitline below vdd 2.5 ns after pre_b falls, from a full write
     - at most 10 mV
     - 0.13 mV
     - ff, 105 C
     - extracted
     - CI
   * - write_fall (write_driver)
     - we to bitline at 10 % of vdd on the column's bitline load, worse data value
     - at most 1.25 ns
     - 0.777 ns
     - ss, 105 C
     - extracted
     - CI
   * - sa_resolve (sense_amp)
     - sae to the rising output at half supply, 100 mV split, worse polarity
     - at most 0.5 ns
     - 0.461 ns
     - ss, 105 C
     - extracted
     - CI
   * - wl_rise (wl_driver)
     - wordline 10-90 % rise with 32 columns of access gates and wire
     - at most 300 ps
     - 241.2 ps
     - ss, 105 C
     - extracted
     - CI
   * - wl_far_rise (array)
     - far-end wordline 10-90 % rise of row 7, 1.08 V
     - at most 300 ps
     - 236.8 ps
     - ss, 105 C
     - extracted with wire resistance
     - CI

tile_cap reads 4.19 % at tt, 3.92 % at ss and 4.45 % at ff. The tile counts a quarter of its tap
row in each cell's bitline load, where the drawn column, with a pair of tap rows every 16 rows,
counts an eighth, so bitline_cell gives more than a cell of the column carries. The storage nodes' capacitances match
within 0.08 % at every corner.

wl_rise drives the driver's own row with lumped_cells as its load and no wire resistance.
wl_far_rise drives row 7 of the extracted array instead, with each bitline loaded by the rest of
its 256-row column and the precharge. Its figures at ss, 1.08 V are given in the following
table (CI run, extraction with wire resistance).

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Figure
     - -40 C
     - 105 C
   * - Far-end 10-90 % rise of row 7 (row wl_far_rise)
     - 210.5 ps
     - 236.8 ps
   * - Near-end 10-90 % rise, at the driver's output
     - 210.4 ps
     - 236.9 ps
   * - Far end after the near end, at half supply
     - 2.1 ps
     - 2.1 ps
   * - Peak at the far end of the unselected neighbour row 6
     - 5.8 mV
     - 6.1 mV

The wordline's resistance between the driver and the far access gate is 106.8 Ohm, and its wire
carries 1.20 fF a cell. lumped_cells carries 1.19 fF a cell, taken from the array's extraction.

5.3 Read stability and sense offset
-----------------------------------

The read SNM of the 50 mismatch samples at the row's worst point (ff, 1.08 V, 105 C) has a mean of
97.0 mV and a sigma of 12.20 mV, so mean minus 3 sigma is 60.4 mV. The lowest sample gives
68.6 mV and the highest 117.4 mV (CI run, extracted bitcell). The butterfly is taken on the column
with the wordline up through its driver, and the bitlines are held by the precharge devices
against the lumped cells' leakage rather than by ideal sources.

.. figure:: plots/read_butterfly.png
   :width: 100%

   Read butterflies at ff, 1.08 V, 105 C, 50 samples, with the inscribed square of the first
   sample's smaller lobe (generated by ``doc/plots/read_butterfly.py`` from run snm_ff105). The
   run was made on the earlier 2.50 x 3.04 um cell and has not been repeated, so the picture does
   not show the present cell.

The sense amplifier's raw offset at its worst point (ff, 1.08 V, 105 C) has a mean of -2.56 mV and
a sigma of 5.94 mV over 50 samples, from -15.25 to +20.25 mV (CI run). The search resolves the
offset to 0.5 mV. No trim is provided. The same samples resolve a 100 mV split in 0.27 to
0.29 ns.

.. figure:: plots/sa_offset.png
   :width: 100%

   Sense amplifier offset at ff, 1.08 V, 105 C, 50 samples (generated by
   ``doc/plots/sa_offset.py`` from run sa_offset_ff105). The run was made on the earlier design,
   before the sense amplifier was redrawn one column pitch wide, and has not been repeated, so the
   picture does not show the present offset, which the text above gives.

5.4 Rows that do not apply
--------------------------

No block contains a feedback amplifier or a self-biased bias circuit, so no stability or start-up
row applies. ngspice's transient analysis is noiseless, so a noise figure of this clocked circuit
could only be an estimate from a .noise analysis, and would be labelled as one. The design quotes
no noise figure.

6. Supply and leakage
=====================

Supply current is taken at tt, 1.20 V, 25 C with alternating write and read at 100 MHz, and
counts both rails. The sequencer is the routed one, with the wire capacitance of the flow's own
extraction on every net, and each of its kit cells is simulated on the extraction of the kit's
cell layout. The split between the rails is given in the following table (CI run, extracted
blocks).

.. list-table::
   :header-rows: 1

   * - Rail
     - Average current (uA)
   * - vdd (column)
     - 29.92
   * - vdd_seq (sequencer)
     - 56.32
   * - Total, row supply_current (limit 80 uA)
     - 86.23, missed

The slice does not meet the supply_current row. It draws 6.23 uA over the limit, 1.03 pJ an
access at 1.20 V, and three recorded attempts on the sequencer left the row missed. The
sequencer draws most of the current, as the following table shows (run supply_split).

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Cells of the sequencer
     - Current (uA)
   * - Phase counter flip-flops q0 and q1, which see every 400 MHz edge
     - 27.4
   * - Command, data and read data flip-flops, clocked once an access
     - 14.0
   * - Command clock gate, which also sees every edge
     - 3.2
   * - Gates that drive pre_b, wl_en, sae and we to the column
     - 6.7
   * - Other decode gates
     - 5.1

The mapped netlist alone, on the same extracted cells with no wire, draws 82.59 uA (run
supply_mapped), so the miss comes from the counter and the registers themselves, and no
placement or route can mend it. The column's 29.92 uA is mostly the precharge restoring the
written and read bitlines and row 0's wordline driver charging the wordline of 32 columns.

Hold leakage is the average vdd current of the idle column at ff, 1.32 V, 105 C, with the
sequencer's rail excluded. The following table gives it beside the current of the same column
with its bitlines held precharged, and the current it settles to after precharge is released.
The first row is the row hold_leakage (CI run), the others come from run idle_settle, all on the
extracted blocks.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - State at ff, 1.32 V, 105 C
     - Current (uA)
     - Run
   * - Idle, precharge off (row hold_leakage, limit 0.6 uA)
     - 0.446
     - CI
   * - Bitlines held precharged
     - 0.654
     - idle_settle
   * - Idle, settled after precharge is released
     - 0.440
     - idle_settle

With its bitlines precharged the column exceeds the hold_leakage limit, so precharge is off while
the column is idle and after reset. When req falls, the sequencer raises pre_b at the command
edge, at most one 10 ns access later. The vdd current is within 10 % of its idle value 0.55 ns
after pre_b rises, and the bitline that the lumped rows discharge floats down to 10 % of vdd in
1.47 us (run idle_settle).

The leakage budget of the column is given in the following table. The column draws 0.446 uA
against its total.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget (nA)
   * - 256 cells at 1.65 nA
     - 422
   * - Two wordline drivers
     - 30
   * - Write driver
     - 20
   * - Sense amplifier and precharge
     - 15
   * - Total
     - 487

6.1 Bank of 256 x 32
--------------------

A bank of 256 rows by 32 columns is 32 columns side by side, one wordline driver for each row and
one sequencer. Its figures are scaled from runs of the slice (run bank), whose testbenches
bank_active and bank_hold place the column block by block, so that the two wordline drivers of
the slice (row 0's and the one holding the lumped rows low) have a supply of their own, and run
the routed sequencer, as the supply testbench does. The
counts are the following: the column's cells and periphery 32 times; in an access the one firing
wordline driver once, as its wordline already carries 32 cells in the slice; in idle and hold the
drivers 256 times, at half the current of the slice's two; and the sequencer once. The
sequencer's output gates are kit _1 cells sized for one column, so a bank buffers pre_b, wl_en,
we and sae to the control pins of its 32 columns and the wl_en inputs of its 256 drivers. The
buffers are not part of the slice, and the table does not count them. It counts the charge of the
pins they drive, from the pin capacitances of section 7.4, pre_b and wl_en once an access, we in
a write and sae in a read. The 31 further data bits' registers and a row decoder are not part of
the slice and are not counted either. The bank's figures are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 64 36

   * - Figure
     - Bank
   * - Active current, tt, 1.20 V, 25 C, 100 MHz, write and read alternating
     - 877 uA
   * - of which 32 columns of cells and periphery (20.79 uA each)
     - 665 uA
   * - of which one wordline driver firing an access
     - 9.1 uA
   * - of which the sequencer
     - 56.4 uA
   * - of which control pins of 31 more columns and wl_en of 255 more drivers
     - 145.8 uA
   * - Energy an access, mean of write and read
     - 10.5 pJ
   * - Energy a read (the columns' current in the read accesses, sae in every access)
     - 9.7 pJ, against about 26 pJ for the kit's 256 x 32 macro
   * - Idle current, clk running, req low, tt, 1.20 V, 25 C
     - 48.4 uA, of which the sequencer 43.8 uA
   * - Hold leakage, tt, 1.20 V, 25 C, clk stopped
     - 183 nA
   * - Leakage a bit, tt, 1.20 V, 25 C
     - 26.9 pW, against 12.1 pW for the kit's 256 x 32 macro
   * - Hold leakage, ff, 1.32 V, 105 C, clk stopped
     - 16.9 uA
   * - Leakage a bit, ff, 1.32 V, 105 C
     - 2.72 nW
   * - Area a bit (section 7.2)
     - 7.85 um2, against 6.04 um2

The control-pin term above comes from ``make bank``, which takes the pin capacitances of
signoff's own pin_cap deck, where the drawn column's transistors do not conduct (section 10). With
the pin capacitances of section 7.4 it is 149.0 uA, the active current 880 uA, and the energy
10.6 pJ an access and 9.7 pJ a read.

The column's hold current in the slice is 4.75 nA at tt, 1.20 V, 25 C and 0.423 uA at ff,
1.32 V, 105 C, and each wordline driver's 0.11 nA and 11.7 nA. The cells make most of it, so the
bank leaks twice the kit's macro a bit at the typical corner. In idle the sequencer's phase
counter, which sees every clk edge, draws nearly all of the current.

7. Layout
=========

Each block is drawn from the PDK's PCells under ordinary logic rules, checked by DRC and LVS, and
simulated on its extraction. The bitcell is drawn wide and short, so the column pitch is its width
of 3.22 um and the row pitch its height of 1.38 um. The following table gives each block's size
against that pitch, with the kit SRAM macro's cell pitch for comparison. In the CI run every block
configuration, the array's and the drawn column's among them, ended in SIGNOFF PASS with no DRC
error and an LVS match. The tap row has no configuration of its own and is checked within the
tile, the array and the drawn column. The sizes on the pitch leave out shapes that overhang into
the neighbour, such as the vss lines on the column edges, which the area that signoff reports
for each block counts.

.. list-table::
   :header-rows: 1
   :widths: 40 18 14 28

   * - Block
     - Size (um)
     - Area (um2)
     - Width in column pitches
   * - bitcell
     - 3.22 x 1.38
     - 4.44
     - 1
   * - bitcell with its test frame, as signed off
     - 3.74 x 4.07
     - 15.22
     -
   * - kit SRAM macro's cell pitch
     - 2.81 x 1.07
     - 3.01
     -
   * - tap_row
     - 3.22 x 1.60
     - 5.15
     - 1
   * - tile, 4 x 4 bitcells over a tap row, on the pitch
     - 12.88 x 7.12
     - 91.71
     - 4
   * - tile with its overhanging shapes
     - 13.84 x 7.58
     - 104.91
     -
   * - array, 32 x 16 bitcells, two tap rows and 16 wordline drivers
     - 127.26 x 28.33
     - 3,605
     - 32, with drivers on both sides
   * - wl_driver
     - 11.11 x 1.905
     - 21.16
     - on the row side, two row pitches
   * - precharge
     - 3.22 x 5.52
     - 17.77
     - 1
   * - write_driver
     - 3.22 x 11.88
     - 38.25
     - 1
   * - sense_amp
     - 3.22 x 50.33
     - 162.06
     - 1
   * - column_drawn, 256 rows, 32 tap rows, periphery, on the pitch
     - 3.22 x 472.21
     - 1,520.5
     - 1
   * - column_drawn with row 0's wordline driver and overhanging shapes
     - 15.81 x 472.21
     - 7,465.6
     - 

7.1 Bitcell, tap row and tile
-----------------------------

The bitcell's pull-down sources are on a net of their own, vssa, which is kept apart from the
substrate vss, so the cell's ports are bl, blb, wl, vdd, vssa and vss. The bitlines run on Metal2.
The wordline is strapped on Metal3 along the row through the cell's centre, and vdd and vssa run
on Metal3 segments at the row edges and on Metal4 lines along the column. The signed-off layout
adds a test frame around the core that the tile and the array abut.

The tap row holds the substrate and n-well ties of one column and a metal tie of vssa to vss, and
carries bl and blb through. Its top edge meets a cell row's bottom edge. Its bottom edge holds the
n-tie's buried layer 0.12 um inside, where a cell's p+ overhang would form a pnpMPA, so it meets
only the periphery or another tap row's bottom edge. The array and the column therefore place 16
rows between a tap row and its mirror, where the latch-up rules LU.a and LU.b allow up to 27. The
tile is 4 x 4 cells over one tap row, and its size on the pitch includes the tap row.

7.2 Array
---------

The array is 32 columns by 16 rows of the bitcell between two tap rows, one under row 0 and one
over row 15. Each wordline is the cell's Metal3 strap across the row. The wordline drivers are
placed at two row pitches on alternate sides, so the even rows are driven from the left and the
odd rows from the right. The array's configuration runs DRC with LU.a and LU.b, LVS, and the row
wl_far_rise on the extraction with wire resistance (section 5.2). The area a bit is compared with
the kit's 256 x 32 macro in the following table, from the drawn sizes. The bank is 32 drawn
columns side by side, 256 wordline drivers on both sides as the array places them, and the
routed sequencer's core.

.. list-table::
   :header-rows: 1
   :widths: 70 30

   * - Arrangement
     - Area a bit (um2)
   * - Array, with its wordline drivers, straps and two tap rows
     - 7.04
   * - Array, cells and tap rows alone
     - 5.09
   * - 256 x 32 bank, 32 drawn columns with their periphery, 256 wordline drivers (127.26 x
       472.21 um) and the sequencer's core (4,226 um2)
     - 7.85
   * - The same bank without the sequencer
     - 7.34
   * - Kit 256 x 32 macro, with all its periphery
     - 6.04

The bank's extra area against the kit's macro comes from the cell, which is 4.44 um2 against the
kit's 3.01 um2 pitch, from the tap-row pairs, which take 51.2 um of the column's 472.21 um, and
from the sequencer's core, which the platform's power grid holds at 4,226 um2 for 19 cells. The
periphery takes 67.73 um of the column's height, 14%.

7.3 Wordline driver and periphery
---------------------------------

The wordline driver is drawn as a cell that the array places at two row pitches, so each driver
has 2.76 um of height on its side of the array for its own 1.905 um. Its inverter pull-up is
3.75/0.18 um in five fingers, in place of the first drawing's 3.0/0.25 um in four, because the
strapped wordline carries 1.19 fF of wire a cell, three times the 0.4 fF estimate that the first
drawing was sized for.

The precharge, write driver and sense amplifier are each drawn one column pitch wide, with bl
and blb on Metal2 at the cell's x, vdd on the Metal4 centre line and vss on the Metal4 lines of
the column edges at every edge that meets another block, so the column is drawn by abutment
alone. Their control lines (pre_b, we and sae) run on Metal3 across the whole pitch, so the 32
columns of a bank join them by abutment too, and din comes up from the column's bottom edge on a
Metal4 line through the sense amplifier. The precharge draws its three PMOS as one five-finger
strip. The write driver puts its eight pull-down devices in one strip with the bl and blb drains
in the middle, and the two NOR gates share one NMOS and one PMOS strip. In the sense amplifier
every matched pair (latch NMOS, latch PMOS, bitline isolation and the output gates) is
common-centroid as A B B A, each half has one finger with its source under its drain and one
over it, a dummy ends each matched row, and substrate ties run on both sides of the latch NMOS
rows. Its latch nodes carry 11.10 and 10.82 fF of wire in the extraction. The output gates
were split into two fingers each for their common centroid, with the same total width and length.

The sequencer maps to 19 standard cells of 437.3 um2 (Yosys cell area). Through the stock
OpenROAD flow it is placed and routed on a core of 4,226 um2 (65.8 x 66.2 um, the smallest that
the platform's power grid takes), with those 19 cells (req_q sized up to sg13g2_dfrbpq_2 for the
setup of pre_b), plain fill and no DRC or routing violation (CI run). No clock tree is built, no
port is buffered and no delay cell is placed, because each of them switched on vdd_seq with
every access or clock edge. The routed nets carry 80.4 fF of wire in the flow's extraction.

7.4 Drawn column and LEF
------------------------

The drawn column (``layout/column_drawn.py``, ``signoff/column_drawn.toml``) stacks, from its
bottom edge, the sense amplifier, the write driver, the precharge and sixteen groups of sixteen
cell rows, each group between a tap row and its mirror. Row 0 is the row next to the precharge,
and its wordline driver stands 1.00 um to the left of the column as an even row's driver stands
in the array, with its vss on row 0's vssa pad and its vdd on the lower tap row's vdd stack. Where
two groups meet, the buried layers of the two tap rows' n-ties are bridged, because they would
otherwise end 0.24 um apart against NBL.b's 1.5 um. Its schematic ``cells/column_drawn.spice`` is
a hand-written netlist of groups, periphery and driver. The heights are given in the following
table.

.. list-table::
   :header-rows: 1
   :widths: 60 20 20

   * - Part
     - Height (um)
     - Rows
   * - sense amplifier
     - 50.33
     -
   * - write driver
     - 11.88
     -
   * - precharge
     - 5.52
     -
   * - 16 groups of a tap row, 16 cell rows and a mirrored tap row
     - 404.48
     - 256
   * - Column
     - 472.21
     - 256

The configuration runs DRC with the latch-up rules, LVS of the flattened layout against the
netlist, the extraction, a check of the LEF abstract against the layout, and the row
column_cap: the bitline capacitance of the simulated column (one cell and lumped_cells, on the
other blocks' extractions) within 10% of the drawn column's extraction, both pulled from vdd to
half supply through 2 kOhm in one testbench. The following table gives the row's figures (CI
run).

.. list-table::
   :header-rows: 1

   * - Corner
     - Drawn column (fF)
     - Simulated column (fF)
     - Difference
   * - tt, 1.20 V, 25 C
     - 156.5
     - 164.7
     - 5.2 %
   * - ss, 1.08 V, -40 C
     - 148.9
     - 157.3
     - 5.7 %
   * - ff, 1.32 V, 105 C
     - 162.4
     - 170.3
     - 4.9 %

The simulated column is the heavier one at every corner, so the column testbenches read on the
slow side. In signoff's decks ngspice simulates the drawn column's transistors as if they did not
conduct, because of a top-level parameter line that signoff adds (section 10). The same decks
without that line, run by hand (run column_cap_hand), give 4.25, 4.63 and 3.92 % (drawn column
158.0, 150.4 and 163.9 fF), so the row holds either way. The planted fault column_write_driver_track draws the write driver's bl track one
Metal2 track towards the column edge, where it meets neither the sense amplifier's nor the
precharge's, and LVS of the drawn column must find bl split.

The LEF abstract ``lef/column_drawn.lef`` is written from the GDS by ``tools/column_lef.py``
(``make lef``) and committed with it. It gives the macro as a block of 15.81 x 472.21 um, the
layout's whole extent with row 0's driver, with a pin at each port label: din, dout, dout_b, vdd
and vss at the bottom edge, pre_b, we and sae on Metal3 at both side edges, bl and blb at the top
edge, every row's wordline at the right edge, and sel and wl_en at the driver. Metal1 to Metal4
are obstructed over the whole block except around each pin. The input capacitance of the
column's own pins is given in the following table, from the drawn column's extraction at tt,
1.20 V, 25 C, each pin swung once through 500 Ohm (run pin_cap_hand: the deck of ``pin_cap``
without signoff's spare-parameter line, because with it the column's transistors do not conduct,
section 10). A bank shares pre_b, we
and sae between its 32 columns and wl_en between its 256 drivers.

.. list-table::
   :header-rows: 1

   * - Pin
     - Capacitance (fF)
   * - din
     - 15.12
   * - we
     - 13.09
   * - sae
     - 12.72
   * - pre_b
     - 7.09
   * - wl_en
     - 2.44
   * - wordline of another row (wl1)
     - 1.87
   * - sel
     - 1.54

.. figure:: plots/layout.png
   :width: 60%

   Drawn column with an inset of its periphery, first rows and row 0's wordline driver, and the
   32 x 16 array (generated by ``doc/plots/layout.py`` from the GDS files that ``make layout``
   draws).

8. Model and agreement
======================

8.1 Equations
-------------

``model/column.sv`` is a real-number SystemVerilog model of the column with the ports of the
transistor column. It runs with the sequencer's RTL in Icarus and follows these equations, with
every time counted from the sequencer's clock edges.

* The wordline rises T_WL_ON after wl_en and falls T_WL_OFF after it.
* Precharge restores both bitlines to vdd.
* With the row on, the cell's low node draws I_READ − G_READ (vdd − v) from its bitline at v, so
  the read line's droop u = vdd − v follows C_BL du/dt = I_READ − G_READ u and approaches
  I_READ / G_READ with the time constant C_BL / G_READ. The 255 unselected rows hold the opposite
  value and draw I_LEAK from the other bitline from the moment precharge turns off. The split when
  sae rises is therefore
  ΔV = (I_READ / G_READ) (1 − exp(−G_READ (t_sae − t_wl) / C_BL)) − I_LEAK (t_sae − t_pre) / C_BL.
* The latch resolves in t_sense = T_SENSE + TAU_SENSE ln(vdd / ΔV), and read access is
  t_sae − t_wl + t_sense.
* The write driver turns on T_WRITE after we, and the driven bitline falls as
  vdd exp(−t / TAU_WRITE). The cell takes the new value when that line passes V_TRIP with the
  row on.
* Hold leakage is I_HOLD_CELL + 255 I_HOLD_ROW.
* Each access draws C_BL vdd for every volt that precharge restores on each bitline,
  C_WL vdd² for each wordline pulse and E_SENSE for each sense.

8.2 Parameters
--------------

The model testbench ``model`` (``model/run.py``) simulates four block decks at the corner of the
run through the sign-off command's corner header and extracted netlists, derives the parameters,
runs the model, and runs the column testbench on the same netlists. Its column run takes the
sequencer's kit cells from the kit's schematic netlists, not from their layouts. It writes no
cache and reads no other testbench's results. The CI run takes it at tt and at ss, 1.08 V, 105 C, and gives the
parameters in the following table.

.. list-table::
   :header-rows: 1
   :widths: 16 32 14 14 24

   * - Parameter
     - Meaning
     - tt
     - ss, 105 C
     - Block deck
   * - I_READ
     - cell read current, bitline at vdd
     - 53.97 uA
     - 28.22 uA
     - cell
   * - G_READ
     - fall of the read current per volt of bitline droop, from the bitline at vdd and at 0.6 vdd
     - 10.45 uS
     - 5.87 uS
     - cell
   * - I_LEAK
     - 255 unselected rows into the high bitline
     - 0.89 nA
     - 2.41 nA
     - cell
   * - I_HOLD_CELL, I_HOLD_ROW
     - hold current of the cell and of one lumped row
     - 19.0, 21.1 pA
     - 32.5, 34.7 pA
     - cell
   * - C_BL
     - one bitline with every block on it
     - 160.7 fF
     - 162.7 fF
     - bitline
   * - T_WRITE, TAU_WRITE
     - write driver dead time and fall constant
     - 0.265, 0.092 ns
     - 0.432, 0.143 ns
     - bitline
   * - V_TRIP
     - bitline level that flips the cell
     - 518 mV
     - 427 mV
     - bitline
   * - T_WL_ON, T_WL_OFF
     - wordline gate input to wl at half supply
     - 0.220, 0.264 ns
     - 0.346, 0.418 ns
     - wordline
   * - C_WL
     - wordline charge over vdd, 32 columns
     - 64.9 fF
     - 64.1 fF
     - wordline
   * - T_SENSE, TAU_SENSE
     - sense delay and regeneration constant, from 50 and 300 mV splits
     - 0.176, 0.041 ns
     - 0.293, 0.073 ns
     - sense
   * - E_SENSE
     - energy of one sense
     - 60.0 fJ
     - 44.3 fJ
     - sense

8.3 Agreement
-------------

The model's reads of the column testbench's pattern are compared with the transistors' in the
following table (CI run). The specification holds the read access at tt (model_read_access), and
the project holds the split at tt and at ss, 1.08 V, 105 C (model_split and model_split_slow),
read by read, so the difference given for the split is the largest of the four reads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors (extracted)
     - Difference
     - Limit
     - Run
   * - Read access at tt, worst read
     - 2.478 ns
     - 2.566 ns
     - 3.43 %
     - at most 15 %
     - CI
   * - Split at sae at tt
     - 711.7 mV
     - 684.1 to 692.1 mV
     - 4.04 %
     - at most 10 %
     - CI
   * - Read access at ss, 1.08 V, 105 C, worst read
     - 2.527 ns
     - 2.645 ns
     - 4.47 %
     -
     - CI
   * - Split at sae at ss, 1.08 V, 105 C
     - 359.4 mV
     - 361.2 to 365.9 mV
     - 1.79 %
     - at most 10 %
     - CI

Read access is set mostly by the sequencer's phases (2.5 ns from the P1 edge to the P2 edge),
so the split is where a wrong model shows. The model's read current falls with its bitline by
G_READ, and its split is within 4.1 % of the transistors'. With the bitline capacitance doubled,
the planted fault model_bitline_pair, the model's split at tt falls to 369.1 mV and model_split
reads 46.7 %, while its read access still agrees within 2.38 % (CI run). A model whose read
current stays at its value for the bitline at vdd was compared only on the earlier design, in its
CI run, and that comparison has not been repeated.

The model is 0.09 to 0.12 ns fast, because the RTL's gates have no delay. The model raises sae at
the P2 edge and starts T_WL_ON at the P1 edge. In the transistors, sae follows the P2 edge through
a flip-flop and two NAND gates, and wl_en reaches the wordline gate through a flip-flop and a NAND
gate. In run column_ss105, on the earlier design, the longer sense path made most of the
difference. The edge delays have not been measured again on the present design.

At tt the model gives 352 fJ an access, averaged over the column testbench's reads and writes,
against 359 fJ from the column's own rail in the supply testbench (29.92 uA for 10 ns at 1.20 V,
CI run). Its hold current of the 256 cells is 5.4 nA at tt with the bitlines at vdd, while the
hold_leakage row, at ff, 1.32 V, 105 C, is taken by the leakage testbench.

9. Verification
===============

9.1 Runs
--------

Every figure in this datasheet comes from one of the runs in the following table. The CI run is
``.ci/run`` on a clean clone, which runs ``signoff run`` on every configuration of the slice, of
the drawn blocks, of the array and of the drawn column. The other runs are made by ``make plots``, ``make crossings``
or by hand, from the project's root. Runs snm_ff105, column_ss105, sa_offset_ff105 and crossings
were made on the earlier design, with the 2.50 x 3.04 um cell, the first wordline driver and the
earlier lumped_cells, and have not been repeated on the present design. Only the pictures of
sections 4.2 and 5.3 and the crossings of section 9.4 come from them, as those sections say.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Run
     - Command
   * - CI
     - ``.ci/run`` (``make check``)
   * - idle_settle
     - ``signoff sim signoff/gablecolumn.toml idle_settle --corner ff --at vdd=1.32 --at temp=105
       --out build/runs/idle_settle``
   * - bank
     - ``make bank``: bank_active at tt, 1.20 V, 25 C, bank_hold at tt, 1.20 V, 25 C and at ff,
       1.32 V, 105 C, pin_cap of the drawn column at tt and the sequencer's flow, each by
       ``signoff sim`` into ``build/bank``, then ``tools/bank_table.py``
   * - supply_split
     - the CI run's supply deck ``build/signoff/gablecolumn/spec/supply/tt/run.sp`` with each of
       the sequencer's cells on a 0 V source of its own between vdd_seq and its supply pin, run by
       ``ngspice -b`` in that folder; it gives 86.24 uA in all
   * - supply_mapped
     - a copy of the supply testbench that includes ``build/sequencer/sequencer.spice`` and its
       subcircuit sequencer in place of the routed netlist, added as a bench to a configuration
       that includes ``signoff/gablecolumn.toml``, and run by ``signoff sim`` at tt
   * - pin_cap_hand
     - the deck ``build/bank/pin_cap_tt/spec/pin_cap/tt/run.sp`` of run bank with its line
       ``.param signoff_spare0=0 ...`` removed, run by ``ngspice -b`` in that folder with the kit's
       OSDI models (``osdi`` lines for ``$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/osdi/*.osdi``
       in ``.spiceinit``)
   * - column_cap_hand
     - the same for the CI run's decks ``build/signoff/column_drawn/spec/column_cap/CORNER/run.sp``
       at tt, ss and ff
   * - snm_ff105
     - ``signoff sim signoff/gablecolumn.toml snm --corner ff --at vdd=1.08 --at temp=105
       --samples 50 --out build/plots/snm_ff105``, earlier design
   * - column_ss105
     - ``signoff sim signoff/gablecolumn.toml column --corner ss --at temp=105 -j 2
       --out build/plots/column_ss105``, then its deck again with waveforms written, by
       ``doc/plots/read_waveform.py``, earlier design
   * - sa_offset_ff105
     - ``signoff sim signoff/gablecolumn.toml sa_offset --corner ff --at vdd=1.08 --at temp=105
       --samples 50 --out build/plots/sa_offset_ff105``, earlier design
   * - crossings
     - ``make crossings``, earlier design

9.2 Testbenches
---------------

Every transistor testbench is a plain ngspice deck with one thread a run and fixed seeds. The
model, the sequencer testbench and the flow are command testbenches. The following table lists
the testbenches of the slice and of the array with their method and the mean wall time of one run
in the CI run, on eight cores.

.. list-table::
   :header-rows: 1
   :widths: 16 54 10 20

   * - Testbench
     - Method
     - Runs in CI
     - Time a run (s)
   * - column
     - transient of the whole slice with the sequencer, two passes of read, write, opposite write
       to another row and read
     - 15
     - 120.7
   * - snm
     - DC butterfly, read or hold, then the static noise margin tool
     - 1,000
     - 2.8
   * - write_margin
     - slow transient ramp of each bitline with the wordline at supply
     - 500
     - 6.3
   * - sa_offset
     - transient bracket and bisection of the input to 0.5 mV
     - 500
     - 4.1
   * - cell_leakage
     - two sampled real cells against nominal lumped rows, hold current with the bitlines at vdd
     - 50
     - 0.7
   * - leakage
     - transient hold, average vdd current after settling
     - 1
     - 4.7
   * - idle_settle
     - transient hold from the precharged column through pre_b rising to the floated bitlines
     - 0, no row
     - not timed
   * - supply
     - transient, alternating write and read, vdd and vdd_seq, with the routed sequencer
     - 1
     - 111.0
   * - precharge
     - transient restore from a full write
     - 2
     - 5.1
   * - model
     - four block decks, the model with the sequencer's RTL in Icarus, and the column testbench,
       at tt and at ss, 1.08 V, 105 C
     - 2
     - 194
   * - sequencer_bench
     - 1,200 seeded accesses of the RTL with the model, each read checked against a reference
       memory, dout_q held through writes and idle accesses, and the phase rules on every access.
       Then the reset test of the mapped netlist with the kit's cell models, which counts output
       samples at X or Z and samples with precharge on before the first command
     - 1
     - under 1
   * - sequencer_flow
     - the PDK's stock OpenROAD flow, then OpenSTA on the routed design with its extracted
       parasitics, one corner's Liberty at a time, with a 5 % derate
     - 1
     - 122
   * - wl_far_rise
     - transient of the extracted array with wire resistance, row 7 selected, each bitline loaded
       by the rest of its column and the precharge
     - 2
     - 741
   * - column_cap
     - transient ramp of bl through 2 kOhm on the drawn column and on the simulated column
     - 3
     - 79.8
   * - pin_cap
     - transient, each input of the drawn column swung once through 500 Ohm
     - 0, no row
     - not timed
   * - bank_active, bank_hold
     - transients of the slice with the wordline drivers on a rail of their own, active and
       idle, and hold after reset
     - 0, no row
     - not timed

The other block testbenches are short. For all the runs of their row, bitcell_read, node_cap,
tile_cap, precharge_restore and wl_rise take 1.6 to 3.3 s of wall time, and write_fall and
sa_resolve take 5.9 and 6.3 s. The array's testbench runs beside the other configurations.
The whole CI run took 30.6 minutes of wall time and 188.6 CPU minutes on 8 cores, over the
20 minutes and 130 CPU minutes that CI is held to. The previous landing's commit took 26.2
minutes and 173.9 CPU minutes on the same machine on the same day, against 15.4 minutes and
102.8 CPU minutes when it landed, so the machine ran about 1.7 times slower, and this landing
adds 2.4 to 4.4 minutes and 8.7 to 14.7 CPU minutes (two runs of it).

9.3 Corners and mismatch
------------------------

Each row runs at the corners of section 3. The rows held at 1.08 V run every corner at -40 and
105 C. The read SNM, write margin and offset rows, and the stretch row for hold SNM, take 50
mismatch samples with fixed seeds at each point, through the PDK's mismatch library sections, and
lumped_leakage takes 50 at ff, 1.32 V, 105 C. The column's margins are measured with the real cell
against lumped_cells, whose copies share one mismatch draw, so the unselected rows add almost no
offset. lumped_cells scales every device's m by leak = 1.06, the mean hold current of 50
fixed-seed samples of the real cell over the nominal cell's at ff, 1.32 V, 105 C (a ratio of 1.053
in the CI run), so the unselected rows leak as mismatched cells would.

9.4 Corner crossings
--------------------

Outside CI, the shortest testbench of each block and the column testbenches run once, with
nominal devices, at four crossings of the corners' devices, supply, temperature and passives.
They are slow and cold devices with worst-case and with best-case passives, fast and hot devices
at 1.08 V, and fast and hot devices at 1.32 V with worst-case passives. The crossings were last
run on the earlier design (run crossings), where every row held at every crossing (GableColumn
corner crossings, section 4). They have not been repeated for the wide-short cell, its tile, the
redrawn wordline driver, the precharge, write driver and sense amplifier as redrawn one column
pitch wide, or the array. On its earlier drawing, the sense amplifier resolved in 0.42 ns against
0.5 ns with slow and cold devices.

9.5 Planted faults and tests
----------------------------

Each planted fault is a patch applied to a copy of the project, as the following table shows.
Every one of them was caught in the CI run.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Slip
     - Caught by
   * - write_driver_open_bl
     - the write driver's bl pin is left unconnected in the column assembly
     - function_typical, 5 wrong values
   * - sense_amp_open_tail
     - the via from the tail device's drain strip to its centre Metal2 track is left out
     - LVS of the sense amplifier, 17 nets in the layout against 16 in the schematic
   * - lumped_pulldown_width
     - one pull-down of lumped_cells typed 3.0 um wide in place of 0.30 um
     - hold_leakage, 4.01 uA against 0.6 uA at ff, 1.32 V, 105 C
   * - sequencer_sense_read_term
     - the sequencer's sense gate built without its read term, so sae and the dout_q clock also
       fire in writes and idle accesses
     - sequencer_bench, 2,328 failed checks
   * - model_bitline_pair
     - the model's bitline capacitance doubled, as if taken for both lines of the pair
     - model_split, 46.7 % at tt, while model_read_access reads 2.38 %
   * - array_one_tap_row
     - the array drawn without its top tap row, so the top rows lie more than 20 um from a well
       tie
     - DRC of the array, 96 LU.a errors
   * - column_write_driver_track
     - the write driver's bl track drawn one Metal2 track towards the column edge, where it
       meets neither of its neighbours' tracks
     - LVS of the drawn column, 803 nets in the layout against 801, bl split

The static noise margin tool is covered by pytest tests with butterflies of known answer, unequal
lobes in both orders, monostable cells and broken or truncated sweeps, which must fail. A second
test file checks that lumped_cells repeats the bitcell's devices at rows times leak, that the
bitcell takes no parameters, and that no subcircuit of the project carries m. A third checks the
model testbench's arithmetic (the sense constants from two known points, the worst read in either
order, the split's largest difference from the transistors' with the worst read first or last,
and missing, garbled or wrong-signed figures, which must fail) and the model itself, whose split
and read access must follow the equations of section 8.1 in an Icarus run with a strong row
leakage and a read current that falls with the bitline. A fourth checks the wordline probe of the
array's testbench on small ladders, including a cut wordline and one without a pull-up, which
must fail. The netlist tests also check that every instance of the drawn column's hand-written
netlist has as many nodes as its subcircuit has ports, and that it names each of the 256 wordlines
once. A fifth checks the writer of the routed sequencer's netlist: each net's capacitance read
from a parasitics file of known values and units, a net without wire or a wire on no net, which
must fail, and the decap cells taken from a layout's component list. It also holds the list of
kit cells that the slice's configuration simulates on their own layouts to the cells that the
testbenches and the sequencer netlists use. All 87 tests passed in the CI run.

10. Open items
==============

Every row not met and every part not built stands in the project's list of open items, which CI
prints after each run. One row of the specification stands there as failed: supply_current,
86.23 uA at tt against 80 uA (section 6), unmet after three recorded attempts. The CI run
therefore ended in SIGNOFF OPEN on the slice, and in SIGNOFF PASS on each drawn block, on the
array and on the drawn column. The stretch row bitline_cell is missed (section 5.2) and gates
nothing, and stands in the list under its own key, as does a fault of the sign-off run's
simulation of the drawn column (column_drawn_sim), whose own check stands in. The parts of the
plan that are not built yet and these three items are listed in the following table, with the
finding of the GableColumn design review (section 2) that asks for each.

.. list-table::
   :header-rows: 1
   :widths: 22 62 16

   * - Item
     - Open item
     - Finding
   * - supply_current
     - 86.23 uA at tt on the routed sequencer with its cells' own layouts, against 80 uA. The two
       counter flip-flops, which see every 400 MHz edge, draw 27.4 uA, and the mapped netlist
       with no wire already draws 82.59 uA.
     - 30
   * - footer
     - The tap rows hold no footer fingers yet, and vssa is joined to vss by metal.
     - 26
   * - sleep_mode
     - There is no sleep input, precharge-only access after wake or retention testbench yet.
     - 27
   * - sequencer_clock_gate
     - The phase counter still sees every clk edge in idle.
     - 28
   * - sleep_bias
     - There is no sleep bias block, periphery header or sleep-current table yet.
     - 29
   * - bitline_cell
     - The tile's stretch row, 0.525 fF a cell against 0.50 fF. The tile counts a quarter of its
       tap row in each cell, and the array and the drawn column an eighth.
     - 24
   * - column_drawn_sim
     - A fault of the sign-off run: with the top-level parameter line that signoff adds to every
       deck, ngspice 45 simulates the drawn column's flat extraction as if its transistors did not
       conduct (sae_b of the sense amplifier stays at 1.16 V with sae low, and the column draws
       no current from vdd in idle). The column testbench at tt and the array's at ss, -40 C
       gave the same figures with and without the line. column_cap holds in both, and the pin capacitances
       come from decks without the line (runs column_cap_hand and pin_cap_hand).
     - 24

Later work would add read and write assist by wordline underdrive.
