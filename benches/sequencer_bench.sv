// ============================================================================
// sequencer_bench.sv  Self-checking sequencer testbench with the column model
// ============================================================================

`timescale 1ns/1ps

module sequencer_bench;

    // ---- Settings -------------------------------------------------------------

    localparam int  ACCESSES    = 1200;
    localparam int  SEED        = 7919;
    localparam int  PRINT_LIMIT = 20;
    localparam real PERIOD      = 2.5;    // ns, 400 MHz
    localparam real SKEW        = 0.05;   // ns, capture edge to the next command
    localparam real SETTLE      = 0.001;  // ns, inertial filter of the checks

    // ---- Sequencer and column -------------------------------------------------

    real vdd = 1.2;
    real vss = 0.0;

    logic clk = 1'b0;
    logic rst_n;
    logic req = 1'b0;
    logic wr  = 1'b0;
    logic din = 1'b0;
    logic sel = 1'b0;

    wire  pre_b, wl_en, we, din_q, sel_q, sae, dout_q;
    wire  dout, dout_b;
    real  bl, blb, wl;

    slice slice (.*);

    always #(PERIOD / 2.0) clk = ~clk;

    // ---- Failure log ----------------------------------------------------------

    int failures = 0;
    int access   = 0;

    task automatic fail(input string message);
        failures = failures + 1;
        if (failures <= PRINT_LIMIT)
            $display("failure at %0.3f ns, access %0d: %s", $realtime, access, message);
        if (failures == PRINT_LIMIT)
            $display("further failures are counted but not printed");
    endtask

    // ---- Commands -------------------------------------------------------------

    typedef struct packed {
        logic req;
        logic wr;
        logic din;
        logic sel;
    } command_t;

    command_t presented = '0;
    command_t captured  = '0;
    command_t running   = '0;
    logic     checking  = 1'b0;
    int       seed      = SEED;

    function automatic command_t draw();
        logic [31:0] bits;
        command_t    command;
        bits = $random(seed);
        command.req = bits[2:0] < 3'd6;
        command.wr  = bits[2:0] >= 3'd3;
        command.din = bits[3];
        command.sel = bits[5:4] != 2'b00;
        return command;
    endfunction

    task automatic present(input command_t command);
        presented = command;
        {req, wr, din, sel} = command;
    endtask

    wire reading = running.req && !running.wr;
    wire writing = running.req &&  running.wr;

    // ---- Phase rules ----------------------------------------------------------
    // The kit cells have no delay, so an output can glitch for one delta cycle
    // when two of its inputs change at one clk edge. Every rule and pulse below
    // goes through a 1 ps inertial delay, which drops such glitches and keeps
    // any level that persists.

    wire #(SETTLE) wordline_in_precharge = checking && wl_en === 1'b1 && pre_b === 1'b0;
    wire #(SETTLE) row_in_precharge      = checking && slice.column.wl_on === 1'b1 && pre_b === 1'b0;
    wire #(SETTLE) write_in_precharge    = checking && we === 1'b1 && pre_b === 1'b0;
    wire #(SETTLE) write_outside_write   = checking && we === 1'b1 && !writing;
    wire #(SETTLE) sense_outside_read    = checking && sae === 1'b1 && !reading;

    always @(posedge wordline_in_precharge) fail("wl_en high while pre_b is low");
    always @(posedge row_in_precharge)      fail("model wordline on while pre_b is low");
    always @(posedge write_in_precharge)    fail("we high while pre_b is low");
    always @(posedge write_outside_write)   fail("we high outside a write");
    always @(posedge sense_outside_read)    fail("sae high outside a read");

    // ---- Pulses and output hold -----------------------------------------------

    wire #(SETTLE) wl_en_level  = wl_en === 1'b1;
    wire #(SETTLE) we_level     = we === 1'b1;
    wire #(SETTLE) sae_level    = sae === 1'b1;
    wire #(SETTLE) dout_q_level = dout_q;

    int wl_en_pulses   = 0;
    int we_pulses      = 0;
    int sae_pulses     = 0;
    int dout_q_changes = 0;

    always @(posedge wl_en_level) wl_en_pulses = wl_en_pulses + 1;
    always @(posedge we_level)    we_pulses    = we_pulses + 1;
    always @(posedge sae_level)   sae_pulses   = sae_pulses + 1;

    task automatic clear_counts;
        wl_en_pulses   = 0;
        we_pulses      = 0;
        sae_pulses     = 0;
        dout_q_changes = 0;
    endtask

    always @(dout_q_level) begin
        dout_q_changes = dout_q_changes + 1;
        if (checking && !reading) fail($sformatf("dout_q changed to %b outside a read", dout_q_level));
    end

    // ---- Checks inside an access ----------------------------------------------

    task automatic check_levels;
        if (^{pre_b, wl_en, we, din_q, sel_q, sae, dout_q} === 1'bx)
            fail($sformatf("unknown output: pre_b %b wl_en %b we %b din_q %b sel_q %b sae %b dout_q %b",
                           pre_b, wl_en, we, din_q, sel_q, sae, dout_q));
        if (sel_q !== running.sel || din_q !== running.din)
            fail($sformatf("sel_q %b din_q %b, but the access took sel %b din %b",
                           sel_q, din_q, running.sel, running.din));
    endtask

    // ---- Reference memory and end of access -----------------------------------
    // Only row 0 is simulated. A write with sel low must leave it alone, and a
    // read with sel low returns a value that is not checked but must be held.

    logic stored;
    logic held;
    int   reads = 0, writes = 0, idle_accesses = 0;
    int   reads_checked = 0, reads_other_row = 0;

    task automatic finish_access;
        if (wl_en_pulses != (running.req ? 1 : 0))
            fail($sformatf("%0d wl_en pulses", wl_en_pulses));
        if (we_pulses != (writing ? 1 : 0))
            fail($sformatf("%0d we pulses", we_pulses));
        if (sae_pulses != (reading ? 1 : 0))
            fail($sformatf("%0d sae pulses", sae_pulses));
        if (dout_q_changes > 1)
            fail($sformatf("dout_q changed %0d times in one access", dout_q_changes));

        if (writing && running.sel) stored = running.din;
        if (slice.column.q !== stored)
            fail($sformatf("row 0 holds %b, expected %b", slice.column.q, stored));

        if (reading) begin
            reads = reads + 1;
            if (running.sel) begin
                reads_checked = reads_checked + 1;
                if (dout_q !== stored)
                    fail($sformatf("read of row 0 gave dout_q %b, expected %b", dout_q, stored));
            end else begin
                reads_other_row = reads_other_row + 1;
            end
            held = dout_q;
        end else begin
            if (writing) writes = writes + 1;
            else         idle_accesses = idle_accesses + 1;
            if (dout_q !== held && writing)
                fail($sformatf("dout_q is %b after a write, expected %b held", dout_q, held));
            if (dout_q !== held && !writing)
                fail($sformatf("dout_q is %b after an idle access, expected %b held", dout_q, held));
        end

        clear_counts();
    endtask

    // ---- Stimulus -------------------------------------------------------------
    // The real cell powers up at a random value, which the model leaves
    // unknown, so it is set from the seed. Reset comes out while clk is high
    // in P0, and the first access runs the cleared command.

    initial begin
        rst_n = 1'bx;
        stored = $random(seed);
        slice.column.q = stored;
        held = 1'b0;

        #0.3 rst_n = 1'b0;
        repeat (3) @(posedge clk);
        #0.3 rst_n = 1'b1;
        clear_counts();
        checking = 1'b1;
        present(draw());

        for (access = 1; access <= ACCESSES; access = access + 1) begin
            @(negedge clk) check_levels();
            @(posedge clk);
            @(negedge clk) check_levels();
            @(posedge clk);
            @(negedge clk) check_levels();
            @(posedge clk);

            // capture, then the next command at once
            @(negedge clk) captured = presented;
            #(SKEW) present(draw());

            @(posedge clk) finish_access();
            running = captured;
        end

        $display("accesses = %0d", reads + writes + idle_accesses);
        $display("reads = %0d", reads);
        $display("writes = %0d", writes);
        $display("idle_accesses = %0d", idle_accesses);
        $display("reads_checked = %0d", reads_checked);
        $display("reads_other_row = %0d", reads_other_row);
        $display("failures = %0d", failures);
        $display("sequencer_bench finished");
        $finish;
    end

endmodule
