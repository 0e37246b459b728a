ota bench: gain, bandwidth, range, noise, settling and power
* ============================================================================
* ota.sp    Integrator OTA open-loop and settling figures
* ============================================================================

.param vref={vdd/2}

* supplies, with the OTA on its own source for power
Vdd   vdd   0  {vdd}
Vdda  vdda  0  {vdd}
Vss   vss   0  0

* bias block, enabled, V_C at V_ref, with its line to the integrator
XBIAS vdd vss vdd vbref ibias ibias_p icp_ref vbref vc_lo_th vc_hi_th bias
Cwn   ibias 0  60f    $ wire

* ----------------------------------------------------------------------------
* Open loop: DC through 1 Gohm, the feedback cap as AC load
* ----------------------------------------------------------------------------
Vref  vref  0  dc {vref} ac 1
Voff  inn   innx dc 0
Rdc   out   innx 1e9
Cdc   innx  0  1
XA    vdda vss vref inn ibias out ota
XC3A  out   innx sky130_fd_pr__cap_mim_m3_1 w=237 l=237

* coarse filter stand-in (R_vc and C_vc of lf)
Rvca  out   vca  10k
Cvca  vca   0    50p

* ----------------------------------------------------------------------------
* Integrator: 7 Cs charge dumped onto the virtual ground
* ----------------------------------------------------------------------------
Vrefi refi  0  {vref}
XI    vdd vss refi vg ibias vo ota
XC3I  vo    vg   sky130_fd_pr__cap_mim_m3_1 w=237 l=237
Rvci  vo    vci  10k
Cvci  vci   0    50p
Cvg   vg    0    30f    $ wire
Rvg   vo    vg   1e12   $ DC path for the operating point only
Vkick kick  0  pulse(0 0.15 5n 100p 100p 1 2)
Rkick kick  kickr 200
XCS   kickr vg   sky130_fd_pr__cap_mim_m3_1 w=9.35 l=9.35

* ----------------------------------------------------------------------------
* Two-phase clock, for the length of phi2 at this corner
* ----------------------------------------------------------------------------
Vclk  clks  0  pulse(0 {vdd} 1n 80p 80p 9.92n 20n)
Rclk  clks  ref 150
XCLK  vdd vss ref ph1 ph1b ph2 ph2b clkgen
Cph1  ph1   0  40f
Cp1b  ph1b  0  30f
Cph2  ph2   0  40f
Cp2b  ph2b  0  30f

.control
* operating point and power
op
let power_mw = -1e3*i(vdda)*v(vdda)
echo "power_mw = $&power_mw"

* gain against output level
* The DC feedback holds the output at each level in 10 mV steps, offset
* included, and the 10 Hz gain is read there. The output is stepped rather
* than the open-loop input, whose high-gain span is only microvolts wide and
* moves with the offset and the corner.
let half = v(vdd)/2
set half_v = "$&half"
setplot const
let vref_v = $half_v
let levels = 161
let level_v = vector(levels)
let gain_db = vector(levels)
let k = 0
while k < levels
  let shift = 0.8 - 0.01*k
  alter voff dc = $&shift
  op
  let level_v[k] = v(out)
  destroy
  ac lin 1 10 10
  let gain_db[k] = db(v(out)/(v(vref)-v(inn)))
  destroy
  let k = k + 1
end
alter voff dc = 0
setplot const

* widest span of levels around vref with at least 60 dB
.include measure/gain_span.inc

* open-loop response with the feedback cap as load
ac dec 20 1 1e9
let adb = db(v(out)/(v(vref)-v(inn)))
let aph = 180/pi*cph(v(out)/(v(vref)-v(inn)))
meas ac dc_gain_db find adb at=10
meas ac ugf when adb=0 fall=1
meas ac phase_ugf find aph when adb=0 fall=1
let ugf_mhz = ugf/1e6
let phase_margin_deg = 180+phase_ugf
echo "dc_gain_db = $&dc_gain_db"
echo "ugf_mhz = $&ugf_mhz"
echo "phase_margin_deg = $&phase_margin_deg"

* input-referred noise, 10 points a decade from 1 kHz
noise v(out) Vref dec 10 1e3 1e8
setplot previous
let noise_nv_10khz = 1e9*inoise_spectrum[10]
let noise_nv_1mhz = 1e9*inoise_spectrum[30]
echo "noise_nv_10khz = $&noise_nv_10khz"
echo "noise_nv_1mhz = $&noise_nv_1mhz"

* flicker corner from 1 kHz to 10 MHz
let noise_f = frequency
let noise_v = inoise_spectrum
let fit_lo = 1e3
let fit_hi = 10e6
.include measure/flicker_corner.inc

* integrator settling after a 7 Cs dump of 150 mV
tran 10p 30n
let vc3 = v(vo)-v(vg)
meas tran vc3_0 find vc3 at=4.9n
meas tran vc3_9 find vc3 at=14n
meas tran vc3_f find vc3 at=30n
let settle_err_pct = 100*abs((vc3_f-vc3_9)/(vc3_f-vc3_0))
let step_mv = 1e3*(vc3_f-vc3_0)
echo "settle_err_pct = $&settle_err_pct"
echo "step_mv = $&step_mv"

* the same step read when phi2 ends
let t_dump = 5n
let t_rest = 30n
.include measure/phase_settling.inc
.endc
.end
