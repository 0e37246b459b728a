// ============================================================================
// cuplin_counter.sv    Divided-clock frequency counter
// ============================================================================

`timescale 1ps/1fs

module cuplin_counter #(
    parameter int WINDOW    = 64,
    parameter int DONE_WAIT = 32,
    parameter int CLEAR     = 4
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       start,
    output logic       busy,
    output logic       done,
    output logic       timeout,
    output logic [9:0] count
);

    typedef enum logic [1:0] {IDLE, OPEN, WAIT, CLEAR_FB} state_t;

    state_t     state;
    logic [6:0] timer;
    logic       window;
    logic       fb_clear;
    logic       fb_rst_n;

    logic       window_meta, window_fb, window_last;
    logic       done_toggle;
    logic [9:0] fb_count;

    logic       done_meta, done_ref, done_last;

    assign busy     = (state != IDLE);

    // The clear is released on the reference clock, not synchronised to fb.
    // The window is low whenever it is released, so every divided-clock flop
    // already loads its reset value and a late release cannot change a state.
    assign fb_rst_n = rst_n & ~fb_clear;

    // ------------------------------------------------------------------------
    // Divided-clock side
    // ------------------------------------------------------------------------

    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            window_meta <= 1'b0;
            window_fb   <= 1'b0;
            window_last <= 1'b0;
            done_toggle <= 1'b0;
            fb_count    <= '0;
        end else begin
            window_meta <= window;
            window_fb   <= window_meta;
            window_last <= window_fb;

            if (window_fb && !window_last)
                fb_count <= 10'd1;
            else if (window_fb && fb_count != '1)
                fb_count <= fb_count + 10'd1;

            if (!window_fb && window_last)
                done_toggle <= ~done_toggle;
        end

    // ------------------------------------------------------------------------
    // Reference side
    // ------------------------------------------------------------------------

    // A stopped divided clock never returns done, so the wait is bounded and
    // the divided-clock side is then cleared asynchronously with its toggles.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state     <= IDLE;
            timer     <= '0;
            window    <= 1'b0;
            fb_clear  <= 1'b0;
            done      <= 1'b0;
            timeout   <= 1'b0;
            count     <= '0;
            done_meta <= 1'b0;
            done_ref  <= 1'b0;
            done_last <= 1'b0;
        end else begin
            done <= 1'b0;

            if (state == CLEAR_FB) begin
                done_meta <= 1'b0;
                done_ref  <= 1'b0;
                done_last <= 1'b0;
            end else begin
                done_meta <= done_toggle;
                done_ref  <= done_meta;
                done_last <= done_ref;
            end

            case (state)
                IDLE:
                    if (start) begin
                        window <= 1'b1;
                        timer  <= 7'(WINDOW - 1);
                        state  <= OPEN;
                    end

                OPEN:
                    if (timer == '0) begin
                        window <= 1'b0;
                        timer  <= 7'(DONE_WAIT - 1);
                        state  <= WAIT;
                    end else
                        timer <= timer - 7'd1;

                WAIT:
                    if (done_ref != done_last) begin
                        count   <= fb_count;
                        timeout <= 1'b0;
                        done    <= 1'b1;
                        state   <= IDLE;
                    end else if (timer == '0) begin
                        count    <= '0;
                        timeout  <= 1'b1;
                        fb_clear <= 1'b1;
                        timer    <= 7'(CLEAR - 1);
                        state    <= CLEAR_FB;
                    end else
                        timer <= timer - 7'd1;

                CLEAR_FB:
                    if (timer == '0) begin
                        fb_clear <= 1'b0;
                        done     <= 1'b1;
                        state    <= IDLE;
                    end else
                        timer <= timer - 7'd1;

                default:
                    state <= IDLE;
            endcase
        end

endmodule
