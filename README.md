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
| bias | `analog/bias.spice` | beta-multiplier reference, V/R pump current, V_ref and window thresholds |
| pfd | `analog/pfd.spice` | NAND phase-frequency detector with a reset delay |
| cp | `analog/cp.spice` | current-steering charge pump with a replica-biased dummy branch |
| lf | `analog/lf.spice` | third-order fine filter and the V_C low-pass, res_high_po and cap_mim_m3_1 |
| vco | `analog/vco.spice` | three-stage differential ring, fine and coarse tails, 4-bit MIM band |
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

## 2. Results

RESULTS

## 3. Use

Two commands set up and check everything on a fresh machine:

```
make loop      # the closed loop at the typical corner, printing its figures
make test      # the unit tests and the whole sign-off run
```

`.ci/run` installs the packages that these need and runs `make test`. Each block's own
testbench is a make target (`make bench-vco`, `make bench-cp`, ..., or `make benches`),
`make linear` gives the loop's bandwidth and peaking from the measured block values, and
`make loop-full` runs the whole transistor loop through its settling, which takes about
two hours at the typical corner. `CORNER=ss` or `CORNER=ff` selects another corner.

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off command; only a last line of `SIGNOFF PASS` is signed off |
| ngspice 45 | every simulation, one thread a run |
| SKY130 PDK under `PDK_ROOT` | device models (`sky130A`) |
| Python 3 with NumPy and pytest | measurement code and tests |

What is not met or not built yet is listed in `signoff/pending`, which CI prints.
