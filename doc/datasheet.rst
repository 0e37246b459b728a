.. ============================================================================
.. datasheet.rst    Cuplin datasheet, generated
.. ============================================================================
.. Written by scripts/datasheet.py from the sign-off run build/signoff/cuplin of commit 64a113e.
.. Edit the generator, not this file.

Cuplin datasheet
================

1. Description
--------------

Cuplin is an integer-N transmit-clock PLL for the serializer of a serial-link transceiver,
on SKY130 at 1.8 V ±5% from -40 to 125 C. It multiplies a 50 MHz reference by N = 16 to 20
and gives 0.8 to 1.0 GHz in 50 MHz steps into a 20 fF serializer input.

The oscillator is a three-stage differential ring with split tuning. A charge-pump fine
loop drives its fine tail through a passive third-order filter and holds V_ctrl near
V_ref = VDD/2. A switched-capacitor integrator, clocked at the reference, integrates V_ctrl -
V_ref onto the coarse control V_C, which reaches the coarse tail, about 20 times stronger,
through an RC low-pass. Three extra 2Cs sampling capacitors are switched in by the XOR of
UP and DN and by copies of it delayed 2.5, 5 and 10 ns, so a large phase error raises the
integrator gain to 3, 5 or 7 Cs and relock is fast, while the locked loop keeps 1 Cs. A
4-bit MIM band places V_C near V_ref.

The control logic (``cuplin_ctrl``) runs at the reference rate. It sequences start-up,
searches and stores a band for every divide ratio, reruns the search when V_C leaves the
window that the comparators watch, and detects lock and loss of lock. The oscillator is
drawn and every bench simulates its extracted netlist. The other blocks are simulated as
schematics with estimated wire loads.

2. Pins
-------

The pins of the analog top level ``cuplin`` are listed in the table below. Every
logic-level pin swings between vss and vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 10 10 66

   * - Pin
     - Direction
     - Domain
     - Function
   * - ``vdd``
     - supply
     - 1.8 V
     - Analog supply, 1.71 to 1.89 V
   * - ``vss``
     - supply
     - ground
     - Analog ground
   * - ``ref``
     - input
     - vdd
     - 50 MHz reference clock
   * - ``en``
     - input
     - vdd
     - Bias enable from the logic, active high
   * - ``cpen``
     - input
     - vdd
     - Charge-pump enable from the logic, active high
   * - ``preset``
     - input
     - vdd
     - Holds V_ctrl and the integrator at V_ref while high
   * - ``nsel2``
     - input
     - vdd
     - Divide ratio select, N = 16 + nsel, bit 2
   * - ``nsel1``
     - input
     - vdd
     - Divide ratio select, bit 1
   * - ``nsel0``
     - input
     - vdd
     - Divide ratio select, bit 0
   * - ``band3``
     - input
     - vdd
     - Oscillator band, bit 3 (most significant)
   * - ``band2``
     - input
     - vdd
     - Oscillator band, bit 2
   * - ``band1``
     - input
     - vdd
     - Oscillator band, bit 1
   * - ``band0``
     - input
     - vdd
     - Oscillator band, bit 0
   * - ``clk_out``
     - output
     - vdd
     - 0.8 to 1.0 GHz clock into the 20 fF serializer input
   * - ``vc_lo``
     - output
     - vdd
     - Integrator output below the low window threshold
   * - ``vc_hi``
     - output
     - vdd
     - Integrator output above the high window threshold
   * - ``fb_out``
     - output
     - vdd
     - Divided clock, buffered to the logic
   * - ``perr``
     - output
     - vdd
     - Phase-error flag (XOR width above 2.5 ns), retimed

The pins of the control logic ``cuplin_ctrl`` are listed in the table below. The domain is
the clock on which a pin is sampled or driven.

.. list-table::
   :header-rows: 1
   :widths: 18 10 10 62

   * - Pin
     - Direction
     - Domain
     - Function
   * - ``clk``
     - input
     - clk
     - Reference clock, 50 MHz
   * - ``rst_n``
     - input
     - async
     - Reset, active low
   * - ``fb``
     - input
     - fb
     - Divided clock from fb_out, counted in its own domain
   * - ``vc_lo``
     - input
     - clk
     - Low window comparator, registered on clk
   * - ``vc_hi``
     - input
     - clk
     - High window comparator, registered on clk
   * - ``perr``
     - input
     - clk
     - Phase-error flag, registered on clk
   * - ``reg_we``
     - input
     - clk
     - Register write enable
   * - ``reg_addr[3:0]``
     - input
     - clk
     - Register address
   * - ``reg_wdata[7:0]``
     - input
     - clk
     - Register write data
   * - ``reg_rdata[7:0]``
     - output
     - clk
     - Register read data, one cycle after the address
   * - ``en``
     - output
     - clk
     - Bias enable to the analog top
   * - ``cpen``
     - output
     - clk
     - Charge-pump enable to the analog top
   * - ``preset``
     - output
     - clk
     - Preset of V_ctrl and V_C to the analog top
   * - ``nsel[2:0]``
     - output
     - clk
     - Divide ratio select to the analog top
   * - ``band[3:0]``
     - output
     - clk
     - Oscillator band to the analog top
   * - ``locked``
     - output
     - clk
     - Loop in lock
   * - ``lost``
     - output
     - clk
     - Lock lost and not regained, or the lock wait ran out with V_C inside the window
       or the monitor off
   * - ``cal_fail``
     - output
     - clk
     - A band search since start-up failed, cleared by a restart
   * - ``searching``
     - output
     - clk
     - Band search in progress

3. Electrical characteristics
-----------------------------

The table below gives every row of the sign-off configuration at the three corners. A cell
with several values (one for each divide ratio, lock point or run) shows the worst against
a one-sided limit and the span against a two-sided one, and a value outside its limit is
printed in bold. A blank cell is a corner at which the row is not judged. The source names
what was simulated: the real-number model with parameters from the block benches, the
transistor blocks with the extracted oscillator, a schematic block bench, the logic bench
or the noise budget.

.. list-table::
   :header-rows: 1
   :widths: 20 11 7 10 10 10 14 18

   * - Row
     - Limit
     - Unit
     - tt
     - ss
     - ff
     - Status
     - Source
   * - ``band_low`` at -40 C
     - at most 800
     - MHz
     - 361.5
     - 177.9
     - 650.1
     - met
     - transistors, extracted oscillator
   * - ``band_low`` at 27 C
     - at most 800
     - MHz
     - 435.1
     - 245.4
     - 714.1
     - met
     - transistors, extracted oscillator
   * - ``band_low`` at 125 C
     - at most 800
     - MHz
     - 510.4
     - 321.9
     - 778.2
     - met
     - transistors, extracted oscillator
   * - ``band_high`` at -40 C
     - at least 1000
     - MHz
     - 1613
     - 1031
     - 2324
     - met
     - transistors, extracted oscillator
   * - ``band_high`` at 27 C
     - at least 1000
     - MHz
     - 1684
     - 1173
     - 2334
     - met
     - transistors, extracted oscillator
   * - ``band_high`` at 125 C
     - at least 1000
     - MHz
     - 1753
     - 1291
     - 2341
     - met
     - transistors, extracted oscillator
   * - ``band_overlap`` at -40 C
     - at least 10
     - %
     - 65.45
     - 73.2
     - 52.56
     - met
     - transistors, extracted oscillator
   * - ``band_overlap`` at 27 C
     - at least 10
     - %
     - 46.39
     - 59.66
     - 31.43
     - met
     - transistors, extracted oscillator
   * - ``band_overlap`` at 125 C
     - at least 10
     - %
     - 13.1
     - 32.88
     - **-6.301**
     - missed, pending
     - transistors, extracted oscillator
   * - ``relock``
     - at most 10
     - us
     - 1.64
     - 2.2
     - 0.34
     - met
     - model
   * - ``relock_stretch``
     - at most 5 (stretch)
     - us
     - 1.64
     - 2.2
     - 0.34
     - met (stretch)
     - model
   * - ``bandwidth``
     - 1.5 to 3
     - MHz
     - 2.073 to 2.296
     - 1.762 to 2.125
     - 2.074 to 2.191
     - met
     - model
   * - ``peaking``
     - at most 1.5
     - dB
     - 0.7258
     - 0.7209
     - 0.87
     - met
     - model
   * - ``bandwidth_drift``
     - 1.5 to 3
     - MHz
     - 1.706 to 2.499
     - 1.704 to 2.197
     - 1.557 to 2.686
     - met
     - model
   * - ``peaking_drift``
     - at most 1.5
     - dB
     - 0.8177
     - 0.7601
     - 1.052
     - met
     - model
   * - ``coarse_margin``
     - at least 1
     -
     - 4.205
     - 3.905
     - 5.241
     - met
     - model
   * - ``cold_start``
     - at least 1
     -
     - 1
     - 1
     - 1
     - met
     - model
   * - ``lock_typical``
     - at least 1
     -
     - 1
     -
     -
     - met
     - transistors, extracted oscillator
   * - ``lock``
     - at least 1
     -
     - 1
     - 1
     - 1
     - met
     - transistors, extracted oscillator
   * - ``static_phase``
     - at most 150
     - ps
     - 13.82
     - 24.16
     - 5.367
     - met
     - transistors, extracted oscillator
   * - ``model_agreement``
     - at most 20
     - %
     - 9.027
     - 8.853
     - 15.75
     - met
     - transistors, extracted oscillator
   * - ``power``
     - at most 14
     - mW
     - 9.193
     -
     -
     - met
     - transistors, extracted oscillator
   * - ``ref_spur``
     - at most -35
     - dBc
     -
     - -74.35
     -
     - met
     - transistors, extracted oscillator
   * - ``duty_mismatch``, 20 mismatch samples
     - 47 to 53
     - %
     - 48.93 to 50.25
     -
     -
     - met
     - transistors, extracted oscillator
   * - ``duty``
     - 47 to 53
     - %
     - 49.89
     - 50.06
     - 50.5
     - met
     - transistors, extracted oscillator
   * - ``jitter``
     - at most 12
     - ps
     - 5.39
     -
     -
     - met
     - noise budget
   * - ``jitter_stretch``
     - at most 10 (stretch)
     - ps
     - 5.39
     -
     -
     - met (stretch)
     - noise budget
   * - ``logic_bench``
     - at most 0
     -
     - 0
     -
     -
     - met
     - logic
   * - ``logic_cases``
     - at least 8
     -
     - 19
     -
     -
     - met
     - logic
   * - ``calibration_failure``
     - at least 1
     -
     - 1
     -
     -
     - met
     - logic
   * - ``reset_unknowns``
     - at most 0
     -
     - 0
     -
     -
     - met
     - logic
   * - ``setup_slack``
     - at least 0
     - ns
     - 0.612
     -
     -
     - met
     - flow
   * - ``hold_slack``
     - at least 0
     - ns
     - 0.0695
     -
     -
     - met
     - flow
   * - ``route_violations``
     - at most 0
     -
     - 0
     -
     -
     - met
     - flow
   * - ``relock_after_drift``
     - at most 10
     - us
     - 1.74
     - **59.98**
     - 0.3
     - missed, pending
     - model
   * - ``start_bands``
     - at most 1
     - counts
     - 0
     - 0.3279
     - 0
     - met
     - model
   * - ``start_searches``
     - at most 0
     - searches
     - 0
     - 0
     - 0
     - met
     - model
   * - ``large_error_settling``
     - at most 0
     -
     - 0
     -
     -
     - met
     - transistors, extracted oscillator
   * - ``locked_drift``
     - at most 5
     - ps
     - **19.41**
     - **22.7**
     - **9.93**
     - missed, pending
     - transistors, extracted oscillator
   * - ``locked_start``
     - at most 5
     - ps
     - 1.871
     - 4.26
     - 2.13
     - met
     - transistors, extracted oscillator
   * - ``fit_center``
     - at most 0.001
     - %
     - 0.0005735
     - 1.166e-05
     - 4.019e-05
     - met
     - transistors, extracted oscillator
   * - ``perr_locked``
     - at most 0
     - cycles
     - 0
     - 0
     - 0
     - met
     - transistors, extracted oscillator
   * - ``perr_step``
     - at most 0
     - cycles
     - 0
     - 0
     - 0
     - met
     - transistors, extracted oscillator
   * - ``vco_period_spread``
     - at most 1
     - %
     - 0.05611
     - 0.03258
     - 0.04829
     - met
     - transistors, extracted oscillator
   * - ``pfd_sweep_faults``
     - at most 0
     -
     - 0
     - 0
     - 0
     - met
     - schematic
   * - ``pfd_linear_charge``
     - 0.9 to 1.1
     -
     - 1.06
     - 1.058
     - 1.051
     - met
     - schematic
   * - ``pfd_linear_width``
     - 0.9 to 1.1
     -
     - 1.027
     - 1.035
     - 1.023
     - met
     - schematic
   * - ``pfd_min_pulse``
     - at least 150
     - ps
     - 309.1
     - 433.8
     - 226.8
     - met
     - schematic
   * - ``bias_startup``
     - at most 2.56
     - us
     - 0.8444
     - 0.8513
     - 0.8356
     - met
     - schematic
   * - ``bias_started``
     - at least 1
     - uA
     - 10.01
     - 10.45
     - 9.683
     - met
     - schematic
   * - ``bias_vref_pole``
     - at most 200
     - kHz
     - 88.58
     - 76.83
     - 102.9
     - met
     - schematic
   * - ``bias_icp_r2``
     - 1.03 to 1.95
     - MHz
     - 1.178 to 1.71
     - 1.168 to 1.532
     - 1.103 to 1.825
     - met
     - model
   * - ``cp_match``
     - at most 3
     - %
     - 0.5415
     - 1.221
     - 0.4571
     - met
     - schematic
   * - ``cp_pulse_match``
     - at most 3
     - %
     - 1.299
     - 2.437
     - 1.081
     - met
     - schematic
   * - ``lf_zero``
     - at most 187.5
     - kHz
     - 128.6
     - 96.94
     - 171.8
     - met
     - schematic
   * - ``lf_c1_share``
     - 27 to 33
     -
     - 29.18
     - 29.01
     - 29.35
     - met
     - schematic
   * - ``lf_third_pole``
     - at least 30
     - MHz
     - 44.18
     - 33.2
     - 59.05
     - met
     - schematic
   * - ``lf_vc_pole_high``
     - at most 375
     - kHz
     - 265.3
     - 200.4
     - 353.9
     - met
     - schematic
   * - ``lf_vc_pole_low``
     - at least 1.715
     -
     - 2.063
     - 2.067
     - 2.06
     - met
     - schematic
   * - ``presc_speed``
     - at least 1.3
     - GHz
     - 4.5
     - 4.5
     - 4.5
     - met
     - schematic
   * - ``div_ratio_16``
     - 16
     - cycles
     - 16
     - 16
     - 16
     - met
     - schematic
   * - ``div_ratio_17``
     - 17
     - cycles
     - 17
     - 17
     - 17
     - met
     - schematic
   * - ``div_ratio_18``
     - 18
     - cycles
     - 18
     - 18
     - 18
     - met
     - schematic
   * - ``div_ratio_19``
     - 19
     - cycles
     - 19
     - 19
     - 19
     - met
     - schematic
   * - ``div_ratio_20``
     - 20
     - cycles
     - 20
     - 20
     - 20
     - met
     - schematic
   * - ``div_wrong_cycles``
     - at most 0
     - cycles
     - 0
     - 0
     - 0
     - met
     - schematic
   * - ``dly_unit_rise``
     - 1.75 to 3.25
     - ns
     - 2.41
     - 2.883
     - 2.001
     - met
     - schematic
   * - ``dly_unit_fall``
     - 1.75 to 3.25
     - ns
     - 2.445
     - 2.915
     - 2.035
     - met
     - schematic
   * - ``dly_two``
     - 3.5 to 6.5
     - ns
     - 4.929
     - 5.869
     - 4.101
     - met
     - schematic
   * - ``dly_four``
     - 7 to 13
     - ns
     - 9.907
     - 11.79
     - 8.257
     - met
     - schematic
   * - ``ota_gain``
     - at least 60
     - dB
     - 69.49
     - 69.99
     - 69.06
     - met
     - schematic
   * - ``ota_out_low``
     - at most 0.5
     - V
     - 0.35
     - 0.4276
     - 0.3012
     - met
     - schematic
   * - ``ota_out_high``
     - at least 1.3
     - V
     - 1.522
     - 1.386
     - 1.643
     - met
     - schematic
   * - ``ota_noise``
     - at most 10
     - nV/rtHz
     - 7.955
     - 9.143
     - 6.931
     - met
     - schematic
   * - ``clkgen_nonoverlap``
     - at least 0.3
     - ns
     - 0.6651
     - 0.8593
     - 0.5092
     - met
     - schematic
   * - ``scsw_pairing``
     - at most 0
     - cycles
     - 0
     - 0
     - 0
     - met
     - schematic
   * - ``scsw_carryover``
     - at most 0
     - cycles
     - 0
     - 0
     - 0
     - met
     - schematic
   * - ``scsw_three``
     - 2.85 to 3.15
     - Cs
     - 2.967 to 2.968
     - 2.928 to 2.929
     - 2.999
     - met
     - schematic
   * - ``scsw_five``
     - 4.75 to 5.25
     - Cs
     - 4.932 to 4.935
     - 4.843 to 4.847
     - 4.994 to 5.004
     - met
     - schematic
   * - ``scsw_seven``
     - 6.65 to 7.35
     - Cs
     - 6.9 to 6.903
     - 6.745 to 6.757
     - 7.004 to 7.008
     - met
     - schematic
   * - ``ota_settle_phi2``
     - at most 1
     - %
     - 0.5495
     - 0.1138
     - 0.9328
     - met
     - schematic
   * - ``ota_flicker``
     - at most 1
     - MHz
     - 0.105
     - 0.0737
     - 0.1483
     - met
     - schematic
   * - ``vcwin_resolution``
     - at most 10
     - mV
     - 1
     - 1
     - 1
     - met
     - schematic
   * - ``vcwin_kickback``
     - at most 50
     - fC
     - 0.883
     - 0.8105
     - 0.9154
     - met
     - schematic

Each row is defined in the table below.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Row
     - Definition
   * - ``band_low``
     - lowest frequency covered by the bands over the V_C window that the window
       monitor keeps, V_ref to its thresholds either side, at each end of the
       temperature range and at 27 C at the corner's supply (transistors)
   * - ``band_high``
     - highest frequency covered by the bands over the V_C window that the window
       monitor keeps, V_ref to its thresholds either side, at each end of the
       temperature range and at 27 C at the corner's supply (transistors)
   * - ``band_overlap``
     - worst overlap of neighbouring bands over the V_C window that the window monitor
       keeps, as a share of the narrower span, at each end of the temperature range and
       at 27 C at the corner's supply (transistors)
   * - ``relock``
     - relock after a divide step from 18 to 19, to 0.1% in frequency and 1 ns of phase
       (model)
   * - ``relock_stretch``
     - relock after a divide step from 18 to 19, stretch goal (model)
   * - ``bandwidth``
     - fine-loop -3 dB bandwidth at every divide ratio from 16 to 20 (model)
   * - ``peaking``
     - closed-loop jitter peaking at every divide ratio from 16 to 20 (model)
   * - ``bandwidth_drift``
     - fine-loop -3 dB bandwidth after band trim, with drift moving the lock point to
       either edge of the V_C window or across the temperature range, before any new
       search (model)
   * - ``peaking_drift``
     - closed-loop jitter peaking after band trim, with drift moving the lock point to
       either edge of the V_C window or across the temperature range, before any new
       search (model)
   * - ``coarse_margin``
     - R3C3 over (Koc/Kof) R2C2 with Cs alone, from block benches (model)
   * - ``cold_start``
     - start-up, band search and lock from reset at every divide ratio, logic around
       the model
   * - ``lock_typical``
     - closed loop locks from preset V_C with a phase error, typical corner
       (transistors)
   * - ``lock``
     - closed loop locks from preset V_C with a phase error at every corner
       (transistors)
   * - ``static_phase``
     - magnitude of the static phase error at the PFD in lock (transistors)
   * - ``model_agreement``
     - model against transistors on the response to the same phase step
   * - ``power``
     - supply power in lock at 1.0 GHz (transistors)
   * - ``ref_spur``
     - reference spur in lock at 1.0 GHz, extracted oscillator (transistors)
   * - ``duty_mismatch``
     - output duty cycle at 1.0 GHz into 20 fF, mismatch samples (VCO and buffer bench)
   * - ``duty``
     - output duty cycle at 1.0 GHz into 20 fF at every corner (VCO and buffer bench)
   * - ``jitter``
     - rms jitter from 10 kHz to 25 MHz at 1.0 GHz, estimated from the noise budget
   * - ``jitter_stretch``
     - rms jitter from 10 kHz to 25 MHz at 1.0 GHz, stretch goal (noise budget)
   * - ``logic_bench``
     - failed checks of the self-checking logic bench around the model
   * - ``logic_cases``
     - cases run by the logic bench
   * - ``calibration_failure``
     - a band search that cannot succeed ends with its failure flag set, and nothing
       hangs
   * - ``reset_unknowns``
     - outputs still unknown after reset
   * - ``setup_slack``
     - worst setup slack of the routed logic, slow and fast corners, 5% derate
   * - ``hold_slack``
     - worst hold slack of the routed logic, slow and fast corners, 5% derate
   * - ``route_violations``
     - routing, DRC and antenna violations of the routed logic
   * - ``relock_after_drift``
     - relock after a divide step from 18 to 19, to 0.1% in frequency and 1 ns of phase
       held for 5 us, once the logic has cold-started on the corner's own band table,
       every band has drifted to its frequency at V_ref at the far end of the
       temperature range (-40 C from ss, 125 C from ff, both from tt) and the window
       monitor has searched N = 18 again; a run that does not relock within the 60 us
       recorded after the step prints that length (logic and model, far band column
       from the oscillator at that temperature)
   * - ``start_bands``
     - cold start at N = 16 with V_ref, its thresholds and the preset filter levels
       following the analog top's own settling after en rises (preset deck on the top
       less its ring chain, filter from the supply, reference held): worst distance
       over N = 16 to 20 of a stored band's count from the target of 64 at the settled
       V_ref, beyond that of the band that the same logic stores with every level
       settled from time zero (logic and model, preset levels from transistors)
   * - ``start_searches``
     - band searches started in the 2048 reference cycles after the first lock of the
       same cold start, where no drift calls for one; a start that does not lock and
       hold prints every search of its run (logic and model, preset levels from
       transistors)
   * - ``large_error_settling``
     - settling runs from +-6 and +-12 ns at N = 16 and 20 whose PFD widths miss the
       phase error in the first five cycles, or that slip or do not settle within 1 ns
       in 2 us (transistor core, fitted oscillator)
   * - ``locked_drift``
     - change of a line fitted to the phase errors of the locked ten-cycle run over its
       ten cycles (transistors)
   * - ``locked_start``
     - distance of the locked ten-cycle run's first phase error from the settling run's
       static phase (transistors, fitted oscillator in the settling run)
   * - ``fit_center``
     - magnitude of the chain's steady divided frequency at the preset against the
       fitted oscillator's centre frequency, each read once two successive 20 ns
       windows agree within 0.001% (transistors)
   * - ``perr_locked``
     - reference cycles of the locked ten-cycle run whose phase-error flag, as the
       logic registers it on the rising reference edge, is high or switching within 1
       ns before to 0.5 ns after that edge (transistors)
   * - ``perr_step``
     - cycles of the 14 ns late and early ten-cycle runs whose registered phase-error
       flag differs from what the measured pulse width calls for against the 2.5 ns
       delay tap, the sample at each rising edge answering the cycle that it ends;
       widths within 30% of the tap are not judged (transistors)
   * - ``vco_period_spread``
     - steady oscillation over the whole control range: largest minus smallest of 20
       consecutive periods over their mean, read after 30 periods from a warm start,
       worst over every band at V_C = V_ref +-150 mV with V_ctrl at 0.4 and 1.4 V and
       at V_C = V_ctrl = V_ref. Steady rings read at most 0.27% here, from the time
       step of a hundredth of a period and the tail capacitors' last settling, while a
       ring that skips or stalls reads 8% or more (Design failures, note 1.8), so the
       limit lies between (vco_tuning bench, transistors)
   * - ``pfd_sweep_faults``
     - cycles whose pump charge leaves Icp times the fb offset by more than 5% plus 100
       ps of Icp, or the median cycle of its case by more than 2% plus 50 ps, over
       offsets of 0.03 to 18 ns of either sign at 0.5, 0.9 and 1.3 V (pfd bench,
       transistors)
   * - ``pfd_linear_charge``
     - no dead zone, charge linear through zero phase: pump charge slope within 100 ps
       of zero over its slope across 1 ns, 0.9 to 1.1, where a dead zone of 11 ps reads
       0.9 (pfd bench, transistors)
   * - ``pfd_linear_width``
     - no dead zone: UP minus DN width slope within 100 ps of zero phase over its slope
       across 1 ns, 0.9 to 1.1 (pfd bench, transistors)
   * - ``pfd_min_pulse``
     - shorter of the UP and DN pulses at zero phase, long enough for the pump to
       switch fully (pfd bench, transistors)
   * - ``bias_startup``
     - bias current within 5% of its final value, timed from the start of a 1 us ramp
       from 0 V, within 128 reference cycles; the sequencer's bias wait of 2048 cycles
       is set by V_ref's settling, which the start_bands row judges (bias bench,
       transistors)
   * - ``bias_started``
     - beta-multiplier branch current from 19 to 20 us after the ramp starts, at least
       a tenth of its 10 uA design value, which separates the running state from the
       zero-current state (bias bench, transistors)
   * - ``bias_vref_pole``
     - V_ref noise pole, the -3 dB point of the V_ref tap impedance (bias bench,
       transistors)
   * - ``bias_icp_r2``
     - Icp R2 Kof / (2 pi N) at every lock point of the bandwidth and drift cases, the
       product that the pump-current replica holds; the limits are the bandwidth row's
       1.5 and 3.0 MHz over the smallest and largest ratio of bandwidth to this
       product, 1.462 and 1.536 (Loop model, section 5) (model, from block benches)
   * - ``cp_match``
     - worst UP/DN current mismatch over outputs of 0.5 to 1.3 V (cp bench,
       transistors)
   * - ``cp_pulse_match``
     - worst mismatch of the charge that 1 and 18 ns UP pulses deliver against equal DN
       pulses, one a 20 ns cycle, at outputs of 0.5, 0.9 and 1.3 V, held to the DC
       match budget (cp bench, transistors)
   * - ``lf_zero``
     - fine-filter zero 1/(2 pi R2 C2), at most fc/8 with fc = 1.5 MHz (lf bench,
       passives)
   * - ``lf_c1_share``
     - C2 over C1, 30 within 10% (lf bench, passives)
   * - ``lf_third_pole``
     - R4 C4 third pole with the oscillator's 25 fF load, at least 10 fc with fc = 3
       MHz (lf bench, passives)
   * - ``lf_vc_pole_high``
     - V_C filter pole 1/(2 pi R_vc C_vc), at most fc/4 with fc = 1.5 MHz (lf bench,
       passives)
   * - ``lf_vc_pole_low``
     - V_C filter pole over the fine zero. The coarse crossover is the fine zero over
       the coarse margin, so six crossovers at the design margin of 3.5 (Cuplin
       architecture, section 3) come to 1.715 fz (lf bench, passives)
   * - ``presc_speed``
     - highest input rate of the 1.0 to 4.5 GHz ladder up to which the prescaler
       divides by exactly 2 and 3 at every rate (presc bench, transistors)
   * - ``div_ratio_16``
     - input cycles in every steady fb period at N = 16, at 1.3 and 1.0 GHz (div bench,
       transistors)
   * - ``div_ratio_17``
     - input cycles in every steady fb period at N = 17, at 1.3 and 1.0 GHz (div bench,
       transistors)
   * - ``div_ratio_18``
     - input cycles in every steady fb period at N = 18, at 1.3 and 1.0 GHz (div bench,
       transistors)
   * - ``div_ratio_19``
     - input cycles in every steady fb period at N = 19, at 1.3 and 1.0 GHz (div bench,
       transistors)
   * - ``div_ratio_20``
     - input cycles in every steady fb period at N = 20, at 1.3 and 1.0 GHz (div bench,
       transistors)
   * - ``div_wrong_cycles``
     - fb periods over the steps 16, 17, 18, 19, 20, 16 that take neither the old nor
       the new ratio, a short or long cycle, or the old one two boundaries late, at 1.3
       and 1.0 GHz (div bench, transistors)
   * - ``dly_unit_rise``
     - one delay cell, rising edge: 2.5 ns within 30% (dly bench, transistors)
   * - ``dly_unit_fall``
     - one delay cell, falling edge: 2.5 ns within 30% (dly bench, transistors)
   * - ``dly_two``
     - two delay cells: 5 ns within 30% (dly bench, transistors)
   * - ``dly_four``
     - four delay cells: 10 ns within 30% (dly bench, transistors)
   * - ``ota_gain``
     - integrator amplifier DC gain at V_ref (ota bench, transistors)
   * - ``ota_out_low``
     - lowest output level of the span around V_ref where the gain stays at least 60 dB
       (ota bench, transistors)
   * - ``ota_out_high``
     - highest output level of the span around V_ref where the gain stays at least 60
       dB (ota bench, transistors)
   * - ``ota_noise``
     - integrator amplifier input noise at 1 MHz (ota bench, transistors)
   * - ``clkgen_nonoverlap``
     - smaller of the two gaps between phi1 and phi2 (clkgen bench, transistors)
   * - ``scsw_pairing``
     - cycles in which an extra capacitor samples without dumping or dumps without
       sampling, over steady and alternating phase errors (scsw bench, transistors)
   * - ``scsw_carryover``
     - cycles that switch in more extra capacitors than their own phase-error pulse
       calls for, a pulse within 30% of a delay tap having no expectation, over steady
       and alternating phase errors (scsw bench, transistors)
   * - ``scsw_three``
     - effective sampling capacitance at a 3 ns phase error of either sign, held to 3
       Cs within 5% because the model runs every Cs state on the drawn capacitors (scsw
       bench, transistors)
   * - ``scsw_five``
     - effective sampling capacitance at a 6 ns phase error of either sign, held to 5
       Cs within 5% because the model runs every Cs state on the drawn capacitors (scsw
       bench, transistors)
   * - ``scsw_seven``
     - effective sampling capacitance at a 12 ns phase error of either sign, held to 7
       Cs within 5% because the model runs this state on the drawn capacitors and its
       coarse pair is the least damped, 0.05 at ss on the model bench of commit
       67f55e8. 5% more capacitance lowers that damping from 0.085 to 0.071 at tt on
       the linear loop with the typical parameters (scsw bench, transistors)
   * - ``ota_settle_phi2``
     - part of a 7 Cs step still to come when phi2 ends, phi2 timed by the clock
       generator at the same corner. That part stays on the sampling capacitors and is
       lost, so 1% keeps the step within a fifth of the 5% allowed to the capacitance
       ratios (ota bench, transistors)
   * - ``ota_flicker``
     - flicker corner of the amplifier's input noise, from a white plus 1/f fit between
       1 kHz and 10 MHz (ota bench, transistors)
   * - ``vcwin_resolution``
     - finest overdrive decided correctly by both comparators at both thresholds (vcwin
       bench, transistors)
   * - ``vcwin_kickback``
     - charge kicked onto the integrator output at either clock edge. The reference
       spur allows 0.4 mV of 50 MHz ripple on V_C and the V_C filter gives 44 dB there,
       so 63 mV may stand on the integrator output. Two 50 fC kicks a cycle on the
       amplifier's 3.5 pF output capacitor make 29 mV, leaving half to the phi2 steps
       (vcwin bench, transistors)

4. Jitter budget by source
--------------------------

The integrated jitter from 10 kHz to 25 MHz at 1.0 GHz, typical corner, is an estimate
from the impulse sensitivity function of the extracted ring and the devices' noise from
``.noise``. Its share by source is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 50 25 25

   * - Source
     - Jitter (ps rms)
     - Share (%)
   * - ring
     - 4.37
     - 65.8
   * - pump
     - 1.31
     - 5.92
   * - r2
     - 0.6
     - 1.24
   * - r4
     - 0.599
     - 1.24
   * - ota
     - 1.48
     - 7.53
   * - rvc
     - 2.1
     - 15.2
   * - vref
     - 0.92
     - 2.91
   * - reference
     - 0.231
     - 0.184
   * - total
     - 5.39
     - 100

5. Power
--------

The supply power by block at tt is given in the table below. Each block figure is printed
by that block's bench in the same sign-off run and is multiplied by the number of
instances in the loop. The ring is measured alone on the band nearest 1 GHz, and the delay
cell gives its static power. The whole loop is measured in lock at 1.0 GHz.

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 52

   * - Block
     - Instances
     - Power (mW)
     - Figure from
   * - bias
     - 1
     - 0.217
     - bias bench, tt
   * - pfd
     - 1
     - 0.039
     - pfd bench, tt
   * - cp
     - 1
     - 0.210
     - cp bench, tt
   * - lf
     - 1
     -
     - passive, no supply current
   * - vco
     - 1
     - 7.453
     - vco_tuning bench, tt
   * - buf
     - 1
     -
     - buf bench not in this run
   * - presc
     - 1
     - 0.127
     - presc bench, tt
   * - div
     - 1
     - 0.036
     - div bench, tt
   * - clkgen
     - 1
     -
     - clkgen bench prints no power
   * - dly
     - 4
     - 0.066
     - dly bench, tt
   * - scsw
     - 1
     -
     - scsw bench prints no power
   * - ota
     - 1
     - 0.396
     - ota bench, tt
   * - vcwin
     - 1
     - 0.087
     - vcwin bench, tt
   * - sum of the blocks
     -
     - 8.631
     -
   * - whole loop
     - 1
     - 9.193
     - loop bench, run ten_locked, tt, N = 20
   * - unaccounted
     -
     - 0.562
     - blocks with no figure, switching of the loads and wires

The logic is on the digital supply and is not included.

6. Area
-------

The oscillator's area is that of its drawn layout (8517 µm²). Every other block is an
estimate from its netlist. Transistor gate areas (W·L·m, with W the total width of all
fingers) and resistor bodies are multiplied by a layout factor of 4, and capacitor plates
(MIM W·L, and MOS capacitors at their gate area) are counted as drawn. The same estimate
gives 5315 µm² for the oscillator.

The area by block is given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 20 12 16 18 16 18

   * - Block
     - Instances
     - Devices (µm²)
     - Capacitors (µm²)
     - Area (µm²)
     - Basis
   * - bias
     - 1
     - 158
     - 16000
     - 16631
     - estimate
   * - pfd
     - 1
     - 13
     - 0
     - 53
     - estimate
   * - cp
     - 1
     - 1049
     - 484
     - 4678
     - estimate
   * - lf
     - 1
     - 84
     - 52621
     - 52956
     - estimate
   * - vco
     - 1
     - 697
     - 2528
     - 8517
     - drawn layout
   * - buf
     - 1
     - 21
     - 50
     - 134
     - estimate
   * - presc
     - 1
     - 5
     - 0
     - 21
     - estimate
   * - div
     - 1
     - 12
     - 0
     - 48
     - estimate
   * - clkgen
     - 1
     - 7
     - 0
     - 27
     - estimate
   * - dly
     - 4
     - 405
     - 333
     - 1952
     - estimate
   * - scsw
     - 1
     - 45
     - 88
     - 268
     - estimate
   * - ota
     - 1
     - 2097
     - 1764
     - 10151
     - estimate
   * - vcwin
     - 1
     - 887
     - 0
     - 3549
     - estimate
   * - scint (own devices)
     - 1
     - 1
     - 56169
     - 56174
     - estimate
   * - cuplin (own devices)
     - 1
     - 2
     - 0
     - 6
     - estimate
   * - analog total
     -
     -
     -
     - 155166
     - estimate

The routed logic occupies 14568 µm² (flow bench).

7. Plots
--------

The tuning curves of every band, frequency against V_C at V_ctrl = V_ref at each corner
from the model bench's band measurement on the extracted oscillator, are shown below. The
dashed lines are the window thresholds either side of V_ref (solid), and the shaded span
is the output range.

.. image:: tuning_curves.png
   :alt: Tuning curves of every band

The lock transient at tt of the whole transistor loop beside the settling run, from the
same start, is shown below.

.. image:: lock_transient_tt.png
   :alt: Lock transient at tt

The phase noise by source at tt is shown below.

.. image:: phase_noise.png
   :alt: Phase noise by source

The drawn oscillator is shown below.

.. image:: vco_layout.png
   :alt: Oscillator layout

8. Conditions and notes
-----------------------

The corners are given in the table below.

.. list-table::
   :header-rows: 1
   :widths: 14 14 14 22 36

   * - Corner
     - Process
     - VDD (V)
     - Temperature (C)
     - Resistors, capacitors
   * - tt
     - tt
     - 1.80
     - 27
     - typical
   * - ss
     - ss
     - 1.71
     - 125
     - high R, high C
   * - ff
     - ff
     - 1.89
     - -40
     - low R, low C

Every simulation runs with method=trap chgtol=1e-16, so the charge tolerance is 1e-16 C.
The figures come from the sign-off run ``build/signoff/cuplin`` of commit 64a113e, with
the drawn oscillator's run in ``vco`` beside it.

The entries of the sign-off pending list (``signoff/pending``) are named below. Each has
its reason in that list, and no release is cut while one stands.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Entry
     - In this run
   * - ``crossings``
     - part or record not finished
   * - ``loop-full``
     - part or record not finished
   * - ``cuplin:spec:locked_drift``
     - row missed at tt, ss and ff
   * - ``ci-time``
     - part or record not finished
   * - ``cuplin:spec:band_overlap``
     - row missed at ff at 125 C
   * - ``cuplin:spec:relock_after_drift``
     - row missed at ss
