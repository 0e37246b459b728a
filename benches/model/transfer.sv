// ============================================================================
// transfer.sv    Model locked, reference phase-modulated at fm
// ============================================================================

`timescale 1ps/1fs

module transfer;

    logic       ref_clk = 0;
    logic       en = 1, cpen = 1, preset = 0;
    logic [2:0] nsel;
    logic [3:0] band;
    wire        fb, up, dn, perr, vc_lo, vc_hi;

    cuplin_model dut (.ref_clk, .en, .cpen, .preset, .nsel, .band,
                      .fb, .up, .dn, .perr, .vc_lo, .vc_hi);

    always @(posedge fb) $display("fb %.15e", $realtime * 1.0e-12);

    initial begin
        integer divide, band_code, cycles;
        real    fm, amplitude, period, rise;

        if (!$value$plusargs("divide=%d", divide)) $fatal(1, "transfer: +divide= is required");
        if (!$value$plusargs("band=%d", band_code)) $fatal(1, "transfer: +band= is required");
        if (!$value$plusargs("fm=%f", fm)) $fatal(1, "transfer: +fm= is required");
        if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "transfer: +amplitude= is required");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "transfer: +cycles= is required");
        if (divide < 16 || divide > 23) $fatal(1, "transfer: divide %0d out of range", divide);
        nsel = divide - 16;
        band = band_code;

        // ref edge k at k T plus the modulation, fb starting on the grid
        #1;
        period = 1.0 / dut.fref;
        for (int k = 1; k <= cycles; k++) begin
            rise = k * period + amplitude * $sin(2.0 * 3.14159265358979 * fm * k * period);
            #((rise * 1.0e12) - $realtime) ref_clk = 1;
            $display("ref %.15e", $realtime * 1.0e-12);
            #((rise + 0.5 * period) * 1.0e12 - $realtime) ref_clk = 0;
        end
        #(period * 1.0e12);
        $display("done");
        $finish(0);
    end

endmodule
