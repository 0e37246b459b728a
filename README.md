# Cuplin

Cuplin is a transmit-clock PLL for the serializer of a serial-link transceiver, on
SKY130 at 1.8 V ±5% from -40 to 125 °C. It multiplies a 50 MHz reference by N = 16 to 20
to give 0.8 to 1.0 GHz in 50 MHz steps into a 20 fF serializer input. The oscillator is a
three-stage differential ring with split tuning. A charge-pump fine loop drives its fine
tail and holds V_ctrl near VDD/2, while a switched-capacitor integrator, clocked at the
reference, integrates V_ctrl − V_ref onto the coarse control V_C, about twenty times
stronger. Three extra 2Cs sampling capacitors, gated by the XOR of UP and DN and by copies
of it delayed 2.5, 5 and 10 ns, raise the integrator gain to 3, 5 or 7 Cs while the phase
error is large, so relock is fast and the locked loop keeps 1 Cs. A 4-bit MIM band places
V_C near V_ref at every corner. The pump current comes from a replica of the coarse tail
on the live V_C, so that the loop gain holds when temperature and supply move V_C after
the band trim, and a window monitor reruns the search once V_C leaves V_ref ± 40 mV. The
technique follows *A 4.2 GHz PLL Frequency Synthesizer with an Adaptively Tuned Coarse
Loop* (Wu, Hanumolu, Mayaram and Moon), Sections III and IV.B.

## 1. Block diagram

```
 ref ──┬──────────► PFD ──UP/DN──► CP ──► LF (C1, R2+C2, R4/C4) ──V_ctrl──┐
       │             ▲  └─XOR─┐                     │ C2 node              │
       │             │fb      ▼                     ▼                      ▼
       │             │   width detector ──► SC integrator (Cs + 3×2Cs, OTA, C3) ──RC──V_C──► ring VCO
       │             │   (2.5/5/10 ns cells)        │                                        │ band[3:0]
       │             │                        window comparators                             │
       │        pulse-swallow counters ◄── TSPC 2/3 prescaler ◄──────── buffer ◄────────────┘
       │                                                                  └──► clk_out (20 fF)
       └──► bias: beta multiplier, pump current from a replica on V_C, V_ref and window ladder
```

Every block is a hand-written SPICE subcircuit in `analog/`, one block a file, on the
kit's devices. The table lists them. The oscillator is also drawn (`layout/vco.py`, 8517
µm², `doc/vco_layout.png`), and every bench simulates its extracted netlist; the other
blocks are simulated as schematics with estimated wire loads.

| Block | File | Function |
|---|---|---|
| bias | `analog/bias.spice` | beta-multiplier reference, pump current from a coarse-tail replica on the live V_C, V_ref and window thresholds at V_ref ± vdd/45 |
| pfd | `analog/pfd.spice` | NAND phase-frequency detector with a reset delay |
| cp | `analog/cp.spice` | current-steering charge pump with a replica-biased dummy branch |
| lf | `analog/lf.spice` | third-order fine filter and the V_C low-pass, res_high_po and cap_mim_m3_1 |
| vco | `analog/vco.spice` | three-stage differential ring, V-to-I fine path, coarse tails, 4-bit MIM band |
| buf | `analog/buf.spice` | self-biased differential-to-CMOS buffer for clk_out and the prescaler |
| presc | `analog/presc.spice` | TSPC 2/3 dual-modulus prescaler |
| div | `analog/div.spice` | pulse-swallow counters, N = 16 + nsel |
| clkgen | `analog/clkgen.spice` | non-overlapping two-phase clock |
| dly | `analog/dly.spice` | current-starved 2.5 ns delay cell |
| scsw | `analog/scsw.spice` | XOR, width detectors, decisions, the phase-error flag's retiming flip-flop and the sampling capacitors |
| ota | `analog/ota.spice` | folded-cascode integrator amplifier |
| vcwin | `analog/vcwin.spice` | clocked window comparators on the integrator output |
| scint | `analog/scint.spice` | adaptive integrator (parent) |
| cuplin | `analog/cuplin.spice` | whole loop (parent), with the divided clock and the phase-error flag buffered to the logic as `fb_out` and `perr` |

The control logic is synthesisable SystemVerilog in `logic/`, on the reference clock: a
start-up sequencer, a frequency-count band search that fills a band table for every
divide ratio, a V_C window monitor, lock detection and a register block, whose map is in
`doc/registers.rst`. The real-number model of the loop, `model/cuplin_model.sv`, takes
its parameters from block simulations at each corner (`scripts/params.py`) and runs in
Icarus Verilog with no event at oscillator rate.

## 2. Results

Every row of the table below comes from the clean-clone CI run of commit 64a113e, made
with the charge tolerance chgtol = 1e-16 C that the sign-off configuration sets for every
simulation. Every bench simulates the drawn oscillator from its extracted netlist
(capacitance only, parallel fingers merged), and the other blocks as schematics with
estimated wire loads. The loop-dynamics rows come from the model with parameters measured
on those netlists at each corner, and the closed-loop rows from the transistor runs of the
loop bench (settling run with the fitted oscillator, ten-cycle runs with every block on
transistors). The band rows are judged over the window that the monitor keeps, V_ref and
its thresholds read from the bias block's own ladder (±38.6 to 41.4 mV), at -40, 27 and
125 C at each corner's supply. A row that is not met or not measured has its reason in
`signoff/pending`.

| Row | Limit | tt | ss | ff | Status |
|---|---|---|---|---|---|
| lowest frequency covered over the window at -40, 27, 125 C (MHz) | at most 800 | 361, 435, 510 | 178, 245, 322 | 650, 714, 778 | met |
| highest frequency covered over the window at -40, 27, 125 C (MHz) | at least 1000 | 1613, 1684, 1753 | 1031, 1173, 1291 | 2324, 2334, 2341 | met |
| worst band overlap over the window at -40, 27, 125 C (%) | at least 10 | 65.5, 46.4, 13.1 | 73.2, 59.7, 32.9 | 52.6, 31.4, -6.3 | missed at ff, 125 C |
| worst spread of 20 periods over every band and the control range's corners (%) | at most 1 | 0.056 | 0.033 | 0.048 | met |
| relock from 18 to 19, model (us) | at most 10 (stretch 5) | 1.64 | 2.2 | 0.34 | met |
| relock from 18 to 19 after drift to the far temperature, model (us) | at most 10 | 1.64, 1.74 | none within 60 | 0.30 | missed at ss |
| fine-loop bandwidth over N = 16 to 20, model (MHz) | 1.5 to 3 | 2.07 to 2.30 | 1.76 to 2.12 | 2.07 to 2.19 | met |
| worst peaking over N = 16 to 20, model (dB) | at most 1.5 | 0.73 | 0.72 | 0.87 | met |
| bandwidth after drift, lock point at either window threshold or band searched at the far temperature, N = 16 and 20, model (MHz) | 1.5 to 3 | 1.71 to 2.50 | 1.70 to 2.20 | 1.56 to 2.69 | met |
| worst peaking after drift, model (dB) | at most 1.5 | 0.82 | 0.76 | 1.05 | met |
| Icp·R2·Kof/(2π N) at every lock point of the bandwidth and drift cases, model (MHz) | 1.03 to 1.95 | 1.18 to 1.71 | 1.17 to 1.53 | 1.10 to 1.83 | met |
| coarse margin with Cs alone, Koc at the lock point, model | at least 1 | 4.21 | 3.90 | 5.24 | met |
| cold start at every N, logic around the model | at least 1 | 1 | 1 | 1 | met |
| cold start at N = 16 on the analog top's preset levels: stored band's excess distance from the count target over N = 16 to 20, against the same start with every level settled, logic around the model, preset levels from transistors (counts) | at most 1 | 0 | 0.33 | 0 | met |
| band searches after the first lock of that cold start, with no drift, logic around the model | 0 | 0 | 0 | 0 | met |
| closed loop locks, transistors | at least 1 | 1 | 1 | 1 | met |
| static phase error, settling run; ten_locked (ps) | at most 150 | 13.8; 6.6 | 24.2; 20.4 | 5.4; 2.1 | met |
| ten_locked: first cycle from the settled static phase; drift over ten cycles (ps) | at most 5; at most 5 | 1.87; 19.4 | 4.26; 22.7 | 2.13; 9.93 | start met, drift missed |
| steady divided frequency at the preset against the fitted centre (%) | at most 0.001 | 0.00057 | 0.00001 | 0.00004 | met |
| phase-error flag high in ten_locked; step cycles whose flag differs from its pulse width | 0; 0 | 0; 0 | 0; 0 | 0; 0 | met |
| larger-error settling cases failing, of 8 (tt) | 0 | 0 | | | met |
| model against transistors, worst of the settling, step and larger-error runs (%) | at most 20 | 9.0 | 8.9 | 15.8 | met |
| power at 1.0 GHz, tt (mW) | at most 14 | 9.19 | | | met |
| reference spur at ss, extracted oscillator (dBc) | at most -35 | | -74.4 | | met |
| duty under mismatch, 20 samples at tt (%) | 47 to 53 | 48.9 to 50.3 | | | met |
| duty at every corner (%) | 47 to 53 | 49.9 | 50.1 | 50.5 | met |
| PFD minimum pulse (ps); width slope near zero over 1 ns | at least 150; 0.9 to 1.1 | 309; 1.03 | 434; 1.04 | 227; 1.02 | met |
| pump charge slope near zero over 1 ns | 0.9 to 1.1 | 1.060 | 1.058 | 1.051 | met |
| pump cycles off their charge, sweep of 126 cycles over 0.03 to 18 ns at 0.5, 0.9, 1.3 V | 0 | 0 | 0 | 0 | met |
| bias start-up from a 0 V ramp (us); V_ref pole (kHz) | at most 2.56; at most 200 | 0.84; 88.6 | 0.85; 76.8 | 0.84; 103 | met |
| pump UP/DN mismatch over 0.5 to 1.3 V (%) | at most 3 | 0.54 | 1.22 | 0.46 | met |
| pump UP/DN charge mismatch, 1 and 18 ns pulses at 0.5, 0.9, 1.3 V (%) | at most 3 | 1.30 | 2.44 | 1.08 | met |
| fine zero; V_C pole (kHz) | at most 187.5; at most 375 | 129; 265 | 97; 200 | 172; 354 | met |
| third pole (MHz); C2 over C1 | at least 30; 27 to 33 | 44.2; 29.2 | 33.2; 29.0 | 59.1; 29.4 | met |
| prescaler top input rate (GHz) | at least 1.3 | 4.5 | 4.5 | 4.5 | met |
| divider: ratios 16 to 20 exact, wrong cycles over the ratio steps | exact, 0 | exact, 0 | exact, 0 | exact, 0 | met |
| one width delay cell, rise and fall; two and four cells (ns) | 1.75 to 3.25; 3.5 to 6.5, 7 to 13 | 2.41, 2.45; 4.93, 9.91 | 2.88, 2.92; 5.87, 11.79 | 2.00, 2.04; 4.10, 8.26 | met |
| integrator amplifier gain at V_ref (dB) and span at 60 dB (V) | at least 60; 0.5 to 1.3 | 69.5; 0.35 to 1.52 | 70.0; 0.43 to 1.39 | 69.1; 0.30 to 1.64 | met |
| integrator amplifier input noise at 1 MHz (nV/rtHz) | at most 10 | 7.96 | 9.14 | 6.93 | met |
| integrator amplifier flicker corner (MHz) | at most 1 | 0.105 | 0.074 | 0.148 | met |
| 7 Cs step still to come when phi2 ends (%) | at most 1 | 0.55 | 0.11 | 0.93 | met |
| non-overlap of phi1 and phi2 (ns) | at least 0.3 | 0.67 | 0.86 | 0.51 | met |
| effective sampling capacitance, 3, 5 and 7 Cs states (Cs) | 2.85 to 3.15, 4.75 to 5.25, 6.65 to 7.35 | 2.97, 4.93, 6.90 | 2.93, 4.84 to 4.85, 6.75 to 6.76 | 3.00, 4.99 to 5.00, 7.00 to 7.01 | met |
| cycles in which an extra capacitor samples or dumps alone; cycles with more extra capacitors than their own pulse calls for | 0; 0 | 0; 0 | 0; 0 | 0; 0 | met |
| window comparator resolution (mV); kickback (fC) | at most 10; at most 50 | 1; 0.88 | 1; 0.81 | 1; 0.92 | met |
| jitter from 10 kHz to 25 MHz at 1.0 GHz, noise budget (ps) | at most 12 (stretch 10) | 5.39 | | | met |
| logic bench failures, cases, cal_fail flagged, reset unknowns | 0, at least 8, 1, 0 | 0, 19, 1, 0 | | | met |
| setup slack, hold slack (ns), violations of the routed logic, slow and fast corners, 5% derate | at least 0, at least 0, 0 | 0.612, 0.070, 0 | | | met |

The oscillator is drawn and signed off in its own configuration, `signoff/vco.toml`
(DRC, LVS, the planted missing contact and reversed band bits, and band overlap over the
monitor's window on the extracted ring at every corner: SIGNOFF PASS in the clean-clone
run of commit c9ca55c, area 8517 µm²). Its first extraction
ran at 0.53 of the bare schematic on its top band, so the tails and loads were doubled,
the pair widened 1.5 times and the band capacitors doubled, and the fine gain was then
raised by 1.55 to hold the bandwidth (Design failures, notes 1.14 and 1.15). At the
window's high threshold the fine gain still falls further than the pump replica makes up,
so R2 was raised to 28.5 kohm, with C1, C2, R4 and C_vc re-balanced around it, which
holds the drift bandwidth and the loop-gain product at every corner and keeps the
filter's zero and poles in their rows (note 4.12). The loop bench's own
figures at each corner are recorded in `doc/loop.rst`, and the model bench's in
`doc/model.rst`. The loop locks at every corner from the preset with a
2 ns phase error, settles from +-6 and +-12 ns at N = 16 and 20 at tt with PFD widths
that follow the phase error, and the model follows the settling run, both 14 ns step
runs and every larger-error run within 15.8%. The pump current follows V_C, and the
window monitor reruns the search beyond V_ref ± vdd/45, so bandwidth and peaking hold
wherever drift takes the lock point before that (Design failures, note 4.10). A rerun
search moves every stored band by the same number of bands, so a divide change after
drift loads a band that fits, and a ratio whose search fails is flagged in `CAL_STATUS`
while the other ratios still calibrate and lock (`doc/registers.rst`). Over temperature
the band table still moves further than the window holds: at ss the drift from 125 to
-40 C leaves no band for N = 19, and at ff and 125 C three pairs of the faster bands leave
gaps over the window (Design failures, note 1.16). Both wait for the re-designed coarse
path (Design review, rows 36 to 40). Every chain frequency is now read once the ring
is steady, and the whole transistor runs start from a snapshot of a steady chain with the
hand-off V_C found on the whole loop held open, so the locked ten-cycle run starts within
4.3 ps of the settled static phase. It still drifts by 10 to 23 ps over its ten cycles,
because the PFD reads the divider's own fb edge about 20 ps differently from the settling
deck's fitted edge (Design failures, note 7.10), so `locked_drift` stays open. The pump
holds its dummy node through long pulses (notes 3.7 to 3.9), each width decision follows
its own cycle's pulse (note 6.9), and the ring runs steadily over its whole control range
at every corner and crossing with a floor on each tail (note 1.8), for which R2 was raised
to hold the bandwidth (note 4.11). The range crossings are recorded in
`doc/crossings.rst`.

## 3. Use

Two commands set up and check everything on a fresh machine:

```
make loop      # the closed loop at the typical corner, printing its figures
make test      # the unit tests and the whole sign-off run
```

`.ci/run` installs the packages that these need and runs `make test`. It must stay under
90 minutes on 8 cores, so a new bench runs beside the loop bench rather than after it.
The loop bench runs its critical path (band search, bisection, gains, the settling run,
hand-off, pilots and ten-cycle runs) at a higher scheduling priority than its side work,
which runs beside the settling run (`doc/loop.rst`, section 4, which also lists the time
and phases of every clean-clone run). The clean-clone run of commit 4c22098 on an
otherwise idle machine passed in 91.4 minutes (spec phase 70.4, loop benches 55.6, 42.9
and 51.3 minutes at tt, ss and ff, fault phase 20.2), over the 90-minute bound, and those
of commits 8b10068 and 64a113e, the same benches, in 87.0 and 81.9 minutes. The same work
moves by about 10 minutes from one idle run to the next, and neither the 75-minute target
of `ci-time` in `signoff/pending` nor, in every run, the 90-minute bound is met.
All simulations use chgtol = 1e-16 C, set once in the `[spice]` options of
`signoff/cuplin.toml`.
Each block's own testbench is a make target (`make bench-vco`, `make bench-cp`, ..., or
`make benches`).

`make layout` draws the oscillator (`layout/vco.py`) into `build/layout/vco.gds`, from
devices made by Magic's sky130 generators, and `make test` signs it off in
`signoff/vco.toml` (DRC, LVS, extraction and its two planted faults). `make extract` writes
Magic's extracted netlist to `build/extracted/vco.spice` and, with its parallel fingers
merged into one device each (`scripts/merge_parallel.py`), the netlist that every bench
simulates to `build/extracted/vco_merged.spice`. The bench targets run it first.
`make layout-plot` redraws `doc/vco_layout.png`.

The benches' measuring code in ngspice's control language is kept in `benches/measure/`
and is run on signals with known answers by `tests/test_deck_measures.py`.
`make model` runs the logic bench and the model bench (parameters measured at the corner,
then bandwidth, peaking, drift cases, relock, coarse margin and cold start on the model,
and a cold start on the analog top's preset levels after `en` rises).
`make linear` gives the loop's bandwidth and peaking from the block benches by linear
analysis. `make loop-full` runs the whole transistor loop for 3 us from the settling
run's own start, beside the settling run with the fitted oscillator, compares the two
cycle by cycle and plots both (`doc/lock_transient_tt.png` on the extracted oscillator,
`doc/lock_transient_ss.png` on the schematic). It is kept outside CI, because no run may
take more than about 90 minutes of one core and this one took 84.5 minutes at tt on
shared cores. At tt it differs from the settling run by up to 53 ps after the first
microsecond and by 17 to 19 ps over its last 0.5 us, while V_ctrl and V_C agree within
0.4 mV (`doc/loop.rst`, section 4, and `loop-full` in `signoff/pending`). `CORNER=ss` or `CORNER=ff`
selects another corner. `make crossings` runs every block bench once at the range
crossings (slow and cold, fast and hot at 1.71 V, passives crossed against transistors),
and the model bench at the first two, outside CI, and writes its summary to
`build/crossings/summary.txt`. Its results are
recorded in `doc/crossings.rst`.

`make flow` takes the control logic through the stock OpenROAD flow on sky130hd at its
slow and fast corners and prints the worst setup and hold slack and the routing and
antenna violations (`doc/flow.rst`). `make noise` runs the noise budget at tt: the ring's
impulse sensitivity function and node noise, the loop's own sources from `.noise`, and the
jitter from 10 kHz to 25 MHz at 1.0 GHz (`doc/noise.rst`). `make datasheet RUN=folder`
writes `doc/datasheet.rst` from a finished sign-off run.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation, one thread a run |
| Icarus Verilog 13 | the model, the logic bench and the reset test |
| Verilator 5 | lint of the logic |
| Yosys with `read_slang` | synthesis check of the logic (no latch, no unknown cell) |
| Magic 8.3 | the oscillator's device cells, and the DRC, LVS and extraction that `signoff` runs |
| KLayout Python module | placing and wiring the oscillator, and its picture |
| SKY130 PDK under `PDK_ROOT` | device models (`sky130A`) |
| Python 3 with NumPy and pytest | measurement code and tests |

What is not met or not built yet is listed in `signoff/pending`, which CI prints.
