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
V_C near V_ref at every corner. The technique follows *A 4.2 GHz PLL Frequency Synthesizer
with an Adaptively Tuned Coarse Loop* (Wu, Hanumolu, Mayaram and Moon), Sections III
and IV.B.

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
       └──► bias: beta multiplier, V/R pump current, V_ref and window ladder
```

Every block is a hand-written SPICE subcircuit in `analog/`, one block a file, on the
kit's devices. The table lists them.

| Block | File | Function |
|---|---|---|
| bias | `analog/bias.spice` | beta-multiplier reference, pump current from a coarse-tail replica, V_ref and window thresholds |
| pfd | `analog/pfd.spice` | NAND phase-frequency detector with a reset delay |
| cp | `analog/cp.spice` | current-steering charge pump with a replica-biased dummy branch |
| lf | `analog/lf.spice` | third-order fine filter and the V_C low-pass, res_high_po and cap_mim_m3_1 |
| vco | `analog/vco.spice` | three-stage differential ring, V-to-I fine path, coarse tails, 4-bit MIM band |
| buf | `analog/buf.spice` | self-biased differential-to-CMOS buffer for clk_out and the prescaler |
| presc | `analog/presc.spice` | TSPC 2/3 dual-modulus prescaler |
| div | `analog/div.spice` | pulse-swallow counters, N = 16 + nsel |
| clkgen | `analog/clkgen.spice` | non-overlapping two-phase clock |
| dly | `analog/dly.spice` | current-starved 2.5 ns delay cell |
| scsw | `analog/scsw.spice` | XOR, width detectors, decisions and the sampling capacitors |
| ota | `analog/ota.spice` | folded-cascode integrator amplifier |
| vcwin | `analog/vcwin.spice` | clocked window comparators on the integrator output |
| scint | `analog/scint.spice` | adaptive integrator (parent) |
| cuplin | `analog/cuplin.spice` | whole loop (parent) |

The control logic is synthesisable SystemVerilog in `logic/`, on the reference clock: a
start-up sequencer, a frequency-count band search that fills a band table for every
divide ratio, a V_C window monitor, lock detection and a register block, whose map is in
`doc/registers.rst`. The real-number model of the loop, `model/cuplin_model.sv`, takes
its parameters from block simulations at each corner (`scripts/params.py`) and runs in
Icarus Verilog with no event at oscillator rate.

## 2. Results

The table below is `build/signoff/cuplin/spec/table.md` of the clean-clone CI run of
commit a27966c (`signoff run signoff/cuplin.toml`, last line `SIGNOFF OPEN`). Every
figure in it comes from the schematic with estimated wire loads. Nothing is extracted yet,
and no figure comes from the model, which is not built yet. A row that is not measured has
its reason in `signoff/pending`.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| lowest frequency covered by the bands over the V_C window (transistors) | at most 800 | 319.04 | MHz | ff | 121.58 | 319.04 | met on the schematic |
| highest frequency covered by the bands over the V_C window (transistors) | at least 1000 | 1588.7 | MHz | ss | 1588.7 | 2846 | met on the schematic |
| worst overlap of neighbouring bands, as a share of the narrower span (transistors) | at least 10 | 78.029 | % | ff | 78.029 | 83.861 | met on the schematic |
| relock after a divide step from 18 to 19, to 0.1% in frequency and 1 ns of phase (model) | at most 10 |  | us |  |  |  | not measured |
| relock after a divide step from 18 to 19, stretch goal (model) | at most 5 |  | us |  |  |  | not measured (stretch) |
| fine-loop -3 dB bandwidth at every divide ratio from 16 to 20 (model) | at least 1.5, at most 3 |  | MHz |  |  |  | not measured |
| closed-loop jitter peaking at every divide ratio from 16 to 20 (model) | at most 1.5 |  | dB |  |  |  | not measured |
| R3C3 over (Koc/Kof) R2C2 with Cs alone, from block benches (model) | at least 1 |  |  |  |  |  | not measured |
| start-up, band search and lock from reset at every divide ratio, logic around the model | at least 1 |  |  |  |  |  | not measured |
| closed loop locks from preset V_C with a phase error, typical corner (transistors) | at least 1 | 1 |  | tt | 1 | 1 | met on the schematic |
| closed loop locks from preset V_C with a phase error at every corner (transistors) | at least 1 |  |  |  |  |  | not measured |
| magnitude of the static phase error at the PFD in lock (transistors) | at most 150 |  | ps |  |  |  | not measured |
| model against transistors on the response to the same phase step | at most 20 |  | % |  |  |  | not measured |
| supply power in lock at 1.0 GHz (transistors) | at most 14 | 4.0622 | mW | tt | 4.0622 | 4.0622 | met on the schematic |
| reference spur in lock at 1.0 GHz, extracted oscillator (transistors) | at most -35 |  | dBc |  |  |  | not measured |
| output duty cycle at 1.0 GHz into 20 fF, mismatch samples (VCO and buffer bench) | at least 47, at most 53 | 50.971 | % | tt sample 4 | 49.842 | 50.971 | met on the schematic |
| output duty cycle at 1.0 GHz into 20 fF at every corner (VCO and buffer bench) | at least 47, at most 53 | 50.97 | % | ff | 50.335 | 50.97 | met on the schematic |
| rms jitter from 10 kHz to 25 MHz at 1.0 GHz, estimated from the noise budget | at most 12 |  | ps |  |  |  | not measured |
| rms jitter from 10 kHz to 25 MHz at 1.0 GHz, stretch goal (noise budget) | at most 10 |  | ps |  |  |  | not measured (stretch) |
| failed checks of the self-checking logic bench around the model | at most 0 |  |  |  |  |  | not measured |
| cases run by the logic bench | at least 8 |  |  |  |  |  | not measured |
| a band search that cannot succeed ends with its failure flag set, and nothing hangs | at least 1 |  |  |  |  |  | not measured |
| outputs still unknown after reset | at most 0 |  |  |  |  |  | not measured |
| worst setup slack of the routed logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| worst hold slack of the routed logic, slow and fast corners, 5% derate | at least 0 |  | ns |  |  |  | not measured |
| routing, DRC and antenna violations of the routed logic | at most 0 |  |  |  |  |  | not measured |

The loop bench's own figures at each corner are recorded in `doc/loop.rst`, and the
model bench's in `doc/model.rst`. In the loop bench at tt (schematic, run of commit
1ca94a4) the loop locks with a static phase error of 12.4 ps, 4.72 mW and a reference spur
of -87 dBc. Both 14 ns steps switch in 7 Cs and correct with the right sign, and the model
follows them within 1.4% (late) and 7.4% (early). The model differs from the settling run
by 74%, and at ss the settling run still drifts by 7.1 ps over its last 0.5 us, so lock,
static phase and model agreement stay open. The model bench (schematic parameters) meets
relock, peaking, coarse margin and cold start at every corner, and bandwidth everywhere
except N = 19 at ss (1.43 MHz).

## 3. Use

Two commands set up and check everything on a fresh machine:

```
make loop      # the closed loop at the typical corner, printing its figures
make test      # the unit tests and the whole sign-off run
```

`.ci/run` installs the packages that these need and runs `make test`. Each block's own
testbench is a make target (`make bench-vco`, `make bench-cp`, ..., or `make benches`).
`make model` runs the logic bench and the model bench (parameters measured at the corner,
then bandwidth, peaking, relock, coarse margin and cold start on the model). `make linear`
gives the loop's bandwidth and peaking from the block benches by linear analysis, and
`make loop-full` runs the whole transistor loop through its settling, which the pilot run
projects at about four and a half hours at the typical corner. `CORNER=ss` or `CORNER=ff`
selects another corner. `make crossings` runs every block bench once at the range
crossings (slow and cold, fast and hot at 1.71 V, passives crossed against transistors),
outside CI, and writes its summary to `build/crossings/summary.txt`.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation, one thread a run |
| Icarus Verilog 13 | the model, the logic bench and the reset test |
| Verilator 5 | lint of the logic |
| Yosys with `read_slang` | synthesis check of the logic (no latch, no unknown cell) |
| SKY130 PDK under `PDK_ROOT` | device models (`sky130A`) |
| Python 3 with NumPy and pytest | measurement code and tests |

What is not met or not built yet is listed in `signoff/pending`, which CI prints.
