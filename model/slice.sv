// ============================================================================
// slice.sv  Sequencer driving the column model
// ============================================================================

`timescale 1ns/1ps

module slice (
    input  logic clk,
    input  logic rst_n,
    input  logic req,
    input  logic wr,
    input  logic din,
    input  logic sel,
    output wire  pre_b,
    output wire  wl_en,
    output wire  we,
    output wire  din_q,
    output wire  sel_q,
    output wire  sae,
    output wire  dout_q,
    output wire  dout,
    output wire  dout_b,
    output real  bl,
    output real  blb,
    output real  wl,
    input  real  vdd,
    input  real  vss
);

    sequencer sequencer (
        .clk    (clk),
        .rst_n  (rst_n),
        .req    (req),
        .wr     (wr),
        .din    (din),
        .sel    (sel),
        .dout   (dout),
        .pre_b  (pre_b),
        .wl_en  (wl_en),
        .we     (we),
        .din_q  (din_q),
        .sel_q  (sel_q),
        .sae    (sae),
        .dout_q (dout_q)
    );

    // The column takes the registered select and data.
    column column (
        .pre_b  (pre_b),
        .wl_en  (wl_en),
        .sel    (sel_q),
        .we     (we),
        .din    (din_q),
        .sae    (sae),
        .dout   (dout),
        .dout_b (dout_b),
        .bl     (bl),
        .blb    (blb),
        .wl     (wl),
        .vdd    (vdd),
        .vss    (vss)
    );

endmodule
