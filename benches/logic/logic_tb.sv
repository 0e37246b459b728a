// ============================================================================
// logic_tb.sv    Self-checking logic bench around the loop model
// ============================================================================

`timescale 1ps/1fs

`define WAIT_UNTIL(condition, limit) \
    waited = 0; \
    while (!(condition) && waited < (limit)) begin \
        @(negedge ref_clk); \
        waited++; \
    end

module logic_tb;

    // ------------------------------------------------------------------------
    // Bench constants
    // ------------------------------------------------------------------------

    localparam int  HALF_PS       = 10000;
    localparam real FREF_HZ       = 50.0e6;
    localparam int  TARGET        = 64;
    localparam real BAND_SLACK    = 2.0;          // counts, one of quantisation each way
    localparam real FREQ_TOL      = 1.0e-3;
    localparam int  START_LIMIT   = 20000;        // reference cycles, each bound below
    localparam int  RELOCK_LIMIT  = 6000;
    localparam int  FAIL_LIMIT    = 6000;
    localparam int  LOSS_LIMIT    = 200;
    localparam int  DRIFT_LIMIT   = 60000;
    localparam int  SEARCH_ONE    = 1000;
    localparam int  SETTLE        = 256;
    localparam int  HOLD          = 256;          // window monitor
    localparam int  STRETCH_PS    = 5000;
    localparam int  STRETCHES     = 16;
    localparam real DRIFT_STEP    = 4.0e-5;       // fscale change each reference cycle
    localparam real DRIFT_FLOOR   = 0.3;
    localparam real DRIFT_CEILING = 3.0;
    localparam real FOLLOW_SCALE  = 0.72;         // band frequencies after a large drift
    localparam int  FOLLOW_CYCLES = 2000;
    localparam int  FOLLOW_BANDS  = 2;            // least move of the searched band
    localparam real REACH_TOP     = 0.88;         // band 0 over the target of N = 20
    localparam real REACH_FLOOR   = 0.3;          // rerun search with every band out of reach
    localparam int  ALL_LIMIT     = 6000;         // every start-up search, fb held

    localparam logic [3:0] CONTROL    = 4'h0;
    localparam logic [3:0] DIVIDE     = 4'h1;
    localparam logic [3:0] BAND       = 4'h2;
    localparam logic [3:0] STATUS     = 4'h3;
    localparam logic [3:0] COUNT      = 4'h4;
    localparam logic [3:0] COUNT_TOP  = 4'h5;
    localparam logic [3:0] TOLERANCE  = 4'h6;
    localparam logic [3:0] CAL_STATUS = 4'h7;
    localparam logic [3:0] TABLE      = 4'h8;

    // ------------------------------------------------------------------------
    // Reference with an optional stretch of its low phase
    // ------------------------------------------------------------------------

    logic ref_clk = 1'b0;
    int   stretch = 0;

    initial forever begin
        #(HALF_PS) ref_clk = 1'b1;
        #(HALF_PS) ref_clk = 1'b0;
        if (stretch > 0) begin
            stretch--;
            #(STRETCH_PS);
        end
    end

    // ------------------------------------------------------------------------
    // Logic and model, with the divided clock held where a case asks
    // ------------------------------------------------------------------------

    logic       rst_n     = 1'b1;
    logic       reg_we    = 1'b0;
    logic [3:0] reg_addr  = '0;
    logic [7:0] reg_wdata = '0;
    logic [7:0] reg_rdata;

    logic       en, cpen, preset, up, dn, perr, vc_lo, vc_hi;
    logic       fb_model, fb_logic;
    logic       fb_held  = 1'b0;
    logic       fb_level = 1'b0;
    logic [2:0] nsel;
    logic [3:0] band;
    logic       locked, lost, cal_fail, searching;

    assign fb_logic = fb_held ? fb_level : fb_model;

    cuplin_ctrl ctrl (
        .clk (ref_clk), .rst_n, .fb (fb_logic), .vc_lo, .vc_hi, .perr,
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .en, .cpen, .preset, .nsel, .band, .locked, .lost, .cal_fail, .searching
    );

    cuplin_model model (
        .ref_clk, .en, .cpen, .preset, .nsel, .band,
        .fb (fb_model), .up, .dn, .perr, .vc_lo, .vc_hi
    );

    // ------------------------------------------------------------------------
    // Parameter file, for the expected bands
    // ------------------------------------------------------------------------

    localparam int POINTS = 64;

    real p_fscale, p_vref, p_vc_lo_th, p_vc_hi_th;
    int  p_vc_count, p_ctrl_count;
    real p_vc    [POINTS];
    real p_ctrl  [POINTS];
    real p_fband [16 * POINTS];

    function automatic string strip_comment(input string line);
        for (int i = 0; i < line.len(); i++)
            if (line[i] == "#") return line.substr(0, i - 1);
        return line;
    endfunction

    function automatic string spaced_name(input string name);
        string spaced;
        spaced = name;
        for (int i = 0; i < spaced.len(); i++)
            if (spaced[i] == "_") spaced[i] = " ";
        return spaced;
    endfunction

    task automatic read_params(input string path);
        int    fd, fields, b, k;
        string line, name, spaced;
        real   value;

        p_fscale = 1.0;
        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "logic_tb: cannot open %s", path);
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            line = strip_comment(line);
            name = "";
            fields = $sscanf(line, "%s %g", name, value);
            if (fields != 2) continue;
            spaced = spaced_name(name);
            if (name == "fscale")           p_fscale     = value;
            else if (name == "vref")        p_vref       = value;
            else if (name == "vc_lo_th")    p_vc_lo_th   = value;
            else if (name == "vc_hi_th")    p_vc_hi_th   = value;
            else if (name == "vc_points")   p_vc_count   = $rtoi(value);
            else if (name == "ctrl_points") p_ctrl_count = $rtoi(value);
            else if (name.substr(0, 5) == "fband_" && $sscanf(spaced, "fband %d %d", b, k) == 2)
                p_fband[b * POINTS + k] = value;
            else if (name.substr(0, 2) == "vc_" && $sscanf(spaced, "vc %d", k) == 1)
                p_vc[k] = value;
            else if (name.substr(0, 4) == "ctrl_" && $sscanf(spaced, "ctrl %d", k) == 1)
                p_ctrl[k] = value;
        end
        $fclose(fd);
        if (p_vc_count < 2 || p_ctrl_count < 2)
            $fatal(1, "logic_tb: %s holds no oscillator tables", path);
    endtask

    function automatic real band_at_vref(input int b);
        if (p_vref <= p_vc[0]) return p_fband[b * POINTS];
        for (int k = 0; k < p_vc_count - 1; k++)
            if (p_vref < p_vc[k + 1])
                return p_fband[b * POINTS + k] + (p_vref - p_vc[k]) / (p_vc[k + 1] - p_vc[k]) *
                       (p_fband[b * POINTS + k + 1] - p_fband[b * POINTS + k]);
        return p_fband[b * POINTS + p_vc_count - 1];
    endfunction

    // Oscillator at V_C = V_ctrl = V_ref, as the search sees it
    function automatic real band_hz(input int b, input real scale);
        return scale * band_at_vref(b);
    endfunction

    function automatic real count_error(input int b, input int divide, input real scale);
        real counts;
        counts = TARGET * band_hz(b, scale) / (divide * FREF_HZ);
        return (counts > TARGET) ? counts - TARGET : TARGET - counts;
    endfunction

    function automatic real best_error(input int divide, input real scale);
        real best;
        best = 1.0e9;
        for (int b = 0; b < 16; b++)
            if (count_error(b, divide, scale) < best) best = count_error(b, divide, scale);
        return best;
    endfunction

    // ------------------------------------------------------------------------
    // Case bookkeeping
    // ------------------------------------------------------------------------

    string case_name;
    int    cases         = 0;
    int    failures      = 0;
    int    case_failures = 0;
    int    waited;
    real   scale;

    task automatic open_case(input string name);
        case_name     = name;
        case_failures = 0;
        cases++;
        $display("# case %s", name);
        $fflush();
    endtask

    task automatic check(input bit ok, input string what);
        if (!ok) begin
            failures++;
            case_failures++;
            $display("FAIL %s %s", case_name, what);
        end
    endtask

    task automatic close_case();
        $display("CASE %s %s %0d", case_name, case_failures == 0 ? "PASS" : "FAIL", case_failures);
        $fflush();
    endtask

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

    // ------------------------------------------------------------------------
    // Shared checks
    // ------------------------------------------------------------------------

    function automatic int followed(input int stored, input int shift);
        if (stored + shift < 0) return 0;
        if (stored + shift > 15) return 15;
        return stored + shift;
    endfunction

    task automatic check_calibration(input logic [7:0] expected, input string what);
        logic [7:0] data;
        read_reg(CAL_STATUS, data);
        check(data === expected, $sformatf("%s: calibration status %b, %b expected", what, data,
                                           expected));
    endtask

    task automatic check_table(input real scale);
        check_table_of(scale, 5'b00000);
    endtask

    // Ratios in skip are out of reach and not checked
    task automatic check_table_of(input real scale, input logic [4:0] skip);
        logic [7:0] entry;
        for (int k = 0; k < 5; k++) begin
            if (skip[k]) continue;
            read_reg(TABLE + 4'(k), entry);
            $display("# ratio %0d: band %0d, %.2f counts off (best %.2f)", 16 + k, entry,
                     count_error(int'(entry), 16 + k, scale), best_error(16 + k, scale));
            check(count_error(int'(entry), 16 + k, scale) <= best_error(16 + k, scale) + BAND_SLACK,
                  $sformatf("band %0d is not the nearest for ratio %0d", entry, 16 + k));
        end
    endtask

    task automatic check_lock(input int divide, input string what);
        real error;
        check(locked === 1'b1, {what, ": not locked"});
        repeat (SETTLE) @(negedge ref_clk);
        error = model.freq_hz / (divide * FREF_HZ) - 1.0;
        $display("# %s: divide %0d, band %0d, frequency error %.2e, vc %.4f V", what, divide,
                 band, error, model.vc);
        check(locked === 1'b1 && lost === 1'b0, {what, ": lock not held"});
        check(error < FREQ_TOL && error > -FREQ_TOL, {what, ": frequency off"});
        check(model.vc > p_vc_lo_th && model.vc < p_vc_hi_th, {what, ": V_C outside the window"});
    endtask

    task automatic start_up(input int divide);
        rst_n = 1'b0;
        repeat (4) @(negedge ref_clk);
        rst_n = 1'b1;
        write_reg(DIVIDE, 8'(divide));
    endtask

    // Two cycles for the pulse to reach the sequencer and clear cal_fail
    task automatic restart();
        write_reg(CONTROL, 8'h07);
        repeat (2) @(negedge ref_clk);
    endtask

    // ------------------------------------------------------------------------
    // Cases
    // ------------------------------------------------------------------------

    task automatic cold_start(input int divide);
        open_case($sformatf("cold_start_%0d", divide));
        start_up(divide);
        `WAIT_UNTIL(locked || cal_fail, START_LIMIT)
        $display("# locked after %0d reference cycles", waited);
        check(cal_fail === 1'b0, "cal_fail set");
        check(nsel === 3'(divide - 16), "divider not at the written ratio");
        check_lock(divide, "cold start");
        check_table(scale);
        check_calibration(8'h00, "cold start");
        close_case();
    endtask

    // Cycles to lock in waited, and whether a search ran meanwhile
    task automatic wait_for_lock(input int limit, output bit searched);
        searched = 0;
        waited   = 0;
        while (!locked && waited < limit) begin
            @(negedge ref_clk);
            searched |= searching;
            waited++;
        end
    endtask

    task automatic divide_step(input string name, input int from, input int to);
        logic [7:0] stored;
        bit         searched;

        open_case(name);
        check(locked === 1'b1 && nsel === 3'(from - 16), "not locked at the starting ratio");
        read_reg(TABLE + 4'(to - 16), stored);
        write_reg(DIVIDE, 8'(to));
        @(negedge ref_clk);
        check(band === stored[3:0], $sformatf("band %0d, stored band %0d", band, stored));
        check(nsel === 3'(to - 16), "divider ratio not applied");
        `WAIT_UNTIL(!locked, 4)
        check(locked === 1'b0, "lock detection not restarted");

        wait_for_lock(RELOCK_LIMIT, searched);
        $display("# %0d to %0d: relocked after %0d reference cycles", from, to, waited);
        check(!searched, "searched on a divide change");
        check_lock(to, "after the divide change");
        close_case();
    endtask

    task automatic loss_and_relock();
        logic [3:0] held_band;
        bit         searched;

        open_case("loss_and_relock");
        held_band = band;
        stretch = STRETCHES;
        `WAIT_UNTIL(lost, LOSS_LIMIT)
        check(lost === 1'b1 && locked === 1'b0, "loss of lock not flagged");

        wait_for_lock(RELOCK_LIMIT, searched);
        $display("# relocked after %0d reference cycles", waited);
        check(!searched, "searched on a loss of lock");
        check(band === held_band, "band changed");
        check(lost === 1'b0, "lost still set after relock");
        check_lock(int'(nsel) + 16, "relock");
        close_case();
    endtask

    task automatic register_map();
        logic [7:0] data;
        logic [3:0] used;
        int         count;
        bit         searched;
        logic [7:0] invalid  [4];
        logic [3:0] unmapped [3];

        invalid  = '{8'd15, 8'd21, 8'd0, 8'h92};
        unmapped = '{4'hd, 4'he, 4'hf};
        open_case("register_map");

        // Defaults and read-back
        read_reg(CONTROL, data);
        check(data === 8'h03, $sformatf("control reads %h", data));
        read_reg(TOLERANCE, data);
        check(data === 8'd6, $sformatf("tolerance reads %0d", data));
        write_reg(TOLERANCE, 8'd9);
        read_reg(TOLERANCE, data);
        check(data === 8'd9, "tolerance not written");
        write_reg(TOLERANCE, 8'd6);
        write_reg(CONTROL, 8'h01);
        read_reg(CONTROL, data);
        check(data === 8'h01, "monitor bit not cleared");
        write_reg(CONTROL, 8'h03);
        read_reg(CONTROL, data);
        check(data === 8'h03, "monitor bit not set");

        // Divide ratio, with writes out of range ignored
        read_reg(DIVIDE, data);
        check(data === 8'(int'(nsel) + 16), $sformatf("divide reads %0d", data));
        for (int i = 0; i < 4; i++) begin
            write_reg(DIVIDE, invalid[i]);
            read_reg(DIVIDE, data);
            check(data === 8'(int'(nsel) + 16), $sformatf("divide took %0d", invalid[i]));
        end

        // Status against the ports
        read_reg(STATUS, data);
        check(data === {1'b0, 1'b0, vc_hi, vc_lo, searching, cal_fail, lost, locked},
              $sformatf("status reads %b", data));
        check(data[0] === 1'b1, "status not locked");

        // Last count, within the tolerance of the target
        read_reg(COUNT, data);
        count = int'(data);
        read_reg(COUNT_TOP, data);
        count += 256 * int'(data[1:0]);
        check(data[7] === 1'b0, "last count timed out");
        check(count >= TARGET - 6 && count <= TARGET + 6, $sformatf("last count %0d", count));

        // Band override and read-back
        used = band;
        read_reg(BAND, data);
        check(data === {4'b0000, used}, $sformatf("band reads %h", data));
        write_reg(BAND, 8'h80 | 8'(used ^ 4'h5));
        @(negedge ref_clk);
        check(band === (used ^ 4'h5), "override not applied");
        read_reg(BAND, data);
        check(data === (8'h80 | 8'(used ^ 4'h5)), $sformatf("band reads %h under override", data));
        write_reg(BAND, 8'h00);
        @(negedge ref_clk);
        check(band === used, "override not released");

        // Unmapped addresses
        for (int i = 0; i < 3; i++) begin
            read_reg(unmapped[i], data);
            check(data === 8'h00, $sformatf("address %h reads %h", unmapped[i], data));
        end

        // Recalibration of the current ratio alone
        write_reg(CONTROL, 8'h0b);
        `WAIT_UNTIL(searching, 64)
        check(searching === 1'b1, "recal did not search");
        `WAIT_UNTIL(!searching, 4 * SEARCH_ONE)
        check(waited < SEARCH_ONE, $sformatf("recal searched for %0d cycles", waited));
        `WAIT_UNTIL(locked || cal_fail, RELOCK_LIMIT)
        check(cal_fail === 1'b0, "cal_fail after recal");
        check_lock(int'(nsel) + 16, "recal");

        // Restart under override, with no search
        used = band;
        write_reg(BAND, 8'h80 | 8'(used));
        restart();
        wait_for_lock(START_LIMIT, searched);
        check(!searched, "searched under override");
        check(band === used, "override band not in use");
        check_lock(int'(nsel) + 16, "restart under override");
        write_reg(BAND, 8'h00);

        // Run bit off and on again
        write_reg(CONTROL, 8'h02);
        repeat (3) @(negedge ref_clk);
        check(en === 1'b0 && cpen === 1'b0 && locked === 1'b0, "run off leaves the loop on");
        write_reg(CONTROL, 8'h03);
        `WAIT_UNTIL(locked || cal_fail, START_LIMIT)
        check(cal_fail === 1'b0, "cal_fail after run on");
        check_lock(int'(nsel) + 16, "run on");
        close_case();
    endtask

    task automatic stopped_divided_clock();
        logic [7:0] data;

        open_case("stopped_divided_clock");

        // Held low from the start of the searches
        fb_held  = 1'b1;
        fb_level = 1'b0;
        restart();
        `WAIT_UNTIL(cal_fail, FAIL_LIMIT)
        $display("# held low: cal_fail after %0d reference cycles", waited);
        check(cal_fail === 1'b1, "held low: cal_fail not set");
        `WAIT_UNTIL(!searching, ALL_LIMIT)
        repeat (SETTLE) @(negedge ref_clk);
        check(searching === 1'b0 && locked === 1'b0, "held low: still searching or locked");
        check(preset === 1'b1 && cpen === 1'b0, "held low: loop not held at preset");
        read_reg(COUNT_TOP, data);
        check(data[7] === 1'b1, "held low: timeout not flagged");
        check_calibration({3'd4, 5'b11111}, "held low");

        // Held high in the middle of a counting window
        fb_held = 1'b0;
        restart();
        `WAIT_UNTIL(ctrl.counter.state == ctrl.counter.OPEN && ctrl.counter.fb_count > 10'd20, FAIL_LIMIT)
        fb_level = 1'b1;
        fb_held  = 1'b1;
        `WAIT_UNTIL(cal_fail, FAIL_LIMIT)
        $display("# held high: cal_fail after %0d reference cycles", waited);
        check(cal_fail === 1'b1, "held high: cal_fail not set");
        `WAIT_UNTIL(!searching, ALL_LIMIT)
        repeat (SETTLE) @(negedge ref_clk);
        check(searching === 1'b0 && locked === 1'b0, "held high: still searching or locked");
        check_calibration({3'd4, 5'b11111}, "held high");

        // Running again
        fb_held  = 1'b0;
        fb_level = 1'b0;
        restart();
        `WAIT_UNTIL(locked || cal_fail, START_LIMIT)
        check(cal_fail === 1'b0, "restart: cal_fail set");
        check_lock(int'(nsel) + 16, "restart");
        check_table(scale);
        check_calibration(8'h00, "restart");
        close_case();
    endtask

    task automatic window_drift(input string name, input real step, input bit monitor_off);
        logic [7:0] entry;
        logic [7:0] old_entry [5];
        logic [7:0] new_entry [5];
        int         ratio, changed, length, held, shift;
        bit         flag, flag_seen;
        real        reach;

        open_case(name);
        scale = p_fscale;
        model.fscale = scale;
        start_up(20);
        `WAIT_UNTIL(locked || cal_fail, START_LIMIT)
        check(locked === 1'b1, "not locked before the drift");
        ratio = int'(nsel);
        for (int k = 0; k < 5; k++) begin
            read_reg(TABLE + 4'(k), entry);
            old_entry[k] = entry;
        end

        // Slow drift of every band, which V_C follows while the loop tracks.
        // With the monitor off at first, the flag is held twice the monitor's
        // count before the monitor is turned on.
        if (monitor_off) write_reg(CONTROL, 8'h01);
        flag_seen = 0;
        held      = 0;
        waited    = 0;
        while (!searching && waited < DRIFT_LIMIT && scale > DRIFT_FLOOR && scale < DRIFT_CEILING) begin
            @(negedge ref_clk);
            flag       = (step > 0.0) ? vc_lo : vc_hi;
            flag_seen |= flag;
            held       = flag ? held + 1 : 0;
            if (monitor_off && held == 2 * HOLD) begin
                write_reg(CONTROL, 8'h03);
                monitor_off = 0;
            end
            scale = scale + step;
            model.fscale = scale;
            waited++;
        end
        $display("# search after %0d reference cycles of drift, fscale %.4f", waited, scale);
        check(!monitor_off, searching ? "searched with the monitor off" : "flag not held with the monitor off");
        check(searching === 1'b1, "no search on drift");
        check(flag_seen, (step > 0.0) ? "vc_lo never seen" : "vc_hi never seen");

        length = 0;
        while (searching && length < 4 * SEARCH_ONE) begin
            @(negedge ref_clk);
            length++;
        end
        check(length < SEARCH_ONE, $sformatf("search took %0d cycles, more than one ratio", length));

        // A drift far enough to leave the window can also leave every band out
        // of reach, and then the search must end in cal_fail. Within one count
        // of the tolerance either outcome is accepted.
        read_reg(TOLERANCE, entry);
        reach = best_error(ratio + 16, scale);
        `WAIT_UNTIL(locked || cal_fail, RELOCK_LIMIT)
        $display("# after the drift search: best band %.2f counts off, tolerance %0d, cal_fail %0b",
                 reach, entry, cal_fail);
        if (reach > real'(entry) + 1.0) begin
            check(cal_fail === 1'b1, "no cal_fail with every band out of reach");
            check(searching === 1'b0, "search still running after cal_fail");
            repeat (4) @(negedge ref_clk);
            check(cpen === 1'b1 && band === old_entry[ratio][3:0], "loop not closed on the kept band");
            for (int k = 0; k < 5; k++) begin
                read_reg(TABLE + 4'(k), entry);
                check(entry === old_entry[k], "table changed by a failed search");
            end
            check_calibration({3'(ratio), 5'b00000}, "failed rerun");
            close_case();
            return;
        end
        if (reach > real'(entry) - 1.0 && cal_fail === 1'b1) begin
            $display("# best band at the tolerance: cal_fail accepted");
            close_case();
            return;
        end
        check(cal_fail === 1'b0, "cal_fail after the drift search");
        check_lock(ratio + 16, "after the drift search");

        changed = 0;
        for (int k = 0; k < 5; k++) begin
            read_reg(TABLE + 4'(k), entry);
            new_entry[k] = entry;
        end
        shift = int'(new_entry[ratio]) - int'(old_entry[ratio]);
        for (int k = 0; k < 5; k++)
            if (int'(new_entry[k]) != followed(int'(old_entry[k]), shift)) changed++;
        $display("# searched band moved by %0d, %0d other entries off that move", shift, changed);
        check(new_entry[ratio] !== old_entry[ratio], "entry of the current ratio not updated");
        check(changed == 0, "entries of other ratios did not follow the searched one");
        check(band === new_entry[ratio][3:0], "band is not the new entry");
        check(count_error(int'(new_entry[ratio]), ratio + 16, scale) <=
              best_error(ratio + 16, scale) + BAND_SLACK, "new band is not the nearest");
        close_case();
    endtask

    task automatic out_of_reach();
        open_case("out_of_reach");
        start_up(20);
        `WAIT_UNTIL(cal_fail, START_LIMIT)
        $display("# cal_fail %0b after %0d reference cycles, band %0d", cal_fail, waited, band);
        check(cal_fail === 1'b1, "cal_fail not set");

        // Every ratio is searched, and none has a band
        `WAIT_UNTIL(!searching, ALL_LIMIT)
        repeat (SETTLE) @(negedge ref_clk);
        check(searching === 1'b0 && locked === 1'b0 && cal_fail === 1'b1, "search still running");
        check(preset === 1'b1 && cpen === 1'b0, "loop not held at preset");
        check_calibration({3'd4, 5'b11111}, "every ratio");

        // A restart fails again and does not hang
        restart();
        check(cal_fail === 1'b0, "restart did not clear cal_fail");
        `WAIT_UNTIL(cal_fail, START_LIMIT)
        `WAIT_UNTIL(!searching, ALL_LIMIT)
        check(cal_fail === 1'b1 && searching === 1'b0, "second search did not end in cal_fail");
        close_case();
    endtask

    // Band 0 below the reach of N = 20 alone: the other ratios calibrate and lock
    task automatic one_ratio_out_of_reach();
        logic [7:0] data;
        bit         searched;

        open_case("one_ratio_out_of_reach");
        scale = p_fscale * REACH_TOP * 20.0 * FREF_HZ / band_hz(0, p_fscale);
        model.fscale = scale;
        $display("# band 0 at %.1f MHz, best count errors %.2f at N = 19 and %.2f at N = 20",
                 band_hz(0, scale) / 1.0e6, best_error(19, scale), best_error(20, scale));
        check(best_error(20, scale) > 7.0 && best_error(19, scale) < 5.0,
              "the scale does not leave N = 20 alone out of reach");

        start_up(18);
        `WAIT_UNTIL(locked, START_LIMIT)
        $display("# locked %0b, cal_fail %0b after %0d reference cycles", locked, cal_fail, waited);
        check(cal_fail === 1'b1, "cal_fail not set");
        check_lock(18, "one ratio out of reach");
        check_table_of(scale, 5'b10000);
        check_calibration({3'd4, 5'b10000}, "N = 20 out of reach");
        read_reg(STATUS, data);
        check(data[2] === 1'b1 && data[6] === 1'b0, $sformatf("status reads %b", data));

        // A step to the ratio without a band holds the loop without a search
        write_reg(DIVIDE, 8'd20);
        searched = 0;
        repeat (SETTLE) begin
            @(negedge ref_clk);
            searched |= searching;
        end
        check(!searched, "searched on a step to a ratio without a band");
        check(locked === 1'b0 && preset === 1'b1 && cpen === 1'b0, "not held at preset at N = 20");

        // and a step back to a ratio with a band locks again
        write_reg(DIVIDE, 8'd17);
        wait_for_lock(RELOCK_LIMIT, searched);
        $display("# 20 to 17: locked after %0d reference cycles", waited);
        check(!searched, "searched on the step back");
        check_lock(17, "back to a ratio with a band");

        // A start at the ratio without a band waits at preset
        start_up(20);
        `WAIT_UNTIL(cal_fail, START_LIMIT)
        `WAIT_UNTIL(!searching, ALL_LIMIT)
        repeat (SETTLE) @(negedge ref_clk);
        check(locked === 1'b0 && searching === 1'b0 && preset === 1'b1, "start at N = 20 not held");
        check_calibration({3'd4, 5'b10000}, "start at N = 20");
        write_reg(DIVIDE, 8'd19);
        `WAIT_UNTIL(locked, RELOCK_LIMIT)
        check_lock(19, "start at N = 20, then 19");
        check_table_of(scale, 5'b10000);

        scale = p_fscale;
        model.fscale = scale;
        close_case();
    endtask

    // A large drift with the monitor off, then one search at N = 18 that
    // moves its band by several bands: every entry must follow
    task automatic drift_follow();
        logic [7:0] entry;
        logic [7:0] old_entry [5];
        logic [7:0] new_entry [5];
        int         shift, off, length;
        real        start;
        bit         searched;

        open_case("drift_follow");
        scale = p_fscale;
        model.fscale = scale;
        start_up(18);
        `WAIT_UNTIL(locked || cal_fail, START_LIMIT)
        check(locked === 1'b1 && cal_fail === 1'b0, "not locked before the drift");
        for (int k = 0; k < 5; k++) begin
            read_reg(TABLE + 4'(k), entry);
            old_entry[k] = entry;
        end

        write_reg(CONTROL, 8'h01);
        start = scale;
        for (int k = 1; k <= FOLLOW_CYCLES; k++) begin
            @(negedge ref_clk);
            scale = start * (1.0 + (FOLLOW_SCALE - 1.0) * k / FOLLOW_CYCLES);
            model.fscale = scale;
        end
        check(searching === 1'b0, "searched with the monitor off");
        write_reg(CONTROL, 8'h03);
        `WAIT_UNTIL(searching, 4 * HOLD)
        $display("# search %0d cycles after the monitor was turned on", waited);
        check(searching === 1'b1, "no search after the drift");
        length = 0;
        while (searching && length < 4 * SEARCH_ONE) begin
            @(negedge ref_clk);
            length++;
        end
        check(length < SEARCH_ONE, $sformatf("search took %0d cycles, more than one ratio", length));
        `WAIT_UNTIL(locked || cal_fail, RELOCK_LIMIT)
        check(cal_fail === 1'b0, "cal_fail after the drift search");
        check_lock(18, "after the drift search");

        off = 0;
        for (int k = 0; k < 5; k++) begin
            read_reg(TABLE + 4'(k), entry);
            new_entry[k] = entry;
        end
        shift = int'(new_entry[2]) - int'(old_entry[2]);
        for (int k = 0; k < 5; k++) begin
            $display("# ratio %0d: band %0d before, %0d after, %0d expected", 16 + k, old_entry[k],
                     new_entry[k], followed(int'(old_entry[k]), shift));
            if (int'(new_entry[k]) != followed(int'(old_entry[k]), shift)) off++;
        end
        check(shift <= -FOLLOW_BANDS || shift >= FOLLOW_BANDS,
              $sformatf("the drift moved the searched band by %0d only", shift));
        check(count_error(int'(new_entry[2]), 18, scale) <= best_error(18, scale) + BAND_SLACK,
              "searched band is not the nearest");
        check(off == 0, $sformatf("%0d entries did not follow the searched one", off));
        check_calibration(8'h00, "after the drift");

        // The step to 19 loads the moved entry and locks without a search
        write_reg(DIVIDE, 8'd19);
        @(negedge ref_clk);
        check(band === new_entry[3][3:0], $sformatf("band %0d, moved entry %0d", band, new_entry[3]));
        `WAIT_UNTIL(!locked, 4)
        check(locked === 1'b0, "lock detection not restarted");
        wait_for_lock(RELOCK_LIMIT, searched);
        $display("# 18 to 19 after the drift: relocked after %0d reference cycles", waited);
        check(!searched, "searched on the step after the drift");
        check_lock(19, "18 to 19 after the drift");

        scale = p_fscale;
        model.fscale = scale;
        close_case();
    endtask

    // A rerun search with every band out of reach keeps the table and flags
    task automatic rerun_out_of_reach();
        logic [7:0] entry;
        logic [7:0] data;
        logic [7:0] old_entry [5];

        open_case("rerun_out_of_reach");
        scale = p_fscale;
        model.fscale = scale;
        start_up(18);
        `WAIT_UNTIL(locked || cal_fail, START_LIMIT)
        check(locked === 1'b1 && cal_fail === 1'b0, "not locked before the drift");
        for (int k = 0; k < 5; k++) begin
            read_reg(TABLE + 4'(k), entry);
            old_entry[k] = entry;
        end

        scale = p_fscale * REACH_FLOOR;
        model.fscale = scale;
        `WAIT_UNTIL(cal_fail, DRIFT_LIMIT)
        $display("# cal_fail after %0d reference cycles, best band %.2f counts off", waited,
                 best_error(18, scale));
        check(cal_fail === 1'b1, "no cal_fail from the rerun search");
        repeat (4) @(negedge ref_clk);
        check(searching === 1'b0 && cpen === 1'b1 && band === old_entry[2][3:0],
              "loop not closed on the kept band");
        for (int k = 0; k < 5; k++) begin
            read_reg(TABLE + 4'(k), entry);
            check(entry === old_entry[k], $sformatf("entry of ratio %0d changed", 16 + k));
        end
        check_calibration({3'd2, 5'b00000}, "failed rerun at N = 18");
        read_reg(STATUS, data);
        check(data[6] === 1'b0, "sequencer stopped");

        // Back in reach, the kept band locks again
        scale = p_fscale;
        model.fscale = scale;
        `WAIT_UNTIL(locked && !searching, DRIFT_LIMIT)
        $display("# relocked after %0d reference cycles", waited);
        check_lock(18, "back in reach");
        check(band === old_entry[2][3:0], "band not the kept one");
        close_case();
    endtask

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    initial begin
        string path, which;
        int    order [5];

        order = '{16, 17, 19, 20, 18};
        if (!$value$plusargs("params=%s", path)) $fatal(1, "logic_tb: +params=FILE is required");
        if (!$value$plusargs("case=%s", which)) which = "nominal";
        read_params(path);
        scale = p_fscale;

        if (which == "nominal") begin
            foreach (order[i]) cold_start(order[i]);
            divide_step("divide_one_step", 18, 19);
            divide_step("divide_three_steps_down", 19, 16);
            divide_step("divide_four_steps_up", 16, 20);
            loss_and_relock();
            register_map();
            stopped_divided_clock();
            window_drift("window_drift_low", DRIFT_STEP, 0);
            window_drift("window_drift_high", -DRIFT_STEP, 1);
        end else if (which == "calibration") begin
            drift_follow();
            one_ratio_out_of_reach();
            rerun_out_of_reach();
        end else if (which == "reach")
            out_of_reach();
        else
            $fatal(1, "logic_tb: unknown case set %s", which);

        $display("SUMMARY cases %0d failures %0d cal_fail %0d", cases, failures, cal_fail === 1'b1);
        $finish(0);
    end

endmodule
