// ============================================================================
// column.sv  Real-number model of the column slice
// ============================================================================

`timescale 1ns/1ps

module column #(
    // ---- Block figures at tt, 1.20 V, 25 C, from the model bench --------------
    parameter int  ROWS        = 256,
    parameter real I_READ      = 54.0e-6,   // A, cell current into its low node, bitline at vdd
    parameter real G_READ      = 10.5e-6,   // S, fall of that current per volt of bitline droop
    parameter real I_LEAK      = 0.89e-9,   // A, unselected rows into the bitline they hold high
    parameter real I_HOLD_CELL = 0.019e-9,  // A, the real cell from vdd in hold
    parameter real I_HOLD_ROW  = 0.021e-9,  // A, one lumped row from vdd in hold
    parameter real C_BL        = 168.5e-15, // F, one bitline with every block on it
    parameter real C_WL        = 64.9e-15,  // F, wordline charge over vdd
    parameter real T_WL_ON     = 0.220,     // ns, wl_en gate input to wl at half supply
    parameter real T_WL_OFF    = 0.264,     // ns
    parameter real T_SENSE     = 0.177,     // ns, sae to dout with a full-swing split
    parameter real TAU_SENSE   = 0.0347,    // ns, latch regeneration
    parameter real E_SENSE     = 57.7e-15,  // J, one sense from vdd
    parameter real T_WRITE     = 0.311,     // ns, we to the driver's turn-on
    parameter real TAU_WRITE   = 0.098,     // ns, driven bitline fall
    parameter real V_TRIP      = 0.518      // V, bitline level that flips the cell
) (
    input  logic pre_b,
    input  logic wl_en,
    input  logic sel,
    input  logic we,
    input  logic din,
    input  logic sae,
    output logic dout,
    output logic dout_b,
    output real  bl,
    output real  blb,
    output real  wl,
    input  real  vdd,
    input  real  vss
);

    logic q = 1'bx;
    logic wl_on = 1'b0;
    logic write_on = 1'b0;

    // Supply energy since time 0 and hold current of the cells
    real energy = 0.0;
    real hold_current;
    assign hold_current = I_HOLD_CELL + (ROWS - 1) * I_HOLD_ROW;

    // Split and resolve time of the last sense, for the benches
    real split_at_sae = 0.0;
    real sense_time = 0.0;

    // ---- Wordline -------------------------------------------------------------
    // Transport delays, so a short wl_en pulse still reaches the row.

    always @(wl_en or sel)
        if (wl_en && sel) wl_on <= #(T_WL_ON) 1'b1;
        else              wl_on <= #(T_WL_OFF) 1'b0;

    assign wl = wl_on ? vdd : vss;

    always @(posedge wl_on) energy = energy + C_WL * vdd * vdd;

    // ---- Write driver -------------------------------------------------------------
    // The driver turns on and off T_WRITE after we, as its gates follow we.

    always @(we) write_on <= #(T_WRITE) we;

    // ---- Bitlines ---------------------------------------------------------------
    // Each bitline is advanced from the last event with the drive that held
    // since then. Precharge restores it at once, the write driver discharges
    // it as an RC, the cell's low node draws I_READ - G_READ (vdd - v) from
    // its line at v, and the unselected rows, which hold the opposite value,
    // draw I_LEAK from the other line.

    real     last_time = 0.0;
    logic    held_precharge = 1'b0;
    logic    held_write     = 1'b0;
    logic    held_din       = 1'b0;
    logic    held_wl        = 1'b0;
    logic    held_q         = 1'bx;
    int      epoch = 0;
    int      flip_token = 0;
    int      senses = 0;
    int      sense_token = 0;

    initial begin
        bl  = 0.0;
        blb = 0.0;
    end

    function automatic real discharge(input real level, input real current, input real span);
        discharge = level - current * span * 1.0e-9 / C_BL;
        if (discharge < vss) discharge = vss;
    endfunction

    // C_BL du/dt = I_READ - G_READ u for the droop u = vdd - v, so the droop
    // approaches I_READ / G_READ with the time constant C_BL / G_READ. A line
    // already below that level, as under the write driver, draws no current.
    function automatic real cell_read(input real level, input real span);
        real droop, limit;
        droop = vdd - level;
        limit = I_READ / G_READ;
        if (droop < limit) droop = limit - (limit - droop) * $exp(-G_READ * span * 1.0e-9 / C_BL);
        cell_read = vdd - droop;
        if (cell_read < vss) cell_read = vss;
    endfunction

    task automatic settle;
        real span;
        span = $realtime - last_time;
        if (held_precharge) begin
            energy = energy + vdd * C_BL * ((vdd - bl) + (vdd - blb));
            bl  = vdd;
            blb = vdd;
        end else begin
            if (held_write && !held_din) bl  = bl  * $exp(-span / TAU_WRITE);
            if (held_write &&  held_din) blb = blb * $exp(-span / TAU_WRITE);

            if (held_wl && held_q === 1'b0) bl  = cell_read(bl,  span);
            if (held_wl && held_q === 1'b1) blb = cell_read(blb, span);

            if (held_q === 1'b0) blb = discharge(blb, I_LEAK, span);
            if (held_q === 1'b1) bl  = discharge(bl,  I_LEAK, span);
        end
        last_time = $realtime;
    endtask

    // ---- Write ------------------------------------------------------------------
    // The cell flips once the driven line falls below V_TRIP with the row on.

    task automatic plan_write;
        real driven;
        driven = din ? blb : bl;
        if (write_on && pre_b && wl_on && q !== din) begin
            if (driven <= V_TRIP) q = din;
            else                  flip_token <= #(TAU_WRITE * $ln(driven / V_TRIP)) epoch;
        end
    endtask

    always @(flip_token)
        if (flip_token == epoch) begin
            settle();
            q = din;
            held_q = q;
        end

    // ---- Events -----------------------------------------------------------------

    always @(pre_b or wl_on or write_on or din or vdd) begin
        settle();
        epoch = epoch + 1;
        held_precharge = !pre_b;
        held_write     = write_on;
        held_din       = din;
        held_wl        = wl_on;
        if (held_precharge) settle();
        plan_write();
        held_q = q;
    end

    // ---- Sense amplifier --------------------------------------------------------
    // Resolve time T_SENSE + TAU_SENSE ln(vdd / split), from the split at the
    // sae edge, as the latch regenerates the split to a full swing. The outputs
    // are held low outside the read. A zero split, or an unknown cell, leaves
    // them unknown.

    always @(posedge sae) begin
        settle();
        split_at_sae = bl - blb;
        energy = energy + E_SENSE;
        if (split_at_sae == 0.0) sense_time = T_SENSE;
        else sense_time = T_SENSE + TAU_SENSE * $ln(vdd / (split_at_sae < 0.0 ? -split_at_sae : split_at_sae));
        senses = senses + 1;
        sense_token <= #(sense_time) senses;
    end

    always @(sense_token)
        if (sae && sense_token == senses) begin
            if (held_q === 1'bx || split_at_sae == 0.0) {dout, dout_b} = 2'bxx;
            else                                       {dout, dout_b} = {split_at_sae > 0.0, split_at_sae < 0.0};
        end

    always @(negedge sae) {dout, dout_b} = 2'b00;

    initial {dout, dout_b} = 2'b00;

endmodule
