// ============================================================================
// cuplin_table.sv    Stored band for each divide ratio
// ============================================================================

`timescale 1ps/1fs

module cuplin_table (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       write,
    input  logic       follow,
    input  logic       write_fail,
    input  logic [2:0] write_ratio,
    input  logic [3:0] write_band,
    input  logic [2:0] ratio,
    output logic [3:0] band,
    output logic       available,
    output logic [4:0] unavailable,
    input  logic [2:0] read_ratio,
    output logic [3:0] read_band
);

    logic [3:0] entry [5];
    logic [4:0] valid;
    logic       known;
    logic [5:0] shift;

    // Signed move of the searched entry, from its stored band to the new one
    always_comb begin
        known = 1'b0;
        shift = '0;
        for (int k = 0; k < 5; k++)
            if (write_ratio == 3'(k)) begin
                known = valid[k];
                shift = {2'b00, write_band} - {2'b00, entry[k]};
            end
    end

    function automatic logic [3:0] moved(input logic [3:0] stored, input logic [5:0] by);
        logic [5:0] sum;
        sum = {2'b00, stored} + by;
        if (sum[5])
            return 4'd0;
        else if (sum[4])
            return 4'd15;
        return sum[3:0];
    endfunction

    // ------------------------------------------------------------------------
    // Entries
    // ------------------------------------------------------------------------

    // A search at one ratio after start-up moves every stored band by as many
    // bands as its own entry moved, clamped to the band range, because drift
    // moves the whole ring. A failed search keeps the table, except that a
    // failing start-up search marks its ratio unavailable.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            for (int k = 0; k < 5; k++)
                entry[k] <= 4'd8;
            valid <= 5'b11111;
        end else if (write && write_ratio < 3'd5) begin
            if (!follow) begin
                for (int k = 0; k < 5; k++)
                    if (write_ratio == 3'(k)) begin
                        valid[k] <= !write_fail;
                        if (!write_fail)
                            entry[k] <= write_band;
                    end
            end else if (!write_fail) begin
                for (int k = 0; k < 5; k++)
                    if (write_ratio == 3'(k)) begin
                        valid[k] <= 1'b1;
                        entry[k] <= write_band;
                    end else if (known && valid[k])
                        entry[k] <= moved(entry[k], shift);
            end
        end

    // ------------------------------------------------------------------------
    // Read
    // ------------------------------------------------------------------------

    // Ratios past 20 read the middle band, unavailable
    always_comb begin
        band      = 4'd8;
        available = 1'b0;
        read_band = 4'd8;
        for (int k = 0; k < 5; k++) begin
            if (ratio == 3'(k)) begin
                band      = entry[k];
                available = valid[k];
            end
            if (read_ratio == 3'(k))
                read_band = entry[k];
        end
    end

    assign unavailable = ~valid;

endmodule
