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
       search for the band nearest 1.0 GHz (N = 20) that runs three bands at once, so the
       16 bands take two stages (bands 3, 7 and 11, then three of the four left) and
       give the band that a binary search gives. Each starts from the operating
       point with the ring nodes apart and runs 140 ns. Every chain frequency is read once
       two successive 20 ns windows from 15 ns agree within 0.001%, over the edges from
       the later of the two to the end. A run whose windows never agree goes on from its
       own end (``*_more1``, ``*_more2``) and fails after three runs.
   * - ``bisect*``
     - The same chain, searching V_C by false position for 1.0 GHz within 0.05% at
       V_ctrl = V_ref, from the band search's run at V_ref and a point 40 mV away (the
       whole window if that misses). This is the preset of the settling run, and its
       last run's steady frequency is the fitted oscillator's centre frequency. These and
       all later chain runs start from a snapshot of every chain node at the last time
       point of an earlier steady run and last 80 ns.
   * - ``kof_*``, ``koc_*``
     - ±50 mV on V_ctrl and ±10 mV on V_C around the preset, for the fitted oscillator.
   * - ``divided``
     - The divided clock at the preset over 140 ns, read from the window where the
       oscillator is steady, which must be within 0.1% of 50 MHz and within 0.001% of the
       fitted centre frequency over N.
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
       N = 20. For any negative start error, here and in ``settle``, the deck's reference
       starts one period late, so the early fb reaches the PFD first and is paired with
       the reference edge that follows it. Each case logs its first five cycles' UP and
       DN widths beside that cycle's phase error.
   * - ``handoff*``
     - The chain at the settled V_ctrl, searching V_C by false position from ±10 mV
       around the settled V_C (the whole window if that misses) for 1.0 GHz within
       0.005% (50 kHz). Both ends of the bracket run at once. The last run's end state
       starts every whole-loop run below.
   * - ``handoff_pilot*``, ``pilot*``
     - The whole transistor loop held open for 100 ns from the settled state: reference
       held low, pump off, and V_ctrl and V_C held by sources at the settled V_ctrl and
       at the chain's hand-off V_C and 0.3 mV either side. A line through the three gives
       the next V_C, and each further ``pilot`` run adds its point until one is within
       0.001% of 1.0 GHz (at most three). That run's divided edges place the reference
       edges of the next three runs, and its CPU time projects ``make loop-full``. The
       log gives the current that the V_ctrl source takes.
   * - ``ten_locked``
     - The whole transistor loop, pump on, reference edges on the pilot's divided edges
       with the settled phase, ten cycles measured from 45 ns.
   * - ``ten_late``, ``ten_early``
     - As ``ten_locked``, with the reference stepped 14 ns early or late after the first
       measured edge, so that the width detectors must switch the extra capacitors in.
   * - ``fit_*``
     - The chain at the settled V_ctrl and the chain's hand-off V_C, and at each end of
       the V_ctrl and V_C that the two step runs visit (V_C at least 2 mV either side).
       The chords from the centre to each end, over the fitted Kof and Koc, check the
       fitted oscillator over the step runs' range. The centre runs beside the pilots.
   * - model runs
     - The model parameters are measured at the corner beside the settling run. The
       real-number model is then run from the start of ``settle``, of the two step runs
       and, at tt, of every ``case_*`` run, fed the same reference edges, with V_C and
       vc_int moved to where the model's own tables give the run's target frequency at
       its V_ctrl. The phase errors of a case and of its model run are both tracked from
       the case's start error, fb edge to fb edge, so that a start beyond half a period
       keeps the pairing that the PFD makes.

Every run of the whole loop starts from the same initial conditions: V_ctrl, the pump
output, C2 and the virtual ground at their settled values, V_C at the hand-off value and
the integrator output the settled distance above it, the PFD latches released, the Cs
decisions and the phase-error flag cleared, and every node of the oscillator, buffer,
prescaler and divider at its value at the end of the last ``handoff`` run. The ring thus
starts in its steady oscillation with its band plates settled, both plates of C3 are set,
and the ring and the dynamic divider, which otherwise keep gmin and source stepping from
converging at ff, are held out of the operating point.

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
   * - ``fit_center_error_pct``
     - ``bisect*``, ``divided``
     - magnitude of the steady divided frequency at the preset against the fitted
       centre frequency; row ``fit_center``, at most 0.001%
   * - ``fit_kof_*_ratio``, ``fit_koc_*_ratio``
     - ``fit_*``
     - chords of the chain's tuning over the visited range against the fitted gains
   * - ``handoff_vc_v``, ``handoff_error_pct``
     - ``pilot*``
     - the whole loop's hand-off V_C, and its steady frequency there against 1.0 GHz
   * - ``chain_offset_pct``, ``chain_offset_mv``
     - ``handoff_pilot1``, ``pilot*``
     - the whole loop held open at the chain's hand-off V_C against 1.0 GHz, and its own
       hand-off V_C less the chain's
   * - ``locked_drift_ps``
     - ``ten_locked``
     - change of the fitted phase error over the ten cycles; row ``locked_drift``, at
       most 5 ps
   * - ``locked_start_ps``
     - ``settle``, ``ten_locked``
     - distance of the first cycle's phase error from the settling run's static phase;
       row ``locked_start``, at most 5 ps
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
   * - ``perr_locked_cycles``
     - ``ten_locked``
     - cycles whose phase-error flag, as the logic registers it, is high or switching
       within 1 ns before to 0.5 ns after the rising reference edge
   * - ``perr_step_cycles``, ``perr_step_mismatches``
     - ``ten_late``, ``ten_early``
     - cycles with the flag high, and cycles whose flag differs from what the measured
       pulse width calls for against the 2.5 ns tap (cycles within 30% of it are not
       judged). The flag registered at the rising edge that ends a cycle answers that
       cycle's decisions, so it follows an early divided edge by one reference edge and a
       late one by two
   * - ``model_error_pct``
     - ``settle``, ``ten_late``, ``ten_early``, ``case_*``, model runs
     - printed once for each comparison, so the worst holds the row: the rms difference
       of the model's and the transistors' phase-error sequences over the rms of the
       transistors', cycle by cycle. For ``settle`` and each ``case_*`` run each sequence
       is first taken less its own mean over its last 0.5 us, and the first 3 us of
       ``settle`` and the whole 2 us of a case are compared, so static phase and run
       length do not enter. The step runs are compared raw over their ten cycles. The
       log names the worst comparison.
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

The figures below come from the loop bench in the clean-clone CI run of commit 7ccd970
(schematic, estimated wire loads, chgtol = 1e-16 C), the first with every chain frequency
read once steady, the whole loop's hand-off found held open, the pump that holds its
dummy node, width decisions from each cycle's own pulse, and the ring's tail floors with
R2 at 24.8 kohm. The loop locks at every corner, the settling test passes at every
corner, every larger-error case passes at tt, the phase-error flag follows every step
cycle and stays low in lock, and the model follows the settling run and both step runs
within 15%. The locked ten-cycle run starts within 2.1 ps of the settled static phase at
every corner but drifts by 12.6 to 27.6 ps over its ten cycles (Design failures, note
7.10).

.. list-table::
   :header-rows: 1
   :widths: 31 23 23 23

   * - Figure
     - tt
     - ss
     - ff
   * - preset band, V_C (V)
     - 5, 0.8976
     - 3, 0.8692
     - 10, 0.9401
   * - Kof, Koc (MHz/V)
     - 180, 4068
     - 185, 3684
     - 147, 3837
   * - ``preset_error_pct``, ``fit_center_error_pct``
     - 0.011, 0.00048
     - 0.0028, 0.00002
     - 0.0018, 0.00006
   * - ``integrator_offset_mv``
     - 0.35
     - 0.46
     - 0.27
   * - ``settle_drift_ps``, ``settle_deviation_ps``
     - 0.21, 1.17
     - 1.89, 3.49
     - 0.20, 1.09
   * - ``static_phase_ps`` from ``settle``, from ``ten_locked``
     - 12.8, 5.0
     - 19.4, 10.7
     - 6.1, 2.5
   * - ``handoff_vc_v``, ``chain_offset_pct``
     - 0.89755, 0.0003
     - 0.86926, 0.0005
     - 0.94016, 0.0002
   * - current that the V_ctrl source takes in the held pilots (nA)
     - -13.0
     - 62.4
     - -10.1
   * - ``ten_locked`` phase errors (ps)
     - -15 to 4
     - -21 to 3
     - -8 to 3
   * - ``locked_start_ps``, ``locked_drift_ps``
     - 1.8, 20.6
     - 1.7, 27.6
     - 2.1, 12.6
   * - counts per cycle in ``ten_locked``, ``frequency_error_pct``
     - 20 in all ten, -0.009
     - 20 in all ten, -0.012
     - 20 in all ten, -0.006
   * - ``fit_kof_low_ratio``, ``fit_kof_high_ratio``
     - 0.86, 1.10
     - 0.90, 1.07
     - 0.80, 1.12
   * - ``fit_koc_low_ratio``, ``fit_koc_high_ratio``
     - 1.00, 1.00
     - 1.00, 1.00
     - 1.00, 1.00
   * - ``power_mw``, ``spur_dbc``
     - 5.18, -77.1
     - 4.22, -79.4
     - 7.20, -69.5
   * - step runs, largest Cs and mismatches
     - 7 Cs and none, both ways
     - 7 Cs and none, both ways
     - 7 Cs and none, both ways
   * - ``perr_locked_cycles``; ``perr_step_cycles`` and ``perr_step_mismatches``
     - 0; 9 and 0, both ways
     - 0; 9 to 10 and 0, both ways
     - 0; 8 to 9 and 0, both ways
   * - ``model_error_pct`` (settle, late, early)
     - 7.9, 6.6, 5.0
     - 7.1, 7.1, 6.3
     - 14.9, 11.2, 2.9
   * - ``model_cs_mismatches``
     - 5 of 20 cycles
     - 2 of 20 cycles
     - 4 of 20 cycles
   * - ``large_error_failures``
     - 0 of 8
     -
     -

The row of the V_ctrl source gives the current that the loop's own nodes push into V_ctrl
with the pump off. In lock the pump's static phase returns it.

The model was first compared with every larger-error case in a loop bench run at tt on
commit cb3d72e (extracted oscillator, cores shared with other runs). The table gives
each comparison over the case's 2 us, with both runs tracked from the start error. All
eight lie within the 20% of the row, and the settling run (9.4%) stays the worst of the
eleven comparisons.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - ``model_error_pct`` (%)
     - +6 ns
     - -6 ns
     - +12 ns
     - -12 ns
   * - N = 16
     - 6.7
     - 4.5
     - 9.2
     - 4.4
   * - N = 20
     - 4.5
     - 3.9
     - 6.0
     - 3.1

The larger-error cases at tt give UP-minus-DN widths that follow each cycle's phase error
in all five cycles logged and no slip. The phase error after 2 us is -91 and 211 ps from
+6 and -6 ns, and -275 and 450 ps from +12 and -12 ns at N = 16; -89, 195, -317 and
418 ps at N = 20.

The step runs visit V_ctrl from 0.38 to 1.38 V at tt, 0.41 to 1.27 V at ss and 0.25 to
1.59 V at ff, where the chain's fine gain runs 0.80 to 1.12 of the fitted Kof, while V_C
moves by under 0.5 mV and Koc holds within 0.5%. The model's own tables cover that range,
and it follows the step runs within 11.2%.

The open loop held at the chain's hand-off V_C runs within 0.0005% of 1.0 GHz at every
corner, so chain and whole loop agree at the same controls. What remains is at the PFD:
the whole loop's ten-cycle run starts within 2.1 ps of the settling run's static phase,
as the row asks, and then moves toward its own rest point, about 20 ps away at ss. Runs
with the controls held show why: the PFD reads the divider's own fb edge (97 ps from 10
to 90%) differently from the settling deck's fitted edge (233 ps). Note 7.10 gives the
three attempts to close this gap.

Before the settling deck started with both PFD latches released, the -6 ns cases read
their first cycle as +13 ns and slipped a whole cycle (Design failures, note 7.8). In
the runs of commit f62cf57 the early step at ff printed ``step_early_corrects = 0``,
although its phase error shrank with the right sign. V_ctrl's move is now read from 1 ns
before the step's first pulse (Design failures, note 9.2).

4. CPU time
-----------

The bench's length is that of its critical path: band search, bisection, gains,
``integrator``, the 12 us ``settle`` run, the hand-off, the pilots, the ten-cycle runs and
the ``fit_*`` runs, each needing the one before. Everything else is side work that starts
with ``settle`` and runs beside it: the model's parameters, the ``divided`` run, the
larger-error cases and the model runs against them and against ``settle``. The N = 16
preset of the larger-error cases (band search, bisection, gains and its ``integrator``
run) runs at the critical path's priority beside this ratio's, so that its cases start
with ``settle``; the N = 20 cases start from the settling run's own preset and
``integrator`` run, the same deck as their own. The settle test at tt is first met at 9
to 10 us, so the run keeps its 12 us.

The loop and ``model`` benches of one sign-off run need the same model parameters at each
corner, from the same header, netlist, decks and scripts. They share one measurement: a
store in the run's own folder, beside the benches' folders, holds an entry for each
digest of those inputs (the header and netlist less their whole-line comments, which name
the bench, the size and time of each kit file, the decks, the scripts, the simulator's
version, the supply and the corner). The first bench to reach it takes the entry's lock
and measures; the other waits for the lock and copies ``model.params`` and
``lock.params``, and its log names the entry. A changed input makes a new entry, and
every run empties its folder first, so no run reads another's parameters. The bench runs at most four ngspice runs at once. A critical-path run never waits
for side work and is started at a nice value 10 below the bench's own where the process
may set one (root may), while side work keeps the bench's own, so on shared cores the
critical path is served first. Neither the limit nor the priority changes a figure. The
model's parameter decks run the band table in four parts and the V_ctrl sweeps in three,
side by side, which also shortens the ``model`` bench. That bench runs its own parts three
at a time (cold starts, the five transfers, relock, coarse loop, preset start, drift,
drift relock), the far band columns and the preset deck beside the parts that do not
need them.

The bench was run once at tt in this form (commit cb3d72e, extracted oscillator) while
other simulations shared the cores, so its times are not records. It took 53.6
minutes, against about 80 minutes for the same bench in the clean-clone CI run of commit
a4aa7b0. The table gives each phase, read from the run times in the bench's log.

.. list-table::
   :header-rows: 1
   :widths: 40 14 46

   * - Phase
     - Minutes
     - Runs
   * - preset
     - 2.9
     - ``chain_nodes``, ``band*`` in two stages of three, two ``bisect*``, four gain
       runs at once, ``integrator``
   * - ``settle``
     - 33.3
     - 12 us; beside it the side work, done 24.8 minutes in (eight ``case_*`` runs of
       5.9 to 7.2 minutes, three at a time)
   * - hand-off on the chain
     - 1.7
     - six ``handoff*`` runs, the first two at once
   * - pilots
     - 6.0
     - three ``handoff_pilot*`` at once (2.8 to 3.0 minutes each), one ``pilot0``, with
       ``fit_centre`` beside them
   * - ten-cycle runs
     - 8.9
     - ``ten_locked``, ``ten_late``, ``ten_early`` at once (8.2 to 8.9 minutes each)
   * - fit and model
     - 0.7
     - four ``fit_*`` runs at once, model runs of the step runs

The ``model`` bench at tt took 10.9 minutes before its parameter decks ran in parts (6.3
minutes of parameters, commit a02f1fe) and 6.4 minutes after (3.7 minutes), both on
shared cores. Its figures moved by at most 0.05%, from the first guesses of the parts'
first points, which set their time steps, and no row changed its verdict.

On an otherwise idle machine the bench took 7 minutes a
corner in the clean-clone CI run of commit 7ab1bc2 (Design review of the Cuplin plan,
review of the loop at every corner), and 25.1, 23.6 and 27.3 minutes at tt, ss and ff in
that of commit e968e06, at the default charge tolerance, whose settling runs took 13.9,
13.0 and 15.0 minutes while the other benches of the run shared the cores. The first
microsecond of the tt settling deck needs 6270 time points and 32103 Newton iterations at
the default charge tolerance and 15466 and 74323 with chgtol = 1e-16 C (ngspice's own
counts).

Clean-clone CI runs (empty HOME, CI=true, a copy of the shared folder beside the clone,
no other work on the machine) give the times below, read from the runs' folders and the
loop benches' logs. Both benches at tt in one ``signoff sim`` run (before note 9.9's fix,
so each measured its own parameters) took 46.6 and 6.3 minutes, the settling run 27.2,
with every loop and model figure equal to that of the run of commit ab6e3f3.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 22 22 10 12

   * - Commit
     - Whole run
     - Spec phase
     - Loop benches tt, ss, ff
     - Settling runs tt, ss, ff
     - Fault phase
     - Exit
   * - ab6e3f3
     - 82.1
     - 65.0
     - 56.2, 40.6, 47.0
     - 26.1, 24.8, 26.0
     - 16.4
     - 0
   * - 5eece3b
     - stopped
     - 87.6
     - 74.5, 59.5, 70.8
     - 39.8, 36.7, 40.0
     - stopped at 15.7
     - error (note 9.10)
   * - c9ca55c
     - 82.2
     - 67.6
     - 55.0, 44.1, 52.7
     - 27.9, 26.3, 28.4
     - 13.9
     - 0
   * - 91b5470
     - 107.3
     - 85.9
     - 71.3, 55.5, stopped at 65.0
     - 34.6, 31.6, 32.5
     - 20.3
     - 2 (Design failures, note 9.11)
   * - 18930f0
     - 104.0
     - 83.5
     - 66.4, 51.9, 64.4
     - 32.3, 31.2, 35.2
     - 19.5
     - 0
   * - f0df873
     - 91.5
     - 73.1
     - 58.8, 45.6, 55.0
     - 29.5, 28.7, 29.2
     - 17.4
     - 0
   * - 64a113e
     - 81.9
     - 63.6
     - 49.9, 38.8, 46.1
     - 22.6, 22.8, 23.6
     - 17.3
     - 0
   * - 8b10068
     - 87.0
     - 68.2
     - 53.8, 40.7, 48.6
     - 26.4, 23.1, 24.7
     - 18.0
     - 0
   * - 4c22098
     - 91.4
     - 70.4
     - 55.6, 42.9, 51.3
     - 26.8, 25.8, 26.4
     - 20.2
     - 0

In the run of commit c9ca55c the model benches took 20.7 to 22.6 minutes (23.8 to 25.8
in that of ab6e3f3), and each loop bench took its parameters from the model bench of its
corner. The spec phase ends on the tt loop bench, 60.6 minutes in, whose last
larger-error cases run at side priority, and on the sampling-capacitor benches, which
start 59 minutes in and take 7 to 8 minutes. The fault phase is the ``tail_swap`` and
``replica_gate`` faults, each rerunning the model bench at every corner two corners at a
time (13.5 and 13.9 minutes). The run of commit 5eece3b met cores that ran the same work
1.3 to 1.5 times slower (the opening band sweeps 6.0 to 10.1 minutes against 4.4 to 8.4,
the unit tests 51.5 s against 38.2 s), so its times are not compared. With CI at 82
minutes, the noise and flow benches have 8 minutes under the 90-minute bound unless they
run beside the loop benches without holding their cores.

The run of commit 91b5470 is the first with the noise and flow benches. Both start
about 32 minutes in, once the duty samples are done, and take 10.1 and 10.5 minutes, the
noise bench with two ngspice runs at once and the flow with two threads on one of
sign-off's slots. The load average stayed near 16 on the 8 cores while the loop benches'
side work ran, the settling runs took 31.6 to 34.6 minutes against 26.3 to 28.4, and the
block benches that follow the loop rows in the configuration started late: the
sampling-capacitor benches began 76 minutes in and closed the spec phase at 85.9
minutes. The fault phase took 20.3 minutes, of which about 2.5 shared the cores with a
short chain run and the unit tests made to study the ff stop, so that figure is not a
record.
The run of commit 18930f0, with the chain's longer bound of Design failures, note 9.11,
exited 0 in 104.0 minutes on an otherwise idle machine, the noise and flow benches again
started 32 minutes in beside the loop benches, and the sampling-capacitor benches closed
the spec phase at 83.5 minutes. The fault phase, whose ``tail_swap`` and ``replica_gate``
faults rerun the model bench at every corner beside the drawn oscillator's own run, took
19.5 minutes. CI is 14 minutes over the 90-minute bound, and ``ci-time`` stays pending.
The run of commit f0df873, which adds the model bench's preset deck and its two cold
starts beside the model bench's other parts, exited 0 in 91.5 minutes on an otherwise idle
machine, spec phase 73.1 and fault phase 17.4 minutes. CI is 1.5 minutes over the
90-minute bound, and ``ci-time`` stays pending. The clean-clone run of commit a4a8f98,
before the fixes of Design failures, notes 9.13 and 9.14, exited 2: its ``tail_swap``
fault stopped the model bench. Its time is not a record.
The runs of commits 64a113e, 8b10068 and 4c22098 have the benches of commit f0df873
(the last two change documents alone), and all exited 0 on an otherwise idle machine.
The settling run at tt takes 179605 time points in all four, yet the four runs span 81.9
to 91.5 minutes in the table above, so the same work on this machine moves by about 10
minutes from one idle run to the next. Two of the four are over the 90-minute bound and
none is within the 75 minutes that ``ci-time`` asks, which stays pending.

``make loop-full`` runs the whole transistor loop for 3 us from the settling run's own
start (the preset V_C, V_ctrl at V_ref and fb 1.95 ns late, as the settling deck's first
reference edge crosses mid-supply 50 ps into its run), with the settling run beside it
from the same state, and compares the two unmodified: the phase error of every cycle
after the first microsecond within 10 ps, and V_ctrl and V_C within 2 mV at the quiet
point of the last cycle. It was run at ss on commit 7ccd970 (schematic) and at tt on
commit a02f1fe (extracted oscillator). The table gives their figures, and
``doc/lock_transient_tt.png`` and ``doc/lock_transient_ss.png`` plot both runs of each,
written by ``scripts/plot_lock.py`` from the run's cycle record.

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - Limit
     - tt, commit a02f1fe, extracted
     - ss, commit 7ccd970, schematic
   * - largest phase-error difference after 1 us (ps)
     - at most 10
     - 53.4, missed
     - 29.5, missed
   * - cycles after 1 us beyond 10 ps
     - 0
     - 81 of 100
     - 71 of 100
   * - V_ctrl, transistors less settling run, at 3 us (mV)
     - within 2
     - 0.39
     - 0.47
   * - V_C, transistors less settling run, at 3 us (mV)
     - within 2
     - -0.031
     - -0.025
   * - mean phase error over the last 0.5 us, transistors and settling run (ps)
     -
     - 14.5 and 32.1 in magnitude
     - 38.8 and 59.1 in magnitude

At tt both runs start alike (1948 and 1949 ps at the first edge, 140 and 138 ps at
0.2 us). The settling run then undershoots less (-165 against -235 ps at 0.5 us), and its
V_ctrl shows small steps between 0.3 and 1 us that the transistor loop's does not, so the
difference reaches -70 ps at 0.5 us and -53 ps just after 1 us. From 1.5 us the
transistor loop's phase error lies above the settling run's and the difference settles at
17 to 19 ps over the last 0.5 us, while V_ctrl and V_C agree within 0.4 and 0.03 mV. At
ss the transistor loop's phase error lay 10 to 20 ps above the settling run's after 1 us.
Both offsets have the sign and size of the PFD offset of Design failures, note 7.10. The
run is listed in ``signoff/pending`` with these figures.

The tt run's 3 us took 84.5 minutes of one core, and the whole target 90 minutes, while
other simulations shared the cores, so the run stays outside CI. At ss the pilot
projected 75 minutes, and the 3 us run itself took 78 minutes while the clean-clone CI
run of the same commit shared the cores, so neither is a record. No run may take longer
than about 90 minutes of one core (Cuplin architecture, section 4). In that CI run the
loop bench took 79.7, 76.1 and 72.1 minutes at tt, ss and ff and its settling runs 55.0,
53.0 and 41.1 minutes, also on shared cores. The last record on an otherwise idle
machine is that of commit 0ac637e: 46.2, 44.1 and 46.5 minutes for the bench and 34.1,
33.1 and 30.0 minutes for the settling run.
