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
     - The same chain, searching V_C within the window by false position for 1.0 GHz
       within 0.05% at V_ctrl = V_ref. This is the preset of the settling run.
   * - ``kof_*``, ``koc_*``
     - ±50 mV on V_ctrl and ±10 mV on V_C around the preset, for the fitted oscillator.
   * - ``divided``
     - The divided clock over 65 ns at the preset, which must be within 0.1% of 50 MHz.
   * - ``settle``
     - PFD, pump, filters, integrator, comparators and bias on transistors, with the
       oscillator and divider replaced by a phase integrator fitted to the runs above.
       Starts from the preset with fb 2 ns late and runs 8 us. The drift test fits a line
       through the last 0.5 us of phase errors and must find less than 5 ps of change.
       The settled state is read 2 ns before the end, with the reference low, and holds
       the integrator's virtual ground as well as the filter nodes.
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
     - After the transistor runs, the model parameters are measured at the corner and
       the real-number model is run from the start of ``settle`` and of the two step
       runs, fed the same reference edges.

Every run of the whole loop starts from the same initial conditions: V_ctrl, the pump
output, C2 and the virtual ground at their settled values, V_C and the integrator output
at the hand-off value, and every node of the oscillator, buffer, prescaler and divider
at its value in ``ring_state``. Both plates of C3 are thus set, and the ring and the
dynamic divider, which otherwise keep gmin and source stepping from converging at ff,
are held out of the operating point.

No run is limited by wall-clock time. A run is stopped and fails as soon as its log shows
that ngspice cannot converge: ``source stepping failed``, ``Transient op started`` (the
fallback after a failed source stepping, which drops every initial condition),
``Timestep too small``, ``Too many iterations without convergence`` or ``simulation(s)
aborted``. The sign-off time limit of the bench is the only outer guard.

The figures and the runs that give them are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 22 50

   * - Figure
     - Run
     - Meaning
   * - ``locked``
     - ``settle``, ``ten_locked``
     - 1 when every cycle of ``ten_locked`` holds 20 oscillator cycles, its frequency and
       the preset's are within 0.1%, and the drift test passed
   * - ``static_phase_ps``
     - ``settle``
     - magnitude of the mean phase error over the last 0.5 us
   * - ``settle_cs_max``
     - ``settle``
     - largest sampling capacitance in Cs units (1, 3, 5 or 7) in any cycle after the
       first, read from the three decisions a quarter period after each reference edge
   * - ``settle_cs_extra_cycles``
     - ``settle``
     - cycles of the last 0.5 us with an extra capacitor switched in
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
   * - ``pilot_projection_min``
     - ``pilot``
     - projected CPU time of the 8 us settling run on transistors

2. Bring-up
-----------

The loop was closed first in the ``settle`` deck, with the fitted oscillator and divider
around the transistor PFD, pump, filters, integrator, comparators and bias, and then with
every block on transistors in the ten-cycle runs. The intermediate steps of one block
swapped at a time were not run as separate decks. The failures met on the way are
notes 7.1 and 7.2 of the design failures.

3. Records
----------

The figures below come from the clean-clone CI run of commit a27966c (``signoff run
signoff/cuplin.toml``), schematic netlists with estimated wire loads, under the load of
the whole sign-off run on 8 cores.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Figure
     - tt
     - ss
     - ff
   * - preset band, V_C (V)
     - 4, 0.8886
     - 2, 0.8673
     - 10, 0.9424
   * - Kof, Koc (MHz/V)
     - 145, 3024
     - 102, 2298
     - 166, 3416
   * - ``settle_drift_ps``
     - 0.21
     - 9.4 (fails the 5 ps test)
     - 0.30
   * - ``static_phase_ps``
     - 21.8
     - not given
     - 1.4, voided with the corner
   * - counts per cycle in ``ten_locked``
     - 20 in all ten
     - 19, then 20
     - pilot timed out
   * - ``power_mw``
     - 4.06
     - 3.34
     - pilot timed out
   * - ``spur_dbc``
     - -61.0
     - not given (-74.2 unsettled)
     - pilot timed out
   * - extra capacitance in the 14 ns steps
     - 7 Cs, both directions
     - 7 Cs, both directions
     - pilot timed out
   * - ``pilot_projection_min``
     - 270
     - 299
     - pilot timed out
   * - ``bench_minutes``
     - 25.9
     - 25.9
     - timed out

At ff the operating point of the whole transistor loop did not converge in that run:
gmin and source stepping failed and ngspice fell back to its transient operating point,
which is slow and drops every initial condition, so the pilot ran out of time. The seeding
of section 1 was found on the ff pilot deck. Without the initial condition on the virtual
ground, source stepping still failed. With the filter nodes alone, or the V_C nodes alone,
it converged, but not with both, and the ring's two initial conditions alone were enough
to make it fail. With every node of the oscillator, buffer, prescaler and divider held at
the chain's own operating point, dynamic gmin stepping converges with both plates of C3
set, and the virtual ground then stays within 0.4 mV of its settled value.

At tt the first locked cycles still carried the start of the ten-cycle run: the phase
error moved from -50 ps to 316 ps over the first 90 ns and returned to 63 ps by the tenth
cycle. The same start was seen at ff after the repairs of V_C and of the operating point
(section 4). The operating point left the PFD's UP latch set, so the pump ran until the
first divided edge, and V_ctrl rose by 77 mV within 15 ns. The reference source also
crossed mid-supply 50 ps after each intended edge. Both are repaired: the two PFD latches
start released, and each reference edge crosses mid-supply at its intended time.

The full transistor settling run (``make loop-full``) was started at tt on commit
a27966c. The pilot projects about 270 minutes for it under load, and it had not finished
when this record was written, so its result is still open.

4. Runs after the repairs
-------------------------

The figures below come from ``signoff sim signoff/cuplin.toml loop`` run at one corner at
a time, schematic netlists with estimated wire loads, while other jobs loaded the machine.
The ff run used the committed analog netlists. Its ten-cycle runs started with the PFD
latch set, so ``ten_locked`` was run again from the same settled state, hand-off and
pilot with the released latches and the corrected reference edges (column ff, rerun).
The ss run used analog netlists in which the pump current, the fine path and the
integrator were being resized, and was stopped after its pilot. Its ten-cycle runs were
then made from its settled state with the repaired bench.

.. list-table::
   :header-rows: 1
   :widths: 30 23 23 24

   * - Figure
     - ff
     - ff, rerun
     - ss
   * - operating point of the whole loop
     - dynamic gmin stepping converges in every run
     - as ff
     - as ff
   * - preset band, V_C (V)
     - 10, 0.9424
     - as ff
     - 3, 0.8492
   * - Kof, Koc (MHz/V)
     - 166, 3416
     - as ff
     - 186, 3152
   * - ``settle_drift_ps``
     - 0.30
     - as ff
     - 12.9 (fails the 5 ps test)
   * - ``static_phase_ps``
     - 1.4
     - as ff
     - not given (13.4 unsettled)
   * - ``settle_cs_max``, ``settle_cs_extra_cycles``
     - 1, 0
     - as ff
     - 1, 0
   * - hand-off V_C (V), ``handoff_error_pct``
     - 0.94246, 0.0008
     - as ff
     - 0.84941, 0.00002
   * - counts per cycle in ``ten_locked``
     - 20, one 19
     - 20 in all ten
     - 20 in all ten
   * - ``frequency_error_pct``
     - -0.17
     - 0.002
     - -0.001
   * - ``locked_phase_ps``, ``locked_drift_ps``
     - -490, 395
     - 20, 5.5
     - 72, 10
   * - ``power_mw``
     - 5.69
     - 5.70
     - 3.63
   * - ``spur_dbc``
     - -50.6
     - -78.7
     - not given (-75.2 unsettled)
   * - extra capacitance in the 14 ns steps
     - 7 Cs both ways, no mismatch
     - not rerun
     - 7 Cs both ways, no mismatch
   * - step runs, first and tenth phase error (ns)
     - late 13.3 to 2.1, early -14.5 to -9.9
     - not rerun
     - late 14.0 to 3.4, early -13.9 to -2.8
   * - ``pilot_projection_min``
     - 405
     - as ff
     - 441
   * - bench minutes
     - 63 to the step runs
     - 18 for ``ten_locked``
     - 30 to the pilot

At ss the settling run rings slowly: the phase error falls from 2 ns to -318 ps in
0.4 us, crosses zero near 3.2 us, peaks near 60 ps at 5.5 us, and is still falling by
13 ps in the last 0.5 us, with V_C nearly still and V_ctrl moving 12 mV. This follows
the netlists that were being resized, and the corner is to be run again with the final
ones. ``model_error_pct`` was not reached in the bench runs: the model's parameter
measurement stopped at ff on its pump sweep. At ss the parameters were measured after
the ten-cycle runs and the comparison was made from the same states and edges. The
model is 87% apart from ``settle`` and 7.2% from ``ten_late``, and the sampling
capacitance differs in two of the ten late cycles (5 Cs in the model, 7 on transistors).
``ten_early`` could not be compared, because the model's step run gives no phase error
for a cycle whose divided edge lies half a period or more from the reference, so the
figure is not given.

5. Run of the present design at tt
----------------------------------

The figures below come from ``signoff sim signoff/cuplin.toml loop --corner tt`` on the
netlists and scripts of commit 1ca94a4 (schematic), run while other jobs loaded the
machine. The loop locks: every cycle of ``ten_locked`` holds 20 oscillator cycles, its
frequency is 0.009% low, and the settling run passes its drift test with 1.4 ps.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Figure
     - tt
   * - preset band, V_C (V), hand-off V_C (V)
     - 6, 0.8949, 0.8950
   * - Kof, Koc (MHz/V)
     - 149, 2928
   * - ``settle_drift_ps``, ``static_phase_ps``
     - 1.39, 12.4
   * - ``settle_cs_max``, ``settle_cs_extra_cycles``
     - 1, 0
   * - ``locked_phase_ps``, ``locked_drift_ps``
     - 15.2, 18.3
   * - ``power_mw``, ``spur_dbc``
     - 4.72, -87.2
   * - step runs, largest Cs and mismatches
     - 7 Cs and none in both directions
   * - ``model_error_pct`` (settle, late, early)
     - 74.3, 1.4, 7.4
   * - ``model_cs_mismatches``
     - 4 of 20 cycles
   * - ``pilot_projection_min``, ``bench_minutes``
     - 366, 64

The model follows both step runs closely but not the settling run. In the late step the
model leaves 7 Cs one cycle earlier than the transistors, and in the early step it does
the same at each threshold. The settling difference is not yet explained and holds the
model agreement row open.
