# ============================================================================
# sequencer.sdc  Sequencer timing constraints at 400 MHz
# ============================================================================

source /opt/signoff/sdc.tcl

# ---- Clocks -----------------------------------------------------------------
create_clock -name clk -period 2.500 [get_ports clk]

# The command registers are clocked by command_clock_gate, which passes the
# falling clk edge inside P3 once an access (edges 2 and 3 of every eight).
# -combinational keeps the latency on the gate's clk input, because OpenSTA
# otherwise takes the late latency through the counter flip-flops.
create_generated_clock -name command_clk -source [get_ports clk] -edges {2 3 10} \
    -combinational [get_pins command_clock_gate/Y]

# dout_q is clocked by read_clock_gate at the P3 edge of a read, again once
# an access. The gate's output falls at the falling clk edge inside P2 before
# it. Without -combinational its late latency runs through req_q and the
# sense term, about 1.4 ns too long.
create_generated_clock -name read_clk -source [get_ports clk] -edges {1 8 9} \
    -combinational [get_pins read_clock_gate/X]

set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]

if {[info exists ::clocks_propagated] && $::clocks_propagated} {
    set_propagated_clock [all_clocks]
}

# ---- Environment ------------------------------------------------------------
set inputs  [get_ports {rst_n req wr din sel dout}]
set outputs [get_ports {pre_b wl_en we din_q sel_q sae dout_q}]

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 $outputs

# ---- Port budgets -----------------------------------------------------------
# Delays count from the mean clock arrival at the registers once the clocks
# are propagated after the tree step, and from the clock port before it.
set outside [at_mean_arrival clk]
set_input_delay  {*}$outside -max 0.50 $inputs
set_input_delay  {*}$outside -min 0.10 $inputs
set_output_delay {*}$outside -max 0.50 $outputs
set_output_delay {*}$outside -min 0.00 $outputs

# dout comes from the sense amplifier, launched by the P2 edge and taken at
# the P3 edge. Its arrival is the latest dout or dout_b at half supply after
# clk in the column testbench, 0.983 ns at ss, 1.08 V, -40 C, plus 0.2 ns:
#   signoff sim signoff/gablecolumn.toml column --corner tt,ss,ff,sf,fs
#       --at vdd=1.08 --at temp=-40,105 -j 2
# With the periphery on the column pitch the CI run gives
# 0.934 ns at the same corner, so the constraint keeps 49 ps in hand.
set_input_delay {*}$outside -max 1.18 [get_ports dout]

# dout is held until sae falls at the falling clk edge inside P3, so it
# changes no sooner than 1.25 ns after the P3 edge that captures it.
set_input_delay {*}$outside -min 1.25 [get_ports dout]

# pre_b drives the precharge devices alone, so it has no setup to meet. It
# must fall by the P0 edge, which leaves precharge all of P0 when the column
# leaves idle, and the precharge rows read the restore 2.5 ns after pre_b.
set_output_delay {*}$outside -max 0.00 [get_ports pre_b]

# ---- Exceptions -------------------------------------------------------------
# The command registers change in the second half of P3, where q0 = 0 holds
# wl_en, we and sae low, and the column ignores din_q and sel_q until we and
# wl_en rise. These outputs are first used at the P1 edge, one cycle after
# the P0 edge. pre_b keeps its half-cycle check to the P0 edge, because
# precharge starts from req_q when the column leaves idle.
set_multicycle_path -setup 2 -from [get_clocks command_clk] \
    -to [get_ports {wl_en we sae din_q sel_q}]
set_multicycle_path -hold 1 -from [get_clocks command_clk] \
    -to [get_ports {wl_en we sae din_q sel_q}]

# ---- Sense hold -------------------------------------------------------------
# sae is held by the set-reset pair sense_enable and sense_hold. The loop is
# cut at sae's return to sense_hold, so that sae is timed from the sense term
# and from the command clock. The return must close the loop within the phase
# of any edge that launches it.
set_disable_timing -from B -to Y [get_cells sense_hold]
set_max_delay 2.5 -to [get_pins sense_hold/B]
set_min_delay 0.0 -to [get_pins sense_hold/B]

# The command clock clears sae through clear_invert and sense_hold, as data.
# The clock stops at the gate, so that sae is not taken for a clock net.
set_sense -type clock -stop_propagation -clocks [get_clocks command_clk] [get_pins sense_hold/Y]

# ---- Clock gate enables -----------------------------------------------------
# OpenSTA infers no clock-gating check on these two gates, which pass clk
# while it is low. Each enable must settle before clk falls at the gate and
# must not change before clk rises there, so both are data checks against
# the gate's clk pin, the setup one at the falling edge half a cycle after
# the launch and the hold one at the launching rising edge itself.
foreach {gate clock enables} {
    command_clock_gate C {A B}
    read_clock_gate    A {B}
} {
    foreach enable $enables {
        set pin [get_pins $gate/$enable]
        set_data_check -fall_from [get_pins $gate/$clock] -to $pin -setup 0.05
        set_data_check -rise_from [get_pins $gate/$clock] -to $pin -hold 0.05
        set_multicycle_path -setup 1 -to $pin
        set_multicycle_path -hold -1 -to $pin
    }
}

# ---- Derates ----------------------------------------------------------------
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -net_delay
