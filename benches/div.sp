div testbench
* ============================================================================
* div.sp    Divide ratio, ratio change and power of div
* ============================================================================

.param fin = 1.3e9
.param seg = {80 / fin}

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdiv    vdd_div  0  {vdd}
Vpre    vdd_pre  0  {vdd}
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
* Divide ratio select
* ----------------------------------------------------------------------------
* One segment per ratio: 16 17 18 19 20 16. The steps 18 to 19 and 20 to 16
* come late in their segments so that they fall inside an fb period.
Vn0     n0_src   0  pwl(0 0 {1*seg} 0 {1*seg+100p} {vdd} {2*seg} {vdd} {2*seg+100p} 0
+                        {3.3*seg} 0 {3.3*seg+100p} {vdd} {4.3*seg} {vdd} {4.3*seg+100p} 0)
Vn1     n1_src   0  pwl(0 0 {2*seg} 0 {2*seg+100p} {vdd} {4.3*seg} {vdd} {4.3*seg+100p} 0)
Vn2     n2_src   0  pwl(0 0 {4.3*seg} 0 {4.3*seg+100p} {vdd} {5.6*seg} {vdd} {5.6*seg+100p} 0)
Rn0     n0_src   nsel0  200
Rn1     n1_src   nsel1  200
Rn2     n2_src   nsel2  200

* ----------------------------------------------------------------------------
* Prescaler and counters
* ----------------------------------------------------------------------------
Xpresc  vdd_pre  vss  clk  mc  pclk  presc
Xdiv    vdd_div  vss  pclk  nsel2  nsel1  nsel0  mc  fb  div
Cpclk   pclk     vss  10f  $ wire
Cmc     mc       vss  10f  $ wire
Cfb     fb       vss  20f  $ wire
Cpfd    fb       vss  5f   $ PFD input

.control
set noaskquit

let f_list = vector(2)
compose f_list values 1.3e9 1.0e9
let k = 0
while k < 2
  let fnow = f_list[k]
  alterparam fin = $&fnow
  reset
  let seg = 80 / fnow
  let t_step = vector(7)
  compose t_step values 0 1 2 3.3 4.3 5.6 6.6
  let t_step = t_step * seg
  let t_stop = t_step[6]
  tran 10p $&t_stop 0 10p
  meas tran vsup avg v(vdd_div) from=1n to=10n

  .include measure/div_counts.inc

  * counter power at 1.0 GHz and N = 20
  if k = 1
    let t_from = t_step[4] + 20n
    let t_to = t_step[5]
    meas tran i_div avg i(Vdiv) from=$&t_from to=$&t_to
    let power_mw = -1e3 * i_div * vsup
    echo "power_mw = $&power_mw"
  end
  destroy all
  let k = k + 1
end
.endc

.end
