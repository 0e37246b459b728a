// ============================================================================
// cuplin_ctrl.sv    Cuplin control logic top
// ============================================================================

`timescale 1ps/1fs

module cuplin_ctrl (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       vc_lo,
    input  logic       vc_hi,
    input  logic       perr,
    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,
    output logic       en,
    output logic       cpen,
    output logic       preset,
    output logic [2:0] nsel,
    output logic [3:0] band,
    output logic       locked,
    output logic       lost,
    output logic       cal_fail,
    output logic       searching
);

    logic       run, monitor, restart, recal, divide_change, override;
    logic [2:0] divide;
    logic [3:0] override_band;
    logic [7:0] tolerance;
    logic       failed;

    logic       vc_lo_q, vc_hi_q, perr_q;
    logic       drift, locked_now, loss, lock_enable, monitor_enable;

    logic       search_start, search_cancel, search_finish, search_fail;
    logic [3:0] search_band, search_result;

    logic       count_start, count_busy, count_done, count_timeout;
    logic [9:0] count;

    logic       table_write, table_follow, table_available;
    logic [2:0] table_ratio, read_ratio, fail_ratio;
    logic [3:0] table_band, read_band;
    logic [4:0] unavailable;

    // ------------------------------------------------------------------------
    // Comparator and phase-error flags
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) {vc_lo_q, vc_hi_q, perr_q} <= 3'b000;
        else        {vc_lo_q, vc_hi_q, perr_q} <= {vc_lo, vc_hi, perr};

    // ------------------------------------------------------------------------
    // Units
    // ------------------------------------------------------------------------

    cuplin_regs regs (
        .clk, .rst_n,
        .reg_we, .reg_addr, .reg_wdata, .reg_rdata,
        .run, .monitor, .restart, .recal, .divide, .divide_change,
        .override, .override_band, .tolerance,
        .band, .locked, .lost, .cal_fail, .searching, .failed,
        .vc_lo (vc_lo_q), .vc_hi (vc_hi_q),
        .count, .timeout (count_timeout),
        .table_ratio (read_ratio), .table_band (read_band),
        .unavailable, .fail_ratio
    );

    cuplin_sequencer sequencer (
        .clk, .rst_n,
        .run, .restart, .recal, .monitor, .divide, .divide_change,
        .override, .override_band,
        .drift, .locked_now, .loss, .lock_enable, .monitor_enable,
        .search_start, .search_cancel, .search_finish, .search_fail, .search_band,
        .table_write, .table_follow, .table_ratio, .table_band, .table_available,
        .en, .cpen, .preset, .nsel, .band,
        .locked, .lost, .cal_fail, .searching, .failed, .fail_ratio
    );

    cuplin_search search (
        .clk, .rst_n,
        .start (search_start), .cancel (search_cancel), .tolerance,
        .band (search_band), .finish (search_finish),
        .result (search_result), .fail (search_fail),
        .count_start, .count_busy, .count_done, .count
    );

    cuplin_counter counter (
        .clk, .rst_n, .fb,
        .start (count_start), .busy (count_busy), .done (count_done),
        .timeout (count_timeout), .count
    );

    cuplin_table band_table (
        .clk, .rst_n,
        .write (table_write), .follow (table_follow), .write_fail (search_fail),
        .write_ratio (table_ratio), .write_band (search_result),
        .ratio (divide), .band (table_band), .available (table_available), .unavailable,
        .read_ratio, .read_band
    );

    cuplin_window window (
        .clk, .rst_n,
        .enable (monitor_enable), .vc_lo (vc_lo_q), .vc_hi (vc_hi_q),
        .drift
    );

    cuplin_lock lock (
        .clk, .rst_n,
        .enable (lock_enable), .perr (perr_q),
        .locked (locked_now), .loss
    );

endmodule
