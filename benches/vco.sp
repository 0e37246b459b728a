vco bench
* ============================================================================
* vco.sp    Band coverage, tuning gains and power of the ring
* ============================================================================

* ----------------------------------------------------------------------------
* Sweep parameters
* ----------------------------------------------------------------------------
.param code  = 0
.param dvc   = 0
.param dvf   = 0
.param vfix  = 0
.param track = 1
.param bit0  = 'floor(code/1) - 2*floor(code/2)'
.param bit1  = 'floor(code/2) - 2*floor(code/4)'
.param bit2  = 'floor(code/4) - 2*floor(code/8)'
.param bit3  = 'floor(code/8) - 2*floor(code/16)'

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------
vsup     sup      0        pwl(0 0 1n {vdd})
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
vsupb    supb     0        pwl(0 0 1n {vdd})
rsupb    supb     vddb     0.5
cdecb    vddb     0        20p

xbuf     vddb 0 outp outn clk_out clk_div buf
cout     clk_out  0        20f                         $ serializer input
cdiv     clk_div  0        10f                         $ prescaler input

* The extra 0.5 fF on outn stands for layout mismatch. With the supply ramp
* it moves the ring off its balanced operating point, so start-up does not
* rest on the buffer's own asymmetry.
cskew    outn     0        0.5f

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
    let diff = v(outp) - v(outn)
    meas tran edge_first when diff=0 rise=1 td=$tdelay
    meas tran edge_last when diff=0 rise=9 td=$tdelay
    let f = 8/(edge_last - edge_first)/1e6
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

* band nearest 1 GHz at V_ref
let best = 0
let k = 0
while k < 16
  if abs(fmid[k] - 1000) < abs(fmid[best] - 1000)
    let best = k
  end
  let k = k + 1
end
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
  let diff = v(outp) - v(outn)
  meas tran edge_first when diff=0 rise=1 td=$tdelay
  meas tran edge_last when diff=0 rise=9 td=$tdelay
  let f = 8/(edge_last - edge_first)/1e6
  set fv = "$&f"
  set run = $curplot
  setplot const
  let fgain[$sv] = $fv
  destroy $run
  let step = step + 1
end

* fine tuning curve over the pump's range
* Each point is measured at an absolute V_ctrl, and the local gain at the inner
* points is the slope across their two neighbours.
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
  let diff = v(outp) - v(outn)
  meas tran edge_first when diff=0 rise=1 td=$tdelay
  meas tran edge_last when diff=0 rise=9 td=$tdelay
  let f = 8/(edge_last - edge_first)/1e6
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

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------
set lo = _lo_mhz
set mid = _mid_mhz
set hi = _hi_mhz
foreach nn 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
  let flo_k = flo[$nn]
  let fmid_k = fmid[$nn]
  let fhi_k = fhi[$nn]
  echo "f_b$nn$lo = $&flo_k"
  echo "f_b$nn$mid = $&fmid_k"
  echo "f_b$nn$hi = $&fhi_k"
end

* coverage and overlap of neighbouring bands
let cover_lo = vecmin(flo)
let cover_hi = vecmax(fhi)
let overlap = 1e3
let step_max = 0
let step_min = 1e3
let k = 0
while k < 15
  let top = fhi[k]
  if fhi[k+1] < top
    let top = fhi[k+1]
  end
  let bottom = flo[k]
  if flo[k+1] > bottom
    let bottom = flo[k+1]
  end
  let narrow = fhi[k] - flo[k]
  if fhi[k+1] - flo[k+1] < narrow
    let narrow = fhi[k+1] - flo[k+1]
  end
  let pct = 100*(top - bottom)/narrow
  if pct < overlap
    let overlap = pct
  end
  let stp = 100*(fmid[k]/fmid[k+1] - 1)
  if stp > step_max
    let step_max = stp
  end
  if stp < step_min
    let step_min = stp
  end
  let k = k + 1
end

* tuning gains
let kof = (fgain[3] - fgain[2])/0.04
let koc = (fgain[1] - fgain[0])/0.04
let ratio = koc/kof
let f1g = fmid[best]

echo "cover_lo_mhz = $&cover_lo"
echo "cover_hi_mhz = $&cover_hi"
echo "overlap_pct = $&overlap"
echo "band_step_pct_max = $&step_max"
echo "band_step_pct_min = $&step_min"
echo "band_1g_code = $&best"
echo "f_1g_mid_mhz = $&f1g"
echo "kof_mhz_per_v = $&kof"
echo "koc_mhz_per_v = $&koc"
echo "koc_over_kof = $&ratio"
echo "power_mw = $&power_mw"

* fine tuning curve
let point = 0
foreach tag 0p4 0p5 0p6 0p7 0p8 0p9 1p0 1p1 1p2 1p3 1p4
  let f_k = fctrl[point]
  let rel_k = fctrl[point]/fmid[best]
  echo "f_ctrl_mhz_$tag = $&f_k"
  echo "f_ctrl_rel_$tag = $&rel_k"
  let point = point + 1
end
let kof_hi = 0
let kof_lo = 1e9
let point = 1
foreach tag 0p5 0p7 0p9 1p1 1p3
  let slope = (fctrl[point+1] - fctrl[point-1])/0.2
  if slope > kof_hi
    let kof_hi = slope
  end
  if slope < kof_lo
    let kof_lo = slope
  end
  echo "kof_mhz_per_v_$tag = $&slope"
  let point = point + 2
end
let kof_ratio = kof_hi/kof_lo
echo "kof_ratio = $&kof_ratio"
.endc
.end
