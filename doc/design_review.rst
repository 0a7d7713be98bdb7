..
   ============================================================================
   design_review.rst  Faults found in the plan and their coverage
   ============================================================================

=============================
GableColumn design review
=============================

1. Scope
========

The plan of the slice was reviewed before design by readers who had no part in it and were given
only the requirements and the plan. Each fault below was shown with a failing case. Faults 1 to 7
are serious, because a row of the specification or the check would fail. Faults 11 to 13 come from
a second reading of the plan, and faults 14 to 18 from a review of the first whole slice, its
clean-clone CI run and its column waveforms. Faults 19 to 24 come from a review of the signed-off
slice set beside the kit's own SRAM macros, faults 25 to 29 from a review of the plan for the
bank-ready column and its sleep mode, fault 30 from the supply testbench run on the routed
sequencer, and fault 31 from a reading of the datasheet. The state column gives the state of this landing; a part
that is not built yet names its row in signoff/pending.

2. Findings
===========

The table lists each finding with its fix and the run or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 28 8 26 34

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by, and state
   * - 1
     - Nine or ten flip-flops on the 400 MHz clock draw 72 to 100 uA at tt, 1.20 V, before the
       column's share.
     - Serious
     - Only the 2-bit Johnson counter sees every edge. The command, data, select and output
       registers are clocked once an access through kit clock gates. The sequencer's share is
       45 uA.
     - Supply testbench, row supply_current. Estimate and results in section 3. Unmet at tt with
       86.23 uA on the routed sequencer (finding 30).
   * - 2
     - With dout taken from one latch node, one of the two reads gives no output crossing, so the
       access measure fails and the run is void.
     - Serious
     - The sense amplifier drives equal inverters to dout and dout_b. Access is taken to the
       first output crossing, the worse of reading 0 and 1.
     - Column testbench, rows read_access and function. Both reads print their access time.
       Met at every corner with the drawn blocks extracted.
   * - 3
     - With only the lumped cells initialized, a write that never flips the real cell still reads
       back right at sf, -40 C, 1.08 V.
     - Serious
     - The real and the lumped cells start opposite to the value written. Errors count the stored
       value before the write, after it, after the hold, after the read, and the value read.
     - Column testbench, and the planted fault write_driver_open_bl, which opens the write
       driver's path to bl in the column assembly, leaves the cell unwritten and must be caught
       by function_typical.
   * - 4
     - An extracted bitcell has no parameters, so instances with mult stop ngspice once the cell
       is drawn.
     - Serious
     - bitcell has no parameters. lumped_cells carries the parameter rows and is never drawn.
     - tests/test_cells.py compares the device sizes of the two cells. Every testbench of the
       column simulates the extracted bitcell beside the parameterised lumped_cells.
   * - 5
     - The narrowest safe cell leaks about 1.6 nA at ff, 1.32 V, 105 C, and the first plan's
       periphery and sequencer took the column to 0.85 uA.
     - Serious
     - Leakage budget of 487 nA. Long PMOS in the wordline drivers, stacked write pull-downs,
       and the sequencer on its own rail vdd_seq.
     - Leakage testbench, row hold_leakage. The cell is over its 1.65 nA budget (section 3).
       With precharge off in idle (finding 15) the column draws 0.412 uA at ff, 1.32 V, 105 C
       (drawn blocks extracted).
   * - 6
     - A read SNM mean of 110 mV with a sigma of 18 mV leaves one standard error of margin over
       50 samples.
     - Serious
     - Budget of 62 mV for mean minus 3 sigma, from the kit's full mismatch.
     - snm testbench with 50 samples at every corner and both temperatures, row read_snm. Met
       with 59.2 mV at ff, 105 C (extracted bitcell), 2.8 mV under the 62 mV budget.
   * - 7
     - About 2,000 runs took an estimated 270 CPU minutes, 34 minutes on 8 cores.
     - Serious
     - A smaller sequencer, passes of about 40 ns, and a CPU time for each testbench.
     - CPU time of each testbench and the wall time of CI, in the README. CI took 15 minutes and
       102 CPU minutes on 8 cores with the drawn blocks checked and extracted, the model, the
       sequencer testbench and the sequencer's flow.
   * - 8
     - Hold SNM at 0.8 V was taken with the wordline up.
     - Minor
     - Hold SNM is swept with sel low.
     - snm testbench, stretch row hold_snm_retention.
   * - 9
     - dout_q stayed unknown after reset in Icarus.
     - Minor
     - Reset clears every flip-flop.
     - Reset test in Icarus on the mapped netlist with the kit's cell models, row
       sequencer_reset. No output is unknown in 4,375 samples. With dout_q's reset tied off in a
       scratch copy of the netlist the test counted 179.
   * - 10
     - Precharge overlaps the write at P1, and the restore budget ignored heat.
     - Minor
     - The overlap is counted in the supply budget. When the column leaves idle, the routed
       sequencer's timing holds pre_b to the P0 edge, so the precharge rows read the bitlines
       2.5 ns after pre_b, the whole of P0.
     - Supply testbench, and the precharge testbench with its rows precharge_restore and
       precharge_equal at ss, -40 and 105 C.
   * - 11
     - A weak precharge leaves a residue after a write, which a read of the other value then
       sees with the wrong sign. A bench that reads back the value just written hides it.
     - Serious
     - Directly before each measured read, the opposite value is written to another row
       (sel low). Errors, split and access come from that read.
     - Column testbench, and the precharge rows above. Met at every corner with the drawn
       blocks extracted.
   * - 12
     - sel went straight to the wordline driver, so a new address presented during P1 could cut
       short a write and overwrite another row.
     - Serious
     - sel is registered with the command (sel_q) and drives the wordline driver.
     - Column testbench, which changes sel 0.5 ns after it is captured.
   * - 13
     - An output register clocked every access loses read data on the next write or idle access.
     - Serious
     - dout_q is clocked only at the start of P3 of a read.
     - The sequencer testbench around the column model (row sequencer_bench), which fails any
       change of dout_q outside a read and checks dout_q after every write and idle access. It
       found no failure in 1,200 accesses. The planted fault sequencer_sense_read_term, which
       fires sae and the dout_q clock in every access, must fail it.
   * - 14
     - With only the system folders on PATH, the test command stopped at a pip install of
       pytest, which Debian's externally managed Python refuses.
     - Serious
     - pytest comes from Debian's package python3-pytest, installed by apt where it is missing,
       and the tests run on Debian's own /usr/bin/python3, whatever python3 is first on PATH.
     - .ci/run on a clean clone with an empty HOME and a PATH of system folders (README,
       section on CI).
   * - 15
     - Hold leakage was 0.596 uA against 0.6 uA, and the drawn junctions can only add to it.
     - Serious
     - Precharge is off while the column is idle, and the command is taken at the falling clk
       edge in P3, so the first access after an idle still has a full precharge. The sense
       amplifier's outputs are NOR gates held low by sae, so a floating bitline draws no
       current in the output stage.
     - Leakage testbench, row hold_leakage, 0.412 uA at ff, 1.32 V, 105 C (drawn blocks
       extracted). The
       column testbench reads straight out of idle with one bitline starting at 0 V. Attempts
       are recorded under doc/failures (hold leakage margin).
   * - 16
     - The write driver pulled a bitline to 0 V while sae was low, and a latch node followed it
       through its isolation device, so dout or dout_b rose to 0.43 to 0.67 V in every write.
     - Serious
     - The outputs are NOR gates of the latch nodes and the inverted sae, held low outside the
       sense window.
     - Column testbench, which counts an output above half supply outside the read window as
       an error and prints output_outside_read for each idle stretch. Outside the read the
       outputs stay under 8 mV at tt and under 69 mV at ss (drawn blocks extracted).
   * - 17
     - read_access read 2.37 to 2.39 ns at every corner, because sae fires at the P2 edge, so
       the row cannot show a slow cell.
     - Minor
     - The column testbench also prints the time from wl at half supply to a 100 mV bitline
       split (read_V_N_split_100mv_ns), a figure with no row.
     - Column testbench. The figure is 0.46 ns at tt and 0.93 ns at ss, 1.08 V, 105 C (drawn
       blocks extracted). The model testbench prints the model's split at sae beside the
       transistors' (555.5 against 518.6 mV at tt), and the datasheet (section 8) says which
       part of the access each phase sets.
   * - 18
     - CI took 22 minutes and 160 CPU minutes on 8 cores before any layout.
     - Serious
     - One butterfly a snm run, the column at a 20 ps step cap, shorter write-margin ramps and
       a shorter offset search, each checked to move its figures by less than their
       resolution.
     - CPU time of each testbench and CI's wall and CPU time, in the README. With the layout
       checks and extracted runs in, CI took 15 minutes and 102 CPU minutes on 8 cores.

   * - 19
     - The model's read access is the sae edge plus a sense time, so with its read current divided
       by 8 it still agreed within 2.9% at tt, with a 69 mV split that fails bitline_split.
     - Serious
     - The model's read current falls with its bitline, with parameters from block runs, and a
       project row holds the model's split at sae to the transistors'.
     - Model testbench, rows model_split (tt) and model_split_slow (ss, 1.08 V, 105 C), at most
       10%. The planted fault model_bitline_pair, which doubles the measured bitline capacitance
       as if the model wanted both lines of the pair, must fail model_split.
   * - 20
     - dout_q was clocked at the falling clk edge inside P2, 0.29 ns after dout settled at ss,
       1.08 V, while the SDC put dout at 0.5 ns after clk, so the flow's slack on the read path
       was about 0.45 ns optimistic.
     - Serious
     - dout_q is captured at the P3 edge and sae is held to the falling clk edge inside P3. The
       SDC takes dout's arrival from the column testbench's worst corner plus 0.2 ns, with the
       run named beside it.
     - Column testbench, row capture_margin (at least 1.0 ns at every corner at 1.08 V, -40 and
       105 C, transistors), and the flow's rows sequencer_slack_slow and sequencer_slack_fast.
   * - 21
     - lumped_cells gave the 255 rows one mismatch draw shrunk by sqrt(255), which leaks the
       nominal current, while 255 mismatched cells leak their mean, 10 to 16% more at 105 C
       (estimate).
     - Serious
     - lumped_cells scales its devices by leak, the mean hold current of 50 fixed-seed samples
       of the real cell over the nominal cell's at ff, 1.32 V, 105 C (1.053, rounded up to
       1.06), and its comments say what that does to its capacitance.
     - cell_leakage testbench, row lumped_leakage (the lumped rows carry at least that mean), and
       the leakage testbench, row hold_leakage.
   * - 22
     - With the precharge on the column held 0.608 uA at ff, 1.32 V, 105 C, over the 0.6 uA row,
       and reset rested with the precharge on.
     - Serious
     - Reset leaves the column idle with the precharge off. The datasheet gives the hold current
       with the bitlines precharged beside the idle one, and how long the bitlines take to float.
     - Reset test of the mapped netlist, row sequencer_reset_idle (no sample with pre_b low from
       reset to the first command); idle_settle testbench, a transient from req falling at ff,
       1.32 V, 105 C; leakage testbench, row hold_leakage.
   * - 23
     - make column, the README's main job, stopped on a clean clone with no layout drawn, and
       make needed PDK_ROOT set.
     - Serious
     - The main job draws the layout and maps the sequencer first; the Makefile takes PDK_ROOT
       with .ci/run's default.
     - The README's two commands run on a clean clone with an empty HOME and a PATH of system
       folders (README, section on CI).
   * - 24
     - The drawn core did not tile: the tile's taps drawn at 32 x 16 gave 384 LU.a and 320 LU.b
       errors, the cell was 7.60 um2, the wordline was 0.13 um poly that no testbench saw, no
       block's rails met the next block's, and the sense amplifier was 3.14 pitches wide.
     - Serious
     - A wide-short cell of 3.22 x 1.38 um with the wordline strapped on Metal3, 16 rows between
       a tap row and its mirror, a 32 x 16 array with its wordline drivers on alternate sides, the
       precharge, write driver and sense amplifier each one pitch wide with rails and bitlines
       that meet at every edge (the sense amplifier's pairs common-centroid, with dummies and
       substrate ties on both sides of the latch rows), and the column of 256 rows drawn whole by
       abutment with its LEF abstract.
     - Array configuration: DRC with LU.a and LU.b, LVS, and row wl_far_rise on the extraction
       with wire resistance; the planted fault array_one_tap_row must fail DRC. Drawn column
       configuration: DRC with the latch-up rules, LVS, the LEF check, and row column_cap; the
       planted fault column_write_driver_track must fail LVS. The precharge, write driver and
       sense amplifier keep their own configurations and rows, and the column's rows run on
       their new extraction. The tile's stretch row bitline_cell, 0.525 fF a cell against
       0.50 fF, is not yet met (row bitline_cell).
   * - 25
     - A cell whose pull-down sources share vss with the substrate forces a redraw of every block
       and the LEF when sleep comes.
     - Serious
     - The pull-down sources go on vssa, joined to vss by metal in the tap rows.
     - LVS of the bitcell, tap row, tile and array with vssa as a net of its own.
   * - 26
     - A read returns the cell current of a whole row through vssa and its footer, and vssa
       rising 5 to 30 mV acts as a wordline boost that takes most of read SNM's headroom.
     - Serious
     - Footer fingers in every tap row, vssa strapped across the columns, at most 3 mV of rise.
     - Not built yet (signoff/pending, row footer).
   * - 27
     - The first access after wake reads on a raised vssa, and a retention run that charges vssa
       by leakage alone tests cells with no bias.
     - Serious
     - One precharge-only access after wake; retention starts with vssa at its settled level.
     - Not built yet (signoff/pending, row sleep_mode).
   * - 28
     - A clock gate costs about 4.9 uA on its clock pin, against the supply row's headroom, and
       a stopped counter has no P3 edge for the next command.
     - Serious
     - One gate only sees clk; supply_current keeps 2 uA to spare or the gate stays out.
     - Not built yet (signoff/pending, row sequencer_clock_gate).
   * - 29
     - A sleep target of 0.12 uA left the cells 0.21 nA each with the periphery on vdd, while
       source bias cuts the pull-ups only about 1.1 times.
     - Serious
     - The precharge, write driver and sense amplifier lose their supply in sleep; the target
       is 0.15 uA with a table of its parts.
     - Not built yet (signoff/pending, row sleep_bias).
   * - 30
     - The supply testbench ran the mapped sequencer on schematic cells with no wire; the routed
       sequencer drew 149 uA.
     - Serious
     - Routed netlist with its extracted wire and cell layouts; no clock trees, port buffers,
       delay or decap cells.
     - supply_current, 86.23 uA: unmet (signoff/pending).
   * - 31
     - The datasheet allowed vdd_seq below vdd, which fails hold_leakage, and let the sequencer's
       _1 gates drive a bank's control lines.
     - Serious
     - vdd_seq is never below vdd; a bank buffers pre_b, wl_en, we and sae.
     - Datasheet sections 3 and 6.1.

3. Figures behind findings 1 and 5
==================================

The sequencer's current was estimated from the typical Liberty (sg13g2_stdcell_typ_1p20V_25C)
before any transistor run, for the first structure with two sg13g2_lgcp_1 clock gates. Event
rates came from a gate-level run of alternating write and read, internal energy was read at 50 ps
input slew and the actual net load, and each output net was given 5 fF. The table gives the
estimate by group.

.. list-table::
   :header-rows: 1

   * - Group
     - Cells
     - Estimate (uA)
   * - Phase counter flip-flops, clock and data
     - 2
     - 30.8
   * - Clock gates and clock inverter
     - 3
     - 21.9
   * - Command, data and select flip-flops
     - 4
     - 13.6
   * - Read data flip-flop
     - 1
     - 2.6
   * - Decode gates
     - 9
     - 9.0
   * - Total
     - 19
     - 77.9

The supply testbench then gave 65.9 uA for that sequencer and 92.1 uA for the slice at tt, 1.20 V
(transistors). The clock gates and the clock inverter were replaced by decodes of the counter (a
nor3 of q1, q0 and clk for the command registers, a nor2b of q0 and sae for dout_q), and the
supply testbench gave 45.9 uA for the sequencer and 71.6 uA for the slice. With the write driver
gated for leakage the slice drew 72.4 uA in the sign-off run, and 78.4 uA once the column's
blocks were drawn and simulated on their extraction. No Liberty estimate was made for the second
structure.

The cell's leakage was set against its read SNM in scratch runs of one cell with ideal bitlines,
which are not kept in the project. The NMOS of this kit leak least at a width of 0.20 um (0.87 nA
at ff, 1.32 V, 105 C), and both the access device and the pull-down of a held cell leak, so the
NMOS of one cell take about 1.8 nA. The cell that landed (access 0.20/0.13 um, pull-down
0.30/0.13 um, pull-up 0.15/0.60 um) brings the column to 0.596 uA in the leakage testbench at ff,
1.32 V, 105 C, and its read SNM to a mean minus 3 sigma of 61.6 mV at ff, 105 C, 1.08 V in the
snm testbench (both schematic). The read SNM is 0.4 mV under the 62 mV budget of finding 6 and
meets its row. With the cell drawn and extracted, and precharge off in idle, the same testbenches
give 0.412 uA and 59.2 mV, which still meets the row of 50 mV.
