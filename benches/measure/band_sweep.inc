* ============================================================================
* band_sweep.inc Ring frequency of every band at three V_C
* ============================================================================

* The including deck sets the span: sweep_mid, sweep_lo and sweep_hi are the
* V_C offsets from vdd/2 at V_ref and at the span's low and high ends, and
* lo_fmax, lo_fmin, hi_fmax and hi_fmin bound the frequency at each end as a
* share of the band's frequency at V_ref.
let flo  = vector(16)*0
let fmid = vector(16)*0
let fhi  = vector(16)*0

* frequency of every band at V_ref (side 0) and the span's low and high ends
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
  foreach side 0 1 2
    if $side = 0
      set d = $sweep_mid
      let fmax = 1.0*fguess
      let fmin = slow*fguess
    end
    if $side = 1
      set d = $sweep_lo
      let fmax = $lo_fmax*fguess
      let fmin = $lo_fmin*fguess
    end
    if $side = 2
      set d = $sweep_hi
      let fmax = $hi_fmax*fguess
      let fmin = $hi_fmin*fguess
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
    .include ring_freq.inc
    set fv = "$&f"
    set run = $curplot
    setplot const
    if $side = 1
      let flo[$c] = $fv
    end
    if $side = 0
      let fmid[$c] = $fv
      let fguess = $fv
    end
    if $side = 2
      let fhi[$c] = $fv
    end
    destroy $run
  end
end
