vco bench
* ============================================================================
* vco_bands.sp Band coverage of the ring over the monitor's window
* ============================================================================

.include vco_fixture.inc

* ----------------------------------------------------------------------------
* Reference ladder
* ----------------------------------------------------------------------------
* The bias block on its own supply gives V_ref and the window thresholds from
* its own resistor string, so the span follows the ladder that the window
* comparators use. It is not connected to the ring.
vladder  lsup     0        {vdd}
xladder  lsup 0 lsup lvref libn libp 0 lvref lvclo lvchi bias

* ----------------------------------------------------------------------------
* Measurement
* ----------------------------------------------------------------------------
.control
set noaskquit

* span from the ladder at this corner
op
let half = v(lsup)/2
let off_mid = v(lvref) - half
let off_lo = v(lvclo) - half
let off_hi = v(lvchi) - half
let window_lo = 1e3*(v(lvclo) - v(lvref))
let window_hi = 1e3*(v(lvchi) - v(lvref))
set sweep_mid = "$&off_mid"
set sweep_lo = "$&off_lo"
set sweep_hi = "$&off_hi"
echo "window_lo_mv = $&window_lo"
echo "window_hi_mv = $&window_hi"
set opplot = $curplot
setplot const
destroy $opplot

* The window moves a ring by about 10 to 20%, so each end's run is sized
* from the band's frequency at V_ref.
set lo_fmax = 1.0
set lo_fmin = 0.5
set hi_fmax = 1.4
set hi_fmin = 0.9
.include measure/band_sweep.inc

* ----------------------------------------------------------------------------
* Band figures
* ----------------------------------------------------------------------------
.include measure/vco_bands.inc
.endc
.end
