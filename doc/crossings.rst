.. ============================================================================
.. crossings.rst    Block benches at the range crossings
.. ============================================================================

Range crossings
===============

1. Method
---------

The sign-off corners pair slow transistors with a low supply, high temperature and high R
and C, and fast transistors with a high supply, low temperature and low R and C. Every
block bench is also run once, outside CI, at the crossings that the specification's ranges
allow, by ``make crossings`` (``scripts/crossings.sh``). The crossings are listed below.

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
oscillator is simulated from its drawn layout, extracted with its parallel fingers merged
(``make crossings`` runs ``make extract`` first), and every other block from its schematic
with estimated wire loads. The script writes every figure to
``build/crossings/summary.txt``, headed by the checksums of the schematic netlists, and
fails on any run that stops, prints no figure or voids a measure. A row that a run misses
or leaves unmeasured is written there as not met and also fails the script. Rows already
pending at the sign-off corners and the stretch goals are left out of that list.

The ``--at temp`` of the first two crossings sets the temperature of every bench. At
``ss_rc_low`` and ``ff_rc_high`` the vco bench keeps its own temperatures, so its band
rows are judged at -40, 27 and 125 C at the crossing's supply, as at the sign-off corners.
Every other bench runs at the crossing's temperature.

2. Results
----------

Every figure in this section and in sections 3 to 5, unless it names another commit, comes
from one ``make crossings`` run with chgtol = 1e-16 C, made in five parts side by side on
cores shared with other runs. Each part ran the schematic blocks with the extracted
oscillator, whose merged netlist was the same in all five. The parts and their commits are
listed below. The summaries of the five parts carry the same checksums for every schematic
netlist but ``lf.spice``, which in parts 2, 4 and 5 is the re-balanced filter of
Design failures, note 4.12. The benches of parts 1 and 3 do not simulate the filter.

.. list-table::
   :header-rows: 1
   :widths: 10 14 52 24

   * - Part
     - Commit
     - Benches
     - Filter netlist
   * - 1
     - e1a3b0b
     - vco, vco_tuning
     - earlier, not simulated
   * - 2
     - 265223c
     - model
     - re-balanced
   * - 3
     - e1a3b0b
     - pfd, scsw
     - earlier, not simulated
   * - 4
     - 265223c
     - lf
     - re-balanced
   * - 5
     - 265223c
     - bias, cp, buf, presc, div, clkgen, dly, ota, vcwin, duty
     - re-balanced

The table gives each block's budget figure at the four crossings. Where a budget is a row
of the sign-off configuration, the row's limits are given. The vco figures at
``ss_rc_low`` and ``ff_rc_high`` are the worst of the three temperatures, which is 125 C
for the lowest frequency and the overlap and -40 C for the highest frequency. The delay
cell and the integrator amplifier are given in section 3, and the model bench in
section 4.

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
     - 106, 218
     - 157, 325
     - 163, 336
     - 102, 211
   * - lf: ``f_p4_mhz`` (third pole)
     - at least 30
     - 36.2
     - 54.1
     - 55.8
     - 35.1
   * - lf: ``c2_over_c1``, ``f_vc_over_f_z``
     - 27 to 33, at least 1.715
     - 29.0, 2.06
     - 29.3, 2.06
     - 29.3, 2.06
     - 29.0, 2.06
   * - vco: ``cover_lo_mhz``, ``cover_hi_mhz``
     - at most 800, at least 1000
     - 178, 1031
     - 614, 1942
     - 408, 1072
     - 625, 2278
   * - vco: ``overlap_pct``
     - at least 10
     - 73.2
     - 33.2
     - 35.6
     - -9.0
   * - vco_tuning: ``period_spread_pct``
     - at most 1
     - not measured
     - 0.019
     - 0.022
     - 0.068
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
     - 50.3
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

At ``ss_cold`` the vco_tuning bench printed no period spread and failed, so its row was
not measured there. The bench reads 21 rising edges at 80 control points: every band at
V_C = V_ref - 150 mV and V_ref + 150 mV with V_ctrl at 0.4 and 1.4 V, and at
V_C = V_ctrl = V_ref. Four points gave only 20 edges, all at V_C = V_ref - 150 mV with
V_ctrl at 0.4 V, on bands 5, 10, 13 and 15. Read from the run log, the 20 edges of each of
these runs are evenly spaced, and the 21st would fall just after the end of the record.
The record holds 22 periods at half of the band's frequency at the same V_C with V_ctrl at
V_ref, and these rings run slightly slower than that. The other 76 points gave their 21
edges.

Section 5 lists every figure that misses its budget at a crossing.

3. Width delays, integrator and amplifier
-----------------------------------------

The delay cell was redesigned after its first crossings run (Design failures, note 6.6).
The table below compares the cell of commit ff61c65 with the present one, which is
unchanged since commit 2e70791 (dly bench, one run at each crossing). The rows marked
after come from part 5 of the run of section 2 (commit 265223c). The runs on commits
d31e680 and 2e70791 gave the same delays, and the second gave 2.10 ns for the 2.5 ns pulse
at ``ff_hot_1v71``. The budget is 1.75 to 3.25 ns for one cell, 3.5 to 6.5 ns for two and
7 to 13 ns for four, with a 2.5 ns pulse passing and a 1.25 ns pulse swallowed. A void run
is one in which the 2.5 ns pulse never came out.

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

At the sign-off corners the dly bench recorded on commit 754f407 gave 2.41, 2.88 and
2.00 ns for one cell at tt, ss and ff.

The integrator amplifier was redesigned after its crossings run (Design failures, note
6.7, third attempt). The table compares the amplifier of commit ff61c65 with the present
one, which is unchanged since commit 67f55e8. The tt, ss and ff columns of the rows marked
after come from the ota bench on commit 67f55e8, and the crossing columns from part 5 of
the run of section 2 (commit 265223c). The runs on commits d31e680 and 67f55e8 gave the
same crossing figures to the digits shown. The last two rows are given at the crossings
alone. The budget is 60 dB of gain from 0.5 to 1.3 V, at most 10 nV/rtHz at 1 MHz and a
flicker corner of at most 1 MHz. ``settle_err_pct`` is the part of a 7 Cs step still to
come 9 ns after the dump, which no limit bounds. The sign-off row reads the same step when
phi2 ends instead (``settle_ph2_pct``, at most 1%), with phi2's length taken from the
clock generator at the corner.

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

The scsw bench in part 3 of the run of section 2 (commit e1a3b0b) gives effective
capacitance ratios of 2.92 to 3.00, 4.83 to 5.00 and 6.75 to 6.99 for phase errors of 3, 6
and 12 ns at the four crossings, no unpaired and no carried-over cycle, and a largest
``offset_mv`` of 0.42, 0.48, 0.57 and 0.60 mV at ``ss_cold``, ``ff_hot_1v71``,
``ss_rc_low`` and ``ff_rc_high``, the same figures as on commit d31e680. Its width
detectors and the feed of its delay line have changed since commit 67f55e8
(Design failures, notes 6.8 and 6.9). On commit 67f55e8, at the sign-off corners and all
four crossings, the bench gave ratios of 2.93 to 3.00, 4.84 to 5.00 and 6.74 to 7.00, and
a largest switch offset of 0.26, 0.38 and 1.32 mV at tt, ss and ff and 0.08, 0.50, 0.54
and 0.94 mV at the four crossings in the same order. With the former amplifier (the same
runs on commit f8a5d55, same delay cell) the largest offsets were 0.44, 0.56 and 1.55 mV
and 0.15, 1.44, 0.66 and 1.10 mV.

The budgets of the two redesigned blocks, one, two and four delay cells within 30% and the
amplifier's gain, 60 dB span and noise at 1 MHz, are rows of the sign-off configuration,
judged at tt, ss and ff in every sign-off run. The crossings stay outside CI.

4. Model bench
--------------

``make crossings`` also runs the model bench at the two crossings of the transistors,
``ss_cold`` and ``ff_hot_1v71``, where the pump current, taken from a replica of the
coarse tail, runs from 15.5 to 42.5 uA. The table gives part 2 of the run of section 2
(commit 265223c). The model takes its parameters from the schematic blocks and the
extracted oscillator at the crossing. The rows in bold type are rows of the sign-off
configuration.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Figure
     - ``ss_cold``
     - ``ff_hot_1v71``
   * - band for 1.0 GHz, Kof and Koc at N = 20 (MHz/V)
     - 0, 255, 5202
     - 7, 190, 2284
   * - **bandwidth**, N = 16 to 20 (MHz), row 1.5 to 3
     - 2.01 to 2.10
     - 2.02 to 2.20
   * - **worst peaking** (dB), row at most 1.5
     - 0.68
     - 0.84
   * - **bandwidth after drift** (MHz), row 1.5 to 3
     - 1.89 to 2.10
     - 1.71 to 2.27
   * - **worst peaking after drift** (dB), row at most 1.5
     - 0.69
     - 0.93
   * - **loop gain product** ``icp_r2_kof_mhz`` (MHz), row 1.03 to 1.95
     - 1.29 to 1.45
     - 1.20 to 1.56
   * - **relock** (us), row at most 10; **coarse margin**, row at least 1
     - 6.26, 2.67
     - 0.30, 7.27
   * - **relock after drift** (us), row at most 10
     - none within 60
     - 1.04
   * - damping of the 1, 3, 5 and 7 Cs states
     - 0.62, 0.21, 0.068, -0.010
     - 1.26, 0.59, 0.37, 0.25
   * - **cold start** at every N
     - locked at N = 16 to 18, no band at 19 and 20
     - locked at every N
   * - cold start with the bands scaled by 0.8; by 0.45
     - cal_fail at N = 16 and 20; the same
     - locked at N = 16 and 20; locked at 16, not at 20

At ``ss_cold`` the fastest band (band 0) gives 847 MHz at V_C = V_ref (0.855 V) in the
bench's band table, so the searches at N = 19 and 20 (950 and 1000 MHz) find no band. Cold
start sets cal_fail with the unavailable mask 11000 and locks at N = 16 to 18 on band 0,
with a frequency error of at most 1.4e-4 and V_C from 0.846 to 0.866 V. At N = 19 and 20
the loop is held at preset on band 8, 63% and 65% below its target, so the cold start row
misses there. The cause is the band table's move over temperature (Design review, row 36).
With the bands scaled by 0.8 and 0.45 no ratio has a band (mask 11111). At ``ff_hot_1v71``
the bands scaled by 0.45 leave N = 19 and 20 without a band, so cold start at N = 16 locks
with cal_fail set and N = 20 stays 57% below its target. The scaled cases are logged and
are not a row (Design review, row 18).

The drift cases move the lock point to each window threshold. At ``ss_cold`` the pump
current falls to 9.2 uA on the low threshold (V_C = 0.816 V) and Kof to 174 MHz/V at
N = 16 on the high one (0.895 V), so Icp Kof falls to 0.89 to 0.94 of its value at the
searched lock point and the bandwidth to 1.89 MHz. At ``ff_hot_1v71`` the least, 1.71 MHz,
is on the high threshold, where Icp Kof is 0.79 to 0.84 of its searched value. The case
that drifts from one end of the temperature range to the other starts at ``ss_cold`` with
no band for N = 19 and 20. After the drift to 125 C the monitor's search at N = 18 moves
to band 2, but N = 19 still has no band, so the step from 18 to 19 never relocks in the
60 us recorded (59.98 us is printed as a bound). At ``ss_cold`` the 7 Cs state is
undamped, and relock takes 6.26 us, inside its row and above the stretch goal of 5 us.

5. Figures outside their budgets
--------------------------------

The crossings are not sign-off corners, and CI judges no row at them. The figures in the
table below miss their budgets at a crossing in the run of sections 2 and 4, each on the
commit of its part. None of these misses is mended yet.

.. list-table::
   :header-rows: 1
   :widths: 30 14 22 20 14

   * - Figure
     - Crossing
     - Value
     - Budget
     - Commit
   * - pfd: ``charge_slope_ratio``
     - ``ss_cold``
     - 1.13
     - 0.9 to 1.1
     - e1a3b0b
   * - cp: ``pulse_mismatch_pct_max`` (%)
     - ``ss_cold``
     - 5.64
     - at most 3
     - 265223c
   * - ota: ``settle_ph2_pct`` (%)
     - ``ss_cold``
     - 1.67
     - at most 1
     - 265223c
   * - vco_tuning: ``period_spread_pct`` (%)
     - ``ss_cold``
     - not measured, 4 of 80 points short of 21 edges
     - at most 1
     - e1a3b0b
   * - model: cold start, ``cold_locked``
     - ``ss_cold``
     - 0 at N = 19 and 20 (no band, cal_fail)
     - 1 at every N
     - 265223c
   * - model: ``drift_relock_us`` (us)
     - ``ss_cold``
     - none within 60
     - at most 10
     - 265223c
   * - vco: ``overlap_pct`` at 125 C (%)
     - ``ff_rc_high``
     - -9.0
     - at least 10
     - e1a3b0b
   * - model: cold start with the bands scaled by 0.8 and 0.45
     - ``ss_cold``
     - cal_fail at N = 16 and 20
     - locked (logged, not a row)
     - 265223c
   * - model: cold start with the bands scaled by 0.45
     - ``ff_hot_1v71``
     - not locked at N = 20
     - locked (logged, not a row)
     - 265223c

The relock after drift and the band overlap are rows already pending at the sign-off
corners (at ss, and at ff, 125 C and 1.89 V), so the script does not list them as not met.
Both, like the cold start at ``ss_cold``, wait for the re-designed coarse path (Cuplin
architecture, section 3).
