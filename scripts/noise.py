#!/usr/bin/env python3
# ============================================================================
# noise.py    Jitter budget bench at the 1.0 GHz lock point
# ============================================================================

import argparse
import csv
import math
import re
import resource
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import budget
import measure

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "noise"

RUNS = 2
POINTS_PER_DECADE = 20
SWEEP_LOW_HZ = 1e3
SWEEP_HIGH_HZ = 1e8
REFERENCE_FLOOR_DBC = -150.0
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

# Source, transfer to output phase, and what it is, in table order
SOURCES = (
    ("ring", "ring", "ring oscillator, extracted, impulse sensitivity and .noise"),
    ("pump", "pump", "charge pump and its reference current, .noise, weighted by t_reset fref"),
    ("r2", "r2", "filter resistor R2, 4kTR from the filter deck's value"),
    ("r4", "r4", "filter resistor R4, 4kTR from the filter deck's value"),
    ("ota", "coarse", "integrator amplifier at the integrator output, .noise"),
    ("rvc", "coarse", "R_vc, 4kTR from the filter deck's value"),
    ("vref", "coarse", "V_ref tap of the bias block, .noise"),
    ("reference", "reference", "crystal reference, -150 dBc/Hz floor assumed"),
)


class NoiseError(RuntimeError):
    pass


def log(text):
    measure.emit(f"# {text}")


# ----------------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------------

def read_spectrum(path):
    """Frequency and density columns of a wrdata file of onoise_spectrum."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NoiseError(f"cannot read {path}: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 2 or not all(re.fullmatch(NUMBER, field) for field in fields):
            raise NoiseError(f"{path}:{number}: garbled noise line {line.strip()!r}")
        rows.append((float(fields[0]), float(fields[1])))
    if len(rows) < 2:
        raise NoiseError(f"{path}: {len(rows)} noise points")
    frequency, density = (np.array(column) for column in zip(*rows))
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{path}: frequencies do not rise from above zero")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise NoiseError(f"{path}: a noise density is not positive")
    return frequency, density


def read_echo(text, name):
    found = re.findall(rf"^\s*{name}\s*=\s*({NUMBER})\s*$", text, re.MULTILINE)
    if len(found) != 1:
        raise NoiseError(f"the log gives {len(found)} values of {name}")
    return float(found[0])


def check_solver(text, name):
    """KLU gives wrong .noise results, so a run on it is refused."""
    solvers = re.findall(r"Using (\S+).* as Direct Linear Solver", text)
    if not solvers:
        raise NoiseError(f"{name}: the log names no linear solver")
    if any(solver.upper() == "KLU" for solver in solvers):
        raise NoiseError(f"{name}: ran on KLU, which breaks .noise")


# ----------------------------------------------------------------------------
# Loop values at the lock point
# ----------------------------------------------------------------------------

def loop_at_lock(values, lock):
    """Linear loop values on the lock point's band, with the lock point's own Koc."""
    import model_run

    divide = int(round(lock["divide"]))
    loop = model_run.linear_values(values, divide, band=int(round(lock["band"])))
    loop["koc"] = float(lock["koc"])
    return loop


def sources(values, loop, spectra, ring):
    """The budget's sources from the measured densities and values."""
    temperature = values["temperature"]
    fraction = values["t_reset"] * values["fref"]
    if not 0 < fraction < 1:
        raise NoiseError(f"pump conduction fraction {fraction:g} is outside 0 to 1")
    densities = {
        "ring": budget.ring_density(ring),
        "pump": budget.tabulated(*spectra["pump"], scale=fraction),
        "r2": budget.thermal(loop["r2"], temperature),
        "r4": budget.thermal(loop["r4"], temperature),
        "ota": budget.tabulated(*spectra["ota"]),
        "rvc": budget.thermal(loop["rvc"], temperature),
        "vref": budget.tabulated(*spectra["vref"]),
        "reference": budget.floor_dbc(REFERENCE_FLOOR_DBC),
    }
    return {name: (transfer, densities[name]) for name, transfer, _ in SOURCES}


# ----------------------------------------------------------------------------
# Figures and files
# ----------------------------------------------------------------------------

def print_figures(result, ring):
    measure.emit(f"jitter_ps = {result['jitter_s'] * 1e12:.4g}")
    for name, item in result["sources"].items():
        measure.emit(f"jitter_{name}_ps = {item['jitter_s'] * 1e12:.4g}",
                     f"share_{name}_pct = {item['share_pct']:.4g}")
    measure.emit(f"ring_l_1mhz_dbc = {float(ring['l_1mhz_dbc']):.4g}")


def write_files(result, directory):
    with open(Path(directory) / "noise_budget.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["source", "jitter_ps", "share_pct"])
        for name, item in result["sources"].items():
            table.writerow([name, f"{item['jitter_s'] * 1e12:.4f}", f"{item['share_pct']:.3f}"])
        table.writerow(["total", f"{result['jitter_s'] * 1e12:.4f}", "100.000"])

    names = list(result["sources"])
    total = sum(result["sources"][name]["phase"] for name in names)
    columns = [budget.dbc(result["sources"][name]["phase"]) for name in names]
    with open(Path(directory) / "phase_noise.csv", "w", newline="") as handle:
        table = csv.writer(handle)
        table.writerow(["frequency_hz"] + names + ["total"])
        count = len(result["frequency"])
        for index in sorted(set(range(0, count, 20)) | {count - 1}):
            table.writerow([f"{result['frequency'][index]:.6g}"]
                           + [f"{column[index]:.3f}" for column in columns]
                           + [f"{budget.dbc(total[index]):.3f}"])


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def run_deck(bench, name, vc):
    fields = dict(VC=f"{vc:.6g}", POINTS=POINTS_PER_DECADE, FSTART=f"{SWEEP_LOW_HZ:g}",
                  FSTOP=f"{SWEEP_HIGH_HZ:g}")
    data, seconds = bench.simulate(str(DECKS / f"loop_{name}.sp"), f"loop_{name}", fields)
    text = (bench.dir / f"loop_{name}.log").read_text(errors="replace")
    check_solver(text, name)
    return read_spectrum(data), text, seconds


def ring_noise(bench, band, vc):
    import ring_noise as ring

    workdir = bench.dir / "ring"
    workdir.mkdir(exist_ok=True)
    return ring.measure(workdir, bench.header, bench.netlist, bench.vdd, band, vc, bench.vref,
                        slots=bench.slots)


def check_ring(result):
    for key in ("frequency_hz", "white", "flicker", "l_1mhz_dbc"):
        if key not in result:
            raise NoiseError(f"the ring's result has no {key}")
        value = result[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value):
            raise NoiseError(f"the ring's {key} is {value!r}")
    return result


def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def loop_only(loop, values, spectra):
    """Log the loop's own sources when the ring's part cannot give its noise."""
    found = sources(values, loop, spectra, {"white": 1.0, "flicker": 0.0})
    del found["ring"]
    result = budget.budget(loop, found)
    log(f"the ring's phase noise could not be measured, so no jitter is given; the loop's "
        f"sources alone integrate to {result['jitter_s'] * 1e12:.3f} ps")
    for name, item in result["sources"].items():
        log(f"  {name:10s} {item['jitter_s'] * 1e12:7.3f} ps")


def main():
    import loop as loop_bench
    import model_run
    import params

    parser = argparse.ArgumentParser()
    parser.add_argument("--from", dest="source", type=Path,
                        help="take model.params and lock.params from this earlier run folder")
    options = parser.parse_args()

    started = time.monotonic()
    bench = loop_bench.Bench()
    bench.slots = loop_bench.Slots(RUNS)
    bench.slots.open()
    log(f"noise bench at {bench.corner}, {bench.vdd} V")
    log("the jitter is an estimate from simulated sensitivities and device noise, since "
        "ngspice has no periodic noise analysis and its devices are silent in transient")

    # Model parameters and the N 20 lock point
    if options.source:
        for name in ("model.params", "lock.params"):
            shutil.copy(options.source / name, bench.dir / name)
        log(f"model parameters taken from {options.source}")
        params_path = bench.dir / "model.params"
    else:
        params_path = loop_bench.model_parameters(bench)
    parameters_s = time.monotonic() - started
    values = model_run.read_params(params_path)
    values["temperature"] = params.header_temperature(Path(bench.header).read_text())
    lock = params.read_lock(bench.dir / "lock.params")
    loop = loop_at_lock(values, lock)
    band, vc = int(round(lock["band"])), float(lock["vc"])
    log(f"lock point N {loop['divide']}, band {band}, V_C {vc:.4f} V, Kof "
        f"{loop['kof'] / 1e6:.1f} MHz/V, Koc {loop['koc'] / 1e6:.0f} MHz/V, Icp "
        f"{loop['icp'] * 1e6:.1f} uA, pump fraction t_reset fref "
        f"{values['t_reset'] * values['fref']:.4f}")

    # Ring and loop decks, two runs at once
    decks_started = time.monotonic()
    cpu_started = child_cpu()
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        ring = pool.submit(ring_noise, bench, band, vc)
        runs = {name: pool.submit(run_deck, bench, name, vc)
                for name in ("pump", "ota", "vref")}
        spectra = {}
        for name, future in runs.items():
            spectra[name] = future.result()[0]
        log(f"pump current with UP and DN on {read_echo(runs['pump'].result()[1], 'icp_both_ua'):.3f} "
            "uA (mismatch)")
        try:
            ring_result = check_ring(ring.result())
        except Exception:
            loop_only(loop, values, spectra)
            raise
    log(f"ring at {ring_result['frequency_hz'] / 1e6:.1f} MHz, white {ring_result['white']:.4g} "
        f"rad2 Hz, flicker {ring_result['flicker']:.4g} rad2 Hz2")

    result = budget.budget(loop, sources(values, loop, spectra, ring_result))
    for name, _, about in SOURCES:
        log(f"{name}: {about}")
    print_figures(result, ring_result)
    log(f"worst source {budget.worst(result)}")
    write_files(result, bench.dir)
    log(f"parameters took {parameters_s / 60:.1f} min, noise decks and ring "
        f"{(time.monotonic() - decks_started) / 60:.1f} min on {RUNS} runs at once, "
        f"{(child_cpu() - cpu_started) / 60:.1f} min of ngspice CPU")
    return 0


if __name__ == "__main__":
    sys.exit(main())
