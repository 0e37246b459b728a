scsw bench: adaptive integrator steps against phase error
* ============================================================================
* scsw.sp    Integrator step and effective Cs for early and late feedback
* ============================================================================

.include analog/scint.spice

* supplies
Vdd   vdd   0  {vdd}
Vss   vss   0  0

* bias block, enabled, V_C at V_ref, with its line to the integrator
XBIAS vdd vss vdd vbref ibias ibias_p icp_ref vbref vc_lo_th vc_hi_th bias
Cwn   ibias 0  60f    $ wire

* reference tap with its decoupling, and vin held 20 mV above it
Vrs   vrs   0  {vdd/2}
Rrs   vrs   vref 100
Cref  vref  0  100p
Vis   vis   0  {vdd/2+0.02}
Ris   vis   vin  100
Cin   vin   0  1p

* 50 MHz reference, rising at 13 ns, through 150 ohm
Vref  refs  0  pulse(0 {vdd} 13n 80p 80p 9.92n 20n)
Rref  refs  ref 150

* PFD stand-in: up and dn through 150 ohm, altered for each case below
Vup   upa   0  pulse(0 {vdd} 13.1n 80p 80p 0.2n 20n)
Vupx  ups   upa pulse(0 0 0 80p 80p 1n 40n)
Rup   ups   up  150
Vdn   dns   0  pulse(0 {vdd} 13.1n 80p 80p 0.2n 20n)
Rdn   dns   dn  150

* preset for the first cycle
Vpre  pre   0  pwl(0 {vdd} 30n {vdd} 30.1n 0)
Rpre  pre   preset 150

XDUT  vdd vss ref up dn vin vref ibias preset vc_int perr scint
Cperr perr  0  52f    $ top-level wire, route and the logic's flip-flop pin

* coarse filter stand-in (R_vc and C_vc of lf)
Rvc   vc_int vc  10k
Cvc   vc     0   50p

.control
op
let vs = v(vdd)
let t0 = 13n
let tr = 80p

* Steps are read on the voltage across C3, which holds the integrated charge,
* because vc_int itself carries the virtual-ground transient of the R_vc load.
* The ratio uses the half difference of the steps at vin = vref +- 20 mV, which
* removes the switch injection (printed as an input offset) from the capacitance.

* Every run also counts the cycles in which an extra capacitor samples
* without dumping, or the reverse. The counts live in shell variables, as
* each run's plot is destroyed.
set phase = xdut.ph2
set sample_gate = xdut.xsw.g1
set dump_gate = xdut.xsw.g2
set unpaired_n = 0
set used_n = 0
set broken_n = 0

* They also count the cycles that switch in more extra capacitors than their
* own phase-error pulse calls for.
set pulse = xdut.xsw.xp
set reference = ref
set carryover_n = 0
set judged_n = 0
set garbled_n = 0

* cases: positive error is a late feedback (up leads), negative an early one
foreach err 1 3 6 12 -1 -3 -6 -12
  if $err > 0
    let e = $err*1n
    let dup = t0+0.1n
    let wup = e+0.2n
    let ddn = t0+e+0.1n
    let wdn = 0.2n
    let tag = $err
  else
    let e = -$err*1n
    let ddn = t0-e
    let wdn = e+0.3n
    let dup = t0+0.1n
    let wup = 0.2n
  end
  alter @vup[pulse] = [ 0 $&vs $&dup $&tr $&tr $&wup 20n ]
  alter @vdn[pulse] = [ 0 $&vs $&ddn $&tr $&tr $&wdn 20n ]

  * vin 20 mV above vref, then 20 mV below it
  let vinp = vs/2+0.02
  alter @vis[dc] = $&vinp
  tran 20p 103n
  let vc3 = v(vc_int)-v(xdut.vg)
  meas tran va find vc3 at=42.5n
  meas tran vb find vc3 at=102.5n
  meas tran ca find vc3 at=62.5n
  meas tran cb find vc3 at=73.5n
  meas tran cc find vc3 at=82.5n
  let step = 1e3*(vb-va)/3
  let settle = 100*abs((cc-cb)/(cc-ca))
  set stepp = "$&step"
  set settlev = "$&settle"
  let unpaired = $unpaired_n
  let used = $used_n
  let broken = $broken_n
  let ncycles = 4
  .include measure/sample_dump.inc
  set unpaired_n = "$&unpaired"
  set used_n = "$&used"
  set broken_n = "$&broken"
  let carryover = $carryover_n
  let judged = $judged_n
  let garbled = $garbled_n
  .include measure/carryover.inc
  set carryover_n = "$&carryover"
  set judged_n = "$&judged"
  set garbled_n = "$&garbled"
  destroy tran1
  let vinm = vs/2-0.02
  alter @vis[dc] = $&vinm
  tran 20p 103n
  let vc3 = v(vc_int)-v(xdut.vg)
  meas tran vma find vc3 at=42.5n
  meas tran vmb find vc3 at=102.5n
  let stepm = 1e3*(vmb-vma)/3
  let unpaired = $unpaired_n
  let used = $used_n
  let broken = $broken_n
  let ncycles = 4
  .include measure/sample_dump.inc
  set unpaired_n = "$&unpaired"
  set used_n = "$&used"
  set broken_n = "$&broken"
  let carryover = $carryover_n
  let judged = $judged_n
  let garbled = $garbled_n
  .include measure/carryover.inc
  set carryover_n = "$&carryover"
  set judged_n = "$&judged"
  set garbled_n = "$&garbled"
  let stepd = ( $stepp - stepm )/2
  let offset = 20*( $stepp + stepm )/( $stepp - stepm )

  if $err > 0
    set name = p$err
  else
    let m = -$err
    set name = m$&m
  end
  echo "step_mv_$name = $stepp"
  echo "offset_mv_$name = $&offset"
  if abs($err) = 12
    echo "settle_err_pct_$name = $settlev"
  end
  if abs($err) = 1
    set base = "$&stepd"
  else
    let ratio = stepd/$base
    let units = 1 + 2*((abs($err) ge 3) + (abs($err) ge 6) + (abs($err) ge 12))
    echo "cs_ratio_$name = $&ratio"
    echo "cs_eff_$&units = $&ratio"
  end
  destroy tran1
end

* phase errors of 12 and 1.2 ns in turn, so every extra capacitor is switched
* in and out at each decision and the longest tap still holds the long pulse
* when the short one starts. Up is the sum of two pulses that meet edge to
* edge.
alter @vdn[pulse] = [ 0 0 13.1n 80p 80p 0.2n 20n ]
alter @vup[pulse] = [ 0 $&vs 13.1n 80p 80p 1.2n 20n ]
alter @vupx[pulse] = [ 0 $&vs 14.38n 80p 80p 11n 40n ]
tran 20p 163n
let unpaired = $unpaired_n
let used = $used_n
let broken = $broken_n
let ncycles = 7
.include measure/sample_dump.inc
let carryover = $carryover_n
let judged = $judged_n
let garbled = $garbled_n
.include measure/carryover.inc
if broken > 0
  echo "Error: the extra capacitors' cycles could not be counted"
else
  if used < 1
    echo "Error: no extra capacitor sampled and dumped in any run"
  else
    echo "unpaired_cycles = $&unpaired"
    echo "paired_cycles = $&used"
  end
end
if garbled > 0
  echo "Error: the cycles' pulses and capacitors could not be compared"
else
  if judged < 1
    echo "Error: no cycle's pulse was clear of the delay taps"
  else
    echo "carryover_cycles = $&carryover"
    echo "carryover_judged_cycles = $&judged"
  end
end
destroy tran1
.endc
.end
