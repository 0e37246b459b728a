bias testbench: start-up from a supply ramp, output currents and ladder
* ============================================================================
* bias.sp    Bias start-up, currents, ladder taps and power
* ============================================================================

* ----------------------------------------------------------------------------
* Supply ramp and enable
* ----------------------------------------------------------------------------
Vdd      vdd      0        dc {vdd}  pwl(0 0 1u {vdd})
* mirror loads run from their own supply to keep them out of power_mw
Vload    vload    0        dc {vdd}  pwl(0 0 1u {vdd})
* V_C from the integrator through R_vc, at V_ref as after a band search
Vvc      vc_src   0        dc {vdd/2}  pwl(0 0 1u {vdd/2})
Rvc      vc_src   vc       10k
Xdut     vdd 0 vdd vc ibias_n ibias_p icp_ref vref vc_lo_th vc_hi_th  bias

* ----------------------------------------------------------------------------
* Loads
* ----------------------------------------------------------------------------
* bias lines run to the far blocks
Cwn      ibias_n  0        60f    $ wire
Cwp      ibias_p  0        60f    $ wire
Cwi      icp_ref  0        40f    $ wire
Cwr      vref     0        60f    $ wire
Cwl      vc_lo_th 0        40f    $ wire
Cwh      vc_hi_th 0        40f    $ wire

XMmn     sink_n   ibias_n  0      0      sky130_fd_pr__nfet_01v8  w=2   l=1  ad=0.58  as=0.58  pd=4.58   ps=4.58
Vsink    sink_n   0        0.9
XMmp     src_p    ibias_p  vload  vload  sky130_fd_pr__pfet_01v8  w=4   l=1  ad=1.16  as=1.16  pd=8.58   ps=8.58
Vsrc     src_p    0        0.9
* charge-pump reference diode, size assumed
Vicp     icp_ref  cp_diode 0
XMcp     cp_diode cp_diode 0      0      sky130_fd_pr__nfet_01v8  w=10  l=1  ad=2.9   as=2.9   pd=20.58  ps=20.58
* window comparator preamplifier gates
Clo      vc_lo_th 0        50f
Chi      vc_hi_th 0        50f

* ----------------------------------------------------------------------------
* Reference resistor, same geometry as R2
* ----------------------------------------------------------------------------
Vres     res_top  0        0.9
XRref    res_top  0        0    sky130_fd_pr__res_high_po  w=0.69  l=51.2

* ----------------------------------------------------------------------------
* Probe current for the vref impedance
* ----------------------------------------------------------------------------
Iprobe   0        vref     dc 0  ac 1

.control
* vref decoupling pole at the full supply
op
ac dec 50 100 100meg
let zref = mag(v(vref))
let zlow = zref[0]
meas ac f_vref WHEN zref=0.7071*zlow FALL=1
let vref_pole_khz = f_vref/1e3
echo "vref_pole_khz = $&vref_pole_khz"

* start-up from the ramp
tran 10n 20u
let ib = -i(vsink)
let ip = i(vsrc)
let tvec = time
let npts = length(tvec)
meas tran ibias_end  AVG ib  FROM=19u TO=20u
meas tran ibiasp_end AVG ip  FROM=19u TO=20u
meas tran vref_end   AVG v(vref)     FROM=19u TO=20u
meas tran vlo_end    AVG v(vc_lo_th) FROM=19u TO=20u
meas tran vhi_end    AVG v(vc_hi_th) FROM=19u TO=20u
meas tran idd_end    AVG i(vdd)      FROM=19u TO=20u
meas tran vdd_end    AVG v(vdd)      FROM=19u TO=20u
meas tran icp_load   AVG i(vicp)     FROM=19u TO=20u
meas tran ires       AVG i(vres)     FROM=19u TO=20u

* last time ibias sits outside 5% of its final value
.include measure/settle_time.inc

let ibias_ua   = ibias_end/1e-6
let ibias_p_ua = ibiasp_end/1e-6
let icp_ua     = icp_load/1e-6
let vref_v     = vref_end
let vc_lo_th_v = vlo_end
let vc_hi_th_v = vhi_end
let power_mw   = -idd_end*vdd_end/1e-3
let rref_kohm  = -0.9/ires/1e3
let icp_r_v    = icp_load*(-0.9/ires)

echo "ibias_ua = $&ibias_ua"
echo "ibias_p_ua = $&ibias_p_ua"
echo "icp_ua = $&icp_ua"
echo "vref_v = $&vref_v"
echo "vc_lo_th_v = $&vc_lo_th_v"
echo "vc_hi_th_v = $&vc_hi_th_v"
echo "startup_us = $&startup_us"
echo "power_mw = $&power_mw"
echo "rref_kohm = $&rref_kohm"
echo "icp_r_v = $&icp_r_v"

* pump current with V_C at the window thresholds
* Every vector that outlives an operating point is made in the const plot first.
set vdd_now = $&vdd_end
setplot const
let icp_mid = 0
let th_lo = 0
let th_hi = 0
let vc_mid = 0
let icp_lo = 0
let icp_hi = 0
let icp_vdd_lo = 0
let icp_vdd_hi = 0
let icp_cold = 0
let icp_hot = 0
op
let icp_mid = i(vicp)
let th_lo = v(vc_lo_th)
let th_hi = v(vc_hi_th)
let vc_mid = v(vref)
alter vvc dc = th_lo
op
let icp_lo = i(vicp)
alter vvc dc = th_hi
op
let icp_hi = i(vicp)
let icp_window_lo_ratio = icp_lo/icp_mid
let icp_window_hi_ratio = icp_hi/icp_mid
echo "icp_window_lo_ratio = $&icp_window_lo_ratio"
echo "icp_window_hi_ratio = $&icp_window_hi_ratio"

* pump current over the supply range, V_C held
alter vvc dc = vc_mid
alter vdd dc = 1.71
alter vload dc = 1.71
op
let icp_vdd_lo = i(vicp)
alter vdd dc = 1.89
alter vload dc = 1.89
op
let icp_vdd_hi = i(vicp)
let icp_supply_change_pct = 100*(icp_vdd_hi - icp_vdd_lo)/icp_mid
echo "icp_supply_change_pct = $&icp_supply_change_pct"

* pump current over the temperature range, V_C held
alter vdd dc = $vdd_now
alter vload dc = $vdd_now
option temp = -40
op
let icp_cold = i(vicp)
option temp = 125
op
let icp_hot = i(vicp)
let icp_temp_change_pct = 100*(icp_hot - icp_cold)/icp_mid
echo "icp_temp_change_pct = $&icp_temp_change_pct"
.endc

.end
