// ============================================================================
// cold.sv    Cold start of the logic around the loop model
// ============================================================================

`timescale 1ps/1fs

module cold;

    localparam int  HALF_PS     = 10000;
    localparam real FREF_HZ     = 50.0e6;
    localparam int  LOCK_CYCLES = 20000;
    localparam int  HOLD_CYCLES = 512;
    localparam real FREQ_TOL    = 1.0e-3;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b1;
    logic       reg_we  = 1'b0;
    logic [3:0] reg_addr  = '0;
    logic [7:0] reg_wdata = '0;
    logic [7:0] reg_rdata;

    logic       en, cpen, preset, fb, up, dn, perr, vc_lo, vc_hi;
    logic [2:0] nsel;
    logic [3:0] band;
    logic       locked, lost, cal_fail, searching;

    always #(HALF_PS) ref_clk = ~ref_clk;

    cuplin_ctrl ctrl (
        .clk (ref_clk), .rst_n, .fb, .vc_lo, .vc_hi, .perr,
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .en, .cpen, .preset, .nsel, .band, .locked, .lost, .cal_fail, .searching
    );

    cuplin_model model (
        .ref_clk, .en, .cpen, .preset, .nsel, .band,
        .fb, .up, .dn, .perr, .vc_lo, .vc_hi
    );

    // A count that times out while the divided clock runs is a fault
    int timeouts = 0;
    always @(posedge ctrl.count_done)
        if (ctrl.count_timeout && en) timeouts++;

    // Searches after the first lock, which no drift calls for here
    bit was_locked = 1'b0;
    int searches = 0;
    int searches_after_lock = 0;
    always @(posedge locked) was_locked = 1'b1;
    always @(posedge searching) begin
        searches++;
        if (was_locked) searches_after_lock++;
    end

    initial begin
        int  divide;
        int  cycles;
        int  hold;
        real error;
        bit  pass;

        if (!$value$plusargs("divide=%d", divide) || divide < 16 || divide > 20)
            $fatal(1, "cold: +divide=N with N from 16 to 20 is required");
        if (!$value$plusargs("hold=%d", hold)) hold = HOLD_CYCLES;

        // Reset, then the divide ratio
        // The reset must fall here, after time zero: the divided-clock flip-flops
        // see no clock while the bias is off and clear only on this edge.
        rst_n = 1'b0;
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = 4'h1;
        reg_wdata = 8'(divide);
        @(negedge ref_clk);
        reg_we = 1'b0;

        // Search and lock. A ratio out of reach flags cal_fail while the others
        // calibrate, so the run stops early only where the selected ratio has no band.
        cycles = 0;
        while (!locked && ctrl.sequencer.state != ctrl.sequencer.HOLD && cycles < LOCK_CYCLES) begin
            @(negedge ref_clk);
            cycles++;
        end
        $display("# divide %0d: band %0d, locked %0b, cal_fail %0b, ratios without a band %b after %0d reference cycles",
                 divide, band, locked, cal_fail, ctrl.band_table.unavailable, cycles);

        // Held lock and frequency
        repeat (hold) @(negedge ref_clk);
        error = model.freq_hz / (divide * FREF_HZ) - 1.0;
        $display("# after %0d more cycles: locked %0b, lost %0b, frequency error %.2e, vc %.4f V, %0d count time-outs",
                 hold, locked, lost, error, model.vc, timeouts);
        $display("stored_bands %0d %0d %0d %0d %0d", ctrl.band_table.entry[0],
                 ctrl.band_table.entry[1], ctrl.band_table.entry[2], ctrl.band_table.entry[3],
                 ctrl.band_table.entry[4]);
        $display("searches %0d after_lock %0d", searches, searches_after_lock);
        pass = locked && !lost && error < FREQ_TOL && error > -FREQ_TOL && timeouts == 0;
        $display("cold_locked = %0d", pass);
        $finish(0);
    end

endmodule
