.. ============================================================================
.. failures.rst    Design failures met, with cause and fix
.. ============================================================================

Design failures
===============

Each note gives the symptom, its cause and the fix. All were met on the schematic at
the typical corner unless the note names another corner. The figures in sections 1 to 6
come from each block's own bench (``make bench-BLOCK``, decks in ``benches/``) on the
version of the block then current; those in section 7 name the loop bench runs that made
them. Notes 1.9 to 1.14 were met on the drawn oscillator, in its extraction and in the
DRC and LVS checks of its analog configuration.

1. Oscillator
-------------

1.1 Tuning gain too low
   K/f came out near 1.5 /V, so Kof was about 75 MHz/V at 1 GHz. The tail node sat near
   0.2 V with the tails in triode, and the swing grew with the current. An lvt input pair
   and a cross-coupled load at least as strong as the diode load fixed it.

1.2 Fine gain fell under the real buffer
   Kof fell from 126 to 107 MHz/V when the buffer replaced the estimated load. The
   cross-coupled PMOS was raised to 4/3 of the diode, for 148 MHz/V at tt and 113 MHz/V at ss.

1.3 No 800 MHz band at ff
   The lowest band sat at 884 MHz at ff, because the low-capacitance corner shrinks the
   band ratio. The unit MIM was raised by 18% and the tails by 10%.

1.4 Fine tails in triode after the V-to-I converter
   The resistor-set fine path carries about 110 uA a stage at V_ref. That pulled the tail
   node to about 0.17 V, the fine tails went partly into triode and Koc fell by half
   (``vco`` bench at tt, Koc 1326 MHz/V against Kof 153 MHz/V). Widening the coarse tail or
   the pair did not help. A 1 pF MIM on each tail node and a smaller fine copy ratio
   brought Koc/Kof back to 17 to 22 over the corners.

1.5 Tuning gains read before the fine bias settled
   The converter's bias node needs about 15 ns after the supply ramp, and the ``vco``
   bench's 5 ns wait gave Koc 1362 MHz/V and a fine-gain ratio of 2.1 over V_ctrl. The
   bench now waits 25 ns.

1.6 No band for 1.0 GHz at ff
   The faster ring left ff with its slowest band at 1.10 GHz at V_ref (``vco`` bench, ff).
   The band unit capacitor was raised by 1.4 times.

1.7 Fine gain falling at V_ref
   The model bench gave 1.43 MHz at ss, N = 19, where the band search leaves V_C 44 mV
   above V_ref (schematic parameters, commit 770d9ee). Chain runs on the transistors show
   that the coarse tails leave saturation at V_C = V_ref (vds 0.195 V against a vdsat of
   0.217 V at ss), because the 3 um diode and 4 um cross-coupled loads pull the ring's low
   level to about 0.25 V. In triode the coarse tail takes up the added fine current, so
   Kof falls from 201 to 107 MHz/V from 30 mV below V_ref to 30 mV above it (ss, band 4).
   Both loads were doubled (6 and 8 um), which moves the knee to about 55 mV above V_ref.
   The loads alone moved band 15 up to 959 MHz at ff, where N = 16 then ran at 3.27 MHz
   and cold start ended in cal_fail, so the band capacitor unit was made 1.4 times larger.
   The pump mirror went from 1:2 to 1:1.4 (58 to 41 uA at tt) to bring the bandwidth back
   near 2.1 MHz. Narrowing the fine converter's diode instead of the pump raised Koc/Kof
   to 24.8 and left the 7 Cs state undamped (relock 10.3 us at ss). With the change the
   model bench gives 1.86 to 2.36 MHz over N = 16 to 20 at every corner, peaking at most
   1.21 dB and a coarse margin of 3.69 to 5.50, and the ring's output common mode rises
   from 0.85 to 1.0 V. The runs that cover it are listed in the model and closed-loop
   records.

1.8 Irregular oscillation at the lowest tail currents
   At ss and -40 C the model bench could not read its V_ctrl table. With V_C at
   V_ref - 150 mV (0.705 V) on band 0 the ring ran steadily at V_ctrl = 0.8 V (4.33 ns),
   alternated between about 3.5 and 5.7 ns at 0.7 V, and gave rising edges 2 to 23 ns
   apart at 0.6 V and below. On band 15 at V_ctrl = 0.4 V it crept at about 55 ns a
   period, with periods 8% apart. Transients of the ring loaded as in the model bench
   (commit a899a15) show the cause. A stage there carries about 32 uA, and its 1 pF tail
   capacitor is pumped by the pair to the top of the input swing less a Vgs. Near each
   crossing the stage's inputs sit at about 0.80 and 1.03 V while the tail is still at
   0.36 V, which leaves the higher input 0.67 V of Vgs against the lvt threshold of
   0.695 V at this corner. The pair is then cut off, and the stage waits until the tail
   sinks have drained the capacitor at about 16 mV/ns, so each stage's delay depends on
   how far its tail was pumped in the cycle before. Without the tail capacitors the same
   point ran steadily, but they are needed at V_ref (note 1.4). A 10 kohm res_high_po
   from each tail node to vss now drains the capacitor in proportion to its charge and
   adds a floor of about 35 uA a stage. The point then runs at 4.32 ns with its periods
   within 0.001%. 15 kohm still held it and 20 kohm did not, and halving the tail
   capacitor with 20 kohm did not either. The floor carries no tuning. On the ``vco``
   bench at tt (commits a899a15 and 273a1e2) the lowest covered frequency rose from 194
   to 237 MHz, band 5 at V_ref from 971 to 1010 MHz, Kof fell from 192 to 178 MHz/V and
   Koc from 4366 to 4014 MHz/V, and the ring's power rose from 3.32 to 3.47 mW. The
   bench now reads the spread of twenty periods at the corners and centre of the control
   range on every band (``vco_period_spread``). On the former ring that check finds 16 of
   its 80 points at ss and -40 C without twenty periods. The lower Kof/f takes the model
   bench's bandwidth from 2.06 to 2.14 MHz to 1.79 to 1.84 MHz at tt, 1.78 to 1.81 MHz at
   ss and 1.84 to 1.87 MHz at ff, and the drift cases at the high window threshold at ff
   to 1.499 MHz, just under their row (commits d921cf3 and a76c1fc, whose netlists are
   those of 273a1e2). R2 was then raised to hold the bandwidth (note 4.11).

1.9 Bent resistors extracted short
   Drawn as the kit generator's serpentine, the 206 um bias resistor extracted as
   205.31 um and the 31 um sense resistor as 31.99 um, because the extractor counts the
   bends (Magic extraction of the generator's cells alone). Both are drawn as straight
   segments of equal length in series, ten of 20.6 um and four of 7.75 um, and the
   schematic is written in the same segments.

1.10 Resistor implant too close between segments
   Segments that share a guard ring sit 1.82 um apart, which leaves their rpm implants
   0.55 um apart against the 0.84 um of rpm.2 (the kit's KLayout deck on the first drawn
   layout). The implant is filled between neighbouring segments, and between the two
   rows of the bias resistor.

1.11 Ground vias under the tail capacitor
   The first drawn layout took the tail capacitor's bottom plate down to the ground
   rails through via2 under its capm, and Magic's full rules keep every via2 0.1 um clear
   of capm (capm.8). The plate is now taken down only in its contact strip beside the
   capm, both output trunks run outside the plate, and the tails reach the ground rails
   on second metal.

1.12 Band capacitors too close to the tail capacitor
   Magic's full rules keep 1.34 um between a capm and any unrelated third metal
   (capm.11), where the kit's KLayout deck asks for 0.5 um, and plates wider than 3 um
   need 0.4 um of third-metal spacing (m3.3cd). The band capacitors were moved away from
   the tail capacitor, their bottom plates are taken down in their contact strips, and
   the stage pitch rose to 36.2 um.

1.13 p outputs shorted on one track
   Each p output runs to the next stage's pair on a first-metal track above the loads.
   The links from stages 1 and 2 overlapped by 15.5 um on the same track, and LVS found
   s1p shorted to s2p. The two links now use separate tracks.

1.14 Extracted ring too slow on its top band
   The first drawn ring ran at 0.53 of its bare schematic on band 0 and at 0.82 on band
   15, so band 0 gave only 808 MHz at ss. Each ring node carried 41 to 53 fF of wiring:
   about 14 fF of MIM plate fringe to the band bottom plates, 11 to 18 fF to vss, 6 to
   11 fF to vdd, up to 8 fF to the band-bit lines and 2 to 6 fF to the other ring nodes.
   Band centres at V_ref from the ``vco`` bench of the oscillator configuration on the
   layout of commit 1b7d5ff (whose ring commit 68c6a52 keeps) are listed below (MHz).

   .. list-table::
      :header-rows: 1

      * - Netlist
        - Corner
        - Band 0
        - Band 15
      * - schematic without wire loads
        - ss
        - 1531
        - 347
      * - extracted
        - ss
        - 808
        - 288
      * - extracted
        - tt
        - 1064
        - 410
      * - extracted
        - ff
        - 1514
        - 641

   With the finger widths scaled in the extracted netlist at ss and the wiring kept,
   tails and loads at 2 x and the pair at 1.5 x gave 1223 and 538 MHz, which compresses
   the bands so far that band 15 would rise above 800 MHz at ff. The band capacitors
   must grow with the current. Both tails and both loads were doubled in width at their
   own lengths, the input pair made 1.5 x, and the band MIMs (unit about 23 fF) and
   their switches doubled, so Ron C holds. The tail capacitors, floor resistors, keepers
   and the V-to-I converter are unchanged, so the fine tail is now 4.9 x the converter's
   diode. The stage pitch rose from 36.2 to 40.12 um for the wider band capacitors, and
   both tails and the floor resistor still sit under the tail capacitor (fine tail in 16
   fingers, coarse tail in 4 fingers of 11 um). The band-bit tracks now keep 1.1 um
   from the return link (0.4 um before), the p-output links 0.4 um from the supply rail
   (0.2 um) and the n output's link to the lower cross load 0.45 um from the ground rail
   (0.15 um). The block grew
   from 7900 to 8517 um2, and the six ring nodes now carry 53 to 64 fF of wiring, 21 to
   22 fF of it plate fringe. The ``vco`` bench on commit 85fbad2 (extracted, runs
   ``build/runs/resize-tt``, ``resize-ss`` and ``resize-ff``) gives the band centres
   below at V_ref (MHz), with every band target from 800 to 1000 MHz covered.

   .. list-table::
      :header-rows: 1

      * - Corner
        - Band 0
        - Band 15
        - Worst overlap (%)
      * - tt
        - 1494
        - 470
        - 91.4
      * - ss
        - 1150
        - 339
        - 89.2
      * - ff
        - 2072
        - 713
        - 92.1

1.15 Loop gain low on the re-sized ring
   On the re-sized extracted ring the model bench found the bandwidth at 1.20 to 1.38 MHz
   at ss, 1.28 to 1.44 MHz at tt and 1.28 to 1.45 MHz at ff, against at least 1.5 MHz, and
   the loop-gain product at 0.69 to 1.14 MHz (commit 0b48b73, extracted oscillator). Kof
   at the searched V_C had fallen to 100 to 146 MHz/V at N = 20, against 147 to 186 MHz/V
   on the schematic ring. The fine_g diode was
   narrowed from 39 to 25.2 um, so the tails now carry 7.6 times its current and the fine
   gain rises by 1.55. The model bench on commit 044c829 then gives the bandwidth at 1.61
   to 1.97, 1.87 to 2.09 and 1.84 to 1.95 MHz at ss, tt and ff with at most 1.13 dB of
   peaking, and relock within 2.52 us. The drift cases at the window's high threshold
   still fall short: there Kof drops to 0.56 to 0.58 of its value at the searched V_C at
   ff, more than the pump replica makes up, and the drift bandwidth is 1.39 MHz at ff
   (1.52 and 1.55 MHz at tt and ss).

   Cause, simulated afterwards on the schematic ring with its buffer at tt, band 8,
   V_ctrl stepped from 0.89 to 0.91 V in 60 ns runs (not a bench): the tail node averages
   0.240 V at V_C = 0.90 V and 0.194 V at 0.94 V, against a coarse-tail Vdsat of 0.190 and
   0.209 V, so the coarse tail leaves saturation inside the window. Of the 8.1 uA that
   the fine tail adds, the coarse tail then gives back 2.2 uA at 0.90 V and 3.5 uA at
   0.94 V, so the net tail current rises 0.75 times as much at the higher V_C, and the
   ring's own df/dI falls to 0.88 of its value with the larger current: Kof 149 and 98 MHz/V, a ratio of 0.66. A pair of
   18 or 24 um instead of 12 um lifts the tail node by 44 and 70 mV and gives ratios of
   0.72 and 0.76, with Kof at V_ref 1.29 and 1.43 times higher and the band 8 frequency
   8 and 11% higher; that re-size, with the bands and loop gain re-centred again, is not
   made yet.

1.16 Band gaps over the monitor's window at ff and 125 C
   Judged over the window that the monitor keeps (V_ref and its thresholds, +-38.6 to
   41.4 mV from the bias block's ladder) at -40, 27 and 125 C, the extracted ring covers
   800 to 1000 MHz at every corner and temperature, but at ff, 125 C and 1.89 V three
   pairs of bands leave gaps: -6.3% between bands 1 and 2, -4.7% between 7 and 8 and
   -3.4% between 3 and 4 (vco bench, commit d5ad3e1). These are the binary carries, where
   the band step reaches 10.6%, while the ring there moves only -4.9 to +3.4% over the
   window. The bands that serve 800 to 1000 MHz overlap by 31% or more. The cure is the
   re-designed coarse path with band steps near 10% (Cuplin architecture, section 3), so
   the ring is not re-sized here and ``band_overlap`` stays pending.

2. Prescaler and divider
------------------------

2.1 Modulus control one cycle late
   The first decode assumed that mc in counter state k sets the length of cycle k. The
   prescaler samples mc on the edge that starts its next period, so the divide-by-3 cycles
   straddled the fb edge and a change from 20 to 16 gave a 17-count period. The mc-high
   states were moved to k4 to k7.

2.2 Divide ratio loaded too early
   Loading the swallow count on entry to k0 kept the old N for two periods after a
   change. The count is now loaded on entry to k3, one prescaler cycle before fb rises, so
   every period is exactly the old or the new N.

2.3 TSPC output dips
   A TSPC output that stays high across a clock edge dipped by up to 0.9 V. fb and the
   load clock are taken through static inverters from stages whose dips stay above 1.25 V.

3. Phase detector and charge pump
---------------------------------

3.1 Cascode bias resistor too small
   The res_high_po sheet is about 320 ohm/sq, not the value first assumed, so the
   cascode bias drop was a sixth of its design value and the sources ran at 0.11 V.
   The resistor was lengthened.

3.2 UP current fell at the top of the range
   UP fell by 10% at 1.3 V because the lvt PMOS source had too much overdrive and its
   cascode entered triode. The PMOS devices and the steering switch were widened.

3.3 Offset at zero phase
   The reset NAND's delay depended on which input arrived last, and the pump switches
   loaded UP and DN unequally, for -0.94 fC at zero phase. A symmetric reset gate and
   equal switch gate areas brought it to +0.05 fC.

3.4 Mismatch at fast, hot and low supply
   UP and DN differed by 4 to 6% at ff, 125 C, 1.71 V, where the lvt PMOS threshold is
   about 0.18 V and the reference cascode entered triode. Regular-threshold PMOS sources
   under lvt cascodes on one shared gate brought it to 1.1%.

3.5 Dummy node collapse
   A replica buffer with a 25 uA tail could not carry a whole Icp, so the dummy node ran
   to a rail and leakage reached the output when hot. The tail is now 60 uA.

3.6 Pump short of charge on long UP pulses at 0.5 V
   The pfd bench's sweep over the whole phase range (commit 0540821, schematic) finds
   every UP pulse of 5 ns or longer with the output held at 0.5 V delivering 5 to 16%
   less charge than Icp times the offset, and drifting from cycle to cycle, at tt, ss
   and ff. DN pulses, and both directions at 0.9 and 1.3 V, hold their charge. A longer
   diagnostic run at tt of the +18 ns case, outside the bench, showed the pump's dummy node at 10 to 100 mV instead of
   0.5 V, and the output current falling from 41 uA at the start of the pulse to 28.5 uA
   over its last 2 ns. The likely cause is that the replica amplifier cannot hold the
   dummy node at 0.5 V while DN draws its current from it; this is not confirmed. The
   cp bench measures the match at DC only, so it did not see it. The same sweep reads the
   charge slope near zero 1.11 times the slope over 1 ns at ss and ff. Notes 3.7 to
   3.9 give the cause and the fix.

3.7 Dummy node collapse at 0.5 V
   The replica buffer was a five-transistor amplifier on an lvt NMOS pair. An lvt NMOS
   twice as wide as one of the pair needs 0.45 to 0.60 V of gate-source voltage at 30 uA
   over the corners and crossings (0.53 V at tt), so with the output at 0.5 V the tail
   had 8 to 24 mV and carried a few microamps. While UP is on, the idle DN source draws
   a whole Icp from dum, which fell to 25 mV through an 18 ns pulse and came back only
   to 0.1 V in the 2 ns before the next. The DN source's drain followed it, so the
   reset pulse at the end of each UP pulse drew 57 fC from the output where 15 fC were
   due, and each cycle fell 10% short (diagnostic transient at tt outside the benches,
   pump of commit a899a15 on the bias block, 18 ns UP and 0.3 ns DN pulses every 20
   ns). This confirms the cause that note 3.6 suspected.

   A second five-transistor half on an lvt PMOS pair, in parallel on dum, now covers
   the bottom of the range, where its tail keeps at least 0.35 V, and the NMOS half the
   top. Their pairs are 2 um long and their mirror loads wide, which holds dum within 8
   mV of the output at DC over 0.5 to 1.3 V at tt, ss and ff, within 9 mV at ss and
   -40 C, and within 15 mV at ff, 125 C and 1.71 V, where the worst is at 0.5 V
   (operating points of commit d08d000).

3.8 UP cascode in triode at 1.3 V
   The cp bench's pulsed runs (1 and 18 ns pulses of UP, then of DN, at 0.5, 0.9 and
   1.3 V) found 1 ns UP pulses at 1.3 V 4.1% short of equal DN pulses at tt and 9.0%
   at ss with the pump of commit a899a15. The lvt cascode over the regular-Vt UP source
   left the source 0.33 to 0.47 V of drain voltage, so at 1.3 V the cascode had 0.05 to
   0.09 V and ran in triode (operating points at tt, ss and ff). A step of the source
   drain ps on an edge then moved charge through the cascode's large gate, and the UP
   current recovered slowly after each edge. The cascodes are now regular-Vt, with their
   gate gpc below the source gate by Icp/4 through 25 kohm as on the NMOS side, so the
   source keeps 0.07 to 0.23 V and the cascode stays saturated at 1.3 V and 1.71 V.
   The output cascode is 48/0.5 instead of 192/1, which leaves less charge on ps. With
   these changes the pfd bench's charge slope near zero over 1 ns fell to 1.060, 1.058
   and 1.051 at tt, ss and ff, while the width slope stayed 1.02 to 1.04 (runs of
   commit d08d000, schematic). Which part of the change removed the excess was not
   isolated.

3.9 Buffer current through long pulses
   A five-transistor half can give dum no more than its tail current, and dum needs a
   whole Icp through every pulse. Tails well above Icp on both halves exceed the PFD
   and pump power budget of 0.3 mW at tt. Two pulse helpers now supply most of it: a
   PMOS source switched onto dum by upb and an NMOS sink switched by dn, each about 0.8
   Icp and mirrored from the tail gates, with the switches at their drains so that an
   edge puts only a small junction's charge on dum. The tails are 0.8 and 0.75 Icp. The
   table gives the cp bench figures of the pump of commit a899a15 on the bench of
   commit d08d000, and of commit d08d000 (schematic).

   .. list-table::
      :header-rows: 1

      * - Figure
        - a899a15, tt
        - a899a15, ss
        - d08d000, tt
        - d08d000, ss
        - d08d000, ff
      * - largest departure of dum from the output in any pulsed run (mV)
        - 475
        - 436
        - 53
        - 47
        - 56
      * - the same through 18 ns UP and DN pulses at 0.9 V (mV)
        - 90, 101
        - 93, 104
        - 22, 29
        - 14, 27
        - 30, 28
      * - UP against DN charge, worst pair (%)
        - 4.13
        - 9.04
        - 1.30
        - 2.44
        - 1.08
      * - switched pump power (mW)
        - 0.194
        - 0.133
        - 0.210
        - 0.142
        - 0.333

   The largest departures come from 18 ns pulses at 0.5 V, where only the PMOS half
   works. The PFD and pump take 0.249 mW at tt (cp bench 0.210 mW, pfd bench 0.039 mW).

4. Bias, filter and comparators
-------------------------------

4.1 Slow pump current start-up
   Icp crept up over about 10 us after the supply ramp, because its V/R amplifier took
   its reference from the heavily decoupled V_ref tap. The amplifier has its own divider.

4.2 Pump reference headroom
   The V/R amplifier's output sat at 0.43 V, leaving its output device near triode. The
   pass and mirror devices were widened.

4.3 V_ref offset
   V_ref was 1.4 mV high from the on-resistance of the ladder's foot switch, which was
   widened.

4.4 Comparator kickback and offset
   A bare StrongARM latch on the integrator output drew 8.6 fC a decision, and its offset
   under mismatch was about 10 mV (one sigma), from the L = 0.15 latch devices. A
   resistor-loaded preamplifier, L = 0.3 latch devices and buffered latch nodes brought
   the kick to 0.9 fC and the offset to about 3.5 mV on four seeds.

4.5 Comparator decisions disturbed by the input step
   With the hold capacitors in place, the comparators failed at ±10 mV. The latch nodes
   are now buffered by inverters and the hold capacitors are gone.

4.6 Fine gain spread over the corners
   With the resistor-set fine path, Kof rose to 173 MHz/V at ss and fell to 91 MHz/V at
   ff, because the ring's df/dI is about 1.3 MHz/uA at ss and under 0.9 at ff. The V/R
   pump current follows only the supply, and a beta-multiplier current moves the wrong
   way. The pump current now comes from a replica of the coarse tail with its gate at
   VDD/2, whose I R2 is 0.83 at ss and 1.29 at ff against tt, so Icp R2 Kof spreads 1.22
   to 1 (``make linear`` at the three corners, schematic).

4.7 ff bandwidth too low at the first pump sizing
   ff gave 1.49 MHz at N = 20 with 1.47 dB of peaking (``make linear``, ff). The replica
   was widened by 15%.

4.8 Pump current against its block budget
   Since the bias budgets became rows, the bias bench's Icp*R2 reads 0.886, 0.732 and
   1.143 V at tt, ss and ff (commit bfa5f63, schematic) against the plan's 10% band. The
   pump current is taken from a replica of the coarse tail on purpose, so that Icp*R2
   moves against Kof and the loop gain holds over the corners (note 4.6), and the model
   bench's bandwidth stays within 1.86 to 2.36 MHz at every corner. The block budget and
   the loop-gain budget cannot both hold with this scheme. The row stays open.

4.9 Filter poles and zero outside their budgets
   The lf rows read the fine zero at 237 kHz at ff against 187.5 kHz, the V_C pole at
   425 kHz at ff against 375 kHz, and the R4 C4 pole at 14.7, 11.0 and 19.7 MHz at tt, ss
   and ff against 30 MHz (commit bfa5f63, schematic). Each limit takes the end of the 1.5
   to 3 MHz bandwidth row that is hardest for it. At ff the low R and C corner moves both
   the zero and the V_C pole up by about a third. The third pole filters the reference
   ripple on V_ctrl, so raising it costs spur attenuation. None is mended yet, because
   each moves the loop's peaking and the coarse margin, which the model bench must show
   first.

4.10 Loop gain followed V_C after drift
   Once the band is trimmed, temperature and supply move V_C, and the fine gain moved
   with it while the pump current stayed at its value at V_ref. At tt the ring's fine
   gain over its frequency falls from 0.73 /V at V_ref - 150 mV to 0.048 /V at V_ref +
   150 mV (model bench V_ctrl table), so a band searched at 125 C and run at -40 C
   locked 60 mV above V_ref at 1.03 MHz (commit 7ab1bc2), and the monitor, whose
   thresholds sat at V_ref +- 150 mV, never acted. The linear loop on the tt parameters
   gave 3.5 and 1.29 MHz with the lock point 50 mV below and above V_ref at N = 20.
   The pump-current replica now takes its gate from the live V_C, so Icp follows the
   coarse tails. The bias bench gives 0.73 and 1.30 of the V_ref current at the window
   thresholds at every corner (commit bb070cf, schematic). Above about V_ref + 60 mV the
   fine gain falls faster than that, because the tail node drops and the coarse tails
   leave saturation. A window of +-50 mV left 1.54 MHz and 1.42 dB at ff with the lock
   point on the high threshold, so the thresholds were moved to V_ref +- vdd/45 (+-40 mV
   at 1.8 V). The band search leaves V_C within 14 mV of V_ref at every N and corner
   (ss, N = 17), so the window still holds every trimmed lock point with about 25 mV to
   spare. The model bench's drift cases give 1.79 to 2.20, 1.83 to 2.03 and 1.64 to 2.27
   MHz, with peaking of at most 1.05, 0.88 and 1.36 dB, at tt, ss and ff (runs of commit
   bb070cf, model with parameters from the schematic).

4.11 Bandwidth fell with the ring's tail floors
   The tail floor resistors of note 1.8 carry no tuning, so Kof over f fell by about 11%
   at tt and the model bench's bandwidth fell to 1.79 to 1.87 MHz over the corners, with
   the drift cases at the high window threshold at ff at 1.499 MHz against at least
   1.5 MHz. R2 was raised from 21.6 to 24.8 kohm (l from 44.5 to 51.2 um), which the
   linear loop on the same parameters put at 2.03 to 2.12 MHz. The model bench on commit
   d31e680 gives 2.08 to 2.15, 2.04 to 2.07 and 2.14 to 2.18 MHz at tt, ss and ff,
   1.87, 1.92 and 1.73 MHz at least after drift, and peaking at most 0.93, 0.80 and
   1.18 dB. The fine zero fell with it to 155, 117 and 207 kHz (lf bench). Relock at ss
   rose from 5.50 to 6.12 us, still inside its row and outside its stretch.

4.12 Filter poles, zero and drift bandwidth re-balanced
   The rows of note 4.9 still missed, and at the window's high threshold the model's
   bandwidth fell to 1.386 MHz at ff and Icp R2 Kof/(2 pi N) to 0.961 MHz, because Kof
   falls there faster than the pump replica raises Icp (note 1.15). The three misses and
   the low loop gain have one cure in the filter. R2 was raised by 15% to 28.5 kohm
   (l = 58.9 um), which lifts the loop gain at every lock point, with C1 and C2 5% larger
   (1.47 and 43.8 pF), so the zero falls by 1.21. R4 was cut to 20 kohm (l = 42.1 um),
   which moves the third pole past 10 fc at ss and costs about 8 dB of the 50 MHz
   attenuation on V_ctrl, and C_vc was raised to 60 pF to bring the V_C pole under fc/4
   at ff. The linear loop on the model parameters of the clean-clone run of commit
   c9ca55c chose the values. The lf bench on commit 265223c gives the zero at 129, 97
   and 172 kHz, the third pole at 44.2, 33.2 and 59.1 MHz and the V_C pole at 265, 200
   and 354 kHz at tt, ss and ff (schematic). The model bench on the same commit gives
   bandwidth 2.07 to 2.30, 1.76 to 2.12 and 2.07 to 2.19 MHz, after drift 1.71 to 2.50,
   1.70 to 2.20 and 1.56 to 2.69 MHz, peaking at most 0.82, 0.76 and 1.05 dB, Icp R2
   Kof/(2 pi N) 1.18 to 1.71, 1.17 to 1.53 and 1.10 to 1.83 MHz, coarse margin 4.21, 3.90
   and 5.24, and relock 1.64, 2.2 and 0.34 us (extracted oscillator, other blocks
   schematic). With the replica's gate on V_ref the same bench at ff gives 1.19 to 3.66
   MHz after drift, so the replica_gate fault is now caught.

5. Output buffer
----------------

5.1 Duty cycle of 49.1% at tt
   With every inverter at a P:N ratio of 2:1, both paths lost the same share of high
   time, and the cross-coupled pair cannot correct an error that the two paths share.
   The chain now runs at 3:1 and the clk_out driver at 4:1.

5.2 Slow and cold crossing under mismatch
   At ss and -40 C one sample of twenty fell to 46.5%, because the first inverter's edges
   were slow. Doubling the first inverters gave 47.7% to 49.9% over the twenty samples.

6. Adaptive integrator
----------------------

6.1 Folding sinks near triode
   The OTA's gain was 57 dB because the folding sinks, mirrored straight from the bias,
   had only 0.23 V across them. A lower-density local diode with its own mirror gave 67.6 dB.

6.2 Folding sinks dominated the noise
   Input noise was 26 nV/rtHz at 1 MHz. Sinks at L = 4 with a high saturation voltage, a
   200/1 lvt input pair and a larger tail brought it to 9.6 nV/rtHz.

6.3 Integrator ringing
   With C3 and the input capacitance as its only load, the integrator rang with an 8 ns
   period. A 2 pF MIM capacitor on the OTA output damps it.

6.4 Charge left on the sampling capacitors
   Regular NMOS switches of W = 0.5 at 0.9 V left 5% of the charge at the end of phi2.
   The switches are lvt transmission gates.

6.5 Injection skewed the capacitance ratios
   The effective ratios came out as 2.5, 3.8 and 5.2 instead of 3, 5 and 7. The top-plate
   switch now opens first and the driven plate follows on a late copy, and the switch
   widths scale with their capacitors.

6.6 Width delays out of tolerance at the range crossings
   At ss and -40 C and at ff with high R and C the delay cell took 4.8 to 4.9 ns, so a
   2.5 ns pulse never came out and the integrator kept 1 Cs at a 3 ns phase error. At ff,
   125 C and 1.71 V and at ss with low R and C it took 1.3 ns and passed a 1.25 ns pulse
   (dly and scsw benches of commit ff61c65). The cell charged a MIM capacitor with a copy
   of the beta multiplier's current, so its delay went as C V / I, and that current goes
   as 1/(mu Cox R^2) and spreads 6.4 to 16.6 uA over the crossings. Each timing node is
   now still starved by copies of ibias but hangs on a 100 kohm res_high_po to the trip
   level of its sense inverter, set by a replica. It rests I R away from the trip and
   crosses it R C ln 2 after its input switches, whatever the current. The timing
   capacitance is an accumulation-mode gate, which does not follow the MIM corners.
   Two such stages of opposite polarity give each output edge one rising and one falling
   crossing, so rise and fall delays agree within 3%. The unit delay is 2.00 to 2.91 ns
   at tt, ss, ff and the four crossings (commit 2e70791), and the cell draws 9.2 uA at tt
   instead of 4.4 uA. At ff, 125 C and 1.71 V and at ss with low R and C the 1.25 ns
   pulse starts to pass only about 5 to 8% below the present delay.

6.7 Integrator amplifier short of range and gain at the slow crossings
   At ss the amplifier kept 60 dB of gain only from 0.57 to 1.18 V, against 0.5 to
   1.3 V, with 11.4 nV/rtHz at 1 MHz, and at ss and -40 C its gain was 57.9 dB. At ff,
   125 C and 1.71 V and at ss with low R and C the 60 dB range shrank to 0.62 to 1.12 V
   and 0.68 to 1.05 V (ota bench, commit ff61c65). The cascode gates came from fixed
   diodes, so they did not follow the folding sinks' saturation voltage, and the lvt
   mirror left its cascodes no headroom at ff and 125 C. Three attempts are recorded;
   the third is in the netlist.

   The first (a wider tail, degenerated sinks and replica cascode biases) met range and
   noise at ss but not the crossings, and raised the integrator's offset in the scsw
   bench. The delay cells kick the shared ibias line each cycle, and the tail's gate
   node follows, so the tail current moves during phi2; a wider tail on that node turns
   each kick into more charge at the virtual ground, which is the likely cause.

   The second put 1 kohm res_high_po resistors under the folding sinks, took both
   cascode gates from replicas that add the sinks' I R and Vdsat, made the mirror
   regular Vt, widened the tail with its gate on a slow node, tied the input pair's body
   to the tail and added a zero to the compensation. On the ota bench it met gain, range
   and noise at tt, ss, ff and the four crossings, but on the scsw bench (old delay cell)
   its largest offset rose at ff from 1.55 to 1.82 mV, because the compensation's series
   resistor softens the virtual ground just after the switches open. Its model and loop
   runs were not made.

   The third keeps the second's bias scheme and drops the series resistor. The sinks
   (200/0.5) and cascodes (68/0.75 nmos, 120/1 lvt pmos) are twice as wide and the
   mirror (48/0.5) too, for lower saturation voltages, and the cascode branches carry
   16 uA a side. The wider folding node then rang in the integrator with 2 pF (3.9% of
   the step left 9 ns after the dump at tt), and 3.5 pF on the output damps it. On the
   ota bench it gives at least 68.4 dB, a 60 dB range of 0.48 to 1.31 V or wider and at
   most 9.2 nV/rtHz at 1 MHz at tt, ss, ff and the four crossings, at 0.40 mW at tt. On
   the scsw bench its largest offset is lower than the former amplifier's at every
   corner and crossing (1.32 against 1.55 mV at ff), with the capacitance ratios
   unchanged to 0.01. The model and loop benches at tt, ss and ff were rerun on it
   (Closed-loop bench, section 2).

6.8 Extra capacitor carried into the next cycle
   In the scsw bench's case whose phase error alternates between 12 and 1.2 ns, the
   decision waveforms of one run at each corner (schematic, with the bench that commit
   134d059 added, not printed as a figure) show the 1.2 ns cycles still switching one
   extra capacitor in at tt and ss, 3 Cs where 1 Cs is called for, while at ff the states
   alternate cleanly.
   The capacitor samples and dumps in the same cycle, so the pairing row holds. The
   likely cause is that the longest delay tap still holds the previous pulse when the
   next cycle's decision loads. It has not been investigated, and it may account for
   part of the model's Cs mismatches in the step runs.

6.9 Longest tap still high when the next pulse started
   The carried capacitor of note 6.8 comes from the four-cell tap. The cells delay both
   edges of the phase-error pulse, so in the alternating case the 12.4 ns pulse keeps d3
   high until 35.4 ns at tt, while the next cycle's 1.3 ns pulse runs from 33.3 to
   34.6 ns and the latches are cleared from 33.8 to 34.2 ns. The third detector's NAND
   was held low across the clear, so its latch kept the decision into the 1.2 ns cycle.
   At ss d3 fell at 37.3 ns, after a clear from 34.0 to 34.6 ns. At ff it fell at
   33.7 ns, inside the clear (33.6 to 34.0 ns), which is why ff alternated cleanly, with
   0.24 ns to spare (waveforms of the bench's alternating case at commit a899a15,
   schematic).

   Each detector now sets its latch only within a short window after its tap rises
   (0.33, 0.42 and 0.52 ns at ff, tt and ss), so a level left on a tap by the previous
   pulse sets nothing. On its own this met the carryover row at ss (scsw bench, ss,
   commit 7df7cf4), but steady errors of 18 to 19 ns lost their decisions, because the
   1 to 2 ns gap between pulses was swallowed by the cells and the taps stayed high and
   never rose again. At tt an 18 ns error kept the first tap and lost the other two
   (3 Cs for 7 Cs), and at ss 18, 18.5 and 19 ns errors kept 1 Cs. The delay line is therefore fed a pulse that
   is cut when the second tap rises, held off until the phase-error pulse ends. Every
   tap then gives one pulse of 3.5 to 6 ns each cycle, and the last one ends 2.9 ns
   (ss) to 8.2 ns (ff) before the next cycle's late pulse starts. Errors of 18, 18.5
   and 19 ns keep 7 Cs at tt and ss. The detectors still read the whole pulse, and the
   taps' thresholds moved by 0.02 to 0.06 ns.

7. Closed loop
--------------

7.1 Oscillator frequency drifted after start-up
   The open-loop chain ran 0.2% fast after 400 ns and was still moving, so the V_C found by
   the bisection missed the divided frequency by 0.135%. The bottom plates of the band
   capacitors that were switched off floated and pumped themselves up through the switch
   junctions. A weak PMOS now holds every off plate at vdd, and the frequency is steady
   to 0.004% from 15 ns on.

7.2 Integrator output jumped at the start of the settling run
   The integrator output stepped by 0.37 V in the first nanosecond and the loop lost lock
   for microseconds. The deck used ``uic``, so every node without an initial condition,
   the bias among them, started at 0 V. The operating point is now solved with the preset
   values held.

7.3 Loop gain below its target
   The linear check from the tt block benches (``make linear``) gave a unity-gain
   frequency of 1.07 MHz at N = 18 and a bandwidth of 1.51 MHz at N = 20, on the lower
   limit, because the measured Kof is 145 MHz/V where 175 MHz/V was planned. Raising R2
   from 18 to 21.6 kohm was tried and undone: it also lowers the coarse margin, and the
   loop bench's settling run at ss went from 9 ps to 52 ps of drift over its last 0.5 us,
   with the hand-off ringing at about 125 kHz. The fine gain will be raised through Icp,
   which leaves the coarse margin where it is (note 4.6).

7.4 Transient operating point at ff
   The whole transistor loop's operating point did not converge at ff, and ngspice fell
   back to its transient operating point, which drops every initial condition (V_ctrl
   0.41 V and vc_int 1.35 V). On the ff pilot deck the ring's two initial conditions alone
   were enough to make gmin and source stepping fail. The loop decks now hold every node
   of the oscillator, buffer, prescaler and divider at the chain's own operating point
   (run ``ring_state``) and set both plates of C3, and a run whose log shows the fallback
   fails at once.

7.5 Pump kick at the start of the ten-cycle runs
   The operating point left the PFD's UP latch set, so V_ctrl rose by 77 mV in 15 ns at ff,
   and the reference source crossed mid-supply 50 ps after each intended edge. The
   locked run at ff read a phase error of -490 ps and a drift of 395 ps. The PFD latches now
   start released and the reference edges cross mid-supply on time, and the same run
   read 20 ps and 5.5 ps.

7.6 Integrator stepped as the settling run began
   At ss the settling run still drifted by 7.1 ps over its last 0.5 us after 8 us. Its
   first reference cycle moved vc_int by 0.42 mV, a step of 1.3 MHz, which the coarse path
   then took microseconds to remove. The run held vg at V_ref for the operating point,
   but the running amplifier holds its input about 0.5 mV higher, because of switching and
   comparator kick-back on vc_int, and the operating point also left all three Cs
   decisions set. The run now starts vg where four cycles of the integrator with the pump
   off leave it (run ``integrator``, 0.49 mV above V_ref at ss), with the decisions
   cleared, and vc_int then holds its preset. The drift at 8 us fell only to 6.6 ps. The
   rest is the coarse loop working off the integrator's own offset, which settles V_ctrl
   1.8 mV below V_ref at ss with a time constant of a few microseconds, so the settling
   run now lasts 12 us. With the 12 us run the drift test passes at tt, ss and ff with
   0.09, 0.27 and 0.78 ps (loop bench runs of commit a0def55). The phase error at
   ss still moves between plateaus about 40 ps apart every few microseconds, so the
   window's place decides the figure (Closed-loop bench, section 3).

7.7 PFD widths moved with the time step
   The phase error of the settling run moves between plateaus tens of picoseconds apart
   (note 7.6). The PFD bench, rerun at ss with the fb offset stepped by 5 ps from -40 to
   +40 ps, read an UP-minus-DN width of -25.3 ps at an offset of -35 ps, where a run with a
   1 ps time step gives -50.6 ps, while the offsets of -40 and -30 ps read -56.0 and
   -45.4 ps as they should. The offsets of -25 and -15 ps were off in the same way, while
   the bench's own offsets of -30, 0 and +30 ps read correctly. ngspice's default charge
   tolerance, chgtol = 1e-14 C, is larger than the charge on the PFD's gates, so its
   truncation-error check lets the time step run across the latches' switching. With
   chgtol = 1e-16 C the widths lie on a straight line of 1.07 ps per ps of offset, and
   the run took about as long. The settling run at ss of commit f62cf57, repeated with
   chgtol = 1e-16 C from the same start, has no plateaus. Its phase error swings smoothly
   from +20 ps at 4.5 us to -26 ps at 9 us and is back at -17 ps at 11.5 us, and the
   drift over windows ending at 11, 11.5 and 12 us reads 2.2, 2.1 and 1.6 ps, where the
   default reads 11.1, 22.5 and 0.7 ps. It took 2.4 times as many time points.
   chgtol = 1e-16 C is now set once, in the sign-off configuration's simulator options,
   for every run. Every block bench, the model bench and the loop bench were rerun with
   it at tt, ss and ff on commit 2396b9b (Closed-loop bench, section 3).

7.8 Larger-error settling case read as a slip
   The settling deck from -6 ns (fb early) at N = 16 and 20 read its first cycle as a
   +13 ns error and ended 20 ns away, a slip of a whole cycle. The deck started with fb
   high, and the operating point then left the PFD's UP latch set, so the pump ran UP
   from time zero through the first reference edge. The transistors were not at fault:
   the whole-loop runs already start with both latches released (note 7.5). The
   settling deck now starts the same way, and both -6 ns cases pass.

7.9 Chain read while its off band plates still settled
   Note 7.1 judged the chain steady from 15 ns on 0.004% of frequency, but the preset,
   the hand-off and the fitted centre need ten times finer. At ss the divided run gave
   999.998, 999.261 and 999.143 MHz over 15-35, 35-55 and 55-80 ns, so
   ``preset_error_pct`` read -0.075%. The node means of a 140 ns chain run at ss (band 2,
   V_C = V_ctrl = V_ref) show the cause. The bottom plates of the band capacitors that are
   switched off are pumped away from vdd as the ring starts, and their weak keepers bring
   them back with a time constant of about 13 ns (s1n_b3 from 1.459 V over 20-40 ns to
   1.569 V over 115-135 ns). Starting the plates at their settled means does not help,
   because the start-up swing disturbs them again. The chain runs now read a frequency
   only once two successive 20 ns windows agree within 0.001%, going on from the run's
   own end if they do not, and every run after the band search starts from a snapshot of
   every chain node at the end of an earlier steady run. At ss the preset error fell to
   -0.004% and the divided frequency lies within 0.0002% of the fitted centre (loop bench
   at ss on commit 371025d, schematic).

7.10 Whole loop at rest about 20 ps from the settling run
   With the chain read once steady, the ring started from a steady snapshot and the
   hand-off V_C found on the whole loop held open (note 7.9), the locked ten-cycle run at
   ss starts 1.4 ps from the settling run's static phase, but its phase error then moves
   from -21 to +3 ps over the ten cycles, with the oscillator up to 140 ppm slow as V_ctrl
   falls by 0.5 mV (loop bench at ss on commit 371025d). The open loop and the chain agree
   within 3 ppm at the same controls, so the difference is at the PFD. Runs with V_ctrl
   and V_C held by sources and the reference a fixed time from fb give no net pump charge
   at -6.2 ps on transistors and at -26.3 ps in the settling deck. The deck's fitted fb is
   an ideal edge of 233 ps (10 to 90%), the divider's own is 97 ps. A copy of the
   divider's output inverter loaded as in the top level, driven by an ideal edge fitted to
   the divider's last node (78 ps at ss), brings the held deck to -8.4 ps, 2.2 ps from the
   transistors. In the 12 us settling run, though, the 250 ps step ceiling samples that
   edge coarsely. Its phase errors scattered by about 15 ps from cycle to cycle and the
   run did not settle (deviation 25 ps), and a held run at a 250 ps ceiling scattered by
   up to 50 ps where a 50 ps ceiling held it within 1 ps. A 95 ps ideal edge without the
   inverter gives 1.7 ps at a 10 ps step and scatters the same way at 250 ps. A finer
   ceiling roughly doubles the 27 minutes of the ss settling run, beyond the bench's
   share of CI, so the deck keeps its 233 ps edge and ``locked_drift`` stays open.

8. Logic and model
------------------

8.1 Status flags a cycle apart
   In the logic bench's loss-of-lock case, ``lost`` rose one reference cycle before
   ``locked`` fell, because the status flags came from a different register stage. Every
   status output is now registered on the same edge.

8.2 A failed search wrote its band into the table
   After a stuck-high divided clock, a restart read band 0 for N = 16, 48 counts off,
   because a failed search had stored its best band. The table is now written only when a
   search succeeds.

8.3 First frequency count timed out after reset
   The cold-start testbench, run on the parameters measured at tt by the model bench,
   ended in cal_fail at N = 20 although band 8 lay within 1.1% of 1.0 GHz. The testbenches
   held reset low from time zero, so the divided-clock flip-flops, which see no clock while
   the bias is off, never saw a reset edge and their done toggle stayed unknown. The first
   count then timed out as zero and the search cleared its top bit. The testbenches now
   assert reset by an edge, and the cold-start testbench fails on any counter time-out
   while the divided clock runs. All five ratios then locked at tt in about 2530
   reference cycles (model with the tt parameters).

8.4 Drift past the oscillator's coarse range
   With the oscillator tables measured at tt, the logic bench's downward drift case never
   reran the search. Above about 1.0 V the ring's coarse tuning flattens, so the loop lost
   lock before vc_hi had been held for the monitor's 256 cycles, and the monitor watched
   only the locked state. The monitor now also acts while the loop acquires, and a held
   flag there reruns the search for the current ratio. The upward drift needs every band
   scaled by 2.35 to reach vc_lo, where no band is in reach, so that case now expects
   cal_fail whenever the tables put the nearest band beyond the count tolerance.

8.5 Model fine gain far from the transistors at ff
   The first parameter set took the fine tuning curve at V_C = V_ref alone, so the
   model's Kof at the lock points was 41 to 69% below the transistors' at ff (chain runs
   at N = 16 and 20 in the model bench's parameter step), and its bandwidth came out the
   same at every N. The ring's fine gain falls as the coarse current grows. The parameter
   step now measures the curve at every V_C point of the band table and the model
   interpolates in both, which brought the two within 8.5% at every corner.

8.6 Bandwidth fault read as a crash
   With the fine and coarse tail widths exchanged, the band for N = 18 had no lock point
   in its V_C table and the model bench stopped with an error, which voids every figure
   of the run. A ratio with no lock point now gives a bandwidth of zero and a relock time
   that is not reached, so the bandwidth row fails and the other figures stand.

8.7 Model started away from its own lock point
   The comparison with the settling run started the model at the transistors' preset V_C.
   The model's band table, read at 75 mV steps of V_C, gives 995.9 MHz there at ss, so the
   model began 0.4% slow, spent the run pulling in, and differed from the transistors by
   80%. The model now starts at the V_C where its own tables give 1.0 GHz at the same
   V_ctrl, about 1 mV from the transistors' (printed by the loop bench). With the integrator
   start of note 7.6 still missing, the difference fell to 20.2% at ss. With both repairs
   it follows the settling run within 13.5%, 9.2% and 19.1% at tt, ss and ff (loop bench
   runs of commit a0def55, schematic).

8.8 Window drift ended before V_C reached the window
   After the ring repair of note 1.7 the logic bench's upward drift case failed three
   checks. In its 40000 reference cycles the bands were scaled up to 2.6 times, and V_C
   followed down to 0.7534 V without reaching the 0.7506 V threshold, because the wider
   coarse range now spans a factor of about 2.7 between V_ref and the window's edge. The
   drift now runs for up to 60000 cycles, so the 3.0 ceiling bounds it. The search then
   starts after 42036 cycles at a scale of 2.68 and ends in cal_fail, since every band is
   out of reach (logic bench on the tt parameters of the repaired ring).

8.9 Restart during a search finished into the new sequence
   Once a failed search no longer stopped the sequencer, the logic bench's restart case
   showed a search that was still running at the restart finish into the new sequence and
   write a wrong band. The search block now takes a cancel input, held while the
   sequencer is outside its search state, so a restart drops a running search. The next
   search waits for the frequency counter to finish.

8.10 Drift relock that never came read as not measured
   The model bench's drift case at ss found no band for N = 19 after the drift to -40 C
   and printed a relock time of infinity, which the sign-off reads as a figure not
   measured. A run that does not relock now prints the 59.98 us recorded after the step
   as a bound, with a log line that says so, and the row fails on it.

8.11 Band search counted before V_ref had settled
   The sequencer's bias wait of 128 reference cycles covered the bias current's start-up
   alone. While en is low the reference ladder's foot is off, so V_ref sits at the
   supply, and the preset switches hold the fine filter a threshold below it or higher.
   Once en rises, V_ref falls through the ladder's 15 kohm into its 120 pF, and C2
   discharges into it through R2 and the preset switch, so V_ref came within 1 mV of its
   settled value only 27.3, 35.9 and 19.8 us after en at tt, ss and ff (preset deck of
   the model bench, schematic top), while the first count opened at 3.8 us. The model
   held V_ref at its settled value from time zero, so no bench saw it. With the top's
   preset levels in the model, the cold start at N = 16 on the logic of commit a54a25c
   stored band 8 for N = 16 at tt, the window monitor reran the search after the first
   lock, and the table ended 7 5 4 4 3 against 7 6 5 5 4 (model bench at tt, commit
   9828f32). The bias wait is now 2048 cycles, so the first count opens about 42 us
   after en, when V_ref lies within 0.25 mV of its settled value at ss. The same cold
   start then stores the table found with the levels settled at tt and ff, and one band
   apart at N = 20 at ss, 0.33 counts further from the target, where two bands lie about
   4 counts either side. No search runs after the first lock at any corner (model bench
   at tt, ss and ff, commit 6e191f0).

9. Measurement code
-------------------

9.1 Missing inputs read as passing figures
   Known-answer tests of the benches' control-language measurements
   (``tests/test_deck_measures.py``) found five ways a missing input gave a figure. A band
   without edges kept its starting value of 0 MHz, which passes the lowest-frequency row.
   A duty search that ended off 1.0 GHz still printed its duty, a missing bias current
   gave a start-up time of 0 us, a window read that found no sample reused the last
   level, and a falling fine-tuning curve gave a ratio of 0. Each now prints an error and
   no figure. The tt figures of every bench are unchanged.

9.2 Early step read as a wrong-way correction
   The loop bench took the early step's V_ctrl move from the first reference edge of the
   step. The first DN pulse of an early step starts at the divided edge, 14 ns before
   that edge, so the reading started after V_ctrl had already fallen 200 mV. At ff
   (commit f62cf57) V_ctrl then recovered to 2.2 mV above that point by the end of the
   ten cycles, and the bench printed ``step_early_corrects = 0`` for a step that it had
   corrected. The move is now read from 1 ns before the step's first pulse, which gives
   -266 mV at ff from the same waveform.

9.3 Tail-swap fault read as a crash at ff
   With the delay cell of note 6.6 in place, the ``tail_swap`` fault was no longer caught
   (sign-off run of commit 2e70791). At ff and N = 18 the faulty loop's response was
   already 3 dB down at 0.1 MHz, the lowest frequency swept, and the model bench stopped
   with an error, which voids the bandwidth row at every corner, although tt and ss gave
   0.26 and 0.34 MHz there. A crossing beyond either end of the 0.1 to 10 MHz sweep is
   now printed as that end, a bound that lies outside the 1.5 to 3 MHz row, with a log
   line that says so, and the bench goes on.

9.4 Linear check stopped on a pending block row
   ``make linear`` ran each block bench through ``signoff sim`` and stopped whenever it
   exited with an error, which it also does when a block row is missed. With the lf
   bench's third-pole row open, the check stopped at every corner before it computed
   anything. It now reads the figures where the bench's only complaint is missed rows,
   and still stops on a figure that was not measured, an ngspice error or a crash. Each
   bench runs in its own folder, so the corners can no longer share one.

9.5 Sign-off run over its time budget on the drawn oscillator
   The clean-clone run of commit b4f03a8 had not finished its spec phase after 115
   minutes, and the vco bench at tt and ss passed its 60-minute guard, while other
   simulations shared the cores for part of that time. Magic extracts every gate finger
   as its own transistor, so the drawn ring held 171 MOSFETs against the 76 of its
   schematic, and every deck that simulates it ran about twice as long per step. The
   fingers that share all four nets, model, width and length are now merged into one
   device with m equal to their count and the mean junction areas and perimeters
   (``make extract``), and both configurations simulate
   that netlist, which the sign-off matches against the schematic. A 60 ns run of the
   ring with its buffer at tt gives 720.568 MHz from either netlist in 16.9 s instead of
   32.8 s of one core. The model bench at ss on commit 6ab43b7 printed the figures of
   the clean-clone run of commit b4f03a8 in 7.5 minutes (13.7 minutes of CPU), and the
   loop bench at ss on the same commit took 41 minutes (67 minutes of CPU, with other
   benches beside it). The band sweep, which the band rows and the ``band_order`` fault
   read, now runs alone in the vco bench (3.1 minutes at ss), and the gains, tuning
   curve, power and steadiness grid in the ``vco_tuning`` bench beside it (11.4 minutes).

9.6 A figure swallowed by a side thread's log line
   Once the loop bench ran its side work beside the settling run, a log line from a side
   thread was written into the middle of the line ``settle_cs_extra_cycles = 0`` (loop
   bench at tt, commit cb3d72e), so that figure was lost. No row reads it. Every output
   line of the bench is now written whole under one lock.

9.7 Model bench waited for run slots that never opened
   The loop bench's run slots hold side work back until the critical path reaches its
   settling run. The model bench shares the parameter decks but has no settling run, so on
   its first run with the slots it waited and made no progress until it was stopped. It
   now opens its slots at the start.

9.8 Band-order fault on a row that already missed
   The clean-clone run of commit 9983895 failed its fault phase: the ``band_order`` fault
   was judged on the main configuration's ``band_overlap`` row, which now runs at -40, 27
   and 125 C and already misses at ff and 125 C (note 1.16), so the fault could catch
   nothing. It also took most of the 23.8-minute fault phase, since its nine band sweeps
   ran corner after corner. The fault is now judged in the drawn oscillator's own
   configuration, on its band overlap at each corner's own temperature, where every
   corner passes without the fault, and that run goes beside the main one.


9.9 Shared parameter store keyed on a comment
   The loop and model benches of one run now share one measurement of the model's
   parameters at each corner, under a digest of its inputs. In the first run with the
   store (both benches at tt in one run, before this fix, extracted oscillator) the two
   benches made different digests and each measured the parameters again: sign-off
   writes the bench's name into the first line of each bench's netlist, a comment. The
   digest now leaves out whole-line comments of the header and netlist, which no
   simulation reads; a unit test holds that a comment does not move it and a device does.
   The run's figures, loop and model, were identical to those of the clean-clone run of
   commit ab6e3f3.

9.10 Sampling-capacitor bench stopped by the 30-minute time-out
   The clean-clone run of commit 5eece3b ended its spec phase with an error: the ``scsw``
   bench at tt had not finished when sign-off's 30-minute ngspice time-out stopped it.
   That commit started the sampling-capacitor rows before the short block benches, so
   the bench began 48 minutes into the phase, while the three loop benches' critical
   paths held three cores at a raised priority and a dozen other runs shared the rest;
   it ran at about a third of a core (9.5 minutes of CPU in 28.6). The ``pfd`` bench at
   ff took 28.0 minutes the same way. The whole run was slower than the one before: the
   band sweeps that open it, the same work in both, took 6.0 to 10.1 minutes against 4.4
   to 8.4, and the settling runs 39.8, 36.7 and 40.0 minutes against 26.1, 24.8 and 26.0.
   The rows are back in their block order, which runs these benches once most loop work
   is done, and both benches have a 60-minute time-out, as the oscillator benches have.

9.11 Gain chord at the lowest visited V_ctrl never steady
   The clean-clone run of commit 91b5470 (schematic blocks, extracted oscillator) stopped
   the loop bench at ff in its last step, the chords of the chain's tuning over the
   controls that the step runs visit, so no loop row at ff had a value. With R2 at 28.5 kohm (note 4.12) the early step takes
   V_ctrl down to 0.151 V at ff, where the fine converter's follower is off and the ring
   runs on the coarse tails and the leakage of the fine mirror. From the lock point's
   state the chain there drifted from 936 to 919.5 MHz, and its last two windows after
   three 80 ns runs still differed by 3.1e-5 against 1e-5. A fourth run of the same deck
   from the third's end, outside the bench, gave 2.6e-5 and then 1.2e-5, and a fifth
   5.2e-6 between its first two windows, which reads 919.38 MHz. A chain may now go on
   six times from its own end. The bound is a count, and a run that settled before
   settles as it did.

9.12 Preset deck with the clocks running too long for CI
   The preset deck that gives the model V_ref's settling after en rises first ran the
   analog top less its ring chain with the reference at 50 MHz and a divided clock at
   62.5 MHz, as they run during the preset. The PFD, the pump's steering and the
   integrator's switches then cost about 3.3 minutes of one core per simulated
   microsecond, over 4 hours for the deck's 80 us at each corner. The deck now holds both
   clocks. Runs of 16 us with them running, outside CI with the filter from the supply,
   show what that leaves out. The pump's switching and the integrator's extra capacitors
   carry C2's charge to V_ref sooner, so V_ref stood further out at first (210 mV against
   121 mV held at 3.84 us at tt, 246 mV against 148 mV at ss) but settled sooner: at
   15.9 us it lay 17 and 36 mV from its settled value against 28 and 45 mV held, with C2
   at 29 and 67 mV against 75 and 254 mV (schematic top on the corners' headers). From
   about 12 us at tt and 15 us at ss the held deck lies further out, so it gives the later
   settling, which sets the bias wait.

9.13 Preset deck read a half-written start-up file
   In the clean-clone run of commit a4a8f98 the preset deck at ss ran without the
   folder's ngspice start-up file (its log names no compatibility mode), so without its
   one-thread and hsa settings. The deck started beside the far band columns, whose deck
   set rewrote the same folder's ``.spiceinit`` as the deck's ngspice read it. V_ref came
   within 0.25 mV of its settled value 41.40 us after en against 41.85 us with the file
   (model bench at ss on commit 6e191f0), and both start rows held. The preset deck now
   runs in a folder of its own, and a deck set replaces its start-up file whole. No other
   deck of that run's model and loop benches missed the file.

9.14 Tail-swap fault read as a crash in the preset start
   The clean-clone run of commit a4a8f98 failed its fault phase: under the ``tail_swap``
   fault the loop no longer held lock in the preset start's cold starts, that part of the
   model bench stopped with an error at every corner, and the bench's exit voided the
   bandwidth row that the fault must fail. A preset start that does not lock and hold now
   prints every search of its run as the searches after the lock, a bound that fails its
   row, and the bench goes on.

