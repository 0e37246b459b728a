// ============================================================================
// cuplin_model.sv    Real-number model of the Cuplin loop
// ============================================================================

`timescale 1ps/1fs

module cuplin_model (
    input  logic       ref_clk,
    input  logic       en,
    input  logic       cpen,
    input  logic       preset,
    input  logic [2:0] nsel,
    input  logic [3:0] band,
    output logic       fb,
    output logic       up,
    output logic       dn,
    output logic       perr,
    output logic       vc_lo,
    output logic       vc_hi
);

    localparam int  BANDS     = 16;
    localparam int  POINTS    = 64;
    localparam real NEVER     = 1.0e30;
    localparam real TIE_S     = 1.0e-15;    // simulator precision
    localparam real HORIZON_S = 1.0e-6;     // longest prediction before a fresh look

    // ------------------------------------------------------------------------
    // Observable state (volts, hertz)
    // ------------------------------------------------------------------------
    real    vctrl, c2, cp_out, vc_int, vc, freq_hz;
    integer cs_units;
    integer fb_edges;

    // ------------------------------------------------------------------------
    // Parameters
    // ------------------------------------------------------------------------
    real fref, vdd, vref, vc_lo_th, vc_hi_th;
    real icp_up, icp_dn, cp_lo, cp_hi, t_reset;
    real cap1, res2, cap2, res4, cap4, res_vc, cap_vc;
    real cs, cs_extra, cap3;
    real delay_1, delay_2, delay_3;
    real fscale;
    integer vc_count, ctrl_count, ctrl_band;
    real vc_axis   [0:POINTS-1];
    real ficp      [0:POINTS-1];          // pump current over its value at V_ref
    real ctrl_axis [0:POINTS-1];
    real fctrl     [0:POINTS*POINTS-1];   // V_C row major
    real fband     [0:BANDS*POINTS-1];
    real band_scale [0:BANDS-1];          // set by a bench to drift each band on its own

    // ------------------------------------------------------------------------
    // Preset levels after en rises, optional
    // ------------------------------------------------------------------------
    // Deviations from the settled levels over the time since en rose, as the
    // analog top gives them: V_ref, its two thresholds, then cp_out, c2, vctrl,
    // vc_int and vc as the preset holds them. Without a table every level sits
    // at its settled value from time zero.
    localparam int LEVELS    = 8;
    localparam int START_MAX = 8192;
    integer start_rows;
    real    start_time  [0:START_MAX-1];
    real    start_level [0:START_MAX*LEVELS-1];
    real    en_rise_s;
    integer start_row;
    real    level_now   [0:LEVELS-1];
    real    vref_now, vc_lo_now, vc_hi_now;

    // ------------------------------------------------------------------------
    // Loop state
    // ------------------------------------------------------------------------
    real    theta;                      // oscillator cycles since the last fb rising edge
    integer divide;
    real    t_last;                     // seconds, time the state was last advanced to
    real    h_step;
    real    reset_due, fb_due;
    real    xor_start;
    logic   xor_high;
    logic   q1, q2, q3;                 // width detectors, cleared at each ref rising edge
    logic   d1, d2, d3;                 // latched decisions
    real    cs_in_use;
    logic   ref_seen, en_seen;
    logic   running;
    logic   ready;
    integer vc_segment, ctrl_segment, cell_vc;
    integer band_code;
    integer timer, timer_gen;
    real    predicted [0:4];            // state at the predicted fb edge
    real    predicted_time;
    real    phase0_s;                   // first fb rising edge at 1/fref + phase0_s

    // ------------------------------------------------------------------------
    // Parameter file
    // ------------------------------------------------------------------------
    // Text from '#' on and the line end are dropped
    function automatic string strip_comment(input string line);
        byte code;
        for (int i = 0; i < line.len(); i++) begin
            code = line[i];
            if (code == 8'h23 || code == 8'h0a || code == 8'h0d) return line.substr(0, i - 1);
        end
        return line;
    endfunction

    task automatic load_params(input string path);
        integer fd, fields, index, bnd, count, row;
        string  line, name, spaced, rest;
        real    value;
        logic   seen [0:26];
        logic   band_seen [0:BANDS*POINTS-1];
        logic   vc_seen [0:POINTS-1];
        logic   ficp_seen [0:POINTS-1];
        logic   ctrl_seen [0:POINTS-1];
        logic   fctrl_seen [0:POINTS*POINTS-1];
        string  names [0:26];

        names = '{"fref", "vdd", "vref", "vc_lo_th", "vc_hi_th", "icp_up", "icp_dn",
                  "cp_lo", "cp_hi", "t_reset", "c1", "r2", "c2", "r4", "c4", "rvc", "cvc",
                  "cs", "cs_extra", "c3", "delay_1", "delay_2", "delay_3", "vc_points",
                  "ctrl_points", "ctrl_band", "fscale"};
        foreach (seen[i]) seen[i] = 0;
        foreach (band_seen[i]) band_seen[i] = 0;
        foreach (vc_seen[i]) begin vc_seen[i] = 0; ctrl_seen[i] = 0; ficp_seen[i] = 0; end
        foreach (fctrl_seen[i]) fctrl_seen[i] = 0;
        fscale = 1.0;
        foreach (band_scale[i]) band_scale[i] = 1.0;

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cuplin_model: cannot open parameter file %s", path);
        count = 0;
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            line = strip_comment(line);
            name = "";
            fields = $sscanf(line, "%s %g", name, value);
            if (fields <= 0 || name == "") continue;
            if (fields != 2 || $sscanf(line, "%s %g %s", name, value, rest) == 3)
                $fatal(1, "cuplin_model: %s: expected 'name value' in line '%s'", path, line);
            count++;

            index = -1;
            foreach (names[i]) if (name == names[i]) index = i;
            if (index >= 0) begin
                seen[index] = 1;
                case (index)
                    0:  fref     = value;
                    1:  vdd      = value;
                    2:  vref     = value;
                    3:  vc_lo_th = value;
                    4:  vc_hi_th = value;
                    5:  icp_up   = value;
                    6:  icp_dn   = value;
                    7:  cp_lo    = value;
                    8:  cp_hi    = value;
                    9:  t_reset  = value;
                    10: cap1     = value;
                    11: res2     = value;
                    12: cap2     = value;
                    13: res4     = value;
                    14: cap4     = value;
                    15: res_vc   = value;
                    16: cap_vc   = value;
                    17: cs       = value;
                    18: cs_extra = value;
                    19: cap3     = value;
                    20: delay_1  = value;
                    21: delay_2  = value;
                    22: delay_3  = value;
                    23: vc_count   = $rtoi(value);
                    24: ctrl_count = $rtoi(value);
                    25: ctrl_band  = $rtoi(value);
                    26: fscale     = value;
                endcase
                continue;
            end

            // indexed keys: underscores become spaces so that %d stops at them
            spaced = name;
            for (int i = 0; i < spaced.len(); i++) if (spaced[i] == 8'h5f) spaced[i] = 8'h20;
            if ($sscanf(spaced, "fband %d %d", bnd, index) == 2
                    && name.substr(0, 5) == "fband_") begin
                if (bnd < 0 || bnd >= BANDS || index < 0 || index >= POINTS)
                    $fatal(1, "cuplin_model: %s: %s out of range", path, name);
                fband[bnd * POINTS + index] = value;
                band_seen[bnd * POINTS + index] = 1;
            end else if ($sscanf(spaced, "ficp %d", index) == 1 && name.substr(0, 4) == "ficp_") begin
                if (index < 0 || index >= POINTS) $fatal(1, "cuplin_model: %s: %s out of range", path, name);
                if (value <= 0.0) $fatal(1, "cuplin_model: %s: %s is not positive", path, name);
                ficp[index] = value;
                ficp_seen[index] = 1;
            end else if ($sscanf(spaced, "vc %d", index) == 1 && name.substr(0, 2) == "vc_") begin
                if (index < 0 || index >= POINTS) $fatal(1, "cuplin_model: %s: %s out of range", path, name);
                vc_axis[index] = value;
                vc_seen[index] = 1;
            end else if ($sscanf(spaced, "ctrl %d", index) == 1 && name.substr(0, 4) == "ctrl_") begin
                if (index < 0 || index >= POINTS) $fatal(1, "cuplin_model: %s: %s out of range", path, name);
                ctrl_axis[index] = value;
                ctrl_seen[index] = 1;
            end else if ($sscanf(spaced, "fctrl %d %d", row, index) == 2
                    && name.substr(0, 5) == "fctrl_") begin
                if (row < 0 || row >= POINTS || index < 0 || index >= POINTS)
                    $fatal(1, "cuplin_model: %s: %s out of range", path, name);
                fctrl[row * POINTS + index] = value;
                fctrl_seen[row * POINTS + index] = 1;
            end else if ($sscanf(spaced, "fctrl %d", index) == 1 && name.substr(0, 5) == "fctrl_")
                $fatal(1, "cuplin_model: %s: %s is a single-axis V_ctrl curve; the model needs fctrl_<k>_<m> at every V_C point, so rerun scripts/params.py",
                       path, name);
            else
                $fatal(1, "cuplin_model: %s: unknown key %s", path, name);
        end
        $fclose(fd);
        if (count == 0) $fatal(1, "cuplin_model: %s holds no values", path);

        // every key present, fscale (the last name) optional
        for (int i = 0; i < 26; i++)
            if (!seen[i]) $fatal(1, "cuplin_model: %s: missing key %s", path, names[i]);
        if (vc_count < 2 || vc_count > POINTS || ctrl_count < 2 || ctrl_count > POINTS)
            $fatal(1, "cuplin_model: %s: table sizes %0d and %0d out of range", path, vc_count, ctrl_count);
        for (int k = 0; k < vc_count; k++) begin
            if (!vc_seen[k]) $fatal(1, "cuplin_model: %s: missing key vc_%0d", path, k);
            if (!ficp_seen[k]) $fatal(1, "cuplin_model: %s: missing key ficp_%0d", path, k);
            if (k > 0 && vc_axis[k] <= vc_axis[k - 1])
                $fatal(1, "cuplin_model: %s: vc_%0d not ascending", path, k);
            for (int b = 0; b < BANDS; b++)
                if (!band_seen[b * POINTS + k])
                    $fatal(1, "cuplin_model: %s: missing key fband_%0d_%0d", path, b, k);
        end
        for (int m = 0; m < ctrl_count; m++) begin
            if (!ctrl_seen[m]) $fatal(1, "cuplin_model: %s: missing key ctrl_%0d", path, m);
            if (m > 0 && ctrl_axis[m] <= ctrl_axis[m - 1])
                $fatal(1, "cuplin_model: %s: ctrl_%0d not ascending", path, m);
            for (int k = 0; k < vc_count; k++)
                if (!fctrl_seen[k * POINTS + m])
                    $fatal(1, "cuplin_model: %s: missing key fctrl_%0d_%0d", path, k, m);
        end
        if (cap1 <= 0 || cap2 <= 0 || cap4 <= 0 || cap3 <= 0 || cap_vc <= 0 || res2 <= 0
                || res4 <= 0 || res_vc <= 0 || fref <= 0 || cp_lo <= 0 || cp_hi >= vdd)
            $fatal(1, "cuplin_model: %s: a filter value, fref or the pump compliance is out of range", path);
    endtask

    // Rows of `time d0 .. d7`, the first at time zero, times ascending
    task automatic load_start(input string path);
        integer fd, fields;
        string  line, rest;
        real    t, d [0:LEVELS-1];

        fd = $fopen(path, "r");
        if (fd == 0) $fatal(1, "cuplin_model: cannot open preset table %s", path);
        start_rows = 0;
        while (!$feof(fd)) begin
            line = "";
            void'($fgets(line, fd));
            line = strip_comment(line);
            fields = $sscanf(line, "%g %g %g %g %g %g %g %g %g %s", t, d[0], d[1], d[2], d[3],
                             d[4], d[5], d[6], d[7], rest);
            if (fields <= 0) continue;
            if (fields != LEVELS + 1)
                $fatal(1, "cuplin_model: %s: expected a time and %0d levels in line '%s'",
                       path, LEVELS, line);
            if (start_rows == START_MAX)
                $fatal(1, "cuplin_model: %s: more than %0d rows", path, START_MAX);
            if (start_rows == 0 && t != 0.0)
                $fatal(1, "cuplin_model: %s: the first row is not at time zero", path);
            if (start_rows > 0 && t <= start_time[start_rows - 1])
                $fatal(1, "cuplin_model: %s: times not ascending at row %0d", path, start_rows + 1);
            start_time[start_rows] = t;
            for (int k = 0; k < LEVELS; k++) start_level[start_rows * LEVELS + k] = d[k];
            start_rows++;
        end
        $fclose(fd);
        if (start_rows < 2) $fatal(1, "cuplin_model: %s holds fewer than two rows", path);
    endtask

    // Levels `since` seconds after en rose: the first row while en is low, the
    // last row's settled values past the table's end
    task levels_at(input real since);
        real u;
        if (start_rows == 0 || since >= start_time[start_rows - 1]) begin
            foreach (level_now[k]) level_now[k] = 0.0;
        end else if (since <= 0.0) begin
            foreach (level_now[k]) level_now[k] = start_level[k];
        end else begin
            while (start_row > 0 && since < start_time[start_row]) start_row--;
            while (start_row < start_rows - 2 && since >= start_time[start_row + 1]) start_row++;
            u = (since - start_time[start_row]) / (start_time[start_row + 1] - start_time[start_row]);
            foreach (level_now[k])
                level_now[k] = (1.0 - u) * start_level[start_row * LEVELS + k]
                               + u * start_level[(start_row + 1) * LEVELS + k];
        end
        vref_now  = vref + level_now[0];
        vc_lo_now = vc_lo_th + level_now[1];
        vc_hi_now = vc_hi_th + level_now[2];
    endtask

    // ------------------------------------------------------------------------
    // Oscillator tables
    // ------------------------------------------------------------------------
    // Value and slope of the table segment around v, flat beyond the ends
    task vc_segment_at(input integer b, input real v, output real value, output real slope);
        integer base;
        base = b * POINTS;
        if (v <= vc_axis[0]) begin
            value = fband[base];
            slope = 0.0;
        end else if (v >= vc_axis[vc_count - 1]) begin
            value = fband[base + vc_count - 1];
            slope = 0.0;
        end else begin
            while (vc_segment > 0 && v < vc_axis[vc_segment]) vc_segment--;
            while (vc_segment < vc_count - 2 && v >= vc_axis[vc_segment + 1]) vc_segment++;
            slope = (fband[base + vc_segment + 1] - fband[base + vc_segment])
                    / (vc_axis[vc_segment + 1] - vc_axis[vc_segment]);
            value = fband[base + vc_segment] + slope * (v - vc_axis[vc_segment]);
        end
        value = value * band_scale[b];
        slope = slope * band_scale[b];
    endtask

    // Bilinear V_ctrl ratio around (v_coarse, v_fine): value, slopes in V_ctrl
    // and V_C and the cross term of the cell, each axis flat beyond its ends
    task ctrl_cell_at(input real v_coarse, input real v_fine, output real value,
                      output real slope_fine, output real slope_coarse, output real slope_cross);
        integer row, col;
        real    u, t, width_c, width_f, q00, q01, q10, q11;
        logic   inside_c, inside_f;
        while (cell_vc > 0 && v_coarse < vc_axis[cell_vc]) cell_vc--;
        while (cell_vc < vc_count - 2 && v_coarse >= vc_axis[cell_vc + 1]) cell_vc++;
        while (ctrl_segment > 0 && v_fine < ctrl_axis[ctrl_segment]) ctrl_segment--;
        while (ctrl_segment < ctrl_count - 2 && v_fine >= ctrl_axis[ctrl_segment + 1]) ctrl_segment++;
        row = cell_vc;
        col = ctrl_segment;
        width_c = vc_axis[row + 1] - vc_axis[row];
        width_f = ctrl_axis[col + 1] - ctrl_axis[col];
        inside_c = v_coarse > vc_axis[0] && v_coarse < vc_axis[vc_count - 1];
        inside_f = v_fine > ctrl_axis[0] && v_fine < ctrl_axis[ctrl_count - 1];
        u = (v_coarse - vc_axis[row]) / width_c;
        t = (v_fine - ctrl_axis[col]) / width_f;
        if (u < 0.0) u = 0.0;
        if (u > 1.0) u = 1.0;
        if (t < 0.0) t = 0.0;
        if (t > 1.0) t = 1.0;

        q00 = fctrl[row * POINTS + col];
        q01 = fctrl[row * POINTS + col + 1];
        q10 = fctrl[(row + 1) * POINTS + col];
        q11 = fctrl[(row + 1) * POINTS + col + 1];
        value = (1.0 - u) * (1.0 - t) * q00 + (1.0 - u) * t * q01 + u * (1.0 - t) * q10 + u * t * q11;
        slope_fine   = inside_f ? ((1.0 - u) * (q01 - q00) + u * (q11 - q10)) / width_f : 0.0;
        slope_coarse = inside_c ? ((1.0 - t) * (q10 - q00) + t * (q11 - q01)) / width_c : 0.0;
        slope_cross  = (inside_c && inside_f) ? (q11 - q10 - q01 + q00) / (width_c * width_f) : 0.0;
    endtask

    task oscillator(input real v_coarse, input real v_fine, output real f);
        real f_coarse, k_coarse, f_fine, k_fine, k_across, k_cross;
        vc_segment_at(band_code, v_coarse, f_coarse, k_coarse);
        ctrl_cell_at(v_coarse, v_fine, f_fine, k_fine, k_across, k_cross);
        f = running ? fscale * f_coarse * f_fine : 0.0;
    endtask

    // ------------------------------------------------------------------------
    // Charge pump with its compliance
    // ------------------------------------------------------------------------
    // Pump current over V_C, interpolated, flat beyond the table's ends
    function real pump_scale(input real v_coarse);
        integer k;
        if (v_coarse <= vc_axis[0]) return ficp[0];
        if (v_coarse >= vc_axis[vc_count - 1]) return ficp[vc_count - 1];
        k = 0;
        while (k < vc_count - 2 && v_coarse >= vc_axis[k + 1]) k++;
        return ficp[k] + (ficp[k + 1] - ficp[k]) * (v_coarse - vc_axis[k])
               / (vc_axis[k + 1] - vc_axis[k]);
    endfunction

    // The source loses its current toward vdd and the sink toward 0 V, so a pump
    // pinned at one rail can always be pulled back. Both follow V_C through the
    // bias block's coarse-tail replica.
    function real pump(input real v_out, input real v_coarse);
        real source, sink, scale;
        if (cpen !== 1'b1 || !running || preset === 1'b1) return 0.0;
        source = 0.0;
        sink   = 0.0;
        scale  = pump_scale(v_coarse);
        if (up) begin
            source = icp_up * scale;
            if (v_out > cp_hi) source = source * (vdd - v_out) / (vdd - cp_hi);
            if (source < 0) source = 0.0;
        end
        if (dn) begin
            sink = icp_dn * scale;
            if (v_out < cp_lo) sink = sink * v_out / cp_lo;
            if (sink < 0) sink = 0.0;
        end
        return source - sink;
    endfunction

    // ------------------------------------------------------------------------
    // State equations, one Runge-Kutta step
    // ------------------------------------------------------------------------
    real rate_r2c1, rate_r4c1, rate_r2c2, rate_r4c4, rate_vc;
    real step_pump, step_fc, step_kc, step_ff, step_kf, step_kv, step_kx, step_vc, step_vctrl;

    // States s0 to s4 are cp_out, c2, vctrl, vc and theta. The stages are written
    // out because task calls dominate the run time in vvp. The pump's compliance
    // and the table cells are taken at the start of each step, which is exact
    // inside the compliance range and within a cell.
    task rk_step(inout real s0, s1, s2, s3, s4, input real h);
        real a0, a1, a2, a3, a4, b0, b1, b2, b3, b4;
        real c0, c1, c2x, c3, c4, e0, e1, e2, e3, e4;
        real x0, x1, x2, x3, half;
        half = 0.5 * h;
        step_pump = (up || dn) ? pump(s0, s3) / cap1 : 0.0;
        step_vc = s3;
        step_vctrl = s2;
        vc_segment_at(band_code, s3, step_fc, step_kc);
        ctrl_cell_at(s3, s2, step_ff, step_kf, step_kv, step_kx);
        if (!running) begin
            step_fc = 0.0;
            step_kc = 0.0;
        end

        a0 = step_pump - (s0 - s1) * rate_r2c1 - (s0 - s2) * rate_r4c1;
        a1 = (s0 - s1) * rate_r2c2;
        a2 = (s0 - s2) * rate_r4c4;
        a3 = (vc_int - s3) * rate_vc;
        a4 = step_fc * step_ff;

        x0 = s0 + half * a0; x1 = s1 + half * a1; x2 = s2 + half * a2; x3 = s3 + half * a3;
        b0 = step_pump - (x0 - x1) * rate_r2c1 - (x0 - x2) * rate_r4c1;
        b1 = (x0 - x1) * rate_r2c2;
        b2 = (x0 - x2) * rate_r4c4;
        b3 = (vc_int - x3) * rate_vc;
        b4 = (step_fc + step_kc * (x3 - step_vc))
             * (step_ff + step_kf * (x2 - step_vctrl)
                + (step_kv + step_kx * (x2 - step_vctrl)) * (x3 - step_vc));

        x0 = s0 + half * b0; x1 = s1 + half * b1; x2 = s2 + half * b2; x3 = s3 + half * b3;
        c0 = step_pump - (x0 - x1) * rate_r2c1 - (x0 - x2) * rate_r4c1;
        c1 = (x0 - x1) * rate_r2c2;
        c2x = (x0 - x2) * rate_r4c4;
        c3 = (vc_int - x3) * rate_vc;
        c4 = (step_fc + step_kc * (x3 - step_vc))
             * (step_ff + step_kf * (x2 - step_vctrl)
                + (step_kv + step_kx * (x2 - step_vctrl)) * (x3 - step_vc));

        x0 = s0 + h * c0; x1 = s1 + h * c1; x2 = s2 + h * c2x; x3 = s3 + h * c3;
        e0 = step_pump - (x0 - x1) * rate_r2c1 - (x0 - x2) * rate_r4c1;
        e1 = (x0 - x1) * rate_r2c2;
        e2 = (x0 - x2) * rate_r4c4;
        e3 = (vc_int - x3) * rate_vc;
        e4 = (step_fc + step_kc * (x3 - step_vc))
             * (step_ff + step_kf * (x2 - step_vctrl)
                + (step_kv + step_kx * (x2 - step_vctrl)) * (x3 - step_vc));

        s4 = s4 + fscale * h / 6.0 * (a4 + 2.0 * b4 + 2.0 * c4 + e4);
        s3 = s3 + h / 6.0 * (a3 + 2.0 * b3 + 2.0 * c3 + e3);

        // preset holds the fine filter
        if (preset !== 1'b1) begin
            s0 = s0 + h / 6.0 * (a0 + 2.0 * b0 + 2.0 * c0 + e0);
            s1 = s1 + h / 6.0 * (a1 + 2.0 * b1 + 2.0 * c1 + e1);
            s2 = s2 + h / 6.0 * (a2 + 2.0 * b2 + 2.0 * c2x + e2);
        end
    endtask

    // Equal sub-steps no longer than h_step, so an event lands on a step boundary
    task advance(input real t_to);
        integer steps;
        real    h, s0, s1, s2, s3, s4;
        if (t_to <= t_last) return;
        if (t_to <= predicted_time + TIE_S && t_to >= predicted_time - TIE_S) begin
            cp_out = predicted[0]; c2 = predicted[1]; vctrl = predicted[2];
            vc = predicted[3]; theta = predicted[4];
        end else begin
            steps = $rtoi((t_to - t_last) / h_step) + 1;
            h = (t_to - t_last) / steps;
            s0 = cp_out; s1 = c2; s2 = vctrl; s3 = vc; s4 = theta;
            repeat (steps) rk_step(s0, s1, s2, s3, s4, h);
            cp_out = s0; c2 = s1; vctrl = s2; vc = s3; theta = s4;
        end
        predicted_time = NEVER;
        t_last = t_to;
    endtask

    // Time at which theta reaches the next fb threshold, if before `limit`
    task predict_fb(input real limit, output real due);
        real s0, s1, s2, s3, s4, t, h, f0, f1, target;
        real r0, r1, r2, r3, r4;
        due = NEVER;
        predicted_time = NEVER;
        target = fb ? divide / 2.0 : divide;
        if (!running) return;
        if (theta >= target) begin
            due = t_last;
            return;
        end
        s0 = cp_out; s1 = c2; s2 = vctrl; s3 = vc; s4 = theta;
        t = t_last;
        while (t < limit) begin
            h = (limit - t < h_step) ? limit - t : h_step;
            r0 = s0; r1 = s1; r2 = s2; r3 = s3; r4 = s4;
            rk_step(s0, s1, s2, s3, s4, h);
            if (s4 >= target) begin
                f0 = fscale * step_fc * step_ff;
                // cubic Hermite through the step ends, solved by a few Newton steps,
                // then a partial step from the start gives the state at the edge
                oscillator(s3, s2, f1);
                due = t + crossing(r4, s4, f0 * h, f1 * h, target) * h;
                s0 = r0; s1 = r1; s2 = r2; s3 = r3; s4 = r4;
                if (due > t) rk_step(s0, s1, s2, s3, s4, due - t);
                predicted[0] = s0; predicted[1] = s1; predicted[2] = s2;
                predicted[3] = s3; predicted[4] = s4;
                predicted_time = due;
                return;
            end
            t = t + h;
        end
    endtask

    function real crossing(input real p0, p1, m0, m1, target);
        real u, a2, a3, p, dp;
        a2 = 3.0 * (p1 - p0) - 2.0 * m0 - m1;
        a3 = 2.0 * (p0 - p1) + m0 + m1;
        u = (target - p0) / (p1 - p0);
        repeat (3) begin
            p  = p0 + u * (m0 + u * (a2 + u * a3));
            dp = m0 + u * (2.0 * a2 + 3.0 * u * a3);
            if (dp > 0.0) u = u - (p - target) / dp;
            if (u < 0.0) u = 0.0;
            if (u > 1.0) u = 1.0;
        end
        return u;
    endfunction

    // ------------------------------------------------------------------------
    // PFD and width detectors
    // ------------------------------------------------------------------------
    // The extra sampling capacitors follow "A 4.2 GHz PLL Frequency Synthesizer
    // with an Adaptively Tuned Coarse Loop", Section IV.B, with the decisions
    // latched once a reference cycle as the scsw block does.
    task xor_update(input real now);
        logic level;
        level = up ^ dn;
        if (level && !xor_high) xor_start = now;
        if (!level && xor_high) begin
            if (now - xor_start > delay_1) q1 = 1;
            if (now - xor_start > delay_2) q2 = 1;
            if (now - xor_start > delay_3) q3 = 1;
        end
        xor_high = level;
    endtask

    task pfd_edge(input logic is_ref, input real now);
        if (reset_due < NEVER) return;          // edges inside the reset pulse are lost
        if (is_ref) up = 1; else dn = 1;
        xor_update(now);
        if (up && dn) reset_due = now + t_reset;
    endtask

    // Detectors hold a pulse still in progress across their clear
    task latch_decisions(input real now);
        real width;
        integer extra;
        width = xor_high ? now - xor_start : 0.0;
        d1 = q1 | (width > delay_1);
        d2 = q2 | (width > delay_2);
        d3 = q3 | (width > delay_3);
        q1 = width > delay_1;
        q2 = width > delay_2;
        q3 = width > delay_3;
        extra = int'(d1) + int'(d2) + int'(d3);
        cs_in_use = cs + cs_extra * extra;
        cs_units = 1 + 2 * extra;
    endtask

    // ------------------------------------------------------------------------
    // Event service
    // ------------------------------------------------------------------------
    // First fb rising edge at 1/fref + phase0, the oscillator taken at N fref
    task start_divider(input real phase0);
        divide = $isunknown(nsel) ? 16 : 16 + nsel;
        theta = -divide * phase0 * fref;
        while (theta >= divide) theta = theta - divide;
        fb = running && theta >= 0.0 && theta < divide / 2.0;
    endtask

    task service();
        real now, limit;
        logic done;
        now = $realtime * 1.0e-12;
        advance(now);
        running = (en === 1'b1);
        band_code = $isunknown(band) ? 0 : band;

        if (now == 0.0) start_divider(phase0_s);

        // internal events due now, in time order
        done = 0;
        while (!done) begin
            done = 1;
            if (reset_due <= now + TIE_S && reset_due <= fb_due) begin
                up = 0;
                dn = 0;
                reset_due = NEVER;
                xor_update(now);
                done = 0;
            end else if (fb_due <= now + TIE_S) begin
                fb_due = NEVER;
                if (fb) begin
                    fb = 0;
                end else begin
                    theta = theta - divide;
                    fb_edges = fb_edges + 1;
                    divide = $isunknown(nsel) ? divide : 16 + nsel;
                    fb = 1;
                    pfd_edge(0, now);
                end
                done = 0;
            end
        end

        // bias enable
        if (en_seen === 1'b1 && en !== 1'b1) begin
            fb = 0;
            theta = divide / 2.0;
        end
        if (en_seen !== 1'b1 && en === 1'b1) en_rise_s = now;
        en_seen = en;
        levels_at(en === 1'b1 ? now - en_rise_s : 0.0);

        // preset holds the fine filter and shorts C3
        if (preset === 1'b1) begin
            cp_out = vref + level_now[3];
            c2     = vref + level_now[4];
            vctrl  = vref + level_now[5];
            vc_int = vref + level_now[6];
        end

        // reference edges: PFD, decisions, comparators, then the integrator
        if (ref_clk === 1'b1 && ref_seen !== 1'b1) begin
            pfd_edge(1, now);
            latch_decisions(now);
            vc_lo = vc_int < vc_lo_now;
            vc_hi = vc_int > vc_hi_now;
        end
        // The flag reloads as the reference falls, as in scsw, so it holds still
        // across the rising edge at which the logic registers it.
        if (ref_clk === 1'b0 && ref_seen === 1'b1) perr = d1;

        // C2 node sampled in phase 1 and dumped onto C3 as phase 2 starts
        if (ref_clk === 1'b0 && ref_seen === 1'b1 && preset !== 1'b1) begin
            vc_int = vc_int + cs_in_use / cap3 * (c2 - vref_now);
            if (vc_int < 0.0) vc_int = 0.0;
            if (vc_int > vdd) vc_int = vdd;
        end
        ref_seen = ref_clk;
        oscillator(vc, vctrl, freq_hz);

        // next internal event
        limit = now + HORIZON_S;
        if (reset_due < limit) limit = reset_due;
        predict_fb(limit, fb_due);
        if (!running) fb = 0;
        arm(fb_due < reset_due ? fb_due : reset_due, limit);
    endtask

    // Stale timer events are told apart by their generation number
    task arm(input real due, input real limit);
        real wake;
        wake = (due < NEVER) ? due : limit;
        if (wake >= NEVER) return;
        if (wake < $realtime * 1.0e-12) wake = $realtime * 1.0e-12;
        timer_gen = timer_gen + 1;
        timer <= #((wake - $realtime * 1.0e-12) * 1.0e12) timer_gen;
    endtask

    always @(timer) if (ready && timer == timer_gen) service();

    always @(ref_clk or en or cpen or preset or nsel or band) if (ready) service();

    // ------------------------------------------------------------------------
    // Start-up
    // ------------------------------------------------------------------------
    initial begin
        string path;
        real   value;

        ready = 0;
        timer_gen = 0;
        if (!$value$plusargs("params=%s", path)) $fatal(1, "cuplin_model: +params=FILE is required");
        load_params(path);
        start_rows = 0;
        start_row = 0;
        en_rise_s = 0.0;
        if ($value$plusargs("preset_start=%s", path)) load_start(path);
        levels_at(0.0);

        // sub-step half the fastest filter time constant, at most 5 ns
        rate_r2c1 = 1.0 / (res2 * cap1);
        rate_r4c1 = 1.0 / (res4 * cap1);
        rate_r2c2 = 1.0 / (res2 * cap2);
        rate_r4c4 = 1.0 / (res4 * cap4);
        rate_vc   = 1.0 / (res_vc * cap_vc);
        h_step = 0.5 / (rate_r2c1 + rate_r4c1 + rate_r4c4);
        if (h_step > 5.0e-9) h_step = 5.0e-9;
        predicted_time = NEVER;

        // initial state, cp_out following V_ctrl unless given
        vctrl = vref + level_now[5]; c2 = vref + level_now[4]; cp_out = vref + level_now[3];
        vc_int = vref + level_now[6]; vc = vref + level_now[7];
        if ($value$plusargs("vctrl0=%f", value)) begin vctrl = value; cp_out = value; end
        if ($value$plusargs("c20=%f", value)) c2 = value;
        if ($value$plusargs("cp_out0=%f", value)) cp_out = value;
        if ($value$plusargs("vc_int0=%f", value)) vc_int = value;
        if ($value$plusargs("vc0=%f", value)) vc = value;
        phase0_s = 0.0;
        if ($value$plusargs("phase0_s=%f", value)) phase0_s = value;

        // loop at rest
        vc_segment = 0;
        ctrl_segment = 0;
        cell_vc = 0;
        t_last = 0.0;
        reset_due = NEVER;
        fb_due = NEVER;
        xor_high = 0;
        xor_start = 0.0;
        {q1, q2, q3, d1, d2, d3} = 6'b0;
        cs_in_use = cs;
        cs_units = 1;
        fb_edges = 0;
        up = 0; dn = 0; perr = 0; vc_lo = 0; vc_hi = 0;
        ref_seen = 1'bx;
        en_seen = 1'bx;
        running = (en === 1'b1);
        divide = 16;
        band_code = 0;
        start_divider(phase0_s);
        ready = 1;
        service();
    end

endmodule
