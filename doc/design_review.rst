.. ============================================================================
.. design_review.rst    Findings of the plan's review and their coverage
.. ============================================================================

Design review
=============

1. Findings
-----------

The plan was reviewed before any design work, and again later from the plan and the
specification alone. The table below keeps each failing case that held, its severity,
the fix taken into the design and the test or run that covers it. Rows 1 to 7 come from
the first review and rows 8 to 11 from the second.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covering test or run
   * - 1
     - Filter ratios of the first plan (fz = fc/5, C1 = C2/12, third pole at 4 fc) gave
       3.4 dB of peaking at tt, N = 18, against the 1.5 dB limit (the reviewers' linear
       loop model, not a simulation of this design).
     - blocker
     - fc near 1.4 MHz, fz at fc/8 or below, C1 near C2/30, R4 C4 pole at 10 fc or more,
       C3 rescaled for a coarse margin near 3.5.
     - ``make linear``: peaking and bandwidth from the measured tt block values at N = 16 to 20
       and at the ends of the gain spread. The model bench's rows take over once the model exists.
   * - 2
     - White noise on V_C counts 20 times more than on V_ctrl. The OTA and a mid-ladder V_ref tap
       took the jitter to 9 to 14 ps against 12 ps.
     - major
     - RC low-pass (R_vc, C_vc, pole near 0.3 MHz) between the integrator and the coarse tails,
       and V_ref on its own tap with 100 pF or more.
     - Noise bench with the OTA, R_vc and V_ref as separate sources (not built yet, pending).
   * - 3
     - Clocked window comparators on V_C kick 5 to 10 fC a cycle, leaving a -22 dBc spur against
       -35 dBc.
     - blocker
     - Comparators sample the integrator output, ahead of the V_C filter, and V_ref has its own
       decoupled tap.
     - ``vcwin`` bench (kickback charge); ``loop`` bench ``spur_dbc`` with the comparators clocked.
   * - 4
     - Sixteen 5% bands span 2.08 times, too little for N, corners and extraction, so the search
       fails at ss with N = 20 and at ff with N = 16.
     - major
     - Band steps near 8% (16 bands span about 3.2 times), caps re-centred once extracted.
     - ``vco`` bench over all 16 bands at every corner (band rows). The model's cold start at
       scaled band frequencies is pending.
   * - 5
     - A closed transistor loop settling to 15 ps takes 40 to 90 minutes a corner.
     - major
     - Two runs in CI: settling with a fitted oscillator and divider, and ten reference cycles on
       transistors. A 100 ns pilot projects the full run, which is a make target.
     - ``loop`` bench ``pilot_projection_min`` at each corner; ``make loop-full``.
   * - 6
     - Static phase and the step response were read while the coarse hand-off still settled.
     - major
     - V_C preset to the lock value of the chosen band by a bisection of the corner's own
       oscillator, buffer and divider to 0.1%; figures only after a settling test.
     - ``loop`` bench ``preset_error_pct`` and ``settle_drift_ps``, printed beside ``static_phase_ps``.
   * - 7
     - The frequency counter's count is read early or torn across a carry, up to 8 bands off.
     - major
     - A done toggle returns through two reference flip-flops and the count is read after it.
     - Logic bench with an unrelated divided clock (not built yet, pending).
   * - 8
     - The loop runs never switched the extra capacitors in. A width latch read at the
       reference edge catches an early fb but misses a late one, and nothing would show it.
     - major
     - The decisions load as phi2 falls and the width latches clear afterwards, so a pulse
       that ends at the reference edge and one that starts there are both caught.
     - ``scsw`` bench (3, 5 and 7 Cs at 3, 6 and 12 ns in both directions); ``loop`` bench
       ten-cycle runs with 14 ns steps in both directions, ``step_late_cs_max``,
       ``step_early_cs_max`` and ``step_*_cs_mismatches`` against the pulse widths. The
       comparison with the model waits for the model.
   * - 9
     - The static phase was to be read in the first ten-cycle run, while the loop still
       answered the V_C preset error. The hand-off is slower still: the loop bench's
       settling deck at tt (schematic), run by hand to 10 us, read 77 ps at 4 us and
       -22 ps once settled after 7 us.
     - major
     - ``static_phase_ps`` comes from the end of an 8 us settling run on the transistor
       pump, filter and integrator, after its drift test.
     - ``loop`` bench ``static_phase_ps`` and ``settle_drift_ps`` (run ``settle``).
   * - 10
     - A band search whose divided clock has stopped waits for a done toggle that never
       comes, with the search flag set and no failure flag.
     - major
     - The wait for done will time out in reference cycles, take the count as zero and
       reset the fb-side counter and toggles asynchronously before the next band.
     - Logic bench case with a stopped divided clock (not built yet, pending).
   * - 11
     - After a divide change inside the V_C window no search runs, so the old band stays
       and Kof/N moves by up to 25%. Loop gain then leaves the -20% to +33% range that the
       bandwidth and peaking rows were judged on.
     - major
     - The model bench will judge bandwidth and peaking at every N for every band that
       the window monitor leaves in place, including bands found at N = 16 and N = 20.
     - Model bench (not built yet, pending).
