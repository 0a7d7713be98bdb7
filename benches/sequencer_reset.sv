// ============================================================================
// sequencer_reset.sv  Reset test of the mapped sequencer netlist
// ============================================================================

`timescale 1ns/1ps

module sequencer_reset;

    // ---- Settings -------------------------------------------------------------

    localparam real PERIOD      = 2.5;    // ns, 400 MHz
    localparam real SKEW        = 0.05;   // ns, capture edge to the next command
    localparam real STEP        = 0.25;   // ns, output sample step
    localparam int  PRINT_LIMIT = 20;

    // ---- Sequencer and column -------------------------------------------------

    real vdd = 1.2;
    real vss = 0.0;

    logic clk = 1'b0;
    logic rst_n;
    logic req = 1'b0;
    logic wr  = 1'b0;
    logic din = 1'b0;
    logic sel = 1'b0;

    wire pre_b, wl_en, we, din_q, sel_q, sae, dout_q;
    wire dout, dout_b;
    real bl, blb, wl;

    slice slice (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ---- Output samples -------------------------------------------------------
    // The outputs change only at clk and rst_n edges, which fall on multiples
    // of 0.05 ns. Samples are taken 0.125 ns past each 0.25 ns mark, so that
    // none shares a time step with an edge and its delta glitches.

    int   instants        = 0;
    int   unknown_outputs = 0;
    logic sampling        = 1'b0;

    // Resting lasts from rst_n falling to the third clk edge after it rises,
    // before which no command can be taken. Precharge must stay off there,
    // so that a column held in reset leaks as little as an idle one.
    logic resting          = 1'b0;
    int   resting_samples  = 0;
    int   reset_precharges = 0;

    always @(negedge rst_n) resting = 1'b1;

    always @(posedge rst_n) begin
        repeat (3) @(posedge clk);
        resting = 1'b0;
    end

    task automatic sample;
        logic [6:0] levels;
        levels = {pre_b, wl_en, we, din_q, sel_q, sae, dout_q};
        instants = instants + 1;
        for (int bit_index = 0; bit_index < 7; bit_index = bit_index + 1)
            if (levels[bit_index] !== 1'b0 && levels[bit_index] !== 1'b1) begin
                unknown_outputs = unknown_outputs + 1;
                if (unknown_outputs <= PRINT_LIMIT)
                    $display("unknown output at %0.3f ns: pre_b %b wl_en %b we %b din_q %b sel_q %b sae %b dout_q %b",
                             $realtime, pre_b, wl_en, we, din_q, sel_q, sae, dout_q);
            end
        if (resting) begin
            resting_samples = resting_samples + 1;
            if (pre_b !== 1'b1) begin
                reset_precharges = reset_precharges + 1;
                if (reset_precharges <= PRINT_LIMIT)
                    $display("precharge on in reset at %0.3f ns: pre_b %b", $realtime, pre_b);
            end
        end
    endtask

    initial begin
        wait (sampling);
        forever begin
            sample();
            #(STEP);
        end
    end

    // ---- Accesses -------------------------------------------------------------
    // Each access starts in P0 with its command already presented, and the
    // next command follows the capture edge in P3.

    typedef struct packed {
        logic req;
        logic wr;
        logic din;
        logic sel;
    } command_t;

    // {req, wr, din, sel}, where sel low is a row outside the slice
    localparam command_t IDLE          = 4'b0000;
    localparam command_t WRITE_1       = 4'b1111;
    localparam command_t WRITE_0       = 4'b1101;
    localparam command_t WRITE_1_OTHER = 4'b1110;
    localparam command_t READ          = 4'b1001;
    localparam command_t READ_OTHER    = 4'b1000;

    task automatic present(input command_t command);
        {req, wr, din, sel} = command;
    endtask

    task automatic access(input command_t next);
        repeat (3) @(posedge clk);
        @(negedge clk) #(SKEW) present(next);
        @(posedge clk);
    endtask

    // ---- Stimulus -------------------------------------------------------------
    // rst_n goes from X to 0, so the reset sees a falling edge. The real cell
    // starts at 0, because the model leaves a powered-up cell unknown.

    initial begin
        rst_n = 1'bx;
        slice.column.q = 1'b0;

        #0.3   rst_n = 1'b0;
        #0.075 sampling = 1'b1;
        repeat (4) @(posedge clk);
        #0.3 rst_n = 1'b1;

        // first reset, then idle and real accesses
        present(WRITE_1);
        access(IDLE);
        access(READ);
        access(IDLE);
        access(WRITE_1_OTHER);
        access(READ);
        access(WRITE_0);
        access(READ_OTHER);
        access(READ);
        access(WRITE_1);
        access(IDLE);

        // second reset, in P1 of a write
        @(posedge clk) #0.6 rst_n = 1'b0;
        repeat (2) @(posedge clk);
        #0.3 rst_n = 1'b1;
        present(READ);
        access(WRITE_0);
        access(READ);
        access(IDLE);
        access(IDLE);

        #(STEP);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("output_samples = %0d", instants * 7);
        $display("reset_precharges = %0d", reset_precharges);
        $display("resting_samples = %0d", resting_samples);
        $display("sequencer_reset finished");
        $finish;
    end

endmodule
