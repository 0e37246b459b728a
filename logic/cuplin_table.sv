// ============================================================================
// cuplin_table.sv    Stored band for each divide ratio
// ============================================================================

`timescale 1ps/1fs

module cuplin_table (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic [2:0] write_ratio,
    input  logic [3:0] write_band,
    input  logic [2:0] ratio,
    output logic [3:0] band,
    input  logic [2:0] read_ratio,
    output logic [3:0] read_band
);

    logic [3:0] entry [5];

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int k = 0; k < 5; k++)
                entry[k] <= 4'd8;
        end else if (write && write_ratio < 3'd5)
            entry[write_ratio] <= write_band;

    // Ratios past 20 read the middle band
    always_comb begin
        band      = 4'd8;
        read_band = 4'd8;
        for (int k = 0; k < 5; k++) begin
            if (ratio == 3'(k))
                band = entry[k];
            if (read_ratio == 3'(k))
                read_band = entry[k];
        end
    end

endmodule
