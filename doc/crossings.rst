.. ============================================================================
.. crossings.rst    Block benches at the range crossings
.. ============================================================================

Range crossings
===============

1. Method
---------

The sign-off corners pair slow transistors with a low supply, high temperature and high
R and C, and fast transistors with a high supply, low temperature and low R and C. Every
block bench is also run once, outside CI, at the crossings that the specification's
ranges allow, by ``make crossings`` (``scripts/crossings.sh``). The crossings are listed
below.

.. list-table::
   :header-rows: 1
   :widths: 18 14 14 14 14 26

   * - Crossing
     - Transistors
     - Supply (V)
     - Temperature (C)
     - R and C
     - Run
   * - ``ss_cold``
     - ss
     - 1.71
     - -40
     - high
     - ``signoff sim signoff/cuplin.toml BENCH --corner ss --at temp=-40``
   * - ``ff_hot_1v71``
     - ff
     - 1.71
     - 125
     - low
     - ``--corner ff --at temp=125 --at vdd=1.71``
   * - ``ss_rc_low``
     - ss
     - 1.71
     - 125
     - low
     - ``signoff sim benches/crossings.toml BENCH --corner ss_rc_low``
   * - ``ff_rc_high``
     - ff
     - 1.89
     - -40
     - high
     - ``--corner ff_rc_high``

Each run is one bench at one crossing, on one core, with no mismatch samples. The script
writes every figure to ``build/crossings/summary.txt``, headed by the checksums of the
netlists, and fails on any run that stops, prints no figure or voids a measure. A row
that a run misses or leaves unmeasured is written there as not met and also fails the
script. Rows already pending at the sign-off corners and the stretch goals are left out
of that list.

2. Results
----------

The table gives each block's budget figure at the four crossings (schematic, estimated
wire loads). Every figure comes from ``make crossings`` with chgtol = 1e-16 C on commit
d31e680, run in three parts side by side: the vco, presc, div, clkgen and dly benches in
the first, the bias, pfd, cp, lf, buf, scsw, ota, vcwin and duty benches in the second,
and the model bench in the third, on commit 7ccd970 with the same analog netlists
(section 4). The three summaries carry the same netlist checksums. Where a budget is a
row of the sign-off configuration, the row's limits are given.

The vco bench at ``ff_rc_high`` did not finish. ``signoff sim`` stopped its ngspice run
at the tool's own time-out, on cores shared with other runs, so the period spread was
never printed and none of the four vco rows was judged there. The band edges printed
before the stop, 253 and 3443 MHz with 89.9% overlap, equal those of the run on commit
273a1e2, whose oscillator netlist differs from the present one only in comments. That
run gave a period spread of 0.16%.

.. list-table::
   :header-rows: 1
   :widths: 30 16 12 14 14 14

   * - Figure
     - Budget
     - ``ss_cold``
     - ``ff_hot_1v71``
     - ``ss_rc_low``
     - ``ff_rc_high``
   * - bias: ``ibias_ua``
     - at least 1
     - 6.98
     - 14.5
     - 16.6
     - 6.43
   * - bias: ``startup_us``
     - at most 2.56
     - 0.87
     - 0.89
     - 0.92
     - 0.79
   * - bias: ``vref_pole_khz``
     - at most 200
     - 81
     - 98
     - 102
     - 77
   * - pfd: ``slope_ratio``, ``min_pulse_ps``
     - 0.9 to 1.1, at least 150
     - 1.05, 388
     - 1.03, 293
     - 1.04, 434
     - 1.02, 227
   * - pfd: ``charge_slope_ratio``
     - 0.9 to 1.1
     - 1.13
     - 1.05
     - 1.06
     - 1.05
   * - pfd: ``sweep_faults``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - cp: ``mismatch_pct_max`` over 0.5 to 1.3 V
     - at most 3
     - 2.93
     - 0.69
     - 1.63
     - 0.30
   * - cp: ``pulse_mismatch_pct_max``
     - at most 3
     - 5.64
     - 2.15
     - 2.62
     - 0.98
   * - cp: ``icp_ref_ua``
     -
     - 15.8
     - 42.4
     - 28.1
     - 61.8
   * - lf: ``f_z_khz``, ``f_vc_khz``
     - at most 187.5, at most 375
     - 127, 262
     - 190, 390
     - 196, 403
     - 123, 254
   * - vco: ``cover_lo_mhz``, ``cover_hi_mhz``
     - at most 800, at least 1000
     - 82, 1807
     - 410, 2859
     - 263, 1955
     - stopped
   * - vco: ``overlap_pct``
     - at least 10
     - 94.6
     - 88.3
     - 89.5
     - stopped
   * - vco: ``period_spread_pct``
     - at most 1
     - 0.27
     - 0.044
     - 0.046
     - stopped
   * - buf: ``duty_pct``
     - 47 to 53
     - 51.8
     - 51.0
     - 51.4
     - 51.4
   * - duty: ``duty_pct`` at 1.0 GHz, no mismatch
     - 47 to 53
     - 48.8
     - 50.5
     - 50.2
     - 49.9
   * - presc: ``fmax_ghz``
     - at least 1.3
     - 4.0
     - 4.5
     - 4.5
     - 4.5
   * - div: ratios 16 to 20 and the changes 18 to 19, 20 to 16, wrong cycles
     - exact, 0
     - exact, 0
     - exact, 0
     - exact, 0
     - exact, 0
   * - clkgen: ``nonoverlap_ns``
     - at least 0.3
     - 0.87
     - 0.63
     - 0.86
     - 0.51
   * - scsw: ``carryover_cycles``
     - 0
     - 0
     - 0
     - 0
     - 0
   * - vcwin: ``resolution_mv``, ``kick_fc``
     - at most 10, at most 50
     - 1, 0.80
     - 1, 0.88
     - 1, 0.85
     - 1, 0.93

Section 5 lists every figure that misses its budget at a crossing.

3. Width delays, integrator and amplifier
-----------------------------------------

The delay cell was redesigned after its first crossings run (Design failures, note 6.6).
The table below compares the cell of commit ff61c65 with the present one, which is
unchanged since commit 2e70791 (dly bench, one run at each crossing). The rows marked
after come from the rerun on commit d31e680. The run on commit 2e70791 gave the same
delays, and 2.10 ns for the 2.5 ns pulse at ``ff_hot_1v71``. The budget is 1.75 to
3.25 ns for one cell, 3.5 to 6.5 ns for two and 7 to 13 ns for four, with a 2.5 ns pulse
passing and a 1.25 ns pulse swallowed. A void run is one in which the 2.5 ns pulse never
came out.

.. list-table::
   :header-rows: 1
   :widths: 34 16 16 17 17

   * - Figure
     - ``ss_cold``
     - ``ff_hot_1v71``
     - ``ss_rc_low``
     - ``ff_rc_high``
   * - one cell, before (ns)
     - 4.82, void
     - 1.35
     - 1.32
     - 4.90, void
   * - 1.25 ns pulse, before
     - swallowed
     - passes
     - passes
     - swallowed
   * - one cell, rising and falling edge, after (ns)
     - 2.91, 2.84
     - 2.02, 2.04
     - 2.21, 2.19
     - 2.64, 2.71
   * - two and four cells, after (ns)
     - 5.92, 11.9
     - 4.11, 8.26
     - 4.47, 8.96
     - 5.43, 10.95
   * - 2.5 ns pulse out, after (ns)
     - 1.59
     - 2.09
     - 2.07
     - 1.13
   * - 1.25 ns pulse, after
     - swallowed
     - swallowed
     - swallowed
     - swallowed

At the sign-off corners the new cell gives 2.41, 2.88 and 2.00 ns at tt, ss and ff.

The integrator amplifier was redesigned after its crossings run (Design failures, note
6.7, third attempt). The table compares the amplifier of commit ff61c65 with the present
one, which is unchanged since commit 67f55e8. The tt, ss and ff columns of the rows
marked after come from the ota bench on commit 67f55e8, and the crossing columns from
the rerun on commit d31e680, which gave the same figures as commit 67f55e8 at every
crossing to the digits shown. The last two rows are given at the crossings from that
rerun alone. The budget is 60 dB of gain from 0.5 to 1.3 V, at most 10 nV/rtHz at 1 MHz
and a flicker corner of at most 1 MHz. ``settle_err_pct`` is the part of a 7 Cs step
still to come 9 ns after the dump, which no limit bounds. The sign-off row reads the
same step when phi2 ends instead (``settle_ph2_pct``, at most 1%), with phi2's length
taken from the clock generator at the corner.

.. list-table::
   :header-rows: 1
   :widths: 30 10 10 10 12 12 12 12

   * - Figure
     - tt
     - ss
     - ff
     - ``ss_cold``
     - ``ff_hot_1v71``
     - ``ss_rc_low``
     - ``ff_rc_high``
   * - ``dc_gain_db`` at V_ref, before
     -
     -
     -
     - 57.9
     - 66.9
     - 65.0
     - 64.1
   * - ``out_lo_v``, ``out_hi_v``, before
     -
     - 0.57, 1.18
     -
     - none at 60 dB
     - 0.62, 1.12
     - 0.68, 1.05
     - 0.43, 1.44
   * - ``noise_nv_1mhz``, before
     -
     - 11.4
     -
     - 10.6
     - 10.2
     -
     -
   * - ``dc_gain_db`` at V_ref, after
     - 69.5
     - 70.0
     - 69.1
     - 68.5
     - 68.5
     - 69.9
     - 69.0
   * - ``out_lo_v``, ``out_hi_v``, after
     - 0.35, 1.52
     - 0.43, 1.39
     - 0.30, 1.64
     - 0.28, 1.50
     - 0.48, 1.31
     - 0.47, 1.34
     - 0.28, 1.66
   * - ``noise_nv_1mhz``, after
     - 7.96
     - 9.14
     - 6.93
     - 7.54
     - 8.70
     - 8.14
     - 7.68
   * - ``settle_err_pct``, after
     - 0.46
     - 0.23
     - 1.02
     - 1.82
     - 0.14
     - 0.60
     - 1.34
   * - ``power_mw``, after
     - 0.40
     - 0.41
     - 0.40
     - 0.23
     - 0.62
     - 0.63
     - 0.27
   * - ``settle_ph2_pct``, after
     -
     -
     -
     - 1.67
     - 0.11
     - 0.51
     - 0.95
   * - ``flicker_corner_mhz``, after
     -
     -
     -
     - 0.12
     - 0.095
     - 0.093
     - 0.12

The scsw bench on commit d31e680 gives effective capacitance ratios of 2.92 to 3.00,
4.83 to 5.00 and 6.75 to 6.99 for phase errors of 3, 6 and 12 ns at the four crossings,
no unpaired and no carried-over cycle, and a largest ``offset_mv`` of 0.42, 0.48, 0.57
and 0.60 mV at ``ss_cold``, ``ff_hot_1v71``, ``ss_rc_low`` and ``ff_rc_high``. Its width
detectors and the feed of its delay line have changed since commit 67f55e8 (Design
failures, notes 6.8 and 6.9). On commit 67f55e8, at the sign-off corners and all four
crossings, the bench gave ratios of 2.93 to 3.00, 4.84 to 5.00 and 6.74 to 7.00, and a
largest switch offset of 0.26, 0.38 and 1.32 mV at tt, ss and ff and 0.08, 0.50, 0.54
and 0.94 mV at the four crossings in the same order. With the former amplifier (the same
runs on commit f8a5d55, same delay cell) the largest offsets were 0.44, 0.56 and 1.55 mV
and 0.15, 1.44, 0.66 and 1.10 mV.

The budgets of the two redesigned blocks, one, two and four delay cells within 30% and
the amplifier's gain, 60 dB span and noise at 1 MHz, are rows of the sign-off
configuration, judged at tt, ss and ff in every sign-off run. The crossings stay outside
CI.

4. Model bench
--------------

``make crossings`` also runs the model bench at the two crossings of the transistors,
``ss_cold`` and ``ff_hot_1v71``, where the pump current, taken from a replica of the
coarse tail, runs from 15.5 to 42.5 uA. The table gives the runs of commit 7ccd970, the
third part of the rerun of section 2, with chgtol = 1e-16 C. Its analog netlists are
those of commit d31e680. The commits between change the loop bench's scripts, the limits
of the loop gain product row and records. The model takes its parameters from the
schematic at the crossing. The rows in bold type are the sign-off rows, which the
crossings do not judge.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ``ss_cold``
     - ``ff_hot_1v71``
   * - band for 1.0 GHz, Kof and Koc at N = 20 (MHz/V)
     - 0, 320, 6985
     - 9, 166, 2862
   * - **bandwidth**, N = 16 to 20 (MHz), row 1.5 to 3
     - 1.66 to 1.70
     - 1.97 to 2.01
   * - **worst peaking** (dB), row at most 1.5
     - 0.89
     - 1.03
   * - **bandwidth after drift** (MHz), row 1.5 to 3
     - 1.48 to 1.68
     - 1.82 to 1.99
   * - **worst peaking after drift** (dB), row at most 1.5
     - 0.96
     - 1.08
   * - **loop gain product** ``icp_r2_kof_mhz`` (MHz), row 1.03 to 1.95
     - 0.985 to 1.12
     - 1.23 to 1.35
   * - **relock** (us), row at most 10; **coarse margin**, row at least 1
     - 6.28, 2.84
     - 0.58, 5.82
   * - damping of the 1, 3, 5 and 7 Cs states
     - 0.68, 0.23, 0.083, -0.0014
     - 1.15, 0.51, 0.30, 0.18
   * - **cold start** at every N; with bands scaled by 0.8; by 0.45
     - locked; cal_fail; cal_fail
     - locked in every case

At ``ss_cold`` the bandwidth now meets its row before drift. Before R2 was raised to
24.8 kohm (Design failures, note 4.11) it was 1.42 to 1.46 MHz there (commit 273a1e2),
and 1.70 to 1.73 MHz at ``ff_hot_1v71`` (commit d921cf3). After drift it still falls
below the row at ``ss_cold``. With the lock point on the low window threshold
(V_C = 0.816 V) at N = 16 and 20, the pump current falls to 9.2 uA while Kof rises only
to 403 and 503 MHz/V, so Icp Kof is 0.90 of its value at the searched lock point. The
bandwidth there is 1.48 MHz and the loop gain product 0.985 MHz. On the high threshold
the product stays within 1.2% of its searched value and the bandwidth is 1.68 MHz. The 7
Cs state at ``ss_cold`` is still undamped, and relock there takes 6.28 us, inside its
row and above the stretch goal of 5 us.

Cold start with the bands scaled by 0.8 and 0.45 ends in cal_fail at ``ss_cold`` at
N = 16 and 20, because band 0, the fastest, gives only 988 MHz at V_ref there, so a ring
at 0.8 of it has no band for 800 MHz near V_ref. These cases are logged and are not a
row (Design review, row 18).

Before the floor resistors the bench stopped at ``ss_cold`` while it measured the V_ctrl
table, because the ring did not oscillate steadily at V_C = V_ref - 150 mV with V_ctrl
at 0.7 V and below. The table now reads on band 0 over V_C from 0.705 to 1.005 V and
V_ctrl from 0.4 to 1.4 V, from 0.638 to 1.701 of its value at V_ref on the lowest V_C
row. The floor current carries no tuning, so it lowers Kof against the frequency. The
vco bench at ``ss_cold`` gave Kof 354 MHz/V on band 0 at V_ref at 904 MHz on commit
a899a15 and 316 MHz/V at 986 MHz on commit 273a1e2, a fall of 18% in Kof/f. At
``ff_hot_1v71`` Kof at N = 20 was 197 MHz/V on commit f899e11, before the floor
resistors, and is 166 MHz/V now.

The model bench was run once more at ss, -40 C and the corner's 1.71 V on the extracted
oscillator (``signoff sim signoff/cuplin.toml model --corner ss --at temp=-40``, commit
ff237e6), after the band table was made to follow a rerun search and a ratio out of reach
was made to stop no other. The model takes its parameters from the extracted ring at
that crossing. The table gives its cold start at every N.

.. list-table::
   :header-rows: 1
   :widths: 14 34 14 20 18

   * - N
     - Cold start
     - Band
     - Frequency error
     - V_C (V)
   * - 16
     - locked
     - 0
     - +2.0e-5
     - 0.8465
   * - 17
     - locked
     - 0
     - -2.0e-6
     - 0.8561
   * - 18
     - locked
     - 0
     - -7.7e-5
     - 0.8657
   * - 19
     - no band, held at preset
     -
     - -63%
     -
   * - 20
     - no band, held at preset
     -
     - -65%
     -

The searches for N = 19 and 20 fail because band 0 gives 814 MHz at V_C = V_ref there,
more than a band step below 950 and 1000 MHz (vco bench on commit d5ad3e1), so cal_fail
is set with the unavailable mask 11000 and the loop locks at N = 16 to 18. Before that
change the first failing search stopped the sequencer, and cold start failed at every N
(commit a4aa7b0). In the same run relock from 18 to 19 took 5.24 us, and the drift case
(Cuplin architecture, section 7) never relocks, since N = 19 has no band from the start.
With the bands scaled by 0.8 and 0.45 no ratio has a band. The loop gain product there
is 1.128 MHz, inside its row.

5. Figures outside their budgets
--------------------------------

The crossings are not sign-off corners, and CI judges no row at them. The figures in the
table below miss their budgets at a crossing in the runs of sections 2 and 4. None of
these misses is mended yet.

.. list-table::
   :header-rows: 1
   :widths: 34 20 22 24

   * - Figure
     - Crossing
     - Value
     - Budget
   * - pfd: ``charge_slope_ratio``
     - ``ss_cold``
     - 1.13
     - 0.9 to 1.1
   * - cp: ``pulse_mismatch_pct_max`` (%)
     - ``ss_cold``
     - 5.64
     - at most 3
   * - ota: ``settle_ph2_pct`` (%)
     - ``ss_cold``
     - 1.67
     - at most 1
   * - model: ``drift_bandwidth_mhz`` (MHz)
     - ``ss_cold``
     - 1.48
     - 1.5 to 3
   * - model: ``icp_r2_kof_mhz`` (MHz)
     - ``ss_cold``
     - 0.985
     - 1.03 to 1.95
   * - model: cold start with the bands scaled by 0.8 and 0.45
     - ``ss_cold``
     - cal_fail at N = 16 and 20
     - locked (logged, not a row)
   * - lf: ``f_z_khz`` (kHz)
     - ``ff_hot_1v71``, ``ss_rc_low``
     - 190, 196
     - at most 187.5
   * - lf: ``f_vc_khz`` (kHz)
     - ``ff_hot_1v71``, ``ss_rc_low``
     - 390, 403
     - at most 375
   * - lf: ``f_p4_mhz`` (MHz)
     - ``ss_cold``, ``ff_hot_1v71``, ``ss_rc_low``, ``ff_rc_high``
     - 12.1, 18.1, 18.6, 11.7
     - at least 30
   * - vco: band, overlap and period spread rows
     - ``ff_rc_high``
     - not measured
     - as in section 2

The three lf rows are already pending at the sign-off corners (Design failures, note
4.9), so the script does not list them as not met. Their values are those of the lf
bench's own row lines at each crossing.
