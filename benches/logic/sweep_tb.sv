// ============================================================================
// sweep_tb.sv    Band search on an unrelated divided clock
// ============================================================================

`timescale 1ps/1fs

module sweep_tb;

    localparam int  HALF_PS     = 10000;
    localparam real FREF_HZ     = 50.0e6;
    localparam int  TARGET      = 64;
    localparam real BAND_SLACK  = 2.0;
    localparam real TOP_HZ      = 1.41e9;    // band 0
    localparam real STEP        = 0.925;     // frequency ratio of neighbouring bands
    localparam int  RUNS        = 40;
    localparam int  START_LIMIT = 6000;

    logic       ref_clk = 1'b0;
    logic       rst_n   = 1'b1;
    logic       fb      = 1'b0;
    logic       reg_we  = 1'b0;
    logic [3:0] reg_addr  = '0;
    logic [7:0] reg_wdata = '0;
    logic [7:0] reg_rdata;
    logic       en, cpen, preset;
    logic [2:0] nsel;
    logic [3:0] band;
    logic       locked, lost, cal_fail, searching;

    always #(HALF_PS) ref_clk = ~ref_clk;

    cuplin_ctrl ctrl (
        .clk (ref_clk), .rst_n, .fb, .vc_lo (1'b0), .vc_hi (1'b0), .perr (1'b0),
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .en, .cpen, .preset, .nsel, .band, .locked, .lost, .cal_fail, .searching
    );

    // ------------------------------------------------------------------------
    // Divided clock of a banded oscillator, started with a phase offset
    // ------------------------------------------------------------------------

    real top_hz    = TOP_HZ;
    real offset_ps = 0.0;

    function automatic real band_hz(input int b);
        return top_hz * (STEP ** b);
    endfunction

    initial forever begin
        if (en !== 1'b1) begin
            fb = 1'b0;
            wait (en === 1'b1);
            #(offset_ps);
        end
        #(0.5e12 * (16 + int'(nsel)) / band_hz(int'(band))) fb = ~fb;
    end

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    string case_name;
    int    cases         = 0;
    int    failures      = 0;
    int    case_failures = 0;
    int    searches      = 0;

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL %s %s", case_name, what);
        end
    endtask

    function automatic real count_error(input int b, input int divide);
        real counts;
        counts = TARGET * band_hz(b) / (divide * FREF_HZ);
        return (counts > TARGET) ? counts - TARGET : TARGET - counts;
    endfunction

    function automatic real best_error(input int divide);
        real best;
        best = 1.0e9;
        for (int b = 0; b < 16; b++)
            if (count_error(b, divide) < best) best = count_error(b, divide);
        return best;
    endfunction

    task automatic read_reg(input logic [3:0] address, output logic [7:0] data);
        @(negedge ref_clk);
        reg_addr = address;
        @(negedge ref_clk);
        data = reg_rdata;
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        logic [7:0] entry;
        int         waited, wrong, false_fail;

        case_name = "unrelated_divided_clock";
        cases     = 1;
        wrong      = 0;
        false_fail = 0;

        for (int run = 0; run < RUNS; run++) begin
            // One band step covered in RUNS steps, phase stepped by an odd fraction
            top_hz    = TOP_HZ * (STEP ** (real'(run) / RUNS));
            offset_ps = 1733.3 * run + 137.9;

            rst_n = 1'b0;
            repeat (3) @(negedge ref_clk);
            rst_n = 1'b1;

            waited = 0;
            while (!locked && !cal_fail && waited < START_LIMIT) begin
                @(negedge ref_clk);
                waited++;
            end
            check(locked === 1'b1, $sformatf("run %0d: not locked after %0d cycles", run, waited));
            if (cal_fail === 1'b1) false_fail++;

            for (int k = 0; k < 5; k++) begin
                read_reg(4'h8 + 4'(k), entry);
                searches++;
                if (count_error(int'(entry), 16 + k) > best_error(16 + k) + BAND_SLACK) begin
                    wrong++;
                    check(0, $sformatf("run %0d ratio %0d: band %0d, %.2f counts off, best %.2f",
                                       run, 16 + k, entry, count_error(int'(entry), 16 + k),
                                       best_error(16 + k)));
                end
            end
        end

        check(false_fail == 0, $sformatf("%0d false cal_fail", false_fail));
        $display("# %0d searches, %0d wrong bands, %0d false cal_fail", searches, wrong, false_fail);
        $display("CASE %s %s %0d", case_name, case_failures == 0 ? "PASS" : "FAIL", case_failures);
        $display("SUMMARY cases %0d failures %0d cal_fail %0d", cases, failures, 0);
        $finish(0);
    end

endmodule
