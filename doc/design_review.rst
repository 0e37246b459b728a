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
the first review, rows 8 to 11 from the second, rows 12 to 22 from the review of the
first transistor loop, made from its netlists, its benches and the waveforms of a
clean-clone sign-off run (schematic, every corner), rows 23 to 28 from the review of
the loop at every corner, rows 29 to 35 from the review of the trusted runs, rows 36 to 43 from the review of the drawn oscillator, and row 44 from a check of the start-up sequence on the analog top. A row whose fix has not been built says so in its last column.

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
       and at the ends of the gain spread; the model bench's bandwidth and peaking rows at every
       corner.
   * - 2
     - White noise on V_C counts 20 times more than on V_ctrl. The OTA and a mid-ladder V_ref tap
       took the jitter to 9 to 14 ps against 12 ps.
     - major
     - RC low-pass (R_vc, C_vc, pole near 0.3 MHz) between the integrator and the coarse tails,
       and V_ref on its own tap with 100 pF or more. The noise bench gives 5.39 ps at tt,
       of which R_vc 2.10, the OTA 1.48 and V_ref 0.92 ps (clean-clone run of commit
       18930f0, schematic blocks with the extracted oscillator; Jitter budget, section 3).
     - ``noise`` bench ``jitter_ps`` with the OTA, R_vc and V_ref as separate sources (rows
       ``jitter`` and ``jitter_stretch``) at tt.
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
     - ``vco`` bench over all 16 bands at every corner (band rows); model bench
       ``cold_locked_scaled_0p8`` and ``cold_locked_scaled_0p45`` at N = 16 and 20 (logged).
   * - 5
     - A closed transistor loop settling to 15 ps takes 40 to 90 minutes a corner.
     - major
     - Two runs in CI: settling with a fitted oscillator and divider, and ten reference cycles on
       transistors. A 100 ns pilot projects the full run, which is a make target.
     - ``loop`` bench pilot projection (logged) at each corner; ``make loop-full``.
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
     - Logic bench case ``unrelated_divided_clock`` (200 searches with the divided clock at a
       frequency unrelated to the reference and its phase swept).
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
     - ``static_phase_ps`` comes from the end of a 12 us settling run on the transistor
       pump, filter and integrator, after its drift test.
     - ``loop`` bench ``static_phase_ps`` and ``settle_drift_ps`` (run ``settle``).
   * - 10
     - A band search whose divided clock has stopped waits for a done toggle that never
       comes, with the search flag set and no failure flag.
     - major
     - The wait for done will time out in reference cycles, take the count as zero and
       reset the fb-side counter and toggles asynchronously before the next band.
     - Logic bench case ``stopped_divided_clock`` (held low, and held high in a counting window).
   * - 11
     - After a divide change inside the V_C window no search runs, so the old band stays
       and Kof/N moves by up to 25%. Loop gain then leaves the -20% to +33% range that the
       bandwidth and peaking rows were judged on.
     - major
     - A band is stored for every divide ratio at start-up and loaded on a divide change, and
       the window monitor reruns the search for the current ratio only (row 14).
     - Model bench ``bandwidth_mhz`` and ``peaking_db`` at every N on the band of each N;
       logic bench divide-change and window-drift cases.
   * - 12
     - The clkgen, dly, ota and scsw benches set the supply parameter after the corner's
       header, so they ran at 1.8 V at ss and ff.
     - major
     - Every bench takes its supply from the corner.
     - ``clkgen``, ``dly``, ``ota`` and ``scsw`` benches at tt, ss and ff, whose decks hold one
       supply value.
   * - 13
     - The dly, ota and scsw benches biased the block from an ideal 10 uA source, so their
       figures did not follow the bias block's corners.
     - major
     - The benches take their bias from the bias block, and so do the cp and pfd benches.
     - The same benches and the cp and pfd benches at tt, ss and ff (schematic). After the
       ring repair of row 14 the pump current reads 41, 29 and 63 uA (model bench).
   * - 14
     - The loop gain spread 1.64 to 1 over the corners and 1.14 to 1 over the divide ratios,
       and a band kept after a divide change added up to 0.8 to 1.25. The slow corner fell
       below 1.5 MHz.
     - blocker
     - A band stored for every divide ratio at start-up and loaded on a divide change. The
       pump current comes from a replica of the coarse tail, whose I R2 rises where the
       ring's fine gain falls, so Icp R2 Kof spreads 1.22 to 1 over the corners. ``make
       linear`` (schematic) then gives 2.11 to 2.67 MHz at tt, 2.23 to 2.74 MHz at ss and
       1.72 to 2.19 MHz at ff over N = 16 to 20, with at most 1.32 dB of peaking. The
       model bench then found 1.43 MHz at ss, N = 19, where the coarse tails left
       saturation; wider ring loads, a larger band unit and a 1:1.4 pump mirror give 1.86
       to 2.36 MHz over every N and corner with at most 1.21 dB of peaking (model bench,
       schematic parameters, commit f62cf57). On the drawn ring, re-sized for its
       extracted wiring, the fine gain was raised by 1.55 through a narrower fine_g diode:
       1.61 to 2.09 MHz over every N and corner with at most 1.13 dB of peaking (model
       bench, extracted oscillator, commit 044c829). The drift cases at the window's high
       threshold gave 1.39 MHz at ff, where the tail node falls below the coarse tail's
       Vdsat, which then gives back part of the fine current (Design failures, note 1.15).
       With R2 raised to 28.5 kohm (note 4.12) the drift cases give at least 1.71, 1.70 and
       1.56 MHz at tt, ss and ff (clean-clone run of commit 18930f0).
     - Model bench ``bandwidth_mhz`` and ``peaking_db`` at every N and corner, beside
       ``linear_bandwidth_mhz``; logic bench divide-change cases.
   * - 15
     - The coarse margin was 2.13 at ss, and the settling run there rang near 125 kHz and
       still drifted 9 ps over its last 0.5 us.
     - major
     - C3 raised to 112 pF with Cs at 25 fF, for a margin of 3.86 at ss, 4.63 at tt and
       5.72 at ff (``make linear``, schematic), and 3.69, 4.59 and 5.50 after the ring
       repair of row 14 (model bench). The damping of each Cs state is printed. The
       settling run starts the integrator as it runs and lasts 12 us, and at ss it passes
       the 5 ps drift test with 0.70 ps (loop bench, schematic, commit f62cf57).
     - Model bench ``coarse_margin`` and ``damping_cs1`` to ``damping_cs7``; ``loop`` bench
       settling run at ss with its Cs figures.
   * - 16
     - At ff the whole transistor loop's operating point did not converge, and a wall-clock
       time-out decided the corner.
     - major
     - The oscillator, buffer and divider nodes are seeded from the chain's own operating
       point at the hand-off controls, both plates of C3 are set and the PFD latches start
       released, so gmin stepping converges at every corner. A run whose log shows a failed
       source step, a transient operating point or a time step too small fails at once, and
       no wall-clock limit decides a run.
     - ``loop`` bench at tt, ss and ff (schematic); the time of every run is logged, not
       printed as a figure.
   * - 17
     - V_C was bisected to 0.05%, so the ten-cycle runs started up to 500 kHz off and walked
       316 ps at tt.
     - major
     - V_C is found to 0.005% at the settled V_ctrl (runs ``handoff*``), and the drift of the
       locked ten-cycle run is printed.
     - ``loop`` bench ``locked_phase_ps`` and ``locked_drift_ps`` at every corner.
   * - 18
     - An extracted ring runs at 0.45 to 0.8 of its schematic, and the top band at ss gave
       1.28 GHz at V_ref, so a ratio below about 0.76 would leave no band for 1.0 GHz.
     - blocker
     - The oscillator is drawn (``layout/vco.py``). Its first extraction ran at 0.53 of the
       bare schematic on band 0 and 0.82 on band 15 at every corner, so band 0 gave only
       808 MHz at V_ref at ss. The tails and loads were doubled, the pair widened 1.5 times
       and the band capacitors and their switches doubled, in the schematic and the script
       together. Band 0 then gives 1150 MHz at ss and band 15 713 MHz at ff, with at least
       89% overlap (Design failures, notes 1.14 and on).
     - The drawn oscillator's configuration: DRC, LVS and ``overlap_pct`` on the extracted
       ring at every corner. Every bench of the loop configuration simulates the extracted
       ring, its parallel fingers merged (Design failures, note 9.5). Model bench ``cold_locked_scaled_0p8`` and ``cold_locked_scaled_0p45`` (logged,
       not a row).
   * - 19
     - A model error taken over the whole settling run measures static phase differences and
       the run's length.
     - major
     - Each settling sequence is taken less its own final mean and compared over the first
       3 us; the step runs are compared raw over their ten cycles. The model starts where
       its own tables give 1.0 GHz, and the transistor integrator starts as it runs.
     - ``loop`` bench ``model_error_pct``.
   * - 20
     - A rule that reran the search when N moved more than one step from its search point
       made the relock from 18 to 19 depend on history.
     - major
     - The band table of row 14 replaces that rule.
     - Model bench ``relock_us`` (the worse of 18 to 19 and 17 to 18 to 19); logic bench
       divide-change cases.
   * - 21
     - With the fine and coarse tails exchanged the coarse margin grows about 400 times, so
       a fault held to it would not be caught.
     - major
     - The fault is held to the model's bandwidth row.
     - ``[[fault]] tail_swap``, ``fails = "spec:bandwidth"``.
   * - 22
     - The fine path worked over part of the pump's range only. The early 14 ns step drove
       V_ctrl to 0.33 V, below the fine tail's threshold, and the phase recovered at a
       constant 445 ps a cycle.
     - major
     - The fine tails are driven by a resistor-set V-to-I converter (native follower and a
       15 kohm resistor), so the fine path stays linear over the pump's range. Kof rises
       from 0.5 to 1.3 V by 1.39, 1.29 and 1.49 to 1 at tt, ss and ff (``vco`` bench
       ``kof_ratio``, clean-clone CI run of commit e968e06, schematic). The model takes its
       fine gain from a table over V_ctrl and V_C.
     - ``vco`` bench ``kof_mhz_per_v_*`` and ``kof_ratio``; ``loop`` bench step runs in both
       directions against the model (``model_error_pct``).
   * - 23
     - The loop gain follows V_C: a band searched at one end of the temperature range and
       run at the other locks inside the window with Kof of 119 or 301 MHz/V at tt
       (1.03 MHz and 1.60 dB, or 3.72 MHz), so the monitor never acts.
     - blocker
     - The pump-current replica takes its gate from the live V_C, so Icp follows the
       coarse tails (0.73 and 1.30 of its V_ref value at the window thresholds, bias
       bench), and the window thresholds sit at V_ref ± vdd/45, where the fine gain still
       falls no faster than Icp rises (Design failures, note 4.10). The model takes the
       pump current over V_C from the corner's own pump deck. Drift bandwidth 1.79 to
       2.20, 1.83 to 2.03 and 1.64 to 2.27 MHz, peaking at most 1.05, 0.88 and 1.36 dB at
       tt, ss and ff (model bench on commit bb070cf, parameters from the schematic).
     - ``model`` bench ``drift_bandwidth_mhz`` and ``drift_peaking_db`` (locked rows
       ``bandwidth_drift`` and ``peaking_drift``) at tt, ss and ff, with the lock point at
       each window threshold and with the band searched at the far temperature, N = 16
       and 20; ``bias`` bench ``icp_window_lo_ratio``, ``icp_window_hi_ratio``,
       ``icp_supply_change_pct`` and ``icp_temp_change_pct``; ``[[fault]] replica_gate``
       (the replica's gate on V_ref) fails ``bandwidth_drift``.
   * - 24
     - The transistor top level has no ``fb_out`` or ``perr`` port, so the logic bench
       passes on the model's ideal signals only.
     - major
     - ``cuplin`` gives ``fb_out``, the divided clock through a minimum inverter beside
       the PFD's own fb load and a second one sized for 14 counter clock pins and their
       route, and ``perr``, the first width decision of ``scsw`` retimed by a flip-flop
       on phi2's rise, 1.3 ns after the reference falls at tt, so that it holds still at
       the rising edge on which the logic registers it. The loop decks load both with
       sky130_fd_sc_hd__dfrtp_1 pins and 200 um of route. The model's flag also reloads
       on the falling reference edge. At tt the flag stays low through ``ten_locked`` and
       is high in 9 cycles of each step run, with no cycle differing from what its pulse
       width calls for (``signoff sim`` on commit b86ede0, schematic).
     - ``loop`` bench ``perr_locked_cycles`` from ``ten_locked`` (row ``perr_locked``),
       ``perr_step_cycles`` and ``perr_step_mismatches`` from ``ten_late`` and
       ``ten_early`` (row ``perr_step``) at tt, ss and ff; known-answer tests in
       ``tests/test_measure.py`` and ``tests/test_loop_measures.py``; the model's flag
       timing in ``tests/test_model_run.py``.
   * - 25
     - Twelve block benches never ran in CI, as no row read them, so the plan's block
       budgets were held nowhere.
     - major
     - Each budget of the plan's block table is a row of ``signoff/cuplin.toml`` judged at
       tt, ss and ff, on a figure that the block's bench prints. A row missed at a corner
       stands in ``signoff/pending`` with its figure.
     - ``signoff run``: the ``pfd``, ``bias``, ``cp``, ``lf``, ``presc``, ``div``,
       ``dly``, ``ota``, ``clkgen``, ``scsw`` and ``vcwin`` rows at tt, ss and ff. The
       ``buf`` budget is the locked duty row.
   * - 26
     - The settling test fits a line, so a hump or a slow ring passes it, and the static
       phase row judges the fitted-oscillator run alone.
     - major
     - The settling test also takes the largest deviation of the phase error from its
       mean over the last 2 us, under the same 5 ps; a parabola and a 4 us sine of 20 ps,
       each flat over the slope window, fail it. Static phase is printed from the settling
       run and from the mean of ``ten_locked``, and the row holds both: 8.9 and 15.7,
       17.6 and 61.1, 2.3 and 13.9 ps at tt, ss and ff (``signoff sim`` on commit 2396b9b,
       schematic).
     - ``loop`` bench ``settle_deviation_ps`` (inside ``locked``) and both
       ``static_phase_ps`` at tt, ss and ff; known-answer tests of the settling test in
       ``tests/test_measure.py``.
   * - 27
     - At the default charge tolerance the PFD held DN on through whole cycles in a
       settling run from a larger phase error, and the loop slipped a cycle that the
       circuit does not slip. The model comparison stopped on a value that was not finite.
     - major
     - chgtol = 1e-16 C is set once in the sign-off configuration's simulator options, so
       every run uses it. The pfd bench sweeps the PFD and pump over offsets of both signs
       from 0.03 to 18 ns at 0.5, 0.9 and 1.3 V, three cycles each, and counts the cycles
       off their charge (5, 3 and 7 of 126 with chgtol, all long UP pulses at 0.5 V; no
       held pulse or missed edge). The loop bench runs the settling deck at tt from +6,
       -6, +12 and -12 ns at N = 16 and 20 and judges each case's first five UP and DN
       widths against its phase error: all eight pass on commit 2396b9b. The model
       comparison names the run and cycle of a value that is not finite and fails.
     - ``pfd`` bench ``sweep_faults`` at tt, ss and ff (pending); ``loop`` bench
       ``large_error_failures`` at tt (row ``large_error_settling``); unit tests of the
       comparison's finite check.
   * - 28
     - Records quoted CI and loop times and a Kof spread that no run had given, and the
       coarse margin reads Koc as a chord of 75 mV table steps.
     - minor
     - The README, ``doc/loop.rst`` and ``signoff/pending`` quote the runs that they
       name: CI times from clean-clone runs on an otherwise idle machine, other figures
       from named ``signoff sim`` runs, and times from shared machines only as such. The
       coarse margin takes Koc from chain runs 10 mV either side of the lock point: 4.00,
       3.49 and 4.87 at tt, ss and ff (model bench, commit 2396b9b). ``make crossings`` also
       runs the model bench at ss and -40 C and at ff, 125 C and 1.71 V.
     - Model bench ``coarse_margin``; the clean-clone CI log of the commit that carries
       these records, against the README and ``signoff/pending``.
   * - 29
     - The whole transistor runs did not start at the closed loop's rest point. The chain
       was read while its frequency still fell (-0.075% preset error at ss), and
       ``ten_locked`` at ss moved from 33 to 72 ps against 17.6 ps in the settling run.
     - major
     - Every chain frequency is read once two successive 20 ns windows agree within
       0.001%. The cause of the slow start, the off band plates settling through their
       keepers, and the snapshot start that avoids it are in Design failures, note 7.9.
       The hand-off V_C is found on the whole loop held open with V_ctrl and V_C held by
       sources, and the reference edges come from that run. The open loop and the chain
       then agree within 3 ppm at the same controls, and ``ten_locked`` at ss starts
       1.4 ps from the settled static phase (loop bench at ss, commit 371025d,
       schematic). Its phase error still moves 25 ps over the ten cycles, because the PFD
       reads the divider's own fb edge about 20 ps differently from the settling deck's
       fitted edge (Design failures, note 7.10). ``locked_drift`` stays open with three
       attempts.
     - ``loop`` bench ``locked_start_ps`` (row ``locked_start``) and ``locked_drift_ps``
       (row ``locked_drift``, pending) at tt, ss and ff, ``chain_offset_pct``,
       ``handoff_error_pct``; known-answer tests of the steady reading in
       ``tests/test_measure.py``.
   * - 30
     - The full transistor lock was planned on a 12 us run that takes 208 to 316 minutes
       a corner, and a first 3 us comparison took each run less its own mean.
     - major
     - ``make loop-full`` runs the whole transistor loop for 3 us from the settling run's
       own start beside the settling run, compares phase error cycle by cycle and V_ctrl
       and V_C at 3 us, unmodified, and plots both. The loop bench checks the fit
       directly: the steady divided frequency at the preset against the fitted centre
       (0.00014% at ss), and the chords of the chain's tuning over the V_ctrl and V_C
       that the step runs visit against the fitted Kof and Koc (0.92 and 1.06 for Kof,
       1.00 for Koc at ss, commit 371025d). At ss on commit 7ccd970 the whole loop
       differs from the settling run by up to 29.5 ps after the first microsecond, the
       offset of row 29, and V_ctrl and V_C agree within 0.47 and 0.025 mV at 3 us (Closed-loop
       bench, section 4). It stays listed in ``signoff/pending``.
     - ``loop`` bench ``fit_center_error_pct`` (row ``fit_center``) and
       ``fit_k*_ratio``; ``make loop-full`` at ss; known-answer tests of the comparison
       in ``tests/test_loop_measures.py``.
   * - 31
     - The pump ran short of current on long UP pulses at 0.5 V, and match was measured
       at DC only.
     - major
     - The dummy-node buffer now has NMOS- and PMOS-input halves in parallel, two pulse
       helpers and regular-Vt UP cascodes, so the dummy node stays within 8 mV of the
       output at DC and at most 56 mV during pulses (Design failures, notes 3.7 to 3.9).
       The pfd bench's sweep finds no cycle off its charge at tt, ss and ff, and the
       charge slope near zero reads 1.060, 1.058 and 1.051 (commit d08d000, schematic).
       The cp bench measures 1 and 18 ns pulses at 0.5, 0.9 and 1.3 V: 1.30, 2.44 and
       1.08% worst mismatch.
     - ``pfd`` bench ``sweep_faults`` and ``charge_slope_ratio`` (rows
       ``pfd_sweep_faults`` and ``pfd_linear_charge``), ``cp`` bench
       ``pulse_mismatch_pct_max`` (row ``cp_pulse_match``) at tt, ss and ff.
   * - 32
     - A width decision carried over: the 1.2 ns cycles of an alternating run switched in
       an extra capacitor at tt and ss.
     - minor
     - The longest tap still held the previous 12 ns pulse at the next clear. Each
       detector now also takes a short window after its own tap rises, and the delay line
       is fed a pulse cut when the second tap rises, so every tap gives one pulse a cycle
       (Design failures, note 6.9). No carried-over cycle at tt, ss or ff, with every other
       scsw row met (commit b53b3cb, schematic).
     - ``scsw`` bench ``carryover_cycles`` (row ``scsw_carryover``) at tt, ss and ff.
   * - 33
     - At ss and -40 C the ring gave no steady oscillation at V_C = V_ref - 150 mV with
       V_ctrl at 0.7 V and below, so the model bench stopped there.
     - major
     - The tail capacitors were pumped up far enough to cut the pairs off. A 10 kohm
       resistor from each tail node to vss drains them and floors the tail current
       (Design failures, note 1.8), and R2 was raised to hold the bandwidth that the
       floor's lower fine gain took away (note 4.11). The worst spread of 20 periods over
       every band at the window's corners reads 0.12, 0.071 and 0.097% at tt, ss and ff
       and at most 0.27% at the crossings (commit 273a1e2, schematic), and the model bench
       completes at both transistor crossings (Range crossings, section 4).
     - ``vco`` bench ``period_spread_pct`` (row ``vco_period_spread``) at tt, ss and ff;
       ``make crossings``.
   * - 34
     - ``bias_icp_r2`` held Icp·R2 within 10% of its tt value, while the drift fix makes
       Icp·R2 move against Kof; the loop-full records bounded a run by a span of time that
       is not the project's.
     - minor
     - The row now holds Icp·R2·Kof/(2π N) at every lock point of the model bench's
       bandwidth and drift cases between 1.03 and 1.95 MHz, the bandwidth row's limits
       over the extreme ratios of bandwidth to that product (Loop model, section 5). The
       README and ``signoff/pending`` bound a run by about 90 minutes of one core.
     - ``model`` bench ``icp_r2_kof_mhz`` (row ``bias_icp_r2``) at tt, ss and ff.
   * - 35
     - A first repair of 29 dropped the transistor figure of the static phase wherever its
       run moved, and judged the start by a fitted drift alone.
     - major
     - Both static phases, the settling run's and ``ten_locked``'s, are printed whatever
       the runs do and the row holds both. The start is judged by the first cycle's
       distance from the settled static phase as well as by the drift.
     - ``loop`` bench ``static_phase_ps`` (two values), ``locked_start_ps`` and
       ``locked_drift_ps`` at tt, ss and ff.
   * - 36
     - The band rows were measured over V_ref ± 150 mV and at each corner's own temperature,
       while the monitor keeps V_C within V_ref ± vdd/45. At ss, -40 C and 1.71 V the fastest
       band gives 812.8 MHz at V_C = V_ref, so the search cannot find a band for N = 19 and
       20 there. The coarse tail's gate sits at V_ref, below its zero-temperature-coefficient
       point, and V_ref follows the supply.
     - blocker
     - The vco bench now measures every band at V_ref and at the two window thresholds, read
       from the bias block's own ladder at each corner (±38.6 to 41.4 mV), and the band rows
       are judged at -40, 27 and 125 C at every corner's supply (commit d5ad3e1, extracted
       oscillator). Over that window the bands still cover 800 to 1000 MHz everywhere: band 0
       at ss and -40 C gives 814.3 MHz at V_ref and 1031.0 MHz at the high threshold, since
       the tuning curve bends upwards there. The overlap misses at ff and 125 C (-6.3%, at
       the binary carries of the top bands). Band 0 at V_ref still lies 19% below 1.0 GHz at
       ss and -40 C, so the search's one-band-step rule fails there. The cure, a coarse
       current on V_C - V_ref with a reference current shaped for a flat band table, is
       not built yet (Cuplin architecture, section 3).
     - ``vco`` bench ``cover_lo_mhz``, ``cover_hi_mhz`` and ``overlap_pct`` (rows
       ``band_low``, ``band_high`` and ``band_overlap``) at tt, ss and ff, each at -40, 27
       and 125 C; ``band_overlap`` pending.
   * - 37
     - CI had no room for the specification's last benches: the clean-clone run of commit
       a4aa7b0 took 97 minutes (spec phase 80, fault phase 17) before the noise and flow
       benches exist, with the loop bench's settling run as its critical path and the
       cores half idle for its last 40 minutes.
     - major
     - The loop bench runs its critical path at a raised scheduling priority, its side
       work (parameter decks, larger-error cases, the N = 16 preset and the model runs)
       beside the settling run, and the band search in two stages of three. The clean-clone
       run of commit 9983895 took 94.4 minutes: spec phase 69.8 minutes with six more band
       sweeps in, loop benches 60.4, 46.7 and 52.5 minutes, fault phase 23.8 minutes, most
       of it the ``band_order`` fault's nine sweeps, which could not catch on a row that
       already misses (Design failures, note 9.8). That fault is now judged in the drawn
       oscillator's configuration beside the main run, and the clean-clone run of commit
       ab6e3f3 exited 0 in 82.1 minutes (spec phase 65.0, fault phase 16.4). The loop and
       model benches now share one measurement of the model parameters a corner, the N = 16
       preset runs at the critical path's priority and the model bench's parts run side by
       side: the clean-clone run of commit c9ca55c exited 0 in 82.2 minutes (spec phase
       67.6, fault phase 13.9); its first run, of commit 5eece3b, stopped the
       sampling-capacitor bench at its time-out (Design failures, note 9.10). With the noise
       and flow benches in, the clean-clone run of commit 18930f0 exited 0 in 104.0 minutes
       (spec phase 83.5, fault phase 19.5), that of commit f0df873 in 91.5 minutes (spec
       phase 73.1, fault phase 17.4) and that of commit 64a113e, the same benches, in 81.9
       minutes (spec phase 63.6, fault phase 17.3); two later runs on the same benches took
       87.0 and 91.4 minutes. The 75-minute target is not met, nor the 90-minute bound in
       every run, and ``ci-time`` stays pending.
     - Clean-clone CI time on an idle machine, each phase and each loop bench recorded
       (``doc/loop.rst``, section 4).
   * - 38
     - Neither cure of the first plan works: a source-degenerated converter from V_C keeps its
       own V_GS in the lock point (47 to 81 mV of lock-point move against a ±38 mV window),
       and a gate level shift to the zero-temperature-coefficient point pushes the tail into
       triode.
     - blocker
     - Both dropped from the plan. The coarse path becomes a transconductor on V_C - V_ref
       mirrored into the coarse tails, plus a shaped reference current I0. Not built yet.
     - ``vco`` bench at both temperature ends (rows ``band_low``, ``band_high``,
       ``band_overlap``); the lock-point V_C over temperature in the model bench's drift
       cases, once the coarse path is built.
   * - 39
     - A band table that moves less than the window holds is not enough: an 11% drift plus a
       4% trim residual of the same sign needs 15% against 14.7%, and the window is not
       symmetric (band 15 at ff, 125 C and 1.71 V rises 12.4% over the whole +150 mV).
     - major
     - The drift that the window must hold is set per side from each side's measured Koc, the
       window less half a band step less the comparators' resolution, and the model bench's
       drift cases take a worst-sign trim residual. Not built yet: it goes with the coarse
       path of row 38.
     - Model bench drift cases at every corner, once the coarse path is built.
   * - 40
     - The band range budget does not close: divide ratios 1.25 × spare × temperature 1.33 ×
       process 1.59 × supply 1.3 is about 4.0 against a measured band range of 2.76 to 3.39,
       and the binding pair (band 0 at ss, -40 C, 1.71 V and band 15 at ff, -40 C, 1.89 V)
       is not a temperature pair.
     - major
     - The budget is to be written as that product with each term measured, the supply term
       removed by the coarse current on V_C - V_ref, and band steps near 10%. The vco bench
       now prints the band steps at every corner and temperature (4.1 to 15.8%, commit
       d5ad3e1). Not built yet.
     - ``vco`` bench coverage and ``band_step_pct_max`` at every corner and temperature end.
   * - 41
     - A search rerun by the window monitor updated one stored band, so a divide change after
       drift loaded a stale band: bands stored at 125 C, cooled to -40 C at N = 18, the step
       to 19 loaded the band stored at 125 C and took 10.24 us before the loop began to
       lock.
     - major
     - A rerun search now moves every available entry of the band table by the same number
       of bands as the searched entry, clamped to the band range. In the logic bench's
       ``drift_follow`` case the search at N = 18 moves 6 to 3 and every ratio follows
       (8 7 6 6 5 to 5 4 3 3 2), and the step to 19 relocks with no search. The model
       bench's drift case relocks from 18 to 19 in 2.0 and 1.7 us at tt (to -40 and to
       125 C) and 0.3 us at ff, against 19.3 us with the old table at tt (commit ff237e6).
       At ss the drift to -40 C leaves no band for N = 19 (row 36), and the row is pending.
     - ``model`` bench ``drift_relock_us`` (row ``relock_after_drift``) at tt, ss and ff;
       logic bench case ``drift_follow``.
   * - 42
     - A ratio out of reach stopped every ratio: the first failing search put the
       sequencer in FAILED, so at ss, -40 C and 1.71 V cold start failed at every N.
     - major
     - A failed search marks its ratio unavailable and sets cal_fail with the ratio in the
       new ``CAL_STATUS`` register, and the other ratios still calibrate. The loop locks at
       the selected ratio when it has a band and is held at preset otherwise. A failed rerun
       keeps the last good band. The model bench at ss, -40 C now locks at N = 16 to 18 and
       holds N = 19 and 20 at preset with cal_fail (Range crossings, section 4).
     - Logic bench cases ``one_ratio_out_of_reach``, ``rerun_out_of_reach`` and
       ``out_of_reach`` (figure ``cal_fail_flagged``); model bench at ss, -40 C, outside CI.
   * - 43
     - The settling deck could not start from a negative phase error, and the model was
       compared with one start alone: at ss with N = 17 and -9 ns the comparison read 157%
       because the two sides paired the first edges differently.
     - minor
     - The settling deck starts its reference one period late for a negative start error,
       as the larger-error cases do, and the model is compared with every larger-error run
       at tt over its 2 us with both sides tracked from the start error. At tt the eight
       cases give 3.1 to 9.2% and ``model_error_pct`` takes the worst of all eleven
       comparisons (loop bench at tt, commit cb3d72e). The ss case with N = 17 and -9 ns was
       not rerun.
     - ``loop`` bench ``model_error_pct`` (row ``model_agreement``) at tt, ss and ff.
   * - 44
     - The first band count opened 3.8 us after en, with V_ref still settling from the
       supply. At tt N = 16 stored band 8, not 7, and the monitor reran the search.
     - minor
     - Bias wait of 2048 cycles.
     - ``model`` bench rows ``start_bands`` and ``start_searches``.
