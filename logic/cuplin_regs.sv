// ============================================================================
// cuplin_regs.sv    Register port
// ============================================================================

`timescale 1ps/1fs

module cuplin_regs (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       reg_we,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    output logic [7:0] reg_rdata,

    output logic       run,
    output logic       monitor,
    output logic       restart,
    output logic       recal,
    output logic [2:0] divide,
    output logic       divide_change,
    output logic       override,
    output logic [3:0] override_band,
    output logic [7:0] tolerance,

    input  logic [3:0] band,
    input  logic       locked,
    input  logic       lost,
    input  logic       cal_fail,
    input  logic       searching,
    input  logic       failed,
    input  logic       vc_lo,
    input  logic       vc_hi,
    input  logic [9:0] count,
    input  logic       timeout,
    output logic [2:0] table_ratio,
    input  logic [3:0] table_band,
    input  logic [4:0] unavailable,
    input  logic [2:0] fail_ratio
);

    // ------------------------------------------------------------------------
    // Map
    // ------------------------------------------------------------------------

    localparam logic [3:0] CONTROL    = 4'h0;
    localparam logic [3:0] DIVIDE     = 4'h1;
    localparam logic [3:0] BAND       = 4'h2;
    localparam logic [3:0] STATUS     = 4'h3;
    localparam logic [3:0] COUNT      = 4'h4;
    localparam logic [3:0] COUNT_TOP  = 4'h5;
    localparam logic [3:0] TOLERANCE  = 4'h6;
    localparam logic [3:0] CAL_STATUS = 4'h7;
    localparam logic [3:0] TABLE      = 4'h8;

    logic       write_divide;
    logic [4:0] ratio;

    assign ratio        = reg_wdata[4:0];
    assign write_divide = reg_we && reg_addr == DIVIDE && reg_wdata[7:5] == 3'b000 &&
                          ratio >= 5'd16 && ratio <= 5'd20;
    assign table_ratio  = reg_addr[2:0];

    // ------------------------------------------------------------------------
    // Write
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            run           <= 1'b1;
            monitor       <= 1'b1;
            restart       <= 1'b0;
            recal         <= 1'b0;
            divide        <= 3'd4;
            divide_change <= 1'b0;
            override      <= 1'b0;
            override_band <= 4'd8;
            tolerance     <= 8'd6;
        end else begin
            restart       <= 1'b0;
            recal         <= 1'b0;
            divide_change <= 1'b0;

            if (reg_we && reg_addr == CONTROL) begin
                run     <= reg_wdata[0];
                monitor <= reg_wdata[1];
                restart <= reg_wdata[2];
                recal   <= reg_wdata[3];
            end

            if (write_divide) begin
                divide        <= 3'(ratio - 5'd16);
                divide_change <= (3'(ratio - 5'd16) != divide);
            end

            if (reg_we && reg_addr == BAND) begin
                override      <= reg_wdata[7];
                override_band <= reg_wdata[3:0];
            end

            if (reg_we && reg_addr == TOLERANCE)
                tolerance <= reg_wdata;
        end

    // ------------------------------------------------------------------------
    // Read, one clock after the address
    // ------------------------------------------------------------------------

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reg_rdata <= '0;
        else case (reg_addr)
            CONTROL:    reg_rdata <= {6'd0, monitor, run};
            DIVIDE:     reg_rdata <= {3'd0, 2'b10, divide};
            BAND:       reg_rdata <= {override, 3'd0, band};
            STATUS:     reg_rdata <= {1'b0, failed, vc_hi, vc_lo, searching, cal_fail, lost, locked};
            COUNT:      reg_rdata <= count[7:0];
            COUNT_TOP:  reg_rdata <= {timeout, 5'd0, count[9:8]};
            TOLERANCE:  reg_rdata <= tolerance;
            CAL_STATUS: reg_rdata <= {fail_ratio, unavailable};
            default:    reg_rdata <= (reg_addr >= TABLE && reg_addr <= TABLE + 4'd4) ?
                                     {4'd0, table_band} : 8'd0;
        endcase

endmodule
