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
    output logic       cal_fail
);
endmodule
