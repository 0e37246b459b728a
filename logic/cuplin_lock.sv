// ============================================================================
// cuplin_lock.sv    Lock and loss-of-lock detector
// ============================================================================

`timescale 1ps/1fs

module cuplin_lock #(
    parameter int QUIET = 64,
    parameter int LOSS  = 4
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic perr,
    output logic locked,
    output logic loss
);

    logic [5:0] quiet;
    logic [6:0] history;
    logic [7:0] recent;
    logic [3:0] flags;

    assign recent = {history[6:0], perr};

    always_comb begin
        flags = '0;
        for (int k = 0; k < 8; k++)
            flags = flags + {3'b000, recent[k]};
    end

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            locked  <= 1'b0;
            loss    <= 1'b0;
            quiet   <= '0;
            history <= '0;
        end else begin
            loss <= 1'b0;

            if (!enable) begin
                locked  <= 1'b0;
                quiet   <= '0;
                history <= '0;

            // Acquire
            end else if (!locked) begin
                history <= '0;
                if (perr)
                    quiet <= '0;
                else if (quiet == 6'(QUIET - 1))
                    locked <= 1'b1;
                else
                    quiet <= quiet + 6'd1;

            // Hold
            end else begin
                history <= recent[6:0];
                if (flags >= 4'(LOSS)) begin
                    locked  <= 1'b0;
                    loss    <= 1'b1;
                    quiet   <= '0;
                    history <= '0;
                end
            end
        end

endmodule
