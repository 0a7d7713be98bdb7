// ============================================================================
// sequencer.sv  Four-phase access sequencer for the column
// ============================================================================

module sequencer (
    input  logic clk,
    input  logic rst_n,
    input  logic req,
    input  logic wr,
    input  logic din,
    input  logic sel,
    input  logic dout,
    output logic pre_b,
    output logic wl_en,
    output logic we,
    output logic din_q,
    output logic sel_q,
    output logic sae,
    output logic dout_q
);

    logic q0, q1;
    logic phase_p0, phase_p2;
    logic req_q, wr_q;
    logic clk_b, command_clk, read_clk, read_gate;

    // ---- Phase counter ------------------------------------------------------
    // Johnson code {q1,q0}: P0 = 00, P1 = 01, P2 = 11, P3 = 10.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q1, q0} <= 2'b00;
        else        {q1, q0} <= {q0, ~q1};

    assign phase_p0 = ~q1 & ~q0;
    assign phase_p2 =  q1 &  q0;

    // ---- Command registers --------------------------------------------------
    // The gate runs on the inverted clock, so GCLK rises at the falling edge
    // inside P0. Every command-dependent output is then held inactive by
    // q0 = q1 = 0, which keeps the outputs free of glitches.

    assign clk_b = ~clk;

    sg13g2_lgcp_1 command_gate (
        .GCLK (command_clk),
        .CLK  (clk_b),
        .GATE (phase_p0)
    );

    always_ff @(posedge command_clk or negedge rst_n)
        if (!rst_n) {req_q, wr_q, din_q, sel_q} <= 4'b0000;
        else        {req_q, wr_q, din_q, sel_q} <= {req, wr, din, sel};

    // ---- Read data capture --------------------------------------------------
    // Clocked only at the edge that starts P3 of a read, so dout_q holds
    // through writes and idle accesses.

    assign read_gate = phase_p2 & req_q & ~wr_q;

    sg13g2_lgcp_1 read_capture_gate (
        .GCLK (read_clk),
        .CLK  (clk),
        .GATE (read_gate)
    );

    always_ff @(posedge read_clk or negedge rst_n)
        if (!rst_n) dout_q <= 1'b0;
        else        dout_q <= dout;

    // ---- Control decode -----------------------------------------------------

    assign pre_b = q0 &       req_q;
    assign wl_en = q0 & ~q1 & req_q;
    assign we    = q0 &       req_q &  wr_q;
    assign sae   = q1 &       req_q & ~wr_q;

endmodule
