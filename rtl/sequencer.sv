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

    logic q0, q1, q1_b;
    logic req_q, wr_q;
    logic read, active_b;
    logic command_clk, read_clk;
    logic sense_term_b, clear_b, hold_b;

    // ---- Phase counter ------------------------------------------------------
    // Johnson code {q1,q0}: P0 = 00, P1 = 01, P2 = 11, P3 = 10.

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {q1, q0} <= 2'b00;
        else        {q1, q0} <= {q0, q1_b};

    // ---- Command registers --------------------------------------------------
    // The command of the next access is taken at the falling clk edge inside
    // P3, so that precharge can start half a phase before P0 when the column
    // leaves idle. The gate is built from kit cells so that synthesis keeps the
    // order that holds its output free of glitches.

    sg13g2_inv_1 phase_invert (
        .Y (q1_b),
        .A (q1)
    );

    // The counter bits change a clock-to-Q delay after clk rises, so clk already holds this gate low.
    sg13g2_nor3_1 command_clock_gate (
        .Y (command_clk),
        .A (q1_b),
        .B (q0),
        .C (clk)
    );

    always_ff @(posedge command_clk or negedge rst_n)
        if (!rst_n) {req_q, wr_q, din_q, sel_q} <= 4'b0000;
        else        {req_q, wr_q, din_q, sel_q} <= {req, wr, din, sel};

    // ---- Control decode -----------------------------------------------------
    // The command terms change only in the second half of P3, where q0 = 0
    // holds wl_en, we and sae off. Precharge stays off while the column is idle,
    // so the bitlines float and the cells leak less.

    sg13g2_nor2b_1 read_decode (
        .Y   (read),
        .A   (wr_q),
        .B_N (req_q)
    );

    sg13g2_nand2_1 active_decode (
        .Y (active_b),
        .A (q0),
        .B (req_q)
    );

    sg13g2_nand2b_1 precharge_gate (
        .Y   (pre_b),
        .A_N (q0),
        .B   (req_q)
    );

    sg13g2_nor2_1 wordline_gate (
        .Y (wl_en),
        .A (q1),
        .B (active_b)
    );

    sg13g2_nor2_1 write_gate (
        .Y (we),
        .A (active_b),
        .B (read)
    );

    sg13g2_nand3_1 sense_gate (
        .Y (sense_term_b),
        .A (q1),
        .B (q0),
        .C (read)
    );

    // ---- Sense hold ---------------------------------------------------------
    // sae follows the sense term from the P2 edge and is held past the P3
    // edge, where dout_q is captured, until the command clock rises at the
    // falling clk edge inside P3. A set-reset pair of gates holds it, because
    // a flip-flop or latch clocked for it costs 2 to 4 uA of supply current.
    // The sense term and the command clock are never high together.

    sg13g2_nand2_1 sense_enable (
        .Y (sae),
        .A (sense_term_b),
        .B (hold_b)
    );

    // Cleared while the command clock is high
    sg13g2_inv_1 clear_invert (
        .Y (clear_b),
        .A (command_clk)
    );

    sg13g2_nand3_1 sense_hold (
        .Y (hold_b),
        .A (clear_b),
        .B (sae),
        .C (rst_n)
    );

    // ---- Read data capture --------------------------------------------------
    // The clock falls at the falling clk edge inside P2 of a read and rises
    // at the P3 edge, which clocks dout_q. It stays high through writes and
    // idle accesses, where dout_q holds.

    sg13g2_or2_1 read_clock_gate (
        .X (read_clk),
        .A (clk),
        .B (sense_term_b)
    );

    always_ff @(posedge read_clk or negedge rst_n)
        if (!rst_n) dout_q <= 1'b0;
        else        dout_q <= dout;

endmodule
