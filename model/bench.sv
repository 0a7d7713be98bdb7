// ============================================================================
// bench.sv  Model read, write and hold pass beside the column testbench
// ============================================================================

`timescale 1ns/1ps

module bench;

    // ---- Stimulus of the column testbench ----------------------------------
    // Accesses start at 8.8, 18.8, 28.8 and 38.8 ns: read, write, other-row
    // write, read. Inputs change 0.5 ns after the falling clk edge in P3, and
    // clk crosses half supply 50 ps into each 100 ps edge.

    real vdd = 1.2;
    real vss = 0.0;
    int  value = 1;

    logic clk = 1'b0;
    logic rst_n;
    logic req = 1'b1;
    logic wr = 1'b0;
    logic din;
    logic sel = 1'b1;

    wire  pre_b, wl_en, we, din_q, sel_q, sae, dout_q;
    wire  dout, dout_b;
    real  bl, blb, wl;

    slice slice (.*);

    initial begin
        if (!$value$plusargs("vdd=%f", vdd)) vdd = 1.2;
        if (!$value$plusargs("value=%d", value)) value = 1;
        din = value;

        // row 0 holds the opposite value, and the line that stays high is low
        slice.column.q   = !value;
        slice.column.bl  = value ? vdd : 0.0;
        slice.column.blb = value ? 0.0 : vdd;
    end

    initial begin
        #1.30;
        forever begin
            clk = 1'b1;
            #1.25 clk = 1'b0;
            #1.25;
        end
    end

    initial begin
        rst_n = 1'b0;
        #0.55  rst_n = 1'b1;
        #7.55  wr = 1'b1;                 // 8.1 ns
        #10.0  din = !value; sel = 1'b0;  // 18.1 ns
        #10.0  wr = 1'b0; sel = 1'b1;     // 28.1 ns
        #19.4  $finish;                   // 47.5 ns
    end

    // ---- Figures of each read ----------------------------------------------------

    real t_wl, access_ns, split_mv, worst_access = 0.0, worst_split = 1.0e9;
    int  reads = 0;
    int  wrong = 0;

    always @(posedge slice.column.wl_on) t_wl = $realtime;

    always @(posedge dout or posedge dout_b) begin
        reads = reads + 1;
        access_ns = $realtime - t_wl;
        split_mv  = (slice.column.held_q ? 1.0 : -1.0) * slice.column.split_at_sae * 1000.0;
        $display("model_read_%0d_%0d_access_ns = %0.4f", value, reads, access_ns);
        $display("model_read_%0d_%0d_split_mv = %0.2f", value, reads, split_mv);
        if (access_ns > worst_access) worst_access = access_ns;
        if (split_mv < worst_split) worst_split = split_mv;
    end

    final begin
        if (dout_q !== value[0]) wrong = wrong + 1;
        if (slice.column.q !== value[0]) wrong = wrong + 1;
        if (reads != 2) wrong = wrong + 1;
        $display("model_%0d_errors = %0d", value, wrong);
        $display("model_%0d_access_ns = %0.4f", value, worst_access);
        $display("model_%0d_split_mv = %0.2f", value, worst_split);
        $display("model_%0d_energy_fj = %0.2f", value, slice.column.energy * 1.0e15);
        $display("model_hold_leakage_ua = %0.4f", slice.column.hold_current * 1.0e6);
    end

endmodule
