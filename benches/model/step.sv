// ============================================================================
// step.sv    Model from a given state, fed listed reference edges
// ============================================================================

`timescale 1ps/1fs

module step;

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

    localparam int MAX_EDGES = 100000;
    real rises [0:MAX_EDGES-1];

    initial begin
        integer divide, band_code, count, fd, read;
        string  path;
        real    period, high;

        if (!$value$plusargs("divide=%d", divide)) $fatal(1, "step: +divide= is required");
        if (!$value$plusargs("band=%d", band_code)) $fatal(1, "step: +band= is required");
        if (!$value$plusargs("edges=%s", path)) $fatal(1, "step: +edges= is required");
        if (!$value$plusargs("count=%d", count)) $fatal(1, "step: +count= is required");
        if (count < 2 || count > MAX_EDGES) $fatal(1, "step: %0d edges out of range", count);
        nsel = divide - 16;
        band = band_code;

        // reference edges, seconds, one a line
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "step: cannot open %s", path);
        for (int k = 0; k < count; k++) begin
            read = $fscanf(fd, "%f", rises[k]);
            if (read != 1) $fatal(1, "step: %s holds %0d edges, not %0d", path, k, count);
            if (rises[k] * 1.0e12 < 2.0 || (k > 0 && rises[k] <= rises[k - 1]))
                $fatal(1, "step: edge %0d of %s out of order", k, path);
        end
        $fclose(fd);

        // high for half the gap to the next edge, at most half a period
        #1;
        period = 1.0 / dut.fref;
        for (int k = 0; k < count; k++) begin
            high = 0.5 * period;
            if (k + 1 < count && 0.5 * (rises[k + 1] - rises[k]) < high)
                high = 0.5 * (rises[k + 1] - rises[k]);
            #(rises[k] * 1.0e12 - $realtime) ref_clk = 1;
            #((rises[k] + high) * 1.0e12 - $realtime) ref_clk = 0;
        end
        #(period * 1.0e12);
        $display("done");
        $finish(0);
    end

endmodule
