// ============================================================================
// reset_tb.sv    Unknown outputs of the logic after reset
// ============================================================================

`timescale 1ps/1fs

module reset_tb;

    localparam int HALF_PS = 10000;

    logic       clk       = 1'b0;
    logic       clock_on  = 1'b0;
    logic       rst_n     = 1'bx;
    logic       fb        = 1'bx;
    logic       vc_lo     = 1'bx;
    logic       vc_hi     = 1'bx;
    logic       perr      = 1'bx;
    logic       reg_we    = 1'bx;
    logic [3:0] reg_addr  = 'x;
    logic [7:0] reg_wdata = 'x;

    logic [7:0] reg_rdata;
    logic       en, cpen, preset;
    logic [2:0] nsel;
    logic [3:0] band;
    logic       locked, lost, cal_fail, searching;

    always #(HALF_PS) if (clock_on) clk = ~clk;

    cuplin_ctrl ctrl (
        .clk, .rst_n, .fb, .vc_lo, .vc_hi, .perr,
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .en, .cpen, .preset, .nsel, .band, .locked, .lost, .cal_fail, .searching
    );

    int outputs  = 0;
    int unknowns = 0;

    // Every output bit, counted at each look
    task automatic look(input string when);
        logic [26:0] bits;
        int          found;
        bits  = {reg_rdata, en, cpen, preset, nsel, band, locked, lost, cal_fail, searching};
        found = $countbits(bits, 1'bx, 1'bz);
        outputs  += $bits(bits);
        unknowns += found;
        $display("# %s: %0d of %0d output bits unknown", when, found, $bits(bits));
        if (found != 0)
            $display("# reg_rdata %b en %b cpen %b preset %b nsel %b band %b locked %b lost %b cal_fail %b searching %b",
                     reg_rdata, en, cpen, preset, nsel, band, locked, lost, cal_fail, searching);
    endtask

    initial begin
        // Reset from power-up, before any clock edge, inputs unknown
        #100 rst_n = 1'b0;
        #1000;
        look("reset, no clock");

        // Clocked in reset, inputs still unknown
        clock_on = 1'b1;
        repeat (4) @(negedge clk);
        look("reset, four clocks");

        // Released with quiet inputs
        {fb, vc_lo, vc_hi, perr, reg_we} = 5'b00000;
        reg_addr  = 4'h0;
        reg_wdata = 8'h00;
        @(negedge clk);
        rst_n = 1'b1;
        repeat (8) @(negedge clk);
        look("eight clocks after release");

        $display("RESET outputs %0d unknowns %0d", outputs, unknowns);
        $finish(0);
    end

endmodule
