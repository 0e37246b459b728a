#!/usr/bin/env python3
# ============================================================================
# ring_noise.py    Ring phase noise from its impulse sensitivity
# ============================================================================

import argparse
import contextlib
import csv
import math
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

import measure as waveform
import params

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "noise"

# ----------------------------------------------------------------------------
# Run lengths and kicks
# ----------------------------------------------------------------------------

TARGET_HZ = 1.0e9
STEPS_PER_CYCLE = 200
WARM_CYCLES = 60
SETTLE_CYCLES = 38
FIT_CYCLES = 10
GUARD_CYCLES = 2
SLOT_CYCLES = SETTLE_CYCLES + FIT_CYCLES + GUARD_CYCLES
TAIL_CYCLES = 3
PARTS = 2

# The settling gap is 38 cycles because a kick also moves the tail nodes,
# whose 1 pF capacitors recover through the 10 kohm floor resistors (10 ns).
# The guard keeps a kick whose phase wraps past a crossing clear of the next.
KICK_RISE_S = 1e-12
KICK_FLAT_S = 2e-12

# About 1% of C_node times the node swing (about 180 fF and 1.25 V on the
# signal nodes, 1 pF and a few tens of mV on the tail nodes)
KICK_CHARGE_C = {"outp": 2e-15, "s1p": 2e-15, "s2p": 2e-15, "t1": 0.5e-15}

RING_NODES = ("outp", "outn", "s1p", "s1n", "s2p", "s2n", "t1", "t2", "t3")
INNER_PORTS = ("s1p", "s1n", "s2p", "s2n", "t1", "t2", "t3")

# Kicked node of each class, and the node whose shift gives a tail's shift
REFERENCE = {"outp": "outp", "outn": "outp", "s1p": "s1p", "s1n": "s1p",
             "s2p": "s1p", "s2n": "s1p", "t1": "t1", "t2": "t1", "t3": "t1"}
TAIL_STAGE = {"t1": "s1p", "t2": "s2p", "t3": "outp"}

# ----------------------------------------------------------------------------
# Bias points and noise
# ----------------------------------------------------------------------------

BIAS_POINTS = 12
PHASE_GRID = 360
NOISE_START_HZ = 1e3
NOISE_STOP_HZ = 1e9
PER_DECADE = 5
FIT_STOP_HZ = 25e6
FLICKER_EXPONENTS = np.round(np.arange(0.6, 1.801, 0.01), 2)

# Every density here is one-sided. S_phi(f) = white/f^2 + flicker/f^3 in
# rad^2/Hz, and L(f) = S_phi(f)/2.
OFFSET_HZ = 1e6


class RingNoiseError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Kick plan
# ----------------------------------------------------------------------------

def kick_plan():
    """(node, charge scale, planned phase) a slot; a node of None is a null slot."""
    plan = [("outp", 1.0, k / 20) for k in range(20)]
    plan += [("s1p", 1.0, (k + 0.5) / 10) for k in range(10)]
    plan += [("t1", 1.0, k / 8) for k in range(8)]
    plan += [("s2p", 1.0, (k + 0.25) / 4) for k in range(4)]
    plan += [("outp", -2.0, (k + 0.1) / 4) for k in range(4)]
    plan += [(None, 0.0, 0.5), (None, 0.0, 0.0)]
    return plan


def kick_times(slots, frequency):
    """Planned centre of every kick in one part, from the start of the run."""
    return [(WARM_CYCLES + index * SLOT_CYCLES + phase) / frequency
            for index, (_, _, phase) in enumerate(slots)]


def kick_sources(slots, centres):
    """One PWL current source into each kicked node, a trapezoid per kick."""
    lines = []
    for node in KICK_CHARGE_C:
        points = ["0 0"]
        for (kicked, scale, _), centre in zip(slots, centres):
            if kicked != node:
                continue
            amplitude = scale * KICK_CHARGE_C[node] / (KICK_RISE_S + KICK_FLAT_S)
            start = centre - KICK_FLAT_S / 2 - KICK_RISE_S
            edges = (start, start + KICK_RISE_S, start + KICK_RISE_S + KICK_FLAT_S,
                     start + 2 * KICK_RISE_S + KICK_FLAT_S)
            points += [f"{edges[0]:.6e} 0", f"{edges[1]:.6e} {amplitude:.6e}",
                       f"{edges[2]:.6e} {amplitude:.6e}", f"{edges[3]:.6e} 0"]
        if len(points) > 1:
            lines.append(f"ikick_{node} 0 {node} pwl(")
            lines += [f"+ {point}" for point in points]
            lines.append("+ )")
    return "\n".join(lines)


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

def ring_subcircuit(netlist):
    """The netlist's ring as vco_nodes, with its inner nodes brought out."""
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise RingNoiseError(f"cannot read {netlist}: {error}") from error
    body = params.subcircuit(text, "vco")
    ports = "vdd vss vctrl vc band3 band2 band1 band0 outp outn " + " ".join(INNER_PORTS)
    for node in INNER_PORTS:
        if not any(node in line.split() for line in body):
            raise RingNoiseError(f"the ring in {netlist} has no node {node}")
    return "\n".join([f".subckt vco_nodes {ports}", *body, ".ends vco_nodes", ""])


def band_bits(band, vdd):
    if not 0 <= int(band) < params.BANDS or int(band) != band:
        raise RingNoiseError(f"band {band} is not one of 0 to {params.BANDS - 1}")
    return {f"BIT{bit}": f"{vdd * ((int(band) >> bit) & 1):g}" for bit in range(4)}


def run_deck(workdir, template, name, values, slots=None):
    text = (DECKS / template).read_text()
    for key, value in values.items():
        text = text.replace(f"@{key}@", str(value))
    missing = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
    if missing:
        raise RingNoiseError(f"{name}: unfilled fields {missing}")
    (workdir / f"{name}.sp").write_text(text)

    with slots.hold() if slots else contextlib.nullcontext():
        result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", f"{name}.sp"],
                                cwd=workdir, stdout=subprocess.DEVNULL,
                                stderr=subprocess.STDOUT)
    log_text = (workdir / f"{name}.log").read_text(errors="replace")
    errors = [line for line in log_text.splitlines()
              if "rror" in line or "aborted" in line]
    if result.returncode != 0 or errors:
        raise RingNoiseError(f"{name}: ngspice failed, see {name}.log")
    if "Using SPARSE" not in log_text:
        raise RingNoiseError(f"{name}: not run on the Sparse solver, and KLU breaks .noise")
    return log_text


def read_columns(path, width, rows=None):
    """Columns of a wrdata file, `rows` of them where ngspice pads the end."""
    try:
        lines = [line.split() for line in Path(path).read_text().splitlines() if line.strip()]
    except OSError as error:
        raise RingNoiseError(f"cannot read {path}: {error}") from error
    if rows is not None:
        lines = lines[:rows]
    if not lines or (rows is not None and len(lines) < rows):
        raise RingNoiseError(f"{path} holds too few rows")
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise RingNoiseError(f"{path}:{number}: {len(fields)} columns, expected {width}")
    try:
        data = np.array(lines, dtype=float)
    except ValueError as error:
        raise RingNoiseError(f"{path}: {error}") from error
    if not np.all(np.isfinite(data)):
        raise RingNoiseError(f"{path} holds a value that is not finite")
    return data


# ----------------------------------------------------------------------------
# Crossings and phase shifts
# ----------------------------------------------------------------------------

def rising_crossings(time_s, value, level=0.0):
    """Rising crossings of `level`, each from a cubic in time through four samples."""
    shifted = np.asarray(value) - level
    index = np.nonzero((shifted[:-1] < 0) & (shifted[1:] >= 0))[0]
    index = index[(index >= 1) & (index + 2 < len(shifted))]
    result = []
    for k in index:
        samples = slice(k - 1, k + 3)
        v, t = shifted[samples], np.asarray(time_s)[samples]
        if np.all(np.diff(v) > 0):
            weights = [np.prod([(0 - v[m]) / (v[j] - v[m]) for m in range(4) if m != j])
                       for j in range(4)]
            result.append(float(np.dot(weights, t)))
        else:
            result.append(float(t[1] - v[1] * (t[2] - t[1]) / (v[2] - v[1])))
    return np.array(result)


def phase_shift(crossings, kick_time, next_kick=math.inf):
    """Phase shift (rad), kick phase (cycles) and period of one kick.

    Lines with one slope and one curvature are fitted through the crossings
    before and after the kick, and the step between them is the shift. A later
    crossing after the kick is a phase lag and reads negative."""
    crossings = np.asarray(crossings, dtype=float)
    before = np.nonzero(crossings < kick_time)[0]
    if len(before) < FIT_CYCLES:
        raise RingNoiseError(f"kick at {kick_time:.4e} s has {len(before)} crossings before it")
    last = before[-1]
    first_after = last + SETTLE_CYCLES + 1
    stop = first_after + FIT_CYCLES
    if stop > len(crossings) or crossings[stop - 1] >= next_kick:
        raise RingNoiseError(f"kick at {kick_time:.4e} s has too few crossings after it")

    index = np.r_[np.arange(last - FIT_CYCLES + 1, last + 1), np.arange(first_after, stop)]
    cycles = (index - last).astype(float)
    after = (index >= first_after).astype(float)
    design = np.column_stack([np.ones_like(cycles), cycles, cycles ** 2, after])
    origin, period, _, step = np.linalg.lstsq(design, crossings[index], rcond=None)[0]
    if not period > 0:
        raise RingNoiseError(f"kick at {kick_time:.4e} s: period {period:g} s")
    phase = ((kick_time - origin) / period) % 1.0
    return -2 * math.pi * step / period, phase, period


# ----------------------------------------------------------------------------
# Waveform shifts between nodes
# ----------------------------------------------------------------------------

def periodic_samples(time_s, value, start, period, count=PHASE_GRID):
    grid = start + period * np.arange(count) / count
    return np.interp(grid, time_s, value)


def node_shift(reference, other):
    """Delay of `other` behind `reference` in cycles, both one period sampled alike.

    Returns the delay and the rms difference left after the shift, over the
    reference's own rms swing."""
    a = np.asarray(reference) - np.mean(reference)
    b = np.asarray(other) - np.mean(other)
    count = len(a)
    correlation = np.real(np.fft.ifft(np.fft.fft(b) * np.conj(np.fft.fft(a))))
    peak = int(np.argmax(correlation))
    left, centre, right = correlation[peak - 1], correlation[peak], correlation[(peak + 1) % count]
    bend = left - 2 * centre + right
    offset = 0.5 * (left - right) / bend if bend < 0 else 0.0
    delay = ((peak + offset) / count) % 1.0
    phases = np.arange(count) / count
    moved = np.interp(phases - delay, phases, a, period=1.0)
    residual = float(np.sqrt(np.mean((b - moved) ** 2)) / np.sqrt(np.mean(a ** 2)))
    return delay, residual


# ----------------------------------------------------------------------------
# Noise densities
# ----------------------------------------------------------------------------

def separate_flicker(frequency_hz, density, stop_hz=FIT_STOP_HZ, pivot_hz=OFFSET_HZ):
    """White floor (A^2/Hz), flicker at 1 Hz (A^2) and exponent of S = white + k/f^a.

    The fit weighs every point by its own density, so the floor and the
    flicker part are both held to a relative error. The kit's flicker slopes
    are not exactly 1/f, so the 1 Hz value returned is that of the 1/f line
    through the fitted flicker density at pivot_hz. The worst relative misfit
    over the fitted span is returned last."""
    frequency_hz = np.asarray(frequency_hz, dtype=float)
    density = np.asarray(density, dtype=float)
    if frequency_hz.shape != density.shape or np.any(np.diff(frequency_hz) <= 0):
        raise RingNoiseError("noise frequencies that do not rise")
    use = frequency_hz <= stop_hz
    if np.count_nonzero(use) < 4:
        raise RingNoiseError("fewer than four noise points to fit")
    if np.any(density[use] <= 0):
        raise RingNoiseError("a noise density that is not positive")
    f, s = frequency_hz[use], density[use]

    best = None
    for exponent in FLICKER_EXPONENTS:
        design = np.column_stack([np.ones_like(f), f ** -exponent]) / s[:, None]
        white, flicker = np.clip(np.linalg.lstsq(design, np.ones_like(f), rcond=None)[0],
                                 0, None)
        misfit = float(np.max(np.abs((white + flicker * f ** -exponent) / s - 1)))
        if best is None or misfit < best[3]:
            best = (float(white), float(flicker), float(exponent), misfit)
    white, flicker, exponent, misfit = best
    return white, flicker * pivot_hz ** (1 - exponent), exponent, misfit


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------

def combine(isf_phase, isf, bias_phase, white, flicker_1hz, delay=0.0, grid=PHASE_GRID):
    """White (rad^2 Hz) and flicker (rad^2 Hz^2) coefficients of one node.

    isf is in rad/C at isf_phase (cycles), white in A^2/Hz and flicker_1hz in
    A^2 at bias_phase; the node's ISF is the sampled one delayed by `delay`
    cycles. Both are interpolated around the cycle before the means are taken."""
    phases = np.arange(grid) / grid
    h = np.interp(phases - delay, np.asarray(isf_phase) % 1.0, isf, period=1.0)
    s_white = np.interp(phases, np.asarray(bias_phase) % 1.0, white, period=1.0)
    s_flicker = np.interp(phases, np.asarray(bias_phase) % 1.0,
                          np.sqrt(flicker_1hz), period=1.0)
    if np.any(s_white < 0):
        raise RingNoiseError("a white density that is negative")
    scale = (2 * math.pi) ** 2
    return (float(np.mean(h ** 2 * s_white) / scale),
            float(np.mean(h * s_flicker) ** 2 / scale))


def spot_dbc(white, flicker, offset_hz=OFFSET_HZ):
    s_phi = white / offset_hz ** 2 + flicker / offset_hz ** 3
    return 10 * math.log10(s_phi / 2)


# ----------------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------------

def isf_run(workdir, fields, frequency, slots):
    """Run both halves of the kick plan side by side; the kick records and window."""
    from concurrent.futures import ThreadPoolExecutor

    plan = kick_plan()
    parts = [plan[index::PARTS] for index in range(PARTS)]
    tstep = 1 / (STEPS_PER_CYCLE * frequency)

    def one(number):
        part = parts[number]
        centres = kick_times(part, frequency)
        stop = (WARM_CYCLES + len(part) * SLOT_CYCLES + FIT_CYCLES + TAIL_CYCLES) / frequency
        name = f"isf{number}"
        log_text = run_deck(workdir, "ring_isf.sp", name, dict(
            fields, KICKS=kick_sources(part, centres), TSTEP=f"{tstep:.6e}",
            TSTOP=f"{stop:.6e}", OUT=name,
            WINDOW_START=f"{(WARM_CYCLES - 5) / frequency:.6e}",
            WINDOW_STOP=f"{(WARM_CYCLES - 1) / frequency:.6e}"), slots)
        match = re.search(r"^window_rows\s+(\d+)", log_text, re.MULTILINE)
        if not match:
            raise RingNoiseError(f"{name}: no window length in its log")
        return part, centres, name, int(match.group(1))

    with ThreadPoolExecutor(max_workers=PARTS) as pool:
        results = list(pool.map(one, range(PARTS)))

    records, steps = [], []
    for part, centres, name, rows in results:
        data = read_columns(workdir / f"{name}_diff", 2)
        time_s, diff = data[:, 0], data[:, 1]
        steps.append(len(time_s) / (time_s[-1] * frequency))
        crossings = rising_crossings(time_s, diff)
        for index, ((node, scale, _), centre) in enumerate(zip(part, centres)):
            following = centres[index + 1] if index + 1 < len(centres) else math.inf
            shift, phase, period = phase_shift(crossings, centre, following)
            records.append(dict(part=name, node=node or "none", scale=scale,
                                charge_c=scale * KICK_CHARGE_C.get(node, 0.0),
                                time_s=centre, phase=phase, period_s=period,
                                shift_rad=shift, step_v=diff_step(time_s, diff, centre, period)))
    if min(steps) < STEPS_PER_CYCLE:
        raise RingNoiseError(f"{min(steps):.0f} steps a cycle, fewer than {STEPS_PER_CYCLE}")

    window = read_columns(workdir / f"{results[0][2]}_nodes", 2 * (1 + len(RING_NODES)),
                          rows=results[0][3])
    nodes = {node: window[:, 2 * index + 3] for index, node in enumerate(RING_NODES)}
    return records, window[:, 1], nodes


def diff_step(time_s, diff, centre, period, margin=4e-12):
    """Jump of outp - outn across a kick, less the same span one period earlier."""
    before, after = centre - KICK_FLAT_S / 2 - KICK_RISE_S - margin, centre + KICK_FLAT_S / 2 + KICK_RISE_S + margin
    at = np.interp([before - period, after - period, before, after], time_s, diff)
    return float((at[3] - at[2]) - (at[1] - at[0]))


def bias_points(time_s, nodes):
    """Node voltages at BIAS_POINTS phases of one unkicked period, and that period."""
    diff = nodes["outp"] - nodes["outn"]
    crossings = rising_crossings(time_s, diff)
    if len(crossings) < 2:
        raise RingNoiseError("the unkicked window holds less than one period")
    start, period = crossings[-2], crossings[-1] - crossings[-2]
    times = start + period * np.arange(BIAS_POINTS) / BIAS_POINTS
    voltages = {node: np.interp(times, time_s, value) for node, value in nodes.items()}
    waves = {node: periodic_samples(time_s, value, start, period) for node, value in nodes.items()}
    return voltages, waves, period


def node_delays(waves):
    """Each node's delay behind the kicked node of its class, with its misfit."""
    result = {}
    for node in RING_NODES:
        if node.startswith("t"):
            stage = TAIL_STAGE[node]
            delay, residual = node_shift(waves[TAIL_STAGE["t1"]], waves[stage])
            _, tail_residual = node_shift(waves["t1"], waves[node])
            result[node] = (delay, tail_residual)
        else:
            result[node] = node_shift(waves[REFERENCE[node]], waves[node])
    return result


def noise_run(workdir, fields, voltages, slots):
    values = dict(fields, OUT="bias", PER_DECADE=PER_DECADE,
                  FSTART=f"{NOISE_START_HZ:g}", FSTOP=f"{NOISE_STOP_HZ:g}")
    values.update({f"V_{node.upper()}": " ".join(f"{v:.6f}" for v in voltages[node])
                   for node in RING_NODES})
    run_deck(workdir, "ring_bias.sp", "bias", values, slots)
    expected = int(round(PER_DECADE * math.log10(NOISE_STOP_HZ / NOISE_START_HZ))) + 1
    densities = {}
    for point in range(BIAS_POINTS):
        for node in RING_NODES:
            data = read_columns(workdir / f"bias_{point}_{node}", 2)
            if len(data) != expected:
                raise RingNoiseError(f"bias_{point}_{node}: {len(data)} frequencies, "
                                     f"expected {expected}")
            densities[point, node] = (data[:, 0], data[:, 1] ** 2)
    return densities


def measure(workdir, header, netlist, vdd, band, vc, vctrl, slots=None):
    """Free-running ring phase noise at its lock point, from kicks and .noise."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    (workdir / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    for path in (header, netlist):
        text = Path(path).read_text()
        if re.search(r"^\s*\.options?\b.*\bklu\b", text, re.IGNORECASE | re.MULTILINE):
            raise RingNoiseError(f"{path} sets KLU, which breaks .noise")
    (workdir / "ring_nodes.spice").write_text(ring_subcircuit(netlist))
    fields = dict(params.wire_fields(), **band_bits(band, vdd), HEADER=header,
                  NETLIST=netlist, RING=workdir / "ring_nodes.spice",
                  VC=f"{vc:.6f}", VCTRL=f"{vctrl:.6f}")
    cpu_start = resource.getrusage(resource.RUSAGE_CHILDREN)
    wall_start = time.monotonic()

    # Kicks
    records, window_time, window_nodes = isf_run(workdir, fields, TARGET_HZ, slots)
    voltages, waves, period = bias_points(window_time, window_nodes)
    delays = node_delays(waves)

    isf = {}
    for node in KICK_CHARGE_C:
        rows = [r for r in records if r["node"] == node and r["scale"] == 1.0]
        isf[node] = (np.array([r["phase"] for r in rows]),
                     np.array([r["shift_rad"] / r["charge_c"] for r in rows]))

    # Node noise
    densities = noise_run(workdir, fields, voltages, slots)
    bias_phase = np.arange(BIAS_POINTS) / BIAS_POINTS
    fitted = {key: separate_flicker(*value) for key, value in densities.items()}

    # Combination
    white_total, flicker_total, per_node = 0.0, 0.0, {}
    for node in RING_NODES:
        reference = REFERENCE[node]
        delay = (delays[node][0] - delays[reference][0]) % 1.0
        if node.startswith("t"):
            delay = (delays[node][0] - delays["t1"][0]) % 1.0
        white = np.array([fitted[p, node][0] for p in range(BIAS_POINTS)])
        flicker = np.array([fitted[p, node][1] for p in range(BIAS_POINTS)])
        phases, values = isf[reference]
        node_white, node_flicker = combine(phases, values, bias_phase, white, flicker, delay)
        per_node[node] = dict(delay=delay, misfit=delays[node][1],
                              white=node_white, flicker=node_flicker)
        white_total += node_white
        flicker_total += node_flicker

    cpu_end = resource.getrusage(resource.RUSAGE_CHILDREN)
    write_tables(workdir, records, densities, fitted, voltages, per_node)
    result = summary(records, isf, waves, period, per_node, white_total, flicker_total)
    result["flicker_exponent"] = float(np.median([value[2] for value in fitted.values()]))
    result["noise_fit_misfit"] = float(max(value[3] for value in fitted.values()))
    result["ngspice_cpu_s"] = (cpu_end.ru_utime + cpu_end.ru_stime
                               - cpu_start.ru_utime - cpu_start.ru_stime)
    result["wall_s"] = time.monotonic() - wall_start
    return result


def summary(records, isf, waves, period, per_node, white, flicker):
    phases, h = isf["outp"]
    outp_kicks = [r for r in records if r["node"] == "outp" and r["scale"] == 1.0]
    capacitance = float(np.median([r["charge_c"] / r["step_v"] for r in outp_kicks]))
    swing = float(np.ptp(waves["outp"]))
    q_max = capacitance * swing
    grid = np.arange(PHASE_GRID) / PHASE_GRID
    h_grid = np.interp(grid, phases, h, period=1.0)

    # Linearity from the reversed double kicks against the single ISF
    doubles = [r for r in records if r["node"] == "outp" and r["scale"] == -2.0]
    expected = np.interp([r["phase"] for r in doubles], phases, h, period=1.0)
    measured = np.array([r["shift_rad"] / r["charge_c"] for r in doubles])
    scale = float(np.max(np.abs(h)))
    nulls = [abs(r["shift_rad"]) for r in records if r["node"] == "none"]

    # Second inner node against the first, delayed by its own measured shift
    checks = [r for r in records if r["node"] == "s2p"]
    s_phases, s_h = isf["s1p"]
    delay = per_node["s2p"]["delay"]
    predicted = np.interp([r["phase"] - delay for r in checks], s_phases, s_h, period=1.0)
    observed = np.array([r["shift_rad"] / r["charge_c"] for r in checks])

    return dict(
        frequency_hz=1 / float(np.median([r["period_s"] for r in records])),
        white=white, flicker=flicker, l_1mhz_dbc=spot_dbc(white, flicker),
        isf_rms=float(np.sqrt(np.mean(h_grid ** 2))), isf_dc=float(np.mean(h_grid)),
        gamma_rms=float(np.sqrt(np.mean(h_grid ** 2)) * q_max),
        gamma_dc=float(np.mean(h_grid) * q_max),
        outp_capacitance_f=capacitance, outp_swing_v=swing,
        kick_share=KICK_CHARGE_C["outp"] / q_max,
        linearity_error=float(np.max(np.abs(measured - expected)) / scale),
        symmetry_error=float(np.max(np.abs(observed - predicted))
                             / np.max(np.abs(s_h))),
        null_shift_rad=float(max(nulls)) if nulls else math.nan,
        flicker_corner_hz=flicker / white if white > 0 else math.inf,
        per_node=per_node, period_s=period)


def write_tables(workdir, records, densities, fitted, voltages, per_node):
    with open(workdir / "isf.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["part", "node", "charge_c", "time_s", "phase", "period_s",
                         "shift_rad", "isf_rad_per_c", "diff_step_v"])
        for r in records:
            isf_value = r["shift_rad"] / r["charge_c"] if r["charge_c"] else 0.0
            writer.writerow([r["part"], r["node"], f"{r['charge_c']:.4e}", f"{r['time_s']:.6e}",
                             f"{r['phase']:.5f}", f"{r['period_s']:.6e}",
                             f"{r['shift_rad']:.6e}", f"{isf_value:.6e}",
                             f"{r['step_v']:.6e}"])
    with open(workdir / "node_noise.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["point", "phase", "node", "voltage_v", "white_a2_hz",
                         "flicker_1hz_a2", "fit_misfit", "density_1khz_a2_hz",
                         "density_1mhz_a2_hz", "density_1ghz_a2_hz"])
        for point in range(BIAS_POINTS):
            for node in RING_NODES:
                frequency, density = densities[point, node]
                spot = np.interp(np.log10([1e3, 1e6, 1e9]), np.log10(frequency), density)
                white, flicker, exponent, misfit = fitted[point, node]
                writer.writerow([point, f"{point / BIAS_POINTS:.4f}", node,
                                 f"{voltages[node][point]:.5f}", f"{white:.4e}",
                                 f"{flicker:.4e}", f"{exponent:.2f}", f"{misfit:.3f}",
                                 *[f"{value:.4e}" for value in spot]])
    with open(workdir / "node_share.csv", "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["node", "delay_cycles", "shape_misfit", "white_rad2_hz",
                         "flicker_rad2_hz2"])
        for node, row in per_node.items():
            writer.writerow([node, f"{row['delay']:.5f}", f"{row['misfit']:.4f}",
                             f"{row['white']:.4e}", f"{row['flicker']:.4e}"])


def report(result):
    waveform.emit(
        f"ring_frequency_mhz = {result['frequency_hz'] / 1e6:.3f}",
        f"ring_l_1mhz_dbc = {result['l_1mhz_dbc']:.2f}",
        f"ring_white_rad2_hz = {result['white']:.4e}",
        f"ring_flicker_rad2_hz2 = {result['flicker']:.4e}",
        f"ring_isf_rms = {result['gamma_rms']:.4f}",
        f"ring_isf_dc = {result['gamma_dc']:.4f}")


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description="ring phase noise at a lock point")
    parser.add_argument("workdir")
    parser.add_argument("--band", type=int, required=True)
    parser.add_argument("--vc", type=float, required=True)
    parser.add_argument("--vctrl", type=float, required=True)
    parser.add_argument("--vdd", type=float, required=True)
    args = parser.parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        sys.exit(f"ring_noise: {error.args[0]} is not set")
    result = measure(args.workdir, header, netlist, args.vdd, args.band, args.vc, args.vctrl)
    report(result)
    params.log(f"ngspice took {result['ngspice_cpu_s']:.0f} s of CPU "
               f"and {result['wall_s']:.0f} s in all")


if __name__ == "__main__":
    main()
