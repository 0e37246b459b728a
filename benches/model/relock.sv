// ============================================================================
// relock.sv    Model locked, then divide steps with their bands
// ============================================================================

`timescale 1ps/1fs

module relock;

    logic       ref_clk = 0;
    logic       en = 1, cpen = 1, preset = 0;
    logic [2:0] nsel;
    logic [3:0] band;
    wire        fb, up, dn, perr, vc_lo, vc_hi;

    cuplin_model dut (.ref_clk, .en, .cpen, .preset, .nsel, .band,
                      .fb, .up, .dn, .perr, .vc_lo, .vc_hi);

    always @(posedge fb) $display("fb %.15e", $realtime * 1.0e-12);

    // state just after each reference edge
    always @(posedge ref_clk) begin
        $display("ref %.15e", $realtime * 1.0e-12);
        #1 $display("state %.15e %.9f %.9f %.9f %.6f %0d", $realtime * 1.0e-12 - 1.0e-12,
                    dut.vctrl, dut.vc, dut.vc_int, dut.freq_hz, dut.cs_units);
    end

    initial begin
        integer divide, band_code, cycles;
        integer next_divide [1:2], next_band [1:2], step [1:2];
        real    period;

        if (!$value$plusargs("divide=%d", divide)) $fatal(1, "relock: +divide= is required");
        if (!$value$plusargs("band=%d", band_code)) $fatal(1, "relock: +band= is required");
        if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "relock: +cycles= is required");
        for (int s = 1; s <= 2; s++) begin
            integer value;
            string  name;
            next_divide[s] = 0;
            next_band[s] = 0;
            step[s] = -1;
            name = $sformatf("divide%0d=%%d", s);
            if ($value$plusargs(name, value)) next_divide[s] = value;
            name = $sformatf("band%0d=%%d", s);
            if ($value$plusargs(name, value)) next_band[s] = value;
            name = $sformatf("step%0d=%%d", s);
            if ($value$plusargs(name, value)) step[s] = value;
        end
        if (step[1] < 0) $fatal(1, "relock: +divide1=, +band1= and +step1= are required");
        nsel = divide - 16;
        band = band_code;

        // divide and band change together, 1 ns after the step's reference edge
        #1;
        period = 1.0 / dut.fref;
        for (int k = 1; k <= cycles; k++) begin
            #(k * period * 1.0e12 - $realtime) ref_clk = 1;
            for (int s = 1; s <= 2; s++)
                if (k == step[s] + 1) begin
                    #1000;
                    nsel = next_divide[s] - 16;
                    band = next_band[s];
                end
            #((k + 0.5) * period * 1.0e12 - $realtime) ref_clk = 0;
        end
        #(period * 1.0e12);
        $display("done");
        $finish(0);
    end

endmodule
