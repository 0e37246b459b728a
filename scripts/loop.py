#!/usr/bin/env python3
# ============================================================================
# loop.py    Closed-loop bench: preset, settle, ten-cycle runs
# ============================================================================

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "loop"

FREF = 50e6
PERIOD = 1 / FREF
DIVIDE = 20
TARGET = DIVIDE * FREF
WINDOW_V = 0.15
SIM_TIMEOUT_S = 1200
FULL_TIMEOUT_S = 6 * 3600

# Settling run
PHASE_ERROR_S = 2e-9
SETTLE_STOP_S = 8e-6
SETTLE_WINDOW_S = 0.5e-6
SETTLE_DRIFT_S = 5e-12

# Ten-cycle runs
CYCLES = 10
ENABLES = tuple((f"en{k}", f"v(xdut.xscint.xsw.en{k})") for k in (1, 2, 3))
WIDTHS_S = (2.5e-9, 5e-9, 10e-9)
WIDTH_MARGIN = 0.3
STEP_S = 14e-9
ALIGN_AFTER_S = 45e-9
PILOT_S = 100e-9


def log(text):
    # Log lines carry no '=' because signoff reads 'name = number' as figures
    print(f"# {text}", flush=True)


def figure(name, value, run):
    print(f"{name} = {value:.6g}", flush=True)
    log(f"{name} from run {run}")


class Bench:
    def __init__(self):
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vref = self.vdd / 2
        self.runs = 0
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    # ------------------------------------------------------------------------
    # Simulation
    # ------------------------------------------------------------------------

    def simulate(self, template, name, values, timeout=SIM_TIMEOUT_S):
        text = (DECKS / template).read_text()
        values = dict(values, HEADER=self.header, NETLIST=self.netlist, ROOT=str(ROOT),
                      OUT=f"{name}.dat")
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        missing = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
        if missing:
            raise RuntimeError(f"{name}: unfilled fields {missing}")
        deck = self.dir / f"{name}.sp"
        deck.write_text(text)

        start = time.monotonic()
        result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", deck.name],
                                cwd=self.dir, timeout=timeout,
                                stdout=subprocess.DEVNULL, stderr=subprocess.STDOUT)
        seconds = time.monotonic() - start
        log_text = (self.dir / f"{name}.log").read_text(errors="replace")
        if result.returncode != 0 or "rror" in log_text or "aborted" in log_text:
            raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
        self.runs += 1
        return self.dir / f"{name}.dat", seconds

    # ------------------------------------------------------------------------
    # Open-loop chain
    # ------------------------------------------------------------------------

    def chain(self, name, band, vc, vctrl=None, stop=35e-9, divided=False):
        bits = {f"BAND{bit}": self.vdd * ((band >> bit) & 1) for bit in range(4)}
        nsel = DIVIDE - 16
        bits.update({f"NSEL{bit}": self.vdd * ((nsel >> bit) & 1) for bit in range(3)})
        path, _ = self.simulate("chain.sp", name, dict(
            bits, VCTRL=self.vref if vctrl is None else vctrl, VC=vc, STOP=stop,
            MAXSTEP="10p"))
        t, v = measure.read_wrdata(path, ["clk_out", "fb"])
        if divided:
            edges = measure.edges_between(measure.crossings(t, v["fb"], self.vref), 15e-9, stop)
            return measure.frequency(edges) * DIVIDE
        edges = measure.edges_between(measure.crossings(t, v["clk_out"], self.vref), 15e-9, stop)
        return measure.frequency(edges)

    def band_search(self):
        cache = {}

        def at(band):
            if band not in cache:
                cache[band] = self.chain(f"band{band:02d}", band, self.vref)
                log(f"band {band}: {cache[band] / 1e6:.1f} MHz at V_C = V_ref")
            return cache[band]

        low, high = 0, 15
        while low < high:
            middle = (low + high) // 2
            if at(middle) > TARGET:
                low = middle + 1
            else:
                high = middle
        choices = [band for band in (low - 1, low) if 0 <= band <= 15]
        return min(choices, key=lambda band: abs(at(band) - TARGET))

    def bisect_vc(self, band):
        steps = iter(range(100))

        def at(vc):
            return self.chain(f"bisect{next(steps):02d}", band, vc)

        vc, f = measure.bisect(at, self.vref - WINDOW_V, self.vref + WINDOW_V,
                               TARGET, 5e-4 * TARGET)
        return vc, f

    # ------------------------------------------------------------------------
    # Settling run
    # ------------------------------------------------------------------------

    def settle(self, band, vc0, kof, koc):
        ic = {"vctrl": self.vref, "cp_out": self.vref, "c2": self.vref,
              "vc_int": vc0, "vc": vc0, "xscint.vg": self.vref}
        path, seconds = self.simulate("settle.sp", "settle", dict(
            F0=TARGET, FLOCK=TARGET, KOF=kof, KOC=koc, VCTRL0=self.vref, VC0=vc0,
            N=DIVIDE, FREF=FREF, PHASE0=-PHASE_ERROR_S * FREF,
            CIN_FINE="20f", CIN_COARSE="150f",
            IC=" ".join(f"v({node})={value:.6f}" for node, value in ic.items()),
            STOP=SETTLE_STOP_S, MAXSTEP="250p"))
        t, v = measure.read_wrdata(path, ["ref", "fb", "vctrl", "vc", "vc_int", "c2"])
        ref = measure.crossings(t, v["ref"], self.vref)
        fb = measure.crossings(t, v["fb"], self.vref)
        times, errors = measure.phase_errors(ref, fb, PERIOD)
        final = {node: float(v[node][-1]) for node in ("vctrl", "vc", "vc_int", "c2")}
        final["cp_out"] = final["vctrl"]
        final["xscint.vg"] = self.vref
        return times, errors, final, seconds

    # ------------------------------------------------------------------------
    # Whole loop on transistors
    # ------------------------------------------------------------------------

    def closed(self, name, band, ic, ref_edges, pump_on, stop, probes=(), maxstep="10p",
               timeout=SIM_TIMEOUT_S):
        bits = {f"BAND{bit}": self.vdd * ((band >> bit) & 1) for bit in range(4)}
        nsel = DIVIDE - 16
        bits.update({f"NSEL{bit}": self.vdd * ((nsel >> bit) & 1) for bit in range(3)})
        # The ring nodes start apart, which also gives the operating point a foothold
        ic = dict(ic, outp=1.3, outn=0.5)
        path, seconds = self.simulate("closed.sp", name, dict(
            bits, REF_PWL=reference_pwl(ref_edges, self.vdd, stop),
            CPEN="{vdd}" if pump_on else "0",
            IC=" ".join(f"v(xdut.{node})={value:.6f}" for node, value in ic.items()),
            STOP=stop, MAXSTEP=maxstep, PROBES=" ".join(vector for _, vector in probes)),
            timeout)
        names = ["ref", "fb", "clk_out", "vctrl", "vc", "isup"] + [name for name, _ in probes]
        t, v = measure.read_wrdata(path, names)
        return t, v, seconds


def sampling_capacitance(t, v, ref_edges, errors, vref):
    """Cs in use in each cycle, and the Cs that the last phase-error pulse calls for.

    The decisions load at the reference edge, so an early fb's pulse, which ends there,
    sets the cycle it ends in, and a late fb's pulse sets the next one. A width within
    the delay cells' tolerance of a threshold may go either way, so such a cycle has
    no expectation."""
    used, expected = [], []
    previous = 0.0
    for edge, error in zip(ref_edges, errors):
        index = min(np.searchsorted(t, edge + PERIOD / 4), len(t) - 1)
        used.append(1 + 2 * sum(int(v[f"en{k}"][index] > vref) for k in (1, 2, 3)))
        width = max(-min(error, 0.0), max(previous, 0.0))
        near = any(abs(width - w) < WIDTH_MARGIN * w for w in WIDTHS_S)
        expected.append(None if near else 1 + 2 * sum(int(width > w) for w in WIDTHS_S))
        previous = error
    return used, expected


def reference_pwl(edges, vdd, stop, edge=100e-12):
    """Rising edges at `edges`, high for half the gap to the next edge, at most 10 ns."""
    points = [(0.0, 0.0)]
    edges = list(edges)
    for index, rise in enumerate(edges):
        after = edges[index + 1] if index + 1 < len(edges) else rise + PERIOD
        high = min(PERIOD / 2, (after - rise) / 2)
        points += [(rise, 0.0), (rise + edge, vdd), (rise + high, vdd), (rise + high + edge, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def preset(bench):
    band = bench.band_search()
    vc0, f0 = bench.bisect_vc(band)
    log(f"preset band {band}, V_C {vc0:.4f} V, {f0 / 1e6:.2f} MHz (run bisect)")
    figure("preset_band", band, "band search")
    figure("preset_vc_v", vc0, "bisect")

    with ThreadPoolExecutor(max_workers=3) as pool:
        fine_up = pool.submit(bench.chain, "kof_up", band, vc0, bench.vref + 0.05)
        fine_down = pool.submit(bench.chain, "kof_down", band, vc0, bench.vref - 0.05)
        coarse_up = pool.submit(bench.chain, "koc_up", band, vc0 + 0.01)
        coarse_down = pool.submit(bench.chain, "koc_down", band, vc0 - 0.01)
        divided = pool.submit(bench.chain, "divided", band, vc0, None, 80e-9, True)
        kof = (fine_up.result() - fine_down.result()) / 0.1
        koc = (coarse_up.result() - coarse_down.result()) / 0.02
        f_divided = divided.result()
    figure("kof_mhz_per_v", kof / 1e6, "kof_up and kof_down")
    figure("koc_mhz_per_v", koc / 1e6, "koc_up and koc_down")
    preset_error = 100 * (f_divided - TARGET) / TARGET
    figure("preset_error_pct", preset_error, "divided (divider output)")
    return band, vc0, kof, koc, preset_error


def align(bench, band, ic, name):
    """Divided-clock edges of the loop held open, and the first one after start-up.

    The reference is held low and the pump is off, so nothing moves the controls and
    the ten-cycle runs, fed reference edges at these times, repeat this run's edges."""
    t, v, seconds = bench.closed(name, band, ic, [], False, PILOT_S)
    fb = measure.crossings(t, v["fb"], bench.vref)
    later = fb[fb >= ALIGN_AFTER_S]
    if len(later) == 0:
        raise RuntimeError(f"{name}: no divided edge after start-up")
    return fb, later[0], seconds


def reference_edges(fb, anchor_fb, offset, count):
    """Reference edges on every divided edge before the anchor, then `offset` early from it."""
    edges = []
    for edge in fb[fb < anchor_fb - 1e-9]:
        if edge > 1e-9 and (not edges or edge - edges[-1] > 2e-9):
            edges.append(float(edge))
    return edges + [anchor_fb - offset + index * PERIOD for index in range(count)]


def full(bench):
    """The whole transistor loop settling from the preset with the initial phase error."""
    band, vc0, _, _, _ = preset(bench)
    ic = {"vctrl": bench.vref, "cp_out": bench.vref, "c2": bench.vref, "vc_int": vc0, "vc": vc0,
          "xscint.vg": bench.vref}
    fb, anchor_fb, _ = align(bench, band, ic, "full_align")
    anchor = anchor_fb - PHASE_ERROR_S
    stop = anchor + SETTLE_STOP_S
    edges = reference_edges(fb, anchor_fb, PHASE_ERROR_S, int(SETTLE_STOP_S / PERIOD))
    # 50 steps an oscillator cycle, the least that holds frequency, to keep it to hours
    t, v, seconds = bench.closed("full", band, ic, edges, True, stop, maxstep="20p",
                                 timeout=FULL_TIMEOUT_S)
    ref = measure.crossings(t, v["ref"], bench.vref)
    times, errors = measure.phase_errors(measure.edges_between(ref, anchor - 1e-9, stop),
                                         measure.crossings(t, v["fb"], bench.vref), PERIOD)
    last = times >= times[-1] - SETTLE_WINDOW_S
    figure("full_settle_drift_ps", measure.drift(times, errors, SETTLE_WINDOW_S) * 1e12, "full")
    figure("full_static_phase_ps", abs(float(np.mean(errors[last]))) * 1e12, "full")
    figure("full_minutes", seconds / 60, "full")
    return 0


def main():
    bench = Bench()
    started = time.monotonic()
    log(f"corner {bench.corner}, {bench.vdd} V, N {DIVIDE}, target {TARGET / 1e6:.0f} MHz")
    if "--full" in sys.argv[1:]:
        return full(bench)

    band, vc0, kof, koc, preset_error = preset(bench)
    # Settling run, fitted oscillator and divider
    times, errors, final, settle_s = bench.settle(band, vc0, kof, koc)
    drift = measure.drift(times, errors, SETTLE_WINDOW_S)
    last = times >= times[-1] - SETTLE_WINDOW_S
    static_phase = float(np.mean(errors[last]))
    settled = drift < SETTLE_DRIFT_S
    figure("settle_drift_ps", drift * 1e12, "settle")
    if settled:
        figure("static_phase_ps", abs(static_phase) * 1e12, "settle")
    else:
        log(f"static phase not given: the settling run still drifts, mean {static_phase * 1e12:.1f} ps")
    figure("settle_minutes", settle_s / 60, "settle")
    log(f"settled state: " + ", ".join(f"{k} {v:.4f} V" for k, v in final.items()))

    # Pilot of the whole transistor loop, pump off, for alignment
    ic = dict(final)
    pilot_fb, anchor_fb, pilot_s = align(bench, band, ic, "pilot")
    anchor = anchor_fb - static_phase
    projection = pilot_s * (SETTLE_STOP_S / PILOT_S) / 60
    figure("pilot_projection_min", projection, "pilot")

    # Ten-cycle runs: locked, late and early steps
    base = reference_edges(pilot_fb, anchor_fb, static_phase, CYCLES + 2)
    first = len(base) - (CYCLES + 2)
    stop = anchor + (CYCLES + 1) * PERIOD + 2e-9

    def shifted(step):
        return [edge + (step if index > first else 0.0) for index, edge in enumerate(base)]

    cases = {"locked": 0.0, "late": -STEP_S, "early": STEP_S}
    with ThreadPoolExecutor(max_workers=3) as pool:
        futures = {case: pool.submit(bench.closed, f"ten_{case}", band, ic, shifted(step),
                                     True, stop + max(step, 0.0), ENABLES)
                   for case, step in cases.items()}
        results = {case: future.result() for case, future in futures.items()}

    # Locked run: count, frequency, power, spur
    t, v, _ = results["locked"]
    ref = measure.crossings(t, v["ref"], bench.vref)
    window = measure.edges_between(ref, anchor - 1e-9, stop)[:CYCLES + 1]
    clk = measure.crossings(t, v["clk_out"], bench.vref)
    counts = measure.counts_per_cycle(window, clk)
    inside = measure.edges_between(clk, window[0], window[-1])
    f_locked = measure.frequency(inside)
    frequency_error = 100 * (f_locked - TARGET) / TARGET
    keep = (t >= window[0]) & (t <= window[-1])
    power = -measure.time_average(t[keep], v["isup"][keep]) * bench.vdd
    spur = measure.spur_dbc(t[keep], v["clk_out"][keep], TARGET, FREF)
    _, locked_errors = measure.phase_errors(window, measure.crossings(t, v["fb"], bench.vref), PERIOD)
    log(f"counts per reference cycle (run ten_locked): {counts}")
    figure("count_min", min(counts), "ten_locked")
    figure("count_max", max(counts), "ten_locked")
    figure("frequency_error_pct", frequency_error, "ten_locked")
    figure("locked_phase_ps", measure.worst_magnitude(locked_errors) * 1e12, "ten_locked")
    figure("power_mw", power * 1e3, "ten_locked")
    if settled:
        figure("spur_dbc", spur, "ten_locked")
    else:
        log(f"spur not given: the loop had not settled, {spur:.1f} dBc in run ten_locked")

    # Step runs: the correction must have the right sign
    corrects = {}
    for case in ("late", "early"):
        t, v, _ = results[case]
        ref = measure.crossings(t, v["ref"], bench.vref)
        fb = measure.crossings(t, v["fb"], bench.vref)
        window = measure.edges_between(ref, anchor + 1e-9, stop + 30e-9)[:CYCLES]
        following = measure.edges_between(fb, anchor + static_phase + 1e-9, stop + 30e-9)
        step_errors = measure.paired_errors(window, following)
        sign = 1.0 if case == "late" else -1.0
        vctrl_move = float(v["vctrl"][-1] - v["vctrl"][np.searchsorted(t, window[0])])
        shrinks = abs(step_errors[-1]) < abs(step_errors[0]) and sign * step_errors[0] > 0
        corrects[case] = int(shrinks and sign * vctrl_move > 0)
        log(f"{case} step phase errors in ps (run ten_{case}): "
            + " ".join(f"{e * 1e12:.0f}" for e in step_errors))
        used, expected = sampling_capacitance(t, v, window, step_errors, bench.vref)
        log(f"{case} step sampling capacitance in Cs (run ten_{case}): used {used}, "
            f"expected from the previous cycle's width {expected}")
        mismatches = sum(1 for u, e in zip(used, expected) if e is not None and u != e)
        figure(f"step_{case}_cs_max", max(used), f"ten_{case}")
        figure(f"step_{case}_cs_mismatches", mismatches, f"ten_{case}")
        figure(f"step_{case}_corrects", corrects[case], f"ten_{case}")
        figure(f"step_{case}_vctrl_mv", vctrl_move * 1e3, f"ten_{case}")

    locked = (settled and min(counts) == DIVIDE and max(counts) == DIVIDE
              and abs(frequency_error) < 0.1 and abs(preset_error) < 0.1)
    figure("locked", int(locked), "settle and ten_locked")
    figure("bench_minutes", (time.monotonic() - started) / 60, "all")
    return 0


if __name__ == "__main__":
    sys.exit(main())
