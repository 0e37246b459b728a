Cuplin oscillator frequency over band, V_C and V_ctrl
* ============================================================================
* osc.sp    Oscillator with buffer and prescaler, tuning points
* ============================================================================

.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and tuning
* ----------------------------------------------------------------------------
vsup     vdd      0  {vdd}
vctrl    vctrl    0  0
vvc      vc       0  0
vband3   band3    0  0
vband2   band2    0  0
vband1   band1    0  0
vband0   band0    0  0
vmc      mc       0  0

* ----------------------------------------------------------------------------
* Oscillator loaded as in the loop
* ----------------------------------------------------------------------------
* The prescaler is a load only and divides by 2 throughout.
xvco     vdd 0 vctrl vc band3 band2 band1 band0 outp outn    vco
xbuf     vdd 0 outp outn clk_out clk_div                     buf
xpresc   vdd 0 clk_div mc presc_out                          presc
cout     clk_out    0  20f          $ serializer input
cw_div   clk_div    0  @WIRE_CLK_DIV@
cw_presc presc_out  0  8f           $ divider input and wire, estimated

* The TSPC nodes leave the operating point singular at ff, -40 C, so every
* node gets a 10 Gohm shunt. The ring nodes start apart.
.options rshunt=1e10
.ic v(outp)=1.3 v(outn)=0.5

.control
set noaskquit
compose vctrls values @VCTRL@
compose vcs    values @VC@
compose bit3s  values @BIT3@
compose bit2s  values @BIT2@
compose bit1s  values @BIT1@
compose bit0s  values @BIT0@
compose refs   values @REFS@
compose across values @ACROSS@
compose corner values @CORNER@
compose ratios values @RATIOS@
let vh = @LEVEL@
let fguess = @FGUESS@
let points = length(vcs)
let found = vector(points)
let k = 0
while k < points
  let value = vctrls[k]
  alter vctrl dc = $&value
  let value = vcs[k]
  alter vvc dc = $&value
  let value = bit3s[k]
  alter vband3 dc = $&value
  let value = bit2s[k]
  alter vband2 dc = $&value
  let value = bit1s[k]
  alter vband1 dc = $&value
  let value = bit0s[k]
  alter vband0 dc = $&value

  * The step and length follow a guess of the frequency, updated by each
  * try, so that every point runs a fixed number of cycles at @STEPS@ steps
  * a cycle or more. Python checks both on the written data. The guess is an
  * earlier point times a ratio, or times the ratio of two other points.
  if refs[k] >= 0
    let fguess = found[refs[k]]*ratios[k]
  end
  if across[k] >= 0
    let fguess = found[refs[k]]*found[across[k]]/found[corner[k]]
  end
  let tries = 0
  let done = 0
  while done = 0
    let tstep = 1/(@STEPS@*@FAST@*fguess)
    let tstop = (@LAST@ + 1)/(@SLOW@*fguess)
    set tstep = "$&tstep"
    set tstop = "$&tstop"
    tran $tstep $tstop 0 $tstep
    set run = $curplot

    * A run too short for the last edge still gives a rough frequency from
    * two early edges, and a ring that never starts halves the guess.
    let ta = 0
    let tb = 0
    let te = 0
    let tf = 0
    meas tran ta when v(clk_out)=$&vh rise=@FIRST@
    meas tran tb when v(clk_out)=$&vh rise=@LAST@
    meas tran te when v(clk_out)=$&vh rise=@EARLY@
    meas tran tf when v(clk_out)=$&vh rise=@EARLY_END@
    let fnew = 0.5*fguess
    if tf > te
      let fnew = (@EARLY_END@ - @EARLY@)/(tf - te)
    end
    if tb > ta
      let fnew = (@LAST@ - @FIRST@)/(tb - ta)
    end
    let fit = 0
    if fnew < @FAST@*fguess
      if fnew > @SLOW@*fguess
        let fit = 1
      end
    end
    if tries >= @TRIES@ - 1
      let fit = 1
    end
    if fit = 1
      set name = "@OUT@_$&k"
      wrdata $name v(clk_out)
    end
    set fnewv = "$&fnew"
    set fitv = "$&fit"
    setplot const
    destroy $run
    let fguess = $fnewv
    let done = $fitv
    let tries = tries + 1
  end
  set kv = "$&k"
  let found[$kv] = fguess
  let k = k + 1
end
.endc
.end
