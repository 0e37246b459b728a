vco tuning bench
* ============================================================================
* vco_tuning.sp Tuning gains, steadiness and power of the ring
* ============================================================================

.include vco_fixture.inc

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set noaskquit
* The band sweep of the vco bench over V_ref +-150 mV: the runs below take the
* band nearest 1 GHz and their steps and lengths from it.
set sweep_mid = 0
set sweep_lo  = -0.15
set sweep_hi  = 0.15
set lo_fmax   = 0.8
set lo_fmin   = 0.25
set hi_fmax   = 1.6
set hi_fmin   = 0.9
.include measure/band_sweep.inc

* ----------------------------------------------------------------------------
* Band figures
* ----------------------------------------------------------------------------
.include measure/vco_bands.inc

* ----------------------------------------------------------------------------
* Gains in the band nearest 1 GHz
* ----------------------------------------------------------------------------
set bestcode = "$&best"
let fbest = fmid[best]
let tstep = 1/(60*1.2*fbest*1e6)
let tdelay = 25e-9 + 6/(0.8*fbest*1e6)
let tstop = tdelay + 10/(0.8*fbest*1e6)
set tstep = "$&tstep"
set tdelay = "$&tdelay"
set tstop = "$&tstop"

* coarse and fine gains by +-20 mV steps
compose coarse_steps values (-0.02) 0.02 0 0
compose fine_steps values 0 0 (-0.02) 0.02
let fgain = vector(4)*0
let step = 0
while step < 4
  let coarse_step = coarse_steps[step]
  let fine_step = fine_steps[step]
  set dc = "$&coarse_step"
  set df = "$&fine_step"
  set sv = "$&step"
  alterparam code = $bestcode
  alterparam dvc = $dc
  alterparam dvf = $df
  reset
  tran $tstep $tstop
  .include measure/ring_freq.inc
  set fv = "$&f"
  set run = $curplot
  setplot const
  let fgain[$sv] = $fv
  destroy $run
  let step = step + 1
end

* fine tuning curve over the pump's range, at absolute V_ctrl
compose ctrl_points values 0.4 0.5 0.6 0.7 0.8 0.9 1.0 1.1 1.2 1.3 1.4
let fctrl = vector(11)*0
let point = 0
while point < 11
  let vfix_now = ctrl_points[point]
  set vv = "$&vfix_now"
  set pv = "$&point"
  alterparam code = $bestcode
  alterparam dvc = 0
  alterparam dvf = 0
  alterparam track = 0
  alterparam vfix = $vv
  reset
  tran $tstep $tstop
  .include measure/ring_freq.inc
  set fv = "$&f"
  set run = $curplot
  setplot const
  let fctrl[$pv] = $fv
  destroy $run
  let point = point + 1
end
alterparam track = 1
alterparam vfix = 0

* supply power in the band nearest 1 GHz
alterparam code = $bestcode
alterparam dvc = 0
alterparam dvf = 0
reset
tran $tstep $tstop
let psup = -v(vdda)*i(vsup)
meas tran pavg avg psup from=$tdelay to=$tstop
let power = pavg*1e3
set pv = "$&power"
set run = $curplot
setplot const
let power_mw = $pv
destroy $run
echo "power_mw = $&power_mw"

* ----------------------------------------------------------------------------
* Period spread over the control grid
* ----------------------------------------------------------------------------

* Every band runs at the four corners of the control range (V_C at the
* window's edges, V_ctrl at 0.4 and 1.4 V) and at its centre. Each run's step
* and length follow the band's own frequency at that V_C, scaled for V_ctrl.
* These runs start warm. After a supply ramp the fine bias node takes about
* 80 ns to settle at ss, -40 C and V_ctrl = 0.4 V, and the periods would
* follow it. The tail capacitors still settle with a time constant of about
* six periods, so the twenty periods are read after thirty.
compose grid_dvc   values (-0.15) (-0.15) 0.15 0.15 0
compose grid_vctrl values 0.4 1.4 0.4 1.4 0
compose grid_fast  values 1.0 1.6 1.0 1.6 1.1
compose grid_slow  values 0.5 0.9 0.5 0.9 0.8
let spreads = vector(80)*0 - 1
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let grid_index = 0
  while grid_index < 5
    let guess = fmid[$c]
    if grid_dvc[grid_index] < 0
      let guess = flo[$c]
    end
    if grid_dvc[grid_index] > 0
      let guess = fhi[$c]
    end
    let slot = 5*$c + grid_index
    set slot = "$&slot"
    if guess > 0
      let fmax = grid_fast[grid_index]*guess
      let fmin = grid_slow[grid_index]*guess
      let tstep = 1/(60*fmax*1e6)
      let tdelay = 30/(fmin*1e6)
      let tstop = tdelay + 22/(fmin*1e6)
      let dvc_now = grid_dvc[grid_index]
      let vctrl_now = grid_vctrl[grid_index]
      set tstep = "$&tstep"
      set tdelay = "$&tdelay"
      set tstop = "$&tstop"
      set dc = "$&dvc_now"
      set vv = "$&vctrl_now"
      alterparam code = $c
      alterparam dvc = $dc
      alterparam dvf = 0
      alterparam warm = 1
      if vctrl_now > 0
        alterparam track = 0
        alterparam vfix = $vv
      else
        alterparam track = 1
        alterparam vfix = 0
      end
      reset
      tran $tstep $tstop
      .include measure/ring_spread.inc
      set sv = "$&spread"
      set run = $curplot
      setplot const
      let spreads[$slot] = $sv
      destroy $run
    end
    let grid_index = grid_index + 1
  end
end
alterparam track = 1
alterparam vfix = 0
alterparam warm = 0
.include measure/vco_spread.inc

* ----------------------------------------------------------------------------
* Gain figures
* ----------------------------------------------------------------------------
.include measure/vco_gains.inc
.endc
.end
