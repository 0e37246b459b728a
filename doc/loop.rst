.. ============================================================================
.. loop.rst    Closed-loop bench: method, records and CPU time
.. ============================================================================

Closed-loop bench
=================

1. Method
---------

The ``loop`` bench (``scripts/loop.py``, decks in ``benches/loop/``) runs at each corner
with every analog block on transistors. The whole transistor loop takes about 2 s of CPU
for each nanosecond simulated, so the settling is run with a fitted oscillator and
divider, and the whole transistor loop is run for ten reference cycles from the settled
state. Every figure names its run in the bench's log. The runs are these.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Run
     - What it does
   * - ``band*``
     - Open-loop chain (oscillator, buffer, prescaler, divider) at V_C = V_ctrl = V_ref, in a
       binary search for the band nearest 1.0 GHz (N = 20).
   * - ``bisect*``
     - The same chain, searching V_C by false position for 1.0 GHz within 0.05% at
       V_ctrl = V_ref, from the band search's run at V_ref and a point 40 mV away (the
       whole window if that misses). This is the preset of the settling run.
   * - ``kof_*``, ``koc_*``
     - ±50 mV on V_ctrl and ±10 mV on V_C around the preset, for the fitted oscillator.
   * - ``divided``
     - The divided clock over 65 ns at the preset, which must be within 0.1% of 50 MHz.
   * - ``integrator``
     - The ``settle`` deck for four reference cycles with the pump off and no phase
       error. The integrator amplifier's input at the quiet point of the last cycle is
       the virtual ground from which ``settle`` starts.
   * - ``settle``
     - PFD, pump, filters, integrator, comparators and bias on transistors, with the
       oscillator and divider replaced by a phase integrator fitted to the runs above.
       Starts from the preset with fb 2 ns late, the virtual ground from ``integrator``
       and the Cs decisions cleared, and runs 12 us. The settling test fits a line through
       the last 0.5 us of phase errors, which must change by less than 5 ps, and takes the
       largest deviation of the phase error from its mean over the last 2 us, which must
       also stay under 5 ps, so a hump or a slow ring fails where a line fits flat. The
       settled state is read 2 ns before the end, with the reference low, and holds the
       integrator's virtual ground as well as the filter nodes.
   * - ``case_*``
     - At tt only, the ``settle`` deck for 2 us from initial phase errors of +6, -6, +12
       and -12 ns, at N = 16 (its own band search, preset and gains, runs ``n16_*``) and
       N = 20. An early fb starts one reference period ahead of the first reference
       edge, so the PFD sees it first. Each case logs its first five cycles' UP and DN
       widths beside that cycle's phase error.
   * - ``handoff*``
     - The chain at the settled V_ctrl, searching V_C by false position from ±10 mV
       around the settled V_C (the whole window if that misses) for 1.0 GHz within
       0.005% (50 kHz), over 40 oscillator periods.
   * - ``ring_state``
     - Operating point of the chain at the hand-off V_ctrl and V_C, ring nodes started
       apart.
   * - ``pilot``
     - The whole transistor loop for 100 ns from the settled state with V_C from the
       hand-off, reference held low and pump off. Its CPU time projects the full
       transistor settling run, and its divided edges place the reference edges of the
       next three runs.
   * - ``ten_locked``
     - The whole transistor loop, pump on, reference edges on the pilot's divided edges
       with the settled phase, ten cycles measured from 45 ns.
   * - ``ten_late``, ``ten_early``
     - As ``ten_locked``, with the reference stepped 14 ns early or late after the first
       measured edge, so that the width detectors must switch the extra capacitors in.
   * - model runs
     - The model parameters are measured at the corner beside the transistor runs. The
       real-number model is then run from the start of ``settle`` and of the two step
       runs, fed the same reference edges, with V_C and vc_int moved to where the model's
       own tables give 1.0 GHz at the run's V_ctrl.

Every run of the whole loop starts from the same initial conditions: V_ctrl, the pump
output, C2 and the virtual ground at their settled values, V_C and the integrator output
at the hand-off value, the PFD latches released, the Cs decisions cleared, and every
node of the oscillator, buffer, prescaler and divider at its value in ``ring_state``. Both plates of C3 are thus set, and the ring and the
dynamic divider, which otherwise keep gmin and source stepping from converging at ff,
are held out of the operating point.

No run is limited by wall-clock time. A run is stopped and fails as soon as its log shows
that ngspice cannot converge: ``source stepping failed``, ``Transient op started`` (the
fallback after a failed source stepping, which drops every initial condition),
``Timestep too small``, ``Too many iterations without convergence`` or ``simulation(s)
aborted``. The sign-off time limit of the bench is the only outer guard.

The figures and the runs that give them are listed below. Times depend on the machine's
load, so they are logged and never printed as figures: each run's minutes, the bench's
minutes, and the pilot's projection of the settling run with every block on
transistors (``make loop-full``).

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Figure
     - Run
     - Meaning
   * - ``locked``
     - ``settle``, ``ten_locked``
     - 1 when every cycle of ``ten_locked`` holds 20 oscillator cycles, its frequency and
       the preset's are within 0.1%, and the settling test passed
   * - ``static_phase_ps``
     - ``settle``, ``ten_locked``
     - magnitude of the mean phase error over the last 0.5 us of ``settle``, and over the
       ten cycles of ``ten_locked``; the row holds both
   * - ``settle_deviation_ps``
     - ``settle``
     - largest deviation of the phase error from its mean over the last 2 us
   * - ``settle_cs_max``
     - ``settle``
     - largest sampling capacitance in Cs units (1, 3, 5 or 7) in any cycle after the
       first, read from the three decisions a quarter period after each reference edge
   * - ``settle_cs_extra_cycles``
     - ``settle``
     - cycles of the last 0.5 us with an extra capacitor switched in
   * - ``large_error_failures``
     - ``case_*``
     - cases in which a cycle's UP-minus-DN width misses the phase error by more than
       0.5 ns or 10%, or the other output stays on beyond 1.5 ns, in the first five cycles,
       or whose phase error ends above 1 ns or grows 2 ns beyond its start (a slip)
   * - ``integrator_offset_mv``
     - ``integrator``
     - the running integrator's virtual ground against V_ref
   * - ``handoff_error_pct``
     - ``handoff*``
     - chain frequency at the hand-off V_C against 1.0 GHz
   * - ``locked_drift_ps``
     - ``ten_locked``
     - change of the fitted phase error over the ten cycles
   * - ``power_mw``
     - ``ten_locked``
     - supply power of every analog block, averaged over the ten cycles
   * - ``spur_dbc``
     - ``ten_locked``
     - worst sideband at ±50 MHz against the carrier, from an FFT of clk_out over the ten
       cycles
   * - ``step_*_corrects``
     - ``ten_late``, ``ten_early``
     - 1 when the phase error shrinks over the ten cycles and V_ctrl moves the right way
   * - ``step_*_cs_max``, ``step_*_cs_mismatches``
     - ``ten_late``, ``ten_early``
     - sampling capacitance used in each cycle, against what the measured pulse widths
       call for (cycles within 30% of a delay threshold are not judged)
   * - ``model_error_pct``
     - ``settle``, ``ten_late``, ``ten_early``, model runs
     - the worst of three relative errors, each the rms difference of the model's and the
       transistors' phase-error sequences over the rms of the transistors', cycle by cycle.
       For ``settle`` each sequence is first taken less its own mean over its last 0.5 us
       and the first 3 us are compared, so static phase and run length do not enter. The
       step runs are compared raw over their ten cycles.
   * - ``model_cs_mismatches``
     - ``ten_late``, ``ten_early``, model runs
     - cycles of the two step runs whose sampling capacitance differs from the model's

2. Bring-up
-----------

The loop was closed first in the ``settle`` deck, with the fitted oscillator and divider
around the transistor PFD, pump, filters, integrator, comparators and bias, and then with
every block on transistors in the ten-cycle runs. The intermediate steps of one block
swapped at a time were not run as separate decks. The failures met on the way are
notes 7.1 and 7.2 of the design failures.

3. Records
----------

The figures below come from the loop bench run by ``signoff sim`` at tt, ss and ff on
commit 67f55e8 (schematic, estimated wire loads), with the integrator amplifier of
Design failures, note 6.7 (third attempt). The loop locks at every corner, and the model
follows the settling run and both step runs within 20%.

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure
     - tt
     - ss
     - ff
   * - preset band, V_C (V)
     - 5, 0.9065
     - 2, 0.8506
     - 10, 0.9475
   * - Kof, Koc (MHz/V)
     - 187, 4342
     - 236, 4545
     - 152, 4047
   * - ``integrator_offset_mv``
     - 0.35
     - 0.41
     - 0.30
   * - ``settle_drift_ps``, ``static_phase_ps``
     - 0.15, 12.6
     - 1.05, 17.0
     - 0.08, 0.5
   * - ``settle_cs_max``, ``settle_cs_extra_cycles``
     - 1, 0
     - 1, 0
     - 1, 0
   * - counts per cycle in ``ten_locked``, ``frequency_error_pct``
     - 20 in all ten, -0.010
     - 20 in all ten, -0.004
     - 20 in all ten, -0.006
   * - ``locked_phase_ps``, ``locked_drift_ps``
     - 18, 21
     - 90, 6.6
     - 21, 10.5
   * - ``power_mw``, ``spur_dbc``
     - 5.19, -81.4
     - 3.87, -72.9
     - 7.21, -75.5
   * - step runs, largest Cs and mismatches
     - 7 Cs and none, both ways
     - 7 Cs and none, both ways
     - 7 Cs and none, both ways
   * - ``model_error_pct`` (settle, late, early)
     - 14.7, 7.4, 3.9
     - 16.6, 7.4, 6.4
     - 17.4, 2.4, 2.3
   * - ``model_cs_mismatches``
     - 5 of 20 cycles
     - 8 of 20 cycles
     - 2 of 20 cycles

Against the clean-clone CI run of commit 754f407, with the former amplifier and the same
delay cell, the integrator offset fell from 0.48, 0.53 and 0.47 mV to 0.35, 0.41 and
0.30 mV at tt, ss and ff, the power at tt rose from 5.16 to 5.19 mW, and the model's
agreement with the settling run moved from 14.4, 16.9 and 17.3% to 14.7, 16.6 and 17.4%.
Against the runs of commit f62cf57, before the delay cell changed, the static phase at
ff fell from 16.4 to 0.5 ps. The drift test's reading depends on where its window falls
(below), so the ff static phase is not a sign that the offset has gone. The new delay
cell adds about 80 devices to every deck that holds the integrator. The three runs
above shared the machine with each other and with other simulations, so their times are
not records. The clean-clone CI run of commit e968e06, with the same netlists, printed the
same loop figures to their last digit.

In lock the phase error of the settling run does not rest on one value. At ss (commit
a0def55) it held near +25 ps from 3.8 to 6.6 us, fell to -19 ps between 8.2 and 9.4 us
and returned to +20 ps near 10.7 us, with V_ctrl moving by less than 1 mV, so the drift
test depends on where its 0.5 us window falls. The moves stay within 50 ps, against 150
ps for the static phase row. The cause is numerical. The PFD bench, rerun at ss with
the fb offset stepped by 5 ps from -40 to +40 ps, gives a width difference that jumps by
up to 25 ps between neighbouring offsets at ngspice's default charge tolerance (chgtol
1e-14 C, against gate charges of a few femtocoulombs), and a straight line of 1.07 ps per
ps with chgtol at 1e-16 C, at about the same run time. The settling run's wider steps
would let the PFD's pulse widths, and with them the loop's charge balance, move with the
time-step pattern. The ss settling run repeated with chgtol at 1e-16 C has no plateaus
and passes the drift test with windows ending at 11, 11.5 and 12 us, at 2.4 times the
time points
(Design failures, note 7.7). The simulator options are not yet changed, so every figure
here is at the default tolerance.

The phase errors of ``ten_locked`` differ from the settling run's static phase by up to
75 ps, because the divider and oscillator there are on transistors.

In these runs the early step at ff printed ``step_early_corrects = 0``, although its
phase error shrank from -14.0 to -2.0 ns with the right sign. The bench read V_ctrl's move
from the step's first reference edge, which an early step's first DN pulse precedes, and
at ff V_ctrl had recovered by the end of the run to 2.2 mV above that point after falling
from 943 to 295 mV. The move is now read from 1 ns before the step's first pulse
(Design failures, note 9.2). Read that way from the same waveforms, the late and early
steps move V_ctrl by 182 and -229 mV at tt, 180 and -206 mV at ss, and 207 and -266 mV
at ff, and both steps correct at every corner.

The model's lock V_C lies 0.7 to 1.2 mV above the transistors' (printed by the bench).
In the step runs the model leaves 7 Cs one or two cycles earlier than the transistors,
which accounts for most of its error there.

The bench measures the model's whole parameter set beside its transistor runs, although
the comparison needs only the preset band, and the 12 us settling run, the pilot and the
ten-cycle runs follow one another. On an otherwise idle machine it took 7 minutes a
corner in the clean-clone CI run of commit 7ab1bc2 (Design review of the Cuplin plan,
review of the loop at every corner), and 25.1, 23.6 and 27.3 minutes at tt, ss and ff in
that of commit e968e06, whose settling runs took 13.9, 13.0 and 15.0 minutes while the
other benches of the run shared the cores.

Earlier runs and the failures met in them are notes 7.1 to 7.6 and 8.7 of the design
failures. The full transistor settling run (``make loop-full``) has not been run to its
end. In the clean-clone CI run of commit 7ab1bc2 on an otherwise idle machine the pilot
projected it at 42 to 46 minutes a corner (same review), and in that of commit e968e06 at
248, 250 and 226 minutes at tt, ss and ff.
