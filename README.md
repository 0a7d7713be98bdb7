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
 din sel      ---+->+------------+   | bl ===+==============+===============+==== blb         |
                    | sequencer  |-->|       | bitcell      | lumped_cells  | wire load       |
 dout_q <-----------+ (sg13g2    |   |       | (row 0)      | (255 rows,    | (cparasitic)    |
                    |  stdcells) |   |       |              |  opposite)    |                 |
                    +------------+   | write driver (gated NMOS stacks)       <-- we din_q    |
  pre_b wl_en we din_q sel_q sae     | sense amplifier (latch, tail)          <-- sae --> dout |
  (vdd_seq rail)                     | wordline driver, row 0                 <-- sel_q wl_en |
                                     | wordline driver, 255 rows held low                     |
                                     +------------------------- vdd rail ---------------------+
                                       wl --> 31 other columns (lumped_cells, own rail)
```

A 400 MHz clock gives four 2.5 ns phases for each 10 ns access, as the following table shows.

| Phase | Read | Write |
|---|---|---|
| P0 | Precharge, command registered at the falling clk edge | Same |
| P1 | Precharge off, wl_en high | Precharge off, wl_en high, we high |
| P2 | wl_en low, sae high | wl_en low, we high |
| P3 | Precharge, sae held, dout_q captured at the start of P3 | we low, precharge |

## 2. Results

The figures below come from `signoff run signoff/gablecolumn.toml` on the schematic netlists
(no layout is drawn yet), with the sequencer as the kit's transistor netlists. Rows held at 1.08 V
run every corner at -40 and 105 C. Mismatch rows take 50 fixed-seed samples at each point.

The table lists every row of the specification and the project's own rows, with the worst
figure over the corners, where it occurred, and the netlist that made it.

| Row | Limit | Figure | Where | Netlist |
|---|---|---|---|---|
| function_typical (column) | 0 errors | 0 | tt | schematic, sequencer as stdcells |
| function (column) | 0 errors | 0 | every corner | schematic, sequencer as stdcells |
| read_snm (snm) | at least 50 mV | 61.6 mV | ff, 105 C, 1.08 V | schematic |
| write_margin (write_margin) | at least 150 mV | 286.8 mV | ss, -40 C, 1.08 V | schematic |
| read_access (column) | at most 5 ns | 2.39 ns | ss, 105 C, 1.08 V | schematic, extraction not done |
| sa_offset (sa_offset) | at most 15 mV | 5.01 mV | ff, -40 C, 1.08 V | schematic, extraction not done |
| bitline_split (column) | at least 100 mV | 338 mV | ss, 105 C, 1.08 V | schematic, extraction not done |
| hold_leakage (leakage) | at most 0.6 uA | 0.596 uA | ff, 105 C, 1.32 V | schematic |
| supply_current (supply) | at most 80 uA | 72.4 uA | tt | schematic, sequencer as stdcells |
| model_read_access | at most 15 % | not built | | |
| hold_snm_retention, stretch (snm) | at least 50 mV | 255.9 mV | ff, 105 C, 0.8 V | schematic |
| sequencer_bench, sequencer_reset | 0 | not built | | |
| sequencer_routed, slack_slow, slack_fast | 0, 0 ns, 0 ns | not built | | |
| precharge_restore (precharge) | at most 10 mV | 0.03 mV | ss, 105 C | schematic |
| precharge_equal (precharge) | at most 10 mV | 0.001 mV | ss, 105 C | schematic |

The run ended in SIGNOFF OPEN, because the rows that are not built stand in `signoff/pending`.
The planted fault `write_driver_open_stack` (an open pull-down stack in the write driver) was
caught by function_typical. The rows marked extracted in the specification are met on the
schematic only, since no layout is drawn yet.

The corners are tt (1.20 V, 25 C), ss (1.08 V, -40 C, worst-case passives), ff (1.32 V, 105 C,
best-case passives), sf (1.08 V, -40 C) and fs (1.08 V, 105 C). The rows precharge_restore and
precharge_equal are the project's own and are not locked.

## 3. Blocks

Each block is one hand-written SPICE file with the reason for each size beside the device. The
table lists them.

| File | Block | Ports |
|---|---|---|
| `cells/bitcell.spice` | 6T cell, no parameters | bl blb wl vdd vss |
| `cells/lumped_cells.spice` | unselected rows, parameter rows | bl blb wl vdd vss |
| `cells/precharge.spice` | PMOS pull-ups and equalizer | bl blb pre_b vdd |
| `cells/write_driver.spice` | we-gated stacked NMOS pull-downs | bl blb din we vdd vss |
| `cells/sense_amp.spice` | latch over an NMOS tail, PMOS isolation | bl blb sae dout dout_b vdd vss |
| `cells/wl_driver.spice` | NAND2 and inverter | sel wl_en wl vdd vss |
| `cells/column.spice` | assembly with estimated wire loads | pre_b wl_en sel we din sae dout dout_b bl blb wl vdd vss |
| `rtl/sequencer.sv` | phase counter and decode | clk rst_n req wr din sel dout pre_b wl_en we din_q sel_q sae dout_q |

Wire loads are estimated at 0.3 fF a cell on each bitline and 0.4 fF a cell on the wordline with
the kit's cparasitic, plus 10 fF of periphery routing on each bitline.

## 4. Use

The project needs the sign-off command `signoff`, which is installed on the machine and judges
the benches, corners and rows. Only a run whose last line is SIGNOFF PASS is signed off. It also
needs ngspice 45, Yosys with read_slang, Icarus Verilog, Python 3 with pytest, and the IHP SG13G2
PDK under `$PDK_ROOT`.

The main job maps the sequencer and runs the column testbench at the typical corner, printing its
figures:

```
make column
```

The tests build everything from source, run the pytest tests, run `signoff run` whole, and print
the open items:

```
make check
```

`.ci/run` checks and installs what it uses, then calls `make check`.

## 5. Testbenches

Every testbench is a plain ngspice deck under `benches/`. Inputs arrive through a source
resistance with 100 ps edges or through a kit cell on a bench rail, and dout and dout_b each load a
kit flip-flop's D pin. The table gives the CPU time of one run at tt, measured with `signoff sim`
on one core, against the time the plan allows.

| Testbench | Method | CPU a run (s) | Allowed (s) |
|---|---|---|---|
| column | transient, two passes of write, opposite write and read, with the sequencer | 57 | 300 |
| snm | DC butterflies for read and hold, then `tools/snm.py` | 3.2 | 3 |
| write_margin | slow transient ramp of each bitline, 400 ns | 3.6 | 3 |
| sa_offset | transient binary search, 13 transients | 4.1 | 6 |
| leakage | transient hold, average vdd current | 2.4 | 60 |
| supply | transient, alternating write and read, vdd plus vdd_seq | 49 | 300 |
| precharge | transient restore from a full write | 1.5 | none given |

The times include the start of `signoff sim`, about half a second. The snm and write_margin runs
are slightly over the 3 s that the plan allows a DC sample.

A whole run of `.ci/run` on a clean clone took 13 minutes of wall time on 8 cores (95 CPU
minutes), against the 30 minutes it aims at.

## 6. Open items

Every row not met and every part not built yet is listed in `signoff/pending`, which CI prints.
At this landing the layout and extraction, the real-number model, the sequencer testbench and reset
test, the OpenROAD flow, the datasheet and the corner crossings are not built. The rows that
depend on them are printed as failed and listed. Design failures met on the way are described in
`doc/failures/`, and the review of the plan is in `doc/design_review.rst`.
