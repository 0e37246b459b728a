Cuplin phase-frequency detector bench
* ============================================================================
* pfd.sp    PFD width transfer and pump charge over the phase range
* ============================================================================

.param tper=20n tedge=100p dt=0 lead=0 refon=1 fbon=1

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
* The PFD has its own supply, so its power is read alone.
vdda   vdd     0       {vdd}
vbias  vddb    0       {vdd}

* ----------------------------------------------------------------------------
* Reference and feedback drive
* ----------------------------------------------------------------------------
* Each input comes through 100 ohm and a pair of inverters. A positive dt
* delays fb, so UP is the wider pulse. lead delays both, and refon or fbon at
* zero holds that input low.
vrefg  refg    0       pulse(0 {vdd*refon} {3n+lead}      {tedge} {tedge} {tper/2-tedge} {tper})
vfbg   fbg     0       pulse(0 {vdd*fbon}  {3n+lead+dt}   {tedge} {tedge} {tper/2-tedge} {tper})
rrefg  refg    refs    100
rfbg   fbg     fbs     100

xr1p   refm    refs    vddb vddb  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xr1n   refm    refs    0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xr2p   ref     refm    vddb vddb  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xr2n   ref     refm    0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xf1p   fbm     fbs     vddb vddb  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xf1n   fbm     fbs     0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58
xf2p   fb      fbm     vddb vddb  sky130_fd_pr__pfet_01v8  w=2  l=0.15  ad=0.58  as=0.58  pd=4.58  ps=4.58
xf2n   fb      fbm     0    0    sky130_fd_pr__nfet_01v8  w=1  l=0.15  ad=0.29  as=0.29  pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* PFD and its loads
* ----------------------------------------------------------------------------
xdut   vdd 0 ref fb up upb dn dnb pfd

* Stand-in for the switched-capacitor block's XOR input
cxu    up      0       5f
cxd    dn      0       5f

* Charge pump on the bias block, output held at mid-rail, V_C at V_ref
xbias  vddb 0 vddb vref ibias_n ibias_p icp vref vc_lo_th vc_hi_th bias
cwi    icp     0       40f    $ wire
vout   out     0       {vdd/2}
xcp    vddb 0 up upb dn dnb vddb icp out cp

* ----------------------------------------------------------------------------
* Offset sweep
* ----------------------------------------------------------------------------
* Widths come from the area under each output over two cycles, so they need
* no edge search and hold for either sign of offset.
.control
set offsets = ( -1n -0.3n -0.1n -0.03n 0 0.03n 0.1n 0.3n 1n )
set tags    = ( m1000 m300 m100 m30 0 p30 p100 p300 p1000 )
let width_diffs = vector(9)
let charges     = vector(9)
let k = 1
while k <= 9
  set offset = $offsets[$&k]
  set tag = $tags[$&k]
  alterparam dt = $offset
  reset
  tran 5p 63n 0 10p

  meas tran area_up_vs integ v(up) from=23n to=63n
  meas tran area_dn_vs integ v(dn) from=23n to=63n
  meas tran charge_c integ i(vout) from=23n to=63n
  meas tran supply_a avg i(vdda) from=23n to=63n
  let supply = v(vdd)[0]
  let up_width = area_up_vs / supply / 2 * 1e12
  let dn_width = area_dn_vs / supply / 2 * 1e12
  let width_diff = up_width - dn_width
  let charge_fc = charge_c / 2 * 1e15
  echo "width_diff_ps_$tag = $&width_diff"
  echo "qnet_fc_$tag = $&charge_fc"

  if k = 5
    let min_pulse_ps = up_width
    if dn_width < up_width
      let min_pulse_ps = dn_width
    end
    let power_mw = -supply_a * supply * 1e3
    echo "up_width_ps_0 = $&up_width"
    echo "dn_width_ps_0 = $&dn_width"
    echo "min_pulse_ps = $&min_pulse_ps"
    echo "power_mw = $&power_mw"
  end
  let width_diffs[k-1] = width_diff
  let charges[k-1] = charge_fc
  let k = k + 1
end

* Slope within 100 ps of zero against the slope over 1 ns
let slope_zero = (width_diffs[6] - width_diffs[2]) / 200
let slope_wide = (width_diffs[8] - width_diffs[0]) / 2000
let slope_ratio = slope_zero / slope_wide
let charge_slope_zero = (charges[6] - charges[2]) / 200
let charge_slope_wide = (charges[8] - charges[0]) / 2000
let charge_slope_ratio = charge_slope_zero / charge_slope_wide
echo "slope_ratio = $&slope_ratio"
echo "charge_slope_ratio = $&charge_slope_ratio"

* ----------------------------------------------------------------------------
* Pump currents at the sweep levels
* ----------------------------------------------------------------------------
* With one input held low the other sets its latch for good, so the pump
* gives its whole UP or DN current from the second edge on. Each average is
* preset to the wrong sign, so one that meas cannot take fails the sweep.
* Every vector that outlives a transient is made in the const plot first.
setplot const
compose sweep_levels values 0.5 0.9 1.3
let icp_up = 0*vector(3)
let icp_dn = 0*vector(3)
let level  = 0
let n      = 0
foreach tag 0p5 0p9 1p3
  let level = sweep_levels[n]
  alterparam dt = 0
  alterparam lead = 0
  alterparam refon = 1
  alterparam fbon = 0
  reset
  alter vout dc = $&level
  tran 5p 42n 0 10p
  let i_up = -1
  meas tran i_up avg i(vout) from=26n to=42n
  let icp_up[n] = i_up
  let up_ua = i_up*1e6
  echo "sweep_icp_up_ua_$tag = $&up_ua"

  alterparam refon = 0
  alterparam fbon = 1
  reset
  alter vout dc = $&level
  tran 5p 42n 0 10p
  let i_dn = 1
  meas tran i_dn avg i(vout) from=26n to=42n
  let icp_dn[n] = -i_dn
  let dn_ua = -i_dn*1e6
  echo "sweep_icp_dn_ua_$tag = $&dn_ua"
  let n = n + 1
end

* ----------------------------------------------------------------------------
* Phase sweep
* ----------------------------------------------------------------------------
* The leading input rises at 3 ns and the other |dt| later, at each level,
* for one settling cycle and three measured ones. Cycles start 0.5 ns ahead
* of the leading edge, so the reset after an 18 ns offset ends inside its own.
setplot const
compose sweep_dt values (-18e-9) (-10e-9) (-5e-9) (-2.5e-9) (-1e-9) (-0.3e-9) (-0.03e-9) (0.03e-9) (0.3e-9) (1e-9) (2.5e-9) (5e-9) (10e-9) (18e-9)
let cycles       = 3
let period       = 20e-9
let cycle_start  = 2.5e-9
let offsets      = length(sweep_dt)
let case_offset  = 0*vector(3*offsets)
let case_level   = 0*vector(3*offsets)
let case_current = 0*vector(3*offsets)
let cycle_charge = 0*vector(3*offsets*cycles)
let case_index   = 0
let offset       = 0
let lead_now     = 0
let j            = 0
alterparam refon = 1
alterparam fbon = 1
let n = 0
while n < 3
  let level = sweep_levels[n]
  let j = 0
  while j < offsets
    let offset = sweep_dt[j]
    let lead_now = 0
    if offset < 0
      let lead_now = -offset
    end
    let case_index = n*offsets + j
    let case_offset[case_index] = offset
    let case_level[case_index] = level
    if offset > 0
      let case_current[case_index] = icp_up[n]
    else
      let case_current[case_index] = icp_dn[n]
    end
    alterparam dt = $&offset
    alterparam lead = $&lead_now
    reset
    alter vout dc = $&level
    tran 5p 83n 0 10p
    .include measure/pump_cycles.inc
    let j = j + 1
  end
  let n = n + 1
end
.include measure/pump_faults.inc
.endc

.end
