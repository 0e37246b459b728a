presc testbench
* ============================================================================
* presc.sp    Prescaler ratio, speed and power
* ============================================================================

.param fin = 1.3e9

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdut    vdd_dut  0  {vdd}
Vdrv    vdd_drv  0  {vdd}
Vss     vss      0  0

* ----------------------------------------------------------------------------
* Clock source and CMOS driver
* ----------------------------------------------------------------------------
Vclk    clk_src  0  pulse(0 {vdd} 0 60p 60p {0.5/fin-60p} {1/fin})
Rclk    clk_src  clk_rc  100
XMD1    clk_inv  clk_rc   vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMD2    clk_inv  clk_rc   vss      vss      sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMD3    clk      clk_inv  vdd_drv  vdd_drv  sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMD4    clk      clk_inv  vss      vss      sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
Cclk    clk      vss  10f  $ wire

* ----------------------------------------------------------------------------
* Modulus control
* ----------------------------------------------------------------------------
* mc is held high for the first 40 ns and low for the rest of every run.
Vmc     mc_src   0  pwl(0 {vdd} 40n {vdd} 40.1n 0)
Rmc     mc_src   mc  200
Cmc     mc       vss  10f  $ wire

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
Xdut    vdd_dut  vss  clk  mc  out  presc
Cout    out      vss  10f  $ wire
Cload   out      vss  20f  $ counter clock inputs of div

.control
set noaskquit
.include measure/presc_speed.inc
.endc

.end
