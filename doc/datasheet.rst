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
2.67 ns at the slowest corner.

One cell is simulated as drawn and extracted. It shares its bitlines with one lumped equivalent of
the other 255 cells, which holds the opposite value, so bitline capacitance and unselected-cell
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
edge inside P3. Precharge is off while the column is idle, so
the bitlines float and the hold current stays low.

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
     - Asynchronous reset, active low. Clears every flip-flop and puts the counter in P0.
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
     - Sequencer supply, kept apart from vdd so that hold leakage is measured on the column alone.
   * - vss
     - ground
     -
     - Ground and substrate.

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
inputs must be stable around that edge. The testbenches change them 0.5 ns after it.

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
the transistor runs it also gets most of the second half of P3. rst_n clears the data and select
registers, so a reset asserted during a write can leave row 0 with the cleared value, and an
access must not be reset if its row is to be kept.

4.2 Measured edges
------------------

The edges of the second read of each value at ss, 1.08 V, 105 C are given in the following
table, from the column testbench on the extracted blocks (run column_ss105, section 9.1, simulated
again with waveforms written). Each time is taken at half supply from the clock edge named, and
both values give the same times within 10 ps.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Event
     - From
     - Delay (ns)
   * - pre_b rises, precharge off
     - P1 edge
     - 0.44
   * - wl rises
     - P1 edge
     - 0.81
   * - sae rises
     - P2 edge
     - 0.57
   * - wl falls
     - P2 edge
     - 0.69
   * - dout or dout_b rises
     - sae rising
     - 0.40
   * - dout_q captured (sequencer read clock rises)
     - P3 edge
     - 0.10
   * - pre_b falls, precharge on
     - P3 edge
     - 0.44
   * - sae falls
     - falling clk edge inside P3
     - 0.67
   * - dout or dout_b falls
     - falling clk edge inside P3
     - 1.08

Read access, from wl to the first output at half supply, is 2.66 ns in this run. Note that the
wordline falls 0.12 ns after sae rises at this corner, because wl_en and sae leave the same clock
edge and the wordline driver is the slower path. The overlap does no harm, because the cell keeps
pulling down the bitline that is already lower, which falls a further 13 mV, while the isolation
devices cut the latch off from the bitlines as sae completes its rise. dout_q is captured 1.62 ns
after the output rises. Precharge returns at the P3 edge while sae is still high, which does no
harm either, because the isolation devices keep the resolved latch off the bitlines until sae
falls.

.. figure:: plots/read_waveform.png
   :width: 100%

   Second read of 1 and of 0 at ss, 1.08 V, 105 C, with the phases shaded (generated by
   ``doc/plots/read_waveform.py`` from run column_ss105).

4.3 Split time
--------------

Read access is set mostly by the sequencer's phases, so the column testbench also prints the time
from wl at half supply to a 100 mV bitline split, a figure with no row. The following table gives
the worst of the four reads at each corner at 1.08 V, with the highest level of dout or dout_b
outside the read (CI run, extracted blocks).

.. list-table::
   :header-rows: 1

   * - Corner
     - Temperature (C)
     - wl to 100 mV split (ns)
     - Outputs outside the read (mV)
   * - tt
     - 105
     - 0.68
     - 7.2
   * - ss
     - 105
     - 0.93
     - 22.3
   * - ss
     - -40
     - 0.90
     - 61.3
   * - ff
     - 105
     - 0.51
     - 8.5
   * - sf
     - 105
     - 0.76
     - 9.5
   * - fs
     - 105
     - 0.61
     - 5.4

4.4 Read capture
----------------

dout_q is captured at the P3 edge by a flip-flop whose clock is an OR of clk and the inverted
sense term, which falls at the falling clk edge inside P2 of a read and rises at the P3 edge. sae is held by a set-reset pair of gates until the
command clock rises at the falling clk edge inside P3, so the sense outputs hold past the capture.
The following table gives, for the worst of the four reads at each point, the capture margin
(dout_q's clock at half supply after the later of dout and dout_b at half supply), the output's
arrival after the P2 edge at the clk pin, and its release after the P3 edge, from the column
testbench on the extracted blocks (run column_corners). The row capture_margin holds the margin at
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
     - 1.81
     - 0.77
     - 2.13
   * - tt
     - 1.08
     - 105
     - 1.82
     - 0.77
     - 2.09
   * - ss
     - 1.08
     - -40
     - 1.62
     - 0.98
     - 2.38
   * - ss
     - 1.08
     - 105
     - 1.62
     - 0.98
     - 2.33
   * - ff
     - 1.08
     - -40
     - 1.97
     - 0.60
     - 1.93
   * - ff
     - 1.08
     - 105
     - 1.97
     - 0.60
     - 1.91
   * - sf
     - 1.08
     - -40
     - 1.82
     - 0.77
     - 2.10
   * - sf
     - 1.08
     - 105
     - 1.83
     - 0.76
     - 2.07
   * - fs
     - 1.08
     - -40
     - 1.80
     - 0.78
     - 2.16
   * - fs
     - 1.08
     - 105
     - 1.80
     - 0.78
     - 2.12
   * - tt
     - 1.20
     - 25
     - 1.97
     - 0.60
     - 1.93
   * - ff
     - 1.32
     - 105
     - 2.12
     - 0.43
     - 1.71

The sequencer's timing constraints take dout's arrival as the worst one in this table, 0.98 ns at
ss, 1.08 V, -40 C, plus 0.2 ns, in place of the 0.5 ns that they gave every input before. The
routed sequencer meets setup on the path from dout to dout_q with 0.389 ns of slack at the slow
corner (run sequencer).

5. Electrical characteristics
=============================

5.1 Rows of the specification
-----------------------------

The following table lists every row of the specification with its limit, the worst figure over
its corners and where it occurred. The run names are defined in section 9.1. "Extracted" means
that the bitcell, precharge, write driver, sense amplifier and wordline driver are simulated on
their extracted netlists, while lumped_cells and the sequencer's kit cells, which have no layout,
stay netlists. The sign-off command therefore prints these rows as met on the schematic.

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
     - column_corners
   * - function (column)
     - 0 errors
     - 0
     - met
     - every corner
     - extracted
     - column_corners
   * - read_snm (snm), mean minus 3 sigma
     - at least 50 mV
     - 59.2 mV
     - met
     - ff, 1.08 V, 105 C
     - extracted
     - CI, snm_ff105
   * - write_margin (write_margin), mean minus 3 sigma
     - at least 150 mV
     - 282.0 mV
     - met
     - ss, 1.08 V, -40 C
     - extracted
     - CI
   * - read_access (column)
     - at most 5 ns
     - 2.67 ns
     - met
     - ss, 1.08 V, -40 C
     - extracted
     - column_corners
   * - sa_offset (sa_offset), sigma
     - at most 15 mV
     - 4.94 mV
     - met
     - ff, 1.08 V, 105 C
     - extracted
     - CI, sa_offset_ff105
   * - bitline_split (column)
     - at least 100 mV
     - 253.5 mV
     - met
     - ss, 1.08 V, 105 C
     - extracted
     - column_corners
   * - hold_leakage (leakage)
     - at most 0.6 uA
     - 0.412 uA
     - met
     - ff, 1.32 V, 105 C
     - extracted
     - CI, supply_leakage
   * - supply_current (supply)
     - at most 80 uA
     - 79.8 uA
     - met
     - tt
     - extracted
     - supply_leakage
   * - model_read_access (model)
     - at most 15 %
     - 3.61 %
     - met
     - tt
     - model against extracted
     - model_tt
   * - hold_snm_retention (snm), stretch, mean minus 3 sigma
     - at least 50 mV
     - 253.9 mV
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
     - sequencer
   * - sequencer_reset (sequencer_bench)
     - 0 unknown outputs
     - 0 in 4,375 samples
     - met
     - no corner
     - mapped netlist
     - sequencer
   * - sequencer_routed (sequencer_flow)
     - 0 violations
     - 0
     - met
     - no corner
     - routed layout
     - sequencer
   * - sequencer_slack_slow (sequencer_flow)
     - at least 0 ns
     - 0.084 ns (setup)
     - met
     - slow, 1.08 V, 125 C, 5 % derate
     - routed layout
     - sequencer
   * - sequencer_slack_fast (sequencer_flow)
     - at least 0 ns
     - 0.052 ns (hold)
     - met
     - fast, 1.32 V, -40 C, 5 % derate
     - routed layout
     - sequencer

Every testbench that contains the sequencer or the model (column, supply, leakage, precharge,
model, sequencer_bench and sequencer_flow) was run again by hand after the read capture moved to
the P3 edge (runs of section 9.1). The snm, write_margin and sa_offset rows come from the CI run
before that change, because their testbenches contain neither. Where a run of section 9.1 repeats
a point of the CI run, it gives the same figure: 59.16 mV read SNM, 4.94 mV offset sigma, 0.412 uA
hold leakage and the precharge rows' 1.11 and 0.05 mV. At ss, 1.08 V, 105 C the column run gives
2.664 ns read access, against 2.671 ns at -40 C.

5.2 Rows of the project
-----------------------

The project adds the rows in the following table. The precharge rows of the slice's configuration
run on the column's precharge testbench at ss, -40 and 105 C, and read the bitlines 2.5 ns after
pre_b, the whole of P0 that the sequencer's timing guarantees when the column leaves idle.
sequencer_constrained holds every endpoint of the routed sequencer timed, so that no slack is met
by leaving a path out. capture_margin holds dout_q's capture clear of the sense outputs
(section 4.4), and model_split and model_split_slow hold the model's split at sae to the
transistors' (section 8.3). Each drawn block also has a
configuration of its own, with one row simulated on that block's extraction alone at tt, ss and
ff, at -40 and 105 C.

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
     - 1.11 mV
     - ss, 105 C
     - extracted
     - CI, precharge
   * - precharge_equal (slice)
     - bitline difference 2.5 ns after precharge, from a full write
     - at most 10 mV
     - 0.05 mV
     - ss, 105 C
     - extracted
     - CI, precharge
   * - sequencer_constrained (slice)
     - timing endpoints of the routed sequencer left unconstrained, either corner
     - 0
     - 0
     - slow and fast
     - routed layout
     - sequencer
   * - capture_margin (slice)
     - dout_q's clock at half supply after the later of dout and dout_b at half supply, 1.08 V
     - at least 1.0 ns
     - 1.62 ns
     - ss, -40 C
     - extracted
     - column_corners
   * - model_split (slice)
     - model's split at sae against the transistors', largest difference of the four reads
     - at most 10 %
     - 2.20 %
     - tt
     - model against extracted
     - model_tt
   * - model_split_slow (slice)
     - the same at ss, 1.08 V, 105 C
     - at most 10 %
     - 1.20 %
     - ss, 1.08 V, 105 C
     - model against extracted
     - model_ss105
   * - bitcell_read (bitcell)
     - read current into the low node, bitline near vdd, 1.08 V
     - at least 15 uA
     - 28.05 uA
     - ss, 105 C
     - extracted
     - CI
   * - tile_cap (tile)
     - per-cell bitline capacitance of lumped_cells against the tile, magnitude
     - at most 10 %
     - 8.74 %
     - ss
     - extracted
     - CI
   * - precharge_restore (precharge)
     - lower bitline below vdd 2.5 ns after pre_b falls, from a full write
     - at most 10 mV
     - 0.26 mV
     - ss, 105 C
     - extracted
     - CI
   * - write_fall (write_driver)
     - we to bitline at 10 % of vdd on the column's bitline load
     - at most 1.25 ns
     - 1.04 ns
     - ss, 105 C
     - extracted
     - CI
   * - sa_resolve (sense_amp)
     - sae to output at half supply, 100 mV split
     - at most 0.5 ns
     - 0.44 ns
     - ss, 105 C
     - extracted
     - CI
   * - wl_rise (wl_driver)
     - wordline 10-90 % rise with 32 columns
     - at most 300 ps
     - 229 ps
     - ss, 105 C
     - extracted
     - CI

5.3 Read stability and sense offset
-----------------------------------

The read butterflies of the 50 mismatch samples at the read SNM row's worst point are shown below
(run snm_ff105). Their read SNM has a mean of 95.3 mV and a sigma of 12.04 mV, so mean minus
3 sigma is 59.2 mV. The lowest sample gives 65.5 mV and the highest 122.0 mV. The butterfly is
taken on the column with the wordline up through its driver, and the bitlines are held by the
precharge devices against the lumped cells' leakage rather than by ideal sources.

.. figure:: plots/read_butterfly.png
   :width: 100%

   Read butterflies at ff, 1.08 V, 105 C, 50 samples, with the inscribed square of the first
   sample's smaller lobe (generated by ``doc/plots/read_butterfly.py`` from run snm_ff105).

The sense amplifier's raw offset at its worst point (run sa_offset_ff105) has a mean of +0.66 mV
and a sigma of 4.94 mV over 50 samples, from -10.75 to +11.25 mV. The search resolves the offset
to 0.5 mV. No trim is provided. The same samples resolve a 100 mV split in 0.25 to 0.27 ns.

.. figure:: plots/sa_offset.png
   :width: 100%

   Sense amplifier offset at ff, 1.08 V, 105 C, 50 samples (generated by
   ``doc/plots/sa_offset.py`` from run sa_offset_ff105).

5.4 Rows that do not apply
--------------------------

No block contains a feedback amplifier or a self-biased bias circuit, so no stability or start-up
row applies. ngspice's transient analysis is noiseless, so a noise figure of this clocked circuit
could only be an estimate from a .noise analysis, and would be labelled as one. The design quotes
no noise figure.

6. Supply and leakage
=====================

Supply current is taken at tt, 1.20 V, 25 C with alternating write and read at 100 MHz, and
counts both rails. The split between the rails is given in the following table (run
supply_leakage, extracted blocks).

.. list-table::
   :header-rows: 1

   * - Rail
     - Average current (uA)
   * - vdd (column)
     - 30.91
   * - vdd_seq (sequencer)
     - 48.91
   * - Total, row supply_current (limit 80 uA)
     - 79.83

The total corresponds to 0.96 pJ an access at 1.20 V. The sequencer draws most of it, because its
phase counter sees every 400 MHz edge. The sense hold and the read capture at the P3 edge cost
1.43 uA on vdd_seq, so the row holds with 0.17 uA to spare.

Hold leakage is the average vdd current of the idle column at ff, 1.32 V, 105 C, with the
sequencer's rail excluded. It is 0.412 uA against a limit of 0.6 uA (CI run and run
supply_leakage, extracted blocks). The budget behind it is given in the following table.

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

With precharge off in idle, the column draws 0.398 uA on the schematic and 0.412 uA with the
drawn blocks extracted.

7. Layout
=========

Each block is drawn from the PDK's PCells under ordinary logic rules, checked by DRC and LVS, and
simulated on its extraction. The column pitch is the bitcell's width of 2.50 um and the row pitch
its height of 3.04 um. The following table gives each block's size against the pitch (CI run,
every block configuration ended in SIGNOFF PASS).

.. list-table::
   :header-rows: 1

   * - Block
     - Size (um)
     - Area (um2)
     - Width in column pitches
   * - bitcell
     - 2.50 x 3.04
     - 7.60
     - 1
   * - tile, 4 x 4 bitcells with taps
     - 12.18 x 13.74
     - 167.35
     - 4.87
   * - precharge
     - 2.50 x 6.60
     - 16.50
     - 1
   * - write_driver
     - 2.50 x 21.90
     - 54.75
     - 1
   * - sense_amp
     - 7.85 x 21.60
     - 169.56
     - 3.14
   * - wl_driver
     - 10.83 x 1.91
     - 20.63
     - on the row side, 1.91 um of the 3.04 um row pitch

The precharge and write driver fit the column pitch. The sense amplifier is 3.14 pitches wide,
so a bank with one sense amplifier per column needs it folded or shared through a column
multiplexer. A column of 256 cells is 778 um tall, and the precharge, write driver and sense
amplifier add 50.1 um to it. The tile's area includes one row of substrate taps and its well taps.
The sequencer maps to 19 standard cells of 437.3 um2 (Yosys cell area). Through the stock
OpenROAD flow it is placed and routed on a core of 4,226 um2 (65.8 x 66.2 um, the smallest that
the platform's power grid takes), with 44 cells in all (run sequencer).

.. figure:: plots/layout.png
   :width: 60%

   Drawn tile and periphery (generated by ``doc/plots/layout.py`` from the GDS files that
   ``make layout`` draws).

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
runs the model, and runs the column testbench on the same netlists. It writes no cache and reads
no other testbench's results. The parameters at tt come from run model_tt and those at ss,
1.08 V, 105 C from run model_ss105, as the following table shows.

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
     - 54.0 uA
     - 28.2 uA
     - cell
   * - G_READ
     - fall of the read current per volt of bitline droop, from the bitline at vdd and at 0.6 vdd
     - 10.5 uS
     - 5.87 uS
     - cell
   * - I_LEAK
     - 255 unselected rows into the high bitline
     - 0.84 nA
     - 2.27 nA
     - cell
   * - I_HOLD_CELL, I_HOLD_ROW
     - hold current of the cell and of one lumped row
     - 19.0, 19.9 pA
     - 32.5, 32.8 pA
     - cell
   * - C_BL
     - one bitline with every block on it
     - 219.4 fF
     - 235.0 fF
     - bitline
   * - T_WRITE, TAU_WRITE
     - write driver dead time and fall constant
     - 0.333, 0.127 ns
     - 0.553, 0.207 ns
     - bitline
   * - V_TRIP
     - bitline level that flips the cell
     - 518 mV
     - 428 mV
     - bitline
   * - T_WL_ON, T_WL_OFF
     - wordline gate input to wl at half supply
     - 0.218, 0.227 ns
     - 0.346, 0.360 ns
     - wordline
   * - C_WL
     - wordline charge over vdd, 32 columns
     - 39.1 fF
     - 39.5 fF
     - wordline
   * - T_SENSE, TAU_SENSE
     - sense delay and regeneration constant, from 50 and 300 mV splits
     - 0.177, 0.035 ns
     - 0.296, 0.061 ns
     - sense
   * - E_SENSE
     - energy of one sense
     - 57.7 fJ
     - 41.8 fJ
     - sense

8.3 Agreement
-------------

The model's reads of the column testbench's pattern are compared with the transistors' in the
following table. The specification holds the read access at tt (model_read_access), and the
project holds the split at tt and at ss, 1.08 V, 105 C (model_split and model_split_slow), read by
read, so the difference given for the split is the largest of the four reads.

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors (extracted)
     - Difference
     - Limit
     - Run
   * - Read access at tt, worst read
     - 2.488 ns
     - 2.581 ns
     - 3.61 %
     - at most 15 %
     - model_tt
   * - Split at sae at tt
     - 531.9 mV
     - 520.4 to 524.3 mV
     - 2.20 %
     - at most 10 %
     - model_tt
   * - Read access at ss, 1.08 V, 105 C, worst read
     - 2.539 ns
     - 2.664 ns
     - 4.70 %
     -
     - model_ss105
   * - Split at sae at ss, 1.08 V, 105 C
     - 251.8 mV
     - 253.5 to 254.9 mV
     - 1.20 %
     - at most 10 %
     - model_ss105

Read access is set mostly by the sequencer's phases (2.5 ns from the P1 edge to the P2 edge),
so the split is where a wrong model shows. The model's read current falls with its bitline by
G_READ, and its split is within 2.2 % of the transistors'. With the current held at its value for
the bitline at vdd, the model read 555.5 mV against 518.6 mV at tt (7.1 % high, CI run). With the
bitline capacitance doubled, the planted fault model_bitline_pair, the model's split at tt falls
to 273.2 mV and model_split reads 47.9 %, while its read access still agrees within 2.72 %.

The model is 0.09 to 0.13 ns fast, because the RTL's gates have no delay. The model raises sae at
the P2 edge and starts T_WL_ON at the P1 edge. In the transistors at ss, 105 C, sae follows the P2
edge by 0.57 ns through a flip-flop and two NAND gates, and wl rises 0.81 ns after the P1 edge
(section 4.2), of which T_WL_ON is 0.35 ns, so the flip-flop and NAND gate ahead of the wordline
gate take 0.47 ns. The 0.10 ns between the two paths is most of the difference.

At tt the model gives 388 fJ an access, averaged over the column testbench's reads and writes,
against 371 fJ from the column's own rail in the supply testbench (30.91 uA for 10 ns at 1.20 V,
run supply_leakage). Its hold current of the 256 cells is 5.1 nA at tt with the bitlines at vdd,
while the hold_leakage row, at ff, 1.32 V, 105 C, is taken by the leakage testbench.

9. Verification
===============

9.1 Runs
--------

Every figure in this datasheet comes from one of the runs in the following table. The CI run is
``.ci/run`` on a clean clone, which runs ``signoff run`` on every configuration of the slice and of
the drawn blocks. Its figures are recorded in the project overview (GableColumn, section 2,
Results, and section 3, Drawn blocks). The other runs are made by ``make plots`` or by hand, from
the project's root.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Run
     - Command
   * - CI
     - ``.ci/run`` (``make check``)
   * - snm_ff105
     - ``signoff sim signoff/gablecolumn.toml snm --corner ff --at vdd=1.08 --at temp=105
       --samples 50 --out build/plots/snm_ff105``
   * - column_ss105
     - ``signoff sim signoff/gablecolumn.toml column --corner ss --at temp=105 -j 2
       --out build/plots/column_ss105``, then its deck again with waveforms written, by
       ``doc/plots/read_waveform.py``
   * - column_corners
     - ``signoff sim signoff/gablecolumn.toml column --corner tt,ss,ff,sf,fs -j 2
       --out build/runs/column_corners``, each corner's own point and the points of the rows held
       at 1.08 V
   * - sa_offset_ff105
     - ``signoff sim signoff/gablecolumn.toml sa_offset --corner ff --at vdd=1.08 --at temp=105
       --samples 50 --out build/plots/sa_offset_ff105``
   * - supply_leakage
     - ``signoff sim signoff/gablecolumn.toml supply leakage -j 1 --out build/runs/supply_leakage``
   * - precharge
     - ``signoff sim signoff/gablecolumn.toml precharge --corner ss -j 2 --out build/runs/precharge``
   * - model_tt
     - ``signoff sim signoff/gablecolumn.toml model --corner tt --at vdd=1.2 --at temp=25 -j 1
       --out build/runs/model_tt``
   * - model_ss105
     - ``signoff sim signoff/gablecolumn.toml model --corner ss --at vdd=1.08 --at temp=105 -j 1
       --out build/runs/model_ss105``
   * - sequencer
     - ``signoff sim signoff/gablecolumn.toml sequencer_bench sequencer_flow -j 1
       --out build/runs/sequencer``
   * - crossings
     - ``make crossings``

9.2 Testbenches
---------------

Every transistor testbench is a plain ngspice deck with one thread a run and fixed seeds. The
model, the sequencer testbench and the flow are command testbenches. The following table lists
the testbenches of the slice with their method and the mean wall time of one run in the CI run,
with eight runs at once on eight cores.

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
     - 50.5
   * - snm
     - DC butterfly, read or hold, then the static noise margin tool
     - 1,000
     - 1.9
   * - write_margin
     - slow transient ramp of each bitline with the wordline at supply
     - 500
     - 4.0
   * - sa_offset
     - transient bracket and bisection of the input to 0.5 mV
     - 500
     - 2.1
   * - leakage
     - transient hold, average vdd current after settling
     - 1
     - 1.9
   * - supply
     - transient, alternating write and read, vdd and vdd_seq
     - 1
     - 37.2
   * - precharge
     - transient restore from a full write
     - 2
     - 1.6
   * - model
     - four block decks, the model with the sequencer's RTL in Icarus, and the column testbench,
       all at tt (a second run at ss, 1.08 V, 105 C for model_split_slow is not in this CI run)
     - 1
     - 79
   * - sequencer_bench
     - 1,200 seeded accesses of the RTL with the model, each read checked against a reference
       memory, dout_q held through writes and idle accesses, and the phase rules on every access;
       then the reset test of the mapped netlist with the kit's cell models, which counts output
       samples at X or Z
     - 1
     - under 1
   * - sequencer_flow
     - the PDK's stock OpenROAD flow, then OpenSTA on the routed design with its extracted
       parasitics, one corner's Liberty at a time, with a 5 % derate
     - 1
     - 55

The block testbenches (bitcell_read, tile_cap, precharge_restore, write_fall, sa_resolve and
wl_rise) take 1 to 4 s of wall time for all the runs of their row. The whole CI run took 14.8
minutes of wall time and 102.1 CPU minutes on 8 cores.

9.3 Corners and mismatch
------------------------

Each row runs at the corners of section 3. The rows held at 1.08 V run every corner at -40 and
105 C. The read SNM, write margin and offset rows, and the stretch row for hold SNM, take 50
mismatch samples with fixed seeds at each point, through the PDK's mismatch library sections. The
column's margins are measured with the real cell against lumped_cells, whose copies share one
mismatch draw, so the unselected rows add almost no offset.

9.4 Corner crossings
--------------------

Outside CI, the shortest testbench of each block and the column testbenches run once, with
nominal devices, at four crossings of the corners' devices, supply, temperature and passives.
They are slow and cold devices with worst-case and with best-case passives, fast and hot devices
at 1.08 V, and fast and hot devices at 1.32 V with worst-case passives. Every row holds at every
crossing (GableColumn corner crossings, section 4). The tightest are the tile's capacitance match
with heavy wires (9.1 % against 10 %) and the sense amplifier's resolve time when slow and cold
(0.42 ns against 0.5 ns).

9.5 Planted faults and tests
----------------------------

Each planted fault is a patch applied to a copy of the project, as the following table shows.

.. list-table::
   :header-rows: 1
   :widths: 22 48 30

   * - Fault
     - Slip
     - Caught by
   * - write_driver_open_bl
     - the write driver's bl pin is left unconnected in the column assembly
     - function_typical, 5 wrong values (CI)
   * - sense_amp_open_tail
     - the tail device's drain strip is drawn without its Metal1 run and via
     - LVS of the sense amplifier (CI)
   * - lumped_pulldown_width
     - one pull-down of lumped_cells typed 3.0 um wide in place of 0.30 um. At tt it moves the
       model's hold current of a row from 19.9 to 115.7 pA (``signoff sim`` of the model
       testbench at tt on a patched copy)
     - hold_leakage, 3.77 uA against 0.6 uA at ff, 1.32 V, 105 C (CI)
   * - sequencer_sense_read_term
     - the sequencer's sense gate built without its read term, so sae and the dout_q clock also
       fire in writes and idle accesses
     - sequencer_bench, 2,328 failed checks (CI, and the sequencer testbench by hand on a patched
       copy of the present sequencer)
   * - model_bitline_pair
     - the model's bitline capacitance doubled, as if taken for both lines of the pair
     - model_split, 47.9 % at tt, while model_read_access reads 2.72 % (``signoff sim`` of the
       model testbench at tt on a patched copy)

The static noise margin tool is covered by pytest tests with butterflies of known answer, unequal
lobes in both orders, monostable cells and broken or truncated sweeps, which must fail. A second
test file checks that lumped_cells repeats the bitcell's devices, that the bitcell takes no
parameters, and that no subcircuit of the project carries m. A third checks the model
testbench's arithmetic (the sense constants from two known points, the worst read in either
order, the split's largest difference from the transistors' with the worst read first or last,
and missing, garbled or wrong-signed figures, which must fail) and the model itself, whose split
and read access must follow the equations of section 8.1 in an Icarus run with a strong row
leakage and a read current that falls with the bitline.

10. Open items
==============

Every row not met and every part not built stands in the project's list of open items, which CI
prints after each run. At this landing every row of the specification and of the project is met
on every configuration, and the list holds no row. The CI run ended in SIGNOFF PASS on the slice
and on each drawn block.

Later work would add read and write assist by wordline underdrive.
