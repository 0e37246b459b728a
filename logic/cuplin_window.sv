// ============================================================================
// cuplin_window.sv    V_C window monitor
// ============================================================================

`timescale 1ps/1fs

module cuplin_window #(
    parameter int HOLD = 256
) (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic vc_lo,
    input  logic vc_hi,
    output logic drift
);

    logic [7:0] held;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            held  <= '0;
            drift <= 1'b0;
        end else begin
            drift <= 1'b0;
            if (!enable || !(vc_lo || vc_hi))
                held <= '0;
            else if (held == 8'(HOLD - 1)) begin
                held  <= '0;
                drift <= 1'b1;
            end else
                held <= held + 8'd1;
        end

endmodule
