// ============================================================================
// drift.sv    Relock from 18 to 19 after drift across temperature
// ============================================================================

`timescale 1ps/1fs

module drift;

    localparam int  HALF_PS       = 10000;
    localparam real FREF_HZ       = 50.0e6;
    localparam int  BANDS         = 16;
    localparam int  LOCK_CYCLES   = 20000;
    localparam int  HOLD_CYCLES   = 512;
    localparam int  DRIFT_CYCLES  = 1000;
    localparam int  QUIET_CYCLES  = 2000;     // locked without a search before the step
    localparam int  WAIT_CYCLES   = 8000;
    localparam int  RECORD_CYCLES = 3000;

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

    // ------------------------------------------------------------------------
    // Records around the step, in the relock bench's format
    // ------------------------------------------------------------------------

    bit recording = 0;

    always @(posedge fb) if (recording) $display("fb %.15e", $realtime * 1.0e-12);

    always @(posedge ref_clk) if (recording) begin
        $display("ref %.15e", $realtime * 1.0e-12);
        #1 $display("state %.15e %.9f %.9f %.9f %.6f %0d", $realtime * 1.0e-12 - 1.0e-12,
                    model.vctrl, model.vc, model.vc_int, model.freq_hz, model.cs_units);
    end

    // ------------------------------------------------------------------------
    // Register port
    // ------------------------------------------------------------------------

    task automatic write_reg(input logic [3:0] address, input logic [7:0] data);
        @(negedge ref_clk);
        reg_we    = 1'b1;
        reg_addr  = address;
        reg_wdata = data;
        @(negedge ref_clk);
        reg_we = 1'b0;
    endtask

    task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        data = reg_rdata;
    endtask

    task automatic show_table(input string when);
        logic [7:0] entry, status;
        string      text;
        text = "";
        for (int k = 0; k < 5; k++) begin
            read_reg(4'h8 + 4'(k), entry);
            text = {text, $sformatf(" %0d", entry)};
        end
        read_reg(4'h7, status);
        if (cal_fail)
            text = {text, $sformatf(", cal_fail from N %0d", 16 + status[7:5])};
        $display("# %s: bands for N 16 to 20:%s, ratios without a band %b", when, text, status[4:0]);
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        int  divide, next, cycles, searches, quiet;
        real ratio [BANDS];
        real value, error, edge_time;
        bit  was_searching, stepped;

        if (!$value$plusargs("divide=%d", divide) || divide < 16 || divide > 20)
            $fatal(1, "drift: +divide=N with N from 16 to 20 is required");
        if (!$value$plusargs("next=%d", next) || next < 16 || next > 20)
            $fatal(1, "drift: +next=N with N from 16 to 20 is required");
        for (int b = 0; b < BANDS; b++) begin
            if (!$value$plusargs($sformatf("ratio%0d=%%f", b), value) || value <= 0.0)
                $fatal(1, "drift: +ratio%0d=, a positive frequency ratio, is required", b);
            ratio[b] = value;
        end

        // Cold start on the corner's own tables
        rst_n = 1'b0;
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        write_reg(4'h1, 8'(divide));
        cycles = 0;
        while (!locked && cycles < LOCK_CYCLES) begin
            @(negedge ref_clk);
            cycles++;
        end
        repeat (HOLD_CYCLES) @(negedge ref_clk);
        error = model.freq_hz / (divide * FREF_HZ) - 1.0;
        $display("# cold start at N %0d: locked %0b after %0d reference cycles, band %0d, frequency error %.2e, vc %.4f V",
                 divide, locked, cycles, band, error, model.vc);
        show_table("stored at the start");

        // Every band moves geometrically to its far-temperature frequency
        searches = 0;
        was_searching = 0;
        for (int k = 1; k <= DRIFT_CYCLES; k++) begin
            @(negedge ref_clk);
            for (int b = 0; b < BANDS; b++)
                model.band_scale[b] = ratio[b] ** (real'(k) / DRIFT_CYCLES);
            if (searching && !was_searching) searches++;
            was_searching = searching;
        end

        // The monitor's searches, then a quiet lock before the step
        quiet  = 0;
        cycles = 0;
        while (quiet < QUIET_CYCLES && cycles < WAIT_CYCLES) begin
            @(negedge ref_clk);
            if (searching && !was_searching) searches++;
            was_searching = searching;
            quiet = (locked && !searching) ? quiet + 1 : 0;
            cycles++;
        end
        error = model.freq_hz / (divide * FREF_HZ) - 1.0;
        $display("# after the drift: %0d searches, locked %0b (quiet for %0d cycles), band %0d, frequency error %.2e, vc %.4f V",
                 searches, locked, quiet, band, error, model.vc);
        show_table("after the drift");

        // Step, taken at the reference edge where the divider ratio changes
        recording = 1;
        write_reg(4'h1, 8'(next));
        stepped = 0;
        while (!stepped) begin
            @(posedge ref_clk);
            edge_time = $realtime;
            #1 stepped = (nsel === 3'(next - 16));
        end
        $display("step %.15e", edge_time * 1.0e-12);
        $display("# step to N %0d on band %0d", next, band);
        searches = 0;
        for (int k = 0; k < RECORD_CYCLES; k++) begin
            @(negedge ref_clk);
            if (searching && !was_searching) searches++;
            was_searching = searching;
        end
        error = model.freq_hz / (next * FREF_HZ) - 1.0;
        $display("# %0d cycles after the step: %0d searches, locked %0b, band %0d, frequency error %.2e, vc %.4f V",
                 RECORD_CYCLES, searches, locked, band, error, model.vc);
        recording = 0;
        #(HALF_PS);
        $display("done");
        $finish(0);
    end

endmodule
