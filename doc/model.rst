.. ============================================================================
.. model.rst    Real-number loop model, its parameters and records
.. ============================================================================

Loop model
==========

1. Model
--------

The real-number model (``model/cuplin_model.sv``) runs in Icarus Verilog with the control
logic around it. It has the ports of the analog top level seen by the logic (ref, en,
cpen, preset, nsel, band, fb, vc_lo, vc_hi) and a phase-error flag, and reads its
parameters from a file named by ``+params=``. It follows the linear analysis of *A 4.2 GHz
PLL Frequency Synthesizer with an Adaptively Tuned Coarse Loop* (Wu, Hanumolu, Mayaram
and Moon), Section III, and the adaptive integrator of its Section IV.B.

- The PFD and pump give the measured UP and DN currents, with the reset overlap after the
  later edge and the pump's compliance at both rails. Both currents follow V_C through
  the measured ratio of the bias block's coarse-tail replica.
- The fine filter (C1, R2 and C2, R4 and C4) and the V_C low-pass are state equations,
  integrated between events by fixed Runge-Kutta sub-steps inside the procedural code.
- The integrator adds (Cs in use / C3)(V_C2 - V_ref) to its output once a reference
  cycle. The three extra capacitors are gated by the XOR pulse width against the three
  measured delays, with the decisions latched once a cycle as in the scsw block.
- The oscillator phase is integrated from the band table, which gives the frequency over
  V_C for every band, times a table of the fine tuning ratio over V_ctrl and V_C. The
  next divided edge is predicted from that phase, so no event happens at the oscillator
  rate, and a divide change takes effect at the next divided edge.
- The window comparators sample the integrator output at each reference edge.

2. Parameters
-------------

``scripts/params.py`` measures every parameter at the bench's own corner, through the
corner's header and netlist, with the decks in ``benches/model/``. It takes about 4 to 7
minutes a corner on two cores. The measurements are listed below.

.. list-table::
   :header-rows: 1
   :widths: 28 72

   * - Parameter
     - Measurement
   * - band table
     - oscillator with its buffer, prescaler and 20 fF load, every band at seven V_C
       points over V_ref ± 0.15 V (±0.15, ±0.075, ±0.04 V and V_ref), V_ctrl at V_ref
   * - fine tuning ratio
     - the band nearest 1.0 GHz, V_ctrl from 0.4 to 1.4 V at every V_C point
   * - pump currents
     - pump on the bias block's current, output swept from 0 V to the supply with V_C at
       V_ref, then V_C swept with the output at V_ref, which gives the current's ratio at
       every V_C point of the band table
   * - PFD reset overlap
     - PFD with fb 1 ns late, 1 ns early and aligned
   * - delays
     - one, two and four delay cells on the bias block's current
   * - filter
     - lf block, resistors by DC and capacitors by AC, with the oscillator's gates on
       V_ctrl and V_C
   * - Cs, extra capacitors, C3
     - their MIM lines in the corner's netlist
   * - V_ref, window thresholds
     - bias block

The model's fine gain at the lock points for N = 16 and 20 is checked in every run
against chain runs on the transistors. The two agreed within 1.7% at tt, ss and ff in the
runs of commit 2396b9b (within 8.5% in earlier runs).

3. Benches
----------

The ``model`` bench (``scripts/loop.py --model``) measures the parameters and then runs
the model. Bandwidth and peaking are measured on the model by modulating the reference
phase at 17 frequencies from 0.1 to 10 MHz, for every N on the band that the search
gives for that N, and the linear loop response from the same parameters is printed beside
them. Relock is the worse of a divide step from 18 to 19 and of a start at 17 with steps
to 18 and 19, each on the band stored for its ratio, to 0.1% of frequency and 1 ns of
phase. The coarse margin and the damping of the coarse pole pair with 1, 3, 5 and 7 Cs
come from the linear loop. ``cold_locked`` is the logic and the model from reset at every
N, and counts a lock at the selected ratio even where another ratio is out of reach and
sets ``cal_fail``. The same runs with every band frequency scaled by 0.8 and 0.45, as an extracted ring
may run, are logged but judge no row.

The preset start runs the logic and the model from reset at N = 16 twice, each held for
2048 reference cycles after its first lock: once with every level settled from time
zero, and once with V_ref, its thresholds and the preset's filter levels following the
analog top after ``en`` rises. Those levels come from ``benches/model/preset.sp``, run at
the corner on the analog top less its oscillator, buffer, prescaler and divider, which
``scripts/params.py`` takes from ``analog/cuplin.spice`` as it stands, with the ring's
tail gates as capacitors. The filter starts from the supply, the most charge that the
preset switches can leave on it, and the reference and divided clock are held, so the
PFD, the pump and the integrator's switches stand still (Design failures, note 9.12). The
model holds the table's first row while ``en`` is low and the settled values past its
80 us. ``start_band_excess_counts`` is the worst distance over N = 16 to 20 of a stored
band's count at the settled V_ref from the target of 64, beyond that of the band stored
with the levels settled, and ``start_searches_after_lock`` counts the searches that start
after the first lock. A start that does not lock and hold prints every search of its run
instead, so the row fails, while the bench goes on (Design failures, note 9.14).

The drift cases hold bandwidth and peaking where temperature and supply can take the lock
point after the band trim, before the monitor reruns the search. Each is run at N = 16
and 20 and printed as ``drift_bandwidth_mhz`` and ``drift_peaking_db``, with its band,
lock V_C, Kof, Icp and Icp·Kof in the log.

- Window cases scale every band frequency until the searched band locks at the low or the
  high window threshold.
- Far-temperature cases measure the bands at V_C = V_ctrl = V_ref at the far end of the
  temperature range (-40 C from ss, 125 C from ff, both from tt), take the band that a
  search there picks, and run it on the corner's own parameters. Where that band would
  lock outside the window, the search is run again on the corner's tables and the case
  is taken on the new band, as the monitor would do.

The relock after drift (``drift_relock_us``) follows a cold start with the drift of
Cuplin architecture, section 7. The logic and the model cold-start at N = 18 on the
corner's own band table, so the table holds the bands of the corner's temperature.
Every band then moves over 1000 reference cycles, geometrically, to its frequency at
the far end of the temperature range, the window monitor searches N = 18 again
wherever V_C leaves the window, and once the loop has stayed locked for 2000 cycles
without a search (at most 8000 cycles) the divide ratio is written from 18 to 19.
The relock is measured from the reference edge at which the divider takes 19, as the
relock figure is. The far temperature's column gives each band at V_C = V_ctrl =
V_ref alone, so each band's curve over V_C is the corner's own, scaled by the ratio
of the two columns at V_ref, and the fine tuning and pump tables stay the corner's
own. The case is run once for each far temperature (two at tt).

The ``logic`` bench runs the logic's self-checking testbench around the model on
``model/typical.params``, which was written by ``scripts/params.py`` at tt.

4. Records
----------

The figures below come from the model bench run by ``signoff sim`` at tt, ss and ff on
commit bb070cf (model with parameters measured on the schematic, chgtol = 1e-16 C), the
first with the pump current taken from a replica of the live coarse tail and the V_C
window at V_ref ± vdd/45 (Design failures, note 4.10). Each bandwidth and peaking is
measured on the model at the band of its own N.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss
     - ff
   * - band for 1.0 GHz, Kof and Koc at N = 20 (MHz/V)
     - 5, 188, 4186
     - 2, 238, 4497
     - 10, 151, 3906
   * - Koc at the lock point, N = 20 (MHz/V)
     - 4338
     - 4557
     - 4045
   * - bandwidth, N = 16 to 20 (MHz)
     - 2.11, 2.14, 2.07, 2.13, 2.06
     - 1.99, 2.05, 2.00, 1.98, 2.02
     - 2.03, 2.02, 2.01, 2.03, 2.04
   * - worst peaking (dB)
     - 0.97
     - 0.85
     - 1.18
   * - drift bandwidth, window low and high, N = 16 and 20 (MHz)
     - 2.20, 1.79, 2.20, 1.79
     - 2.03, 1.83, 2.03, 1.83
     - 2.27, 1.64, 2.27, 1.64
   * - drift bandwidth, band searched at the far temperature, N = 16 and 20 (MHz)
     - -40 C: 2.20, 2.20; 125 C: searched again, 2.11, 2.06
     - -40 C: searched again, 1.99, 2.02
     - 125 C: 1.94; searched again, 2.04
   * - worst drift peaking (dB)
     - 1.05
     - 0.88
     - 1.36
   * - width delays, one, two and four cells (ns)
     - 2.45, 4.93, 9.89
     - 2.93, 5.88, 11.77
     - 2.05, 4.11, 8.24
   * - relock (us)
     - 3.90
     - 5.50
     - 0.64
   * - coarse margin, Koc at the lock point
     - 3.99
     - 3.46
     - 4.86
   * - damping with 1, 3, 5, 7 Cs
     - 0.86, 0.33, 0.16, 0.06
     - 0.76, 0.29, 0.13, 0.04
     - 1.00, 0.40, 0.20, 0.10
   * - cold start, N = 16 to 20
     - locked at every N
     - locked at every N
     - locked at every N
   * - cold start, bands scaled by 0.8 (N = 16, 20)
     - locked, locked
     - locked, locked
     - locked, locked
   * - cold start, bands scaled by 0.45 (N = 16, 20)
     - failed, failed
     - failed, failed
     - locked, locked

The bandwidth over every N and corner spans 1.98 to 2.14 MHz, a spread of 1.08 to 1
(1.27 to 1 on commit 2396b9b), and with drift 1.64 to 2.27 MHz. At the high threshold
Icp·Kof falls to 0.82 to 0.91 of its value at the searched lock point, and at the low
threshold it rises to 1.01 to 1.11. The coarse margin takes Koc from two chain runs
10 mV either side of the lock V_C at N = 20, on the transistors (``lock.params``,
written by ``scripts/params.py``). The linear loop response from the same parameters
agrees with the model's within 1%.

Relock rose from 2.40 to 3.90 us at tt and from 5.22 to 5.50 us at ss against commit
2396b9b, and the 5 us stretch goal is missed at ss. The damping of the coarse pair with
7 Cs fell from 0.09 to 0.06 at tt. Two changes move it and were not separated: the band
table's V_C points at V_ref ± 40 mV read Koc near the lock point as 4186 MHz/V where the
75 mV chord gave 3767 MHz/V, and the pump current now follows V_C. N = 18 and 19 share
band 3 at ss, so the coarse loop alone must move V_C there. An extracted ring at 0.45 of
its schematic frequency leaves no band in reach for N = 16 or 20 at tt and ss, so the
bands must be re-centred once the oscillator is drawn.

Before the ring repair (Design failures, note 1.7) the same bench gave 1.43 MHz at ss,
N = 19 (commit 770d9ee), where the band search left V_C 44 mV above V_ref and the coarse
tails had left saturation.

The linear check (``make linear``) takes the block benches' figures at the band for
1.0 GHz and scales them by N, so it reads a wider spread over N than the model, which
runs every N on its own band. The table below gives it before the repair of the loop
gain (the three corners on commit 0786cba) and on the present design (``make linear`` at
tt on commit 88b745c and at ss and ff on commit e164432, which adds the phase-error
flag's flip-flop to the scsw block, schematic).

.. list-table::
   :header-rows: 1
   :widths: 16 42 42

   * - Corner
     - Before: bandwidth N = 16 to 20, worst peaking, coarse margin
     - Present: bandwidth N = 16 to 20, worst peaking, coarse margin
   * - tt
     - 1.94 to 1.51 MHz, 1.19 dB, 3.06
     - 2.58 to 2.03 MHz, 0.99 dB, 4.01
   * - ss
     - 1.42 to 1.10 MHz, 1.32 dB, 2.13
     - 2.56 to 2.07 MHz, 0.93 dB, 3.37
   * - ff
     - 2.32 to 1.81 MHz, 1.27 dB, 4.30
     - 2.62 to 2.04 MHz, 1.18 dB, 4.70

The relock after drift was run by ``signoff sim`` at tt on commit ba26614 and at ss and ff
on commit ff237e6 (extracted oscillator, other blocks schematic), and once outside CI at
ss and -40 C on commit ff237e6. The results are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 18 22 16 22

   * - Corner, drift
     - Monitor searches
     - Band at N = 18, before and after
     - Band at N = 19
     - Relock (us)
   * - tt, to -40 C
     - 1
     - 5, 4
     - 4
     - 2.0
   * - tt, to 125 C
     - 0
     - 5, 5
     - 5
     - 1.7
   * - ss, to -40 C
     - 1
     - 2, 0
     - 0
     - none in 60 us
   * - ff, to 125 C
     - 0
     - 11, 11
     - 10
     - 0.3
   * - ss at -40 C, to 125 C
     - 1
     - 0, 2
     - none
     - none in 60 us

At tt and ff the drift to 125 C leaves V_C inside the window (0.860 V at tt, on the low
threshold), so the monitor does not search. At ss the drift to -40 C takes band 0 to
847.6 MHz at V_ref and about 910 MHz at the window's high threshold, so after the step
N = 19 (950 MHz) has no band within the window, the monitor searches four times in the
60 us and each search fails (Design review, finding 36). At ss and -40 C the start-up
searches for N = 19 and 20 fail, so those ratios have no band, and the step to 19
holds the loop at preset. A ratio without a band is searched again only by a restart
or by ``recal`` at that ratio.

The same case with the earlier band table, in which a rerun search updated only its own
entry, took 19.3 us at tt to -40 C (logic of commit a02f1fe with the model parameters of
the tt run above): the step loaded band 5, stored at 27 C, and the monitor searched
N = 19 again and found band 3.

The preset start was run by ``signoff sim`` at tt on commit 9828f32, whose bias wait was
128 cycles, and at tt, ss and ff on commit 6e191f0, with 2048 (model parameters from the
extracted oscillator and schematic blocks, preset levels from the schematic top). The
results are given in the table below, with the table stored for N = 16 to 20.

.. list-table::
   :header-rows: 1
   :widths: 24 26 26 12 12

   * - Corner, bias wait
     - Levels settled: table, lock (cycles)
     - Top's levels: table, lock (cycles)
     - Excess (counts)
     - Searches after lock
   * - tt, 128
     - 7 6 5 5 4, 2530
     - 7 5 4 4 3, 2785
     - 7.24
     - 1
   * - tt, 2048
     - 7 6 5 5 4, 4439
     - 7 6 5 5 4, 4446
     - 0
     - 0
   * - ss, 2048
     - 4 3 2 2 2, 4519
     - 4 3 2 2 1, 4514
     - 0.33
     - 0
   * - ff, 2048
     - 13 12 11 10 9, 4490
     - 13 12 11 10 9, 4495
     - 0
     - 0

With the old wait the search at tt first stored band 8 for N = 16, 6.3 counts slow at the
settled V_ref. V_C then stayed outside the window for the monitor's 256 cycles, and its
search at N = 16 moved every other entry by one band. At ss the two bands nearest N = 20
lie 4.1 counts below and 4.4 counts above the target, so the count's quantisation
decides between them.

5. Loop gain product
--------------------

The pump current comes from a replica of the live coarse tail, so Icp rises where the
fine gain falls and the product Icp·R2·Kof holds over V_C, the corners and drift, while
Icp·R2 alone moves against Kof (0.869, 0.714 and 1.125 V at tt, ss and ff, bias bench on
commit bb070cf). The block budget of the bias is therefore held on the product, given as
the unity-gain frequency of the loop with C1 and the R4C4 pole left out,

   f_G = Icp·R2·Kof / (2π N).

The model bench prints f_G as ``icp_r2_kof_mhz`` at the lock point of every bandwidth and
drift case, each with Icp read from the pump's table at that V_C and Kof from the fine
table there.

The bandwidth row holds the -3 dB bandwidth f_3dB between 1.5 and 3.0 MHz. The ratio
r = f_3dB / f_G depends on the damping and on the C1 and R4C4 poles. Over the bandwidth
and drift cases of the model bench at tt, ss and ff on commit d31e680 it lies between
1.462 (ff, drift to the high window threshold) and 1.536 (ss). The row therefore holds
f_G between 1.5 / 1.462 = 1.03 MHz and 3.0 / 1.536 = 1.95 MHz, rounded inward, which is
no looser than the bandwidth row at any r in that range. The design value is 1.40 MHz at
tt and N = 20, and the same runs give 1.24 to 1.43, 1.25 to 1.35 and 1.18 to 1.52 MHz at
tt, ss and ff.
