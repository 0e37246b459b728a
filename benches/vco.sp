vco bench
* ============================================================================
* vco.sp    Band coverage, tuning gains, steadiness and power of the ring
* ============================================================================

* ----------------------------------------------------------------------------
* Sweep parameters
* ----------------------------------------------------------------------------
.param code  = 0
.param dvc   = 0
.param dvf   = 0
.param vfix  = 0
.param track = 1
.param warm  = 0
.param bit0  = 'floor(code/1) - 2*floor(code/2)'
.param bit1  = 'floor(code/2) - 2*floor(code/4)'
.param bit2  = 'floor(code/4) - 2*floor(code/8)'
.param bit3  = 'floor(code/8) - 2*floor(code/16)'

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsup     sup      0        pwl(0 {warm*vdd} 1n {vdd})
rsup     sup      vdda     0.5
cdec     vdda     0        20p

* ----------------------------------------------------------------------------
* Fine control through the loop filter
* ----------------------------------------------------------------------------
vfine    fine     0        {vfix + track*(vdd/2 + dvf)}
rfine    fine     vctrl    100k                        $ charge pump output
c1       vctrl    0        1.4p
r2       vctrl    c2       21.6k
c2       c2       0        41.7p

* ----------------------------------------------------------------------------
* Coarse control through the V_C filter
* ----------------------------------------------------------------------------
vcoarse  coarse   0        {vdd/2 + dvc}
rvc      coarse   vc       10k
cvc      vc       0        50p

* ----------------------------------------------------------------------------
* Band bits
* ----------------------------------------------------------------------------
vb3      band3    0        {vdd*bit3}
vb2      band2    0        {vdd*bit2}
vb1      band1    0        {vdd*bit1}
vb0      band0    0        {vdd*bit0}

* ----------------------------------------------------------------------------
* Device under test
* ----------------------------------------------------------------------------
xdut     vdda 0 vctrl vc band3 band2 band1 band0 outp outn vco

* ----------------------------------------------------------------------------
* Next stage
* ----------------------------------------------------------------------------
vsupb    supb     0        pwl(0 {warm*vdd} 1n {vdd})
rsupb    supb     vddb     0.5
cdecb    vddb     0        20p

xbuf     vddb 0 outp outn clk_out clk_div buf
cout     clk_out  0        20f                         $ serializer input
cdiv     clk_div  0        10f                         $ prescaler input

* The extra 0.5 fF on outn stands for layout mismatch. With the supply ramp
* it moves the ring off its balanced operating point, so start-up does not
* rest on the buffer's own asymmetry.
cskew    outn     0        0.5f

* A warm run starts from the operating point at full supply, which the kick
* moves the ring off.
ikick    outn     0        pulse(0 {warm*200u} 0 50p 50p 200p)

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set noaskquit
let flo  = vector(16)*0
let fmid = vector(16)*0
let fhi  = vector(16)*0

* frequency of every band at the centre and edges of the window
* Each run's step and length follow the band's expected period, taken from
* the previous band, so that every run costs about the same number of steps.
* Every run waits 25 ns after the supply ramp, in which the fine converter's
* output node charges the tail gates and settles to 0.1%.
* The first band starts from a generous guess that holds at every corner. The
* window holds a band at 0.3 of the previous one, so bands out of order (a
* miswired band bit) still measure and are judged rather than voided.
let fguess = 3000
let slow = 0.3
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach d 0 -0.15 0.15
    if $d = 0
      let fmax = 1.0*fguess
      let fmin = slow*fguess
    end
    if $d < 0
      let fmax = 0.8*fguess
      let fmin = 0.25*fguess
    end
    if $d > 0
      let fmax = 1.6*fguess
      let fmin = 0.9*fguess
    end
    let tstep = 1/(60*fmax*1e6)
    let tdelay = 25e-9 + 6/(fmin*1e6)
    let tstop = tdelay + 10/(fmin*1e6)
    set tstep = "$&tstep"
    set tdelay = "$&tdelay"
    set tstop = "$&tstop"
    alterparam code = $c
    alterparam dvc = $d
    alterparam dvf = 0
    reset
    tran $tstep $tstop
    .include measure/ring_freq.inc
    set fv = "$&f"
    set run = $curplot
    setplot const
    if $d < 0
      let flo[$c] = $fv
    end
    if $d = 0
      let fmid[$c] = $fv
      let fguess = $fv
    end
    if $d > 0
      let fhi[$c] = $fv
    end
    destroy $run
  end
end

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
