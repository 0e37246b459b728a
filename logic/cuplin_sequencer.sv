// ============================================================================
// cuplin_sequencer.sv    Start-up, calibration and lock sequencer
// ============================================================================

`timescale 1ps/1fs

// While en is low V_ref and the preset filter sit near the supply, and they
// settle through the reference ladder. The bias wait is sized for that, not
// for the bias current, so the first count sees V_ref within a tenth of a
// count of its settled value at every corner.
module cuplin_sequencer #(
    parameter int BIAS_WAIT   = 2048,
    parameter int PRESET_WAIT = 32,
    parameter int SWITCH_WAIT = 16,
    parameter int LOCK_WAIT   = 8192
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       run,
    input  logic       restart,
    input  logic       recal,
    input  logic       monitor,
    input  logic [2:0] divide,
    input  logic       divide_change,
    input  logic       override,
    input  logic [3:0] override_band,

    input  logic       drift,
    input  logic       locked_now,
    input  logic       loss,
    output logic       lock_enable,
    output logic       monitor_enable,

    output logic       search_start,
    output logic       search_cancel,
    input  logic       search_finish,
    input  logic       search_fail,
    input  logic [3:0] search_band,

    output logic       table_write,
    output logic       table_follow,
    output logic [2:0] table_ratio,
    input  logic [3:0] table_band,
    input  logic       table_available,

    output logic       en,
    output logic       cpen,
    output logic       preset,
    output logic [2:0] nsel,
    output logic [3:0] band,
    output logic       locked,
    output logic       lost,
    output logic       cal_fail,
    output logic       searching,
    output logic       failed,
    output logic [2:0] fail_ratio
);

    typedef enum logic [3:0] {
        OFF, BIAS, PRESET, SWITCH, SEARCH, SELECT, HOLD, CLOSE, ACQUIRE, LOCKED, FAILED
    } state_t;

    state_t      state;
    logic [13:0] timer;
    logic        lost_flag, fail_flag;
    logic        every_ratio;
    logic [2:0]  ratio;
    logic        in_search;
    logic        has_band;

    assign in_search      = (state == SWITCH) || (state == SEARCH);
    assign lock_enable    = (state == ACQUIRE) || (state == LOCKED);
    // The monitor also watches acquisition: a band that V_C cannot reach within
    // the window loses lock first and must still lead to a new search.
    assign monitor_enable = ((state == ACQUIRE) || (state == LOCKED)) && monitor;
    assign has_band       = table_available || override;
    assign search_cancel  = (state != SEARCH);
    assign table_ratio    = ratio;
    assign table_write    = (state == SEARCH) && search_finish;
    assign table_follow   = !every_ratio;

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= OFF;
            timer        <= '0;
            every_ratio  <= 1'b1;
            ratio        <= '0;
            search_start <= 1'b0;
            fail_flag    <= 1'b0;
            fail_ratio   <= '0;
            lost_flag    <= 1'b0;
        end else begin
            search_start <= 1'b0;

            if (!run)
                state <= OFF;

            else if (restart || state == OFF) begin
                state       <= BIAS;
                timer       <= 14'(BIAS_WAIT - 1);
                every_ratio <= 1'b1;
                fail_flag   <= 1'b0;
                fail_ratio  <= '0;
                lost_flag   <= 1'b0;

            end else if (recal && state != BIAS && !in_search) begin
                state       <= PRESET;
                timer       <= 14'(PRESET_WAIT - 1);
                every_ratio <= 1'b0;

            end else case (state)
                BIAS:
                    if (timer != '0)
                        timer <= timer - 14'd1;
                    else begin
                        state <= PRESET;
                        timer <= 14'(PRESET_WAIT - 1);
                    end

                PRESET:
                    if (timer != '0)
                        timer <= timer - 14'd1;
                    else if (override)
                        state <= CLOSE;
                    else begin
                        ratio <= every_ratio ? 3'd0 : divide;
                        timer <= 14'(SWITCH_WAIT - 1);
                        state <= SWITCH;
                    end

                // The divider takes a new ratio at its next cycle boundary
                SWITCH:
                    if (timer != '0)
                        timer <= timer - 14'd1;
                    else begin
                        search_start <= 1'b1;
                        state        <= SEARCH;
                    end

                // A failed search flags its ratio and the sequence goes on
                SEARCH:
                    if (search_finish) begin
                        if (search_fail) begin
                            fail_flag  <= 1'b1;
                            fail_ratio <= ratio;
                        end
                        if (every_ratio && ratio != 3'd4) begin
                            ratio <= ratio + 3'd1;
                            timer <= 14'(SWITCH_WAIT - 1);
                            state <= SWITCH;
                        end else
                            state <= SELECT;
                    end

                // The table takes the last result on entry, so the band is
                // looked up one cycle later
                SELECT:
                    if (has_band)
                        state <= CLOSE;
                    else
                        state <= HOLD;

                // No band for the selected ratio: held at preset until the ratio
                // or the override gives one
                HOLD:
                    if (has_band)
                        state <= CLOSE;

                CLOSE: begin
                    timer <= 14'(LOCK_WAIT - 1);
                    state <= ACQUIRE;
                end

                ACQUIRE:
                    if (divide_change && has_band)
                        state <= CLOSE;
                    else if (divide_change)
                        state <= HOLD;
                    else if (drift) begin
                        every_ratio <= 1'b0;
                        timer       <= 14'(PRESET_WAIT - 1);
                        state       <= PRESET;
                    end else if (locked_now) begin
                        lost_flag <= 1'b0;
                        state     <= LOCKED;
                    end else if (timer == '0) begin
                        lost_flag <= 1'b1;
                        state     <= FAILED;
                    end else
                        timer <= timer - 14'd1;

                LOCKED:
                    if (divide_change && has_band)
                        state <= CLOSE;
                    else if (divide_change)
                        state <= HOLD;
                    else if (loss) begin
                        lost_flag <= 1'b1;
                        timer     <= 14'(LOCK_WAIT - 1);
                        state     <= ACQUIRE;
                    end else if (drift) begin
                        every_ratio <= 1'b0;
                        timer       <= 14'(PRESET_WAIT - 1);
                        state       <= PRESET;
                    end

                FAILED:
                    state <= FAILED;

                default:
                    state <= OFF;
            endcase
        end

    // ------------------------------------------------------------------------
    // Outputs
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            en        <= 1'b0;
            cpen      <= 1'b0;
            preset    <= 1'b1;
            nsel      <= 3'd4;
            band      <= 4'd8;
            locked    <= 1'b0;
            searching <= 1'b0;
            failed    <= 1'b0;
            lost      <= 1'b0;
            cal_fail  <= 1'b0;
        end else begin
            en        <= (state != OFF);
            cpen      <= (state == CLOSE) || (state == ACQUIRE) || (state == LOCKED);
            preset    <= !((state == CLOSE) || (state == ACQUIRE) || (state == LOCKED));
            nsel      <= in_search ? ratio : divide;
            band      <= in_search ? search_band :
                         override  ? override_band : table_band;
            locked    <= (state == LOCKED);
            searching <= in_search;
            failed    <= (state == FAILED);
            lost      <= lost_flag;
            cal_fail  <= fail_flag;
        end

endmodule
