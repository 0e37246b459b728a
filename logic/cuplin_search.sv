// ============================================================================
// cuplin_search.sv    Binary band search on divided-clock counts
// ============================================================================

`timescale 1ps/1fs

module cuplin_search #(
    parameter int TARGET = 64,
    parameter int SETTLE = 16
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       cancel,
    input  logic [7:0] tolerance,
    output logic [3:0] band,
    output logic       finish,
    output logic [3:0] result,
    output logic       fail,

    output logic       count_start,
    input  logic       count_busy,
    input  logic       count_done,
    input  logic [9:0] count
);

    typedef enum logic [1:0] {IDLE, SETTLE_BAND, MEASURE, DECIDE} state_t;

    state_t     state;
    logic [4:0] timer;
    logic [1:0] bit_index;
    logic       neighbour;
    logic [3:0] code;
    logic [9:0] best_error;

    logic [9:0] error;
    logic       keep;
    logic [3:0] settled;

    // A higher band code gives a lower frequency, so a count at or above the
    // target keeps the trial bit and moves the search towards slower bands.
    assign error   = (count >= 10'(TARGET)) ? count - 10'(TARGET) : 10'(TARGET) - count;
    assign keep    = (count >= 10'(TARGET));
    assign settled = keep ? band : code;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state       <= IDLE;
            timer       <= '0;
            bit_index   <= '0;
            neighbour   <= 1'b0;
            code        <= '0;
            band        <= 4'd8;
            best_error  <= '0;
            result      <= 4'd8;
            fail        <= 1'b0;
            finish      <= 1'b0;
            count_start <= 1'b0;
        end else begin
            finish      <= 1'b0;
            count_start <= 1'b0;

            // A restart in the middle of a search drops it. The counter may
            // still be counting, and the next search waits for it.
            if (cancel)
                state <= IDLE;
            else case (state)
                IDLE:
                    if (start) begin
                        code      <= '0;
                        band      <= 4'b1000;
                        bit_index <= 2'd3;
                        neighbour <= 1'b0;
                        fail      <= 1'b0;
                        timer     <= 5'(SETTLE - 1);
                        state     <= SETTLE_BAND;
                    end

                SETTLE_BAND:
                    if (timer != '0)
                        timer <= timer - 5'd1;
                    else if (!count_busy) begin
                        count_start <= 1'b1;
                        state       <= MEASURE;
                    end

                MEASURE:
                    if (count_done)
                        state <= DECIDE;

                DECIDE: begin
                    timer <= 5'(SETTLE - 1);
                    state <= SETTLE_BAND;

                    // Successive approximation
                    if (!neighbour && bit_index != '0) begin
                        code      <= settled;
                        band      <= settled | (4'b0001 << (bit_index - 2'd1));
                        bit_index <= bit_index - 2'd1;

                    // Last bit: the neighbour not yet counted is counted next
                    end else if (!neighbour) begin
                        code       <= settled;
                        result     <= band;
                        best_error <= error;
                        neighbour  <= 1'b1;
                        if (keep && band != 4'hf)
                            band <= band + 4'd1;
                        else if (!keep)
                            band <= code;
                        else begin
                            fail   <= (error > 10'(tolerance));
                            finish <= 1'b1;
                            state  <= IDLE;
                        end

                    // Closer of the two, the lower code on a tie
                    end else begin
                        if ((band == code && error <= best_error) ||
                            (band != code && error <  best_error)) begin
                            result <= band;
                            fail   <= (error > 10'(tolerance));
                        end else
                            fail   <= (best_error > 10'(tolerance));
                        finish <= 1'b1;
                        state  <= IDLE;
                    end
                end

                default:
                    state <= IDLE;
            endcase
        end

endmodule
