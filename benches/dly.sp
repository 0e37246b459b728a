dly bench: unit delay and four-cell chain
* ============================================================================
* dly.sp    Delay cell and four-cell chain timing
* ============================================================================

* supplies
Vdd   vdd   0  {vdd}
Vss   vss   0  0

* bias block, enabled, V_C at V_ref, with its line to the integrator
XBIAS vdd vss vdd vref ibias ibias_p icp_ref vref vc_lo_th vc_hi_th bias
Cwn   ibias 0  60f    $ wire

* stimulus through 150 ohm with 80 ps edges
Vin   src   0  pulse(0 {vdd} 2n 80p 80p 14n 40n)
Rin   src   in 150
Cin   in    0  5f

* unit and chain
X1    vdd vss in ibias d1 dly
X2    vdd vss d1 ibias d2 dly
X3    vdd vss d2 ibias d3 dly
X4    vdd vss d3 ibias d4 dly

* pulse passing: one unit at its own delay, one at half of it
Vpw   srcw  0  pulse(0 {vdd} 2n 80p 80p 2.42n 40n)
Rpw   srcw  inw 150
Vps   srcs  0  pulse(0 {vdd} 2n 80p 80p 1.17n 40n)
Rps   srcs  ins 150
XW    vdd vss inw ibias dw dly
XS    vdd vss ins ibias ds dly

* one more cell on its own supply, for its static power
Vcell vcell 0  {vdd}
Rpq   src   inq 150
XQ    vcell vss inq ibias dq dly

* load: and-gate input in scsw (estimate)
Cl1   d1  0  3f
Cl2   d2  0  3f
Cl4   d4  0  3f
Clq   dq  0  3f

.tran 10p 40n

.control
run
let vh = v(vdd)[0]/2
meas tran tr1 trig v(in) val=$&vh rise=1 targ v(d1) val=$&vh rise=1
meas tran tf1 trig v(in) val=$&vh fall=1 targ v(d1) val=$&vh fall=1
meas tran tr2 trig v(in) val=$&vh rise=1 targ v(d2) val=$&vh rise=1
meas tran tr4 trig v(in) val=$&vh rise=1 targ v(d4) val=$&vh rise=1
meas tran wout trig v(dw) val=$&vh rise=1 targ v(dw) val=$&vh fall=1
meas tran vshort max v(ds)
let delay_unit = tr1*1e9
let delay_unit_fall = tf1*1e9
let delay_2 = tr2*1e9
let delay_4 = tr4*1e9
echo "delay_unit_ns = $&delay_unit"
echo "delay_unit_fall_ns = $&delay_unit_fall"
echo "delay_2_ns = $&delay_2"
echo "delay_4_ns = $&delay_4"
let pulse_out = wout*1e9
let short_peak = vshort/v(vdd)[0]
echo "pulse_2p5_out_ns = $&pulse_out"
echo "pulse_1p25_peak_rel = $&short_peak"
.include measure/static_power.inc
.endc
.end
