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
     - The same chain, bisecting V_C within the window to 1.0 GHz within 0.05%.
   * - ``kof_*``, ``koc_*``
     - ±50 mV on V_ctrl and ±10 mV on V_C around the preset, for the fitted oscillator.
   * - ``divided``
     - The divided clock over 65 ns at the preset, which must be within 0.1% of 50 MHz.
   * - ``settle``
     - PFD, pump, filters, integrator, comparators and bias on transistors, with the
       oscillator and divider replaced by a phase integrator fitted to the runs above.
       Starts from the preset with fb 2 ns late and runs 8 us. The drift test fits a line
       through the last 0.5 us of phase errors and must find less than 5 ps of change.
   * - ``pilot``
     - The whole transistor loop for 100 ns from the settled state, reference held low and
       pump off. Its CPU time projects the full transistor settling run, and its divided
       edges place the reference edges of the next three runs.
   * - ``ten_locked``
     - The whole transistor loop, pump on, reference edges on the pilot's divided edges
       with the settled phase, ten cycles measured from 45 ns.
   * - ``ten_late``, ``ten_early``
     - As ``ten_locked``, with the reference stepped 14 ns early or late after the first
       measured edge, so that the width detectors must switch the extra capacitors in.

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

At ff the operating point of the whole transistor loop does not converge: gmin and
source stepping fail and ngspice falls back to its slow transient operating point, so the
pilot runs out of time. The cause found so far is the initial condition on the
integrator's virtual ground, which fights the OTA: on the ff pilot deck without it,
source stepping converges. The virtual ground would then start wherever the operating
point leaves it, and any start away from V_ref moves the integrator output by the same
step through C3, so the condition stays until the operating point is seeded another way.

At tt the first locked cycles still carry the start of the ten-cycle run: the phase error
moves from -50 ps to 316 ps over the first 90 ns and returns to 63 ps by the tenth cycle,
as the fitted oscillator's settled controls meet the transistor oscillator, which runs
0.07% apart.

The full transistor settling run (``make loop-full``) was started at tt on commit
a27966c. The pilot projects about 270 minutes for it under load, and it had not finished
when this record was written, so its result is still open.
