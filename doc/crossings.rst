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

Each run is one bench at one crossing, on one core, with no mismatch samples. The
script writes every figure to ``build/crossings/summary.txt``, headed by the checksums of
the netlists, and fails on any run that stops, prints no figure or voids a measure.

2. Results
----------

The table gives each block's budget figure at the four crossings (schematic, estimated
wire loads). The bias, pfd, cp, lf, buf, presc, div, clkgen, vcwin and duty benches
come from ``make crossings`` on commit ff61c65, and the dly, ota and scsw benches from
the run named in section 3. The vco rows come from the vco bench at each crossing on
commit 273a1e2, with chgtol = 1e-16 C and the ring's tail floor resistors (Design
failures, note 1.8). The netlists of the first group are unchanged since. The
presc and div benches were rerun at the four crossings on commit 88bec61, after the
prescaler's rate ladder came to check every rate from 1.0 GHz and the divider bench to
count wrong cycles over the ratio steps. They gave the same ``fmax_ghz`` as below, every
ratio exact and no wrong cycle at any crossing.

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
     - starts
     - 6.98
     - 14.5
     - 16.6
     - 6.43
   * - bias: ``startup_us``
     - starts
     - 0.87
     - 0.89
     - 0.92
     - 0.80
   * - bias: ``vref_pole_khz``
     - at most 200
     - 81
     - 99
     - 102
     - 77
   * - pfd: ``slope_ratio``, ``min_pulse_ps``
     - linear, at least 150
     - 1.05, 393
     - 1.02, 292
     - 1.03, 433
     - 1.02, 227
   * - cp: ``mismatch_pct_max`` over 0.5 to 1.3 V
     - at most 3
     - 1.80
     - 1.02
     - 1.00
     - 0.59
   * - cp: ``icp_ref_ua``
     -
     - 16.2
     - 43.2
     - 28.9
     - 62.5
   * - lf: ``f_z_khz``, ``f_vc_khz``
     -
     - 146, 262
     - 218, 390
     - 225, 403
     - 142, 254
   * - vco: ``cover_lo_mhz``, ``cover_hi_mhz``
     - at most 800, at least 1000
     - 82, 1807
     - 410, 2859
     - 263, 1955
     - 253, 3443
   * - vco: ``overlap_pct``
     - at least 10
     - 94.6
     - 88.3
     - 89.5
     - 89.9
   * - vco: ``period_spread_pct``
     - at most 1
     - 0.27
     - 0.044
     - 0.046
     - 0.16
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
     - 50.1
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
   * - vcwin: ``resolution_mv``, ``kick_fc``
     - at most 10
     - 1, 0.80
     - 1, 0.88
     - 1, 0.85
     - 1, 0.93

3. Width delays, integrator and amplifier
-----------------------------------------

The delay cell was redesigned after its first crossings run (Design failures, note 6.6).
The table below compares the cell of commit ff61c65 with that of commit 2e70791 (dly
bench, one run at each crossing). The budget is 1.75 to 3.25 ns for one cell, 3.5 to
6.5 ns for two and 7 to 13 ns for four, with a 2.5 ns pulse passing and a 1.25 ns pulse
swallowed. A void run is one in which the 2.5 ns pulse never came out.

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
   * - one, two and four cells, after (ns)
     - 2.91, 5.92, 11.9
     - 2.02, 4.11, 8.26
     - 2.21, 4.47, 8.96
     - 2.64, 5.43, 10.95
   * - 2.5 ns pulse out, after (ns)
     - 1.59
     - 2.10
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
one (ota bench, one run at each crossing and at the sign-off corners, on commit
67f55e8). Its budget is 60 dB of gain from 0.5 to 1.3 V and at
most 10 nV/rtHz at 1 MHz. ``settle_err_pct`` is the part of a 7 Cs step still to come
9 ns after the dump, which no limit bounds. The sign-off row reads the same step when
phi2 ends instead (``settle_ph2_pct``), with phi2's length taken from the clock generator
at the corner, and was not run at the crossings.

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

The scsw bench, run on commit 67f55e8 at the sign-off corners and all four crossings,
gives effective capacitance ratios of 2.93 to 3.00, 4.84 to 5.00 and 6.74 to 7.00 for
phase errors of 3, 6 and 12 ns, and a largest switch offset of 0.26, 0.38 and 1.32 mV at
tt, ss and ff and 0.08, 0.50, 0.54 and 0.94 mV at ``ss_cold``, ``ff_hot_1v71``,
``ss_rc_low`` and ``ff_rc_high``. With the former amplifier (the same runs on commit
f8a5d55, same delay cell) the largest offsets were 0.44, 0.56 and 1.55 mV and 0.15,
1.44, 0.66 and 1.10 mV.

The budgets of the two redesigned blocks, one, two and four delay cells within 30% and
the amplifier's gain, 60 dB span and noise at 1 MHz, are rows of the sign-off
configuration, judged at tt, ss and ff in every sign-off run; the crossings stay outside
CI.

4. Model bench
--------------

``make crossings`` also runs the model bench at the two crossings of the transistors,
``ss_cold`` and ``ff_hot_1v71``, where the pump current, taken from a replica of the
coarse tail, runs from 16 to 43 uA. The table gives the runs of commit 273a1e2 at
``ss_cold`` and of commit d921cf3 at ``ff_hot_1v71``, whose netlists differ only in
comments, with chgtol = 1e-16 C and the ring's tail floor resistors (Design failures,
note 1.8). The
model takes its parameters from the schematic at the crossing. The rows in bold type
are the sign-off rows, which the crossings do not judge.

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
     - 1.42 to 1.46
     - 1.70 to 1.73
   * - **worst peaking** (dB), row at most 1.5
     - 1.08
     - 1.25
   * - **bandwidth after drift** (MHz), row 1.5 to 3
     - 1.27 to 1.44
     - 1.57 to 1.71
   * - **worst peaking after drift** (dB), row at most 1.5
     - 1.16
     - 1.31
   * - **relock** (us), row at most 10; **coarse margin**, row at least 1
     - 5.88, 3.26
     - 0.68, 6.67
   * - damping of the 1, 3, 5 and 7 Cs states
     - 0.73, 0.25, 0.089, -0.0006
     - 1.24, 0.54, 0.32, 0.19
   * - **cold start** at every N; with bands scaled by 0.8; by 0.45
     - locked; cal_fail; cal_fail
     - locked in every case

Before the floor resistors the bench stopped at ``ss_cold`` while it measured the V_ctrl
table, because the ring did not oscillate steadily at V_C = V_ref - 150 mV with V_ctrl at
0.7 V and below. The table now reads on band 0 over V_C from 0.705 to 1.005 V and V_ctrl
from 0.4 to 1.4 V, from 0.638 to 1.701 of its value at V_ref on the lowest V_C row.

At ``ss_cold`` the bandwidth lies below its row, before and after drift, and the 7 Cs
state is undamped. The floor current carries no tuning, so it lowers Kof against the
frequency. The vco bench at ``ss_cold`` gives Kof 354 MHz/V on band 0 at V_ref at 904 MHz
on commit a899a15 and 316 MHz/V at 986 MHz on commit 273a1e2, a fall of 18% in Kof/f. At
``ff_hot_1v71`` Kof at N = 20 went from 197 to 166 MHz/V and the bandwidth from 1.86 to
1.99 MHz (commit f899e11, default charge tolerance) to 1.70 to 1.73 MHz. Cold start with
the bands scaled by 0.8 and 0.45 ends in cal_fail at ``ss_cold`` because band 0, the
fastest, gives only 988 MHz at V_ref there, so a ring at 0.8 of it has no band for
800 MHz near V_ref. Both are listed in ``signoff/pending`` under ``crossings``. The whole
``make crossings`` rerun with chgtol = 1e-16 C on the present design has not been made.
