#!/usr/bin/env python3
# ============================================================================
# params.py    Model parameters from block decks at one corner
# ============================================================================

import contextlib
import fcntl
import hashlib
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure as waveform
import model_run

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"

FREF = 50e6
TARGET_HZ = 1.0e9
BANDS = 16
WORKERS = 2

# The band table and V_ctrl sweeps run in parts side by side
BAND_PARTS = 4
CTRL_PARTS = 3
DECKS_AT_ONCE = 4

# Oscillator tables, denser near V_ref where the loop locks
VC_OFFSETS_V = (-0.15, -0.075, -0.04, 0.0, 0.04, 0.075, 0.15)
CTRL_V = tuple(round(0.4 + 0.1 * k, 3) for k in range(11))
CTRL_MERGE_V = 1e-3
BAND_STEP = 0.88
VC_STEP = 1.18
FIRST_GUESS_HZ = 1.0e9
SETTLE_CYCLES = 12
CYCLES = 8
MIN_STEPS = 50
STEPS = 80
FAST = 1.1
SLOW = 0.92
TRIES = 5
EARLY_EDGES = (6, 11)

# Far ends of the temperature range, for the drift cases
TEMPERATURE_RANGE_C = (-40.0, 125.0)
ROOM_C = 27.0

# Direct fine gain at the lock points of the end ratios
KOF_STEP_V = 0.05
KOC_STEP_V = 0.01
GAIN_DIVIDES = (20, 16)
LOCK_KEYS = ("divide", "band", "vc", "koc")

# Block decks
PUMP_STEPS = 72
PUMP_VC_SPAN_V = 0.3
PUMP_VC_STEP_V = 0.005
PFD_OFFSET_S = 1e-9
PFD_PERIOD_S = 20e-9
PFD_EDGE_S = 100e-12
DLY_STOP_S = 20e-9
AC_HZ = 100e3
CAPACITOR = "sky130_fd_pr__cap_mim_m3_1"
SAMPLING_PLATES = (("b0", "a0"),)
EXTRA_PLATES = (("b1", "a1"), ("b2", "a2"), ("b3", "a3"))
INTEGRATING_PLATES = (("vg", "vc_int"),)

# Preset levels after en rises, on the analog top less its ring chain
RING_CHAIN = ("vco", "buf", "presc", "div")
CORE_PORTS = ("vdd", "vss", "ref", "en", "cpen", "preset", "fb")
RING_GATES = (("vctrl", "20f"), ("vc", "150f"))    # the ring's tail gates, as in the settling run
PRESET_LEVELS = ("vref", "vc_lo_th", "vc_hi_th", "cp_out", "c2", "vctrl", "vc_int", "vc")
PRESET_EN_S = 100e-9
PRESET_RECORD_S = 80e-6
PRESET_MAXSTEP_S = 20e-9
PRESET_SAMPLE_S = 50e-9
PRESET_STILL_S = 20e-6
PRESET_STILL_V = 0.1e-3

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
          "p": 1e-12, "f": 1e-15, "a": 1e-18}
# A guess measurement in osc.sp may miss on a retry. Any other error fails the deck.
GUESS_MISS = re.compile(r"Error: measure\s+t[abef]\s+when\(WHEN\) : out of interval")


class ParamsError(RuntimeError):
    pass


def log(text):
    # Log lines carry no '=' because signoff reads 'name = number' as figures
    waveform.emit(f"# {text}")


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

def spice_number(text):
    """A SPICE value with an optional scale suffix (10f, 2.5meg, 1e-12)."""
    match = re.fullmatch(rf"({NUMBER})(meg|[tgkmunpfa])?[a-z]*", text.strip().lower())
    if not match:
        raise ParamsError(f"{text!r} is not a SPICE number")
    return float(match.group(1)) * SCALES.get(match.group(2), 1.0)


def subcircuit(text, name):
    """Lines of one .subckt, continuation lines joined and comments dropped."""
    lines, inside, found, in_header = [], False, False, False
    for raw in text.splitlines():
        line = raw.split("$", 1)[0].rstrip()
        if line.startswith("+") and (in_header or lines):
            if not in_header:
                lines[-1] += " " + line[1:].strip()
            continue
        in_header = False
        fields = line.split()
        if not fields or line.lstrip().startswith("*"):
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt" and len(fields) > 1 and fields[1].lower() == name:
            inside = found = in_header = True
            continue
        if keyword == ".ends" and inside:
            inside = False
            continue
        if inside:
            lines.append(line.strip())
    if not found:
        raise ParamsError(f"no subcircuit {name}")
    return lines


def capacitors_between(lines, model, plates):
    """Instances of `model` whose two pins are one of the node pairs, in either order."""
    wanted = {frozenset(pair) for pair in plates}
    found = []
    for line in lines:
        fields = line.split()
        if len(fields) >= 4 and fields[0][0] in "xX" and fields[3].lower() == model:
            if frozenset(fields[1:3]) in wanted:
                found.append((fields[0], " ".join(fields[4:])))
    if not found:
        raise ParamsError(f"no {model} between {', '.join('/'.join(p) for p in plates)}")
    return found


def wire_load(lines, node, ground=("0", "vss")):
    """Sum of plain capacitors from `node` to ground."""
    total, count = 0.0, 0
    for line in lines:
        fields = line.split()
        if len(fields) == 4 and fields[0][0] in "cC" and (
                (fields[1] == node and fields[2] in ground)
                or (fields[2] == node and fields[1] in ground)):
            total += spice_number(fields[3])
            count += 1
    if count == 0:
        raise ParamsError(f"no wire capacitor on {node}")
    return total


# ----------------------------------------------------------------------------
# Measurements
# ----------------------------------------------------------------------------

def read_echoes(text, names):
    """Values of `name = number` lines in a deck log, each given exactly once."""
    values = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if match and match.group(1) in names:
            name = match.group(1)
            if name in values:
                raise ParamsError(f"{name} printed twice")
            try:
                values[name] = float(match.group(2))
            except ValueError as error:
                raise ParamsError(f"{name}: {match.group(2)!r} is not a number") from error
            if not np.isfinite(values[name]):
                raise ParamsError(f"{name} is not finite")
    missing = [name for name in names if name not in values]
    if missing:
        raise ParamsError(f"not printed: {', '.join(missing)}")
    return values


def settled_frequency(time_s, value, level, settle=SETTLE_CYCLES, cycles=CYCLES,
                      min_steps=MIN_STEPS):
    """Frequency from the rising crossings after `settle` cycles.

    At least `cycles` whole cycles must follow, each with `min_steps` time points
    or more on average."""
    edges = waveform.crossings(time_s, value, level)
    if len(edges) < settle + cycles + 1:
        raise waveform.MeasureError(f"{len(edges)} rising edges, {settle + cycles + 1} needed")
    edges = edges[settle:]
    time_s = np.asarray(time_s)
    steps = np.count_nonzero((time_s >= edges[0]) & (time_s < edges[-1]))
    if steps < min_steps * (len(edges) - 1):
        raise waveform.MeasureError(
            f"{steps / (len(edges) - 1):.0f} time steps a cycle, {min_steps} needed")
    return waveform.frequency(edges)


def compliance(volts, currents, reference_v, vdd):
    """cp_lo and cp_hi of a pump current that falls linearly to zero at each rail.

    Each end is placed so that the linear fall loses the same charge as the
    measured current between that rail and V_ref. `currents` holds the UP and DN
    currents on the same output voltages, each positive."""
    volts = np.asarray(volts, dtype=float)
    if volts.size < 3 or np.any(np.diff(volts) <= 0):
        raise ParamsError("a compliance sweep needs three ascending voltages or more")
    if not (volts[0] <= 1e-9 and 0.0 < reference_v < vdd and volts[-1] >= vdd * (1 - 1e-6)):
        raise ParamsError("the sweep must run from 0 V to the supply across V_ref")
    ends = []
    for current, low_side in zip(currents, (False, True)):
        current = np.asarray(current, dtype=float)
        if current.shape != volts.shape or not np.all(np.isfinite(current)):
            raise ParamsError("each current needs one finite value per voltage")
        full = float(np.interp(reference_v, volts, current))
        if full <= 0:
            raise ParamsError("the pump gives no current at V_ref")
        span = (0.0, reference_v) if low_side else (reference_v, vdd)
        grid = np.linspace(span[0], span[1], 2001)
        deficit = np.clip(1 - np.interp(grid, volts, current) / full, 0, None)
        width = 2 * float(np.sum(0.5 * (deficit[1:] + deficit[:-1]) * np.diff(grid)))
        ends.append(width if low_side else vdd - width)
    cp_hi, cp_lo = ends
    if not 0 < cp_lo < reference_v < cp_hi < vdd:
        raise ParamsError(f"compliance {cp_lo:.3f} to {cp_hi:.3f} V does not hold V_ref")
    return cp_lo, cp_hi


def overlap(time_s, up, dn, level):
    """Time that UP and DN are both high after the later rising edge, for each pulse pair."""
    up_rise = waveform.crossings(time_s, up, level)
    dn_rise = waveform.crossings(time_s, dn, level)
    up_fall = waveform.crossings(time_s, up, level, rising=False)
    dn_fall = waveform.crossings(time_s, dn, level, rising=False)
    if not len(up_rise) == len(dn_rise) == len(up_fall) == len(dn_fall) > 0:
        raise waveform.MeasureError("UP and DN must give the same number of whole pulses")
    later = np.maximum(up_rise, dn_rise)
    earlier_fall = np.minimum(up_fall, dn_fall)
    if np.any(up_fall < up_rise) or np.any(dn_fall < dn_rise):
        raise waveform.MeasureError("a pulse falls before it rises")
    widths = earlier_fall - later
    if np.any(widths <= 0):
        raise waveform.MeasureError("UP and DN do not overlap")
    return widths


def delay(time_s, before, after, level):
    """First rising crossing of `after` less the first rising crossing of `before`."""
    start = waveform.crossings(time_s, before, level)
    if len(start) == 0:
        raise waveform.MeasureError("the input never rises")
    stop = waveform.crossings(time_s, after, level)
    stop = stop[stop > start[0]]
    if len(stop) == 0:
        raise waveform.MeasureError("the output never rises after the input")
    return float(stop[0] - start[0])


def nearest_band(table, column, target):
    """Band whose frequency in the given V_C column is nearest the target."""
    table = np.asarray(table, dtype=float)
    if table.ndim != 2 or table.shape[0] < 2 or not 0 <= column < table.shape[1]:
        raise ParamsError("the band table has no such column")
    return int(np.argmin(np.abs(table[:, column] - target)))


def ctrl_axis(vref):
    """Ascending V_ctrl points with V_ref among them."""
    points = [v for v in CTRL_V if abs(v - vref) > CTRL_MERGE_V]
    return sorted(points + [vref])


# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

class Decks:
    def __init__(self, workdir, header, netlist, fields=None, slots=None):
        self.dir = Path(workdir)
        self.slots = slots
        self.dir.mkdir(parents=True, exist_ok=True)
        self.header = header
        self.netlist = netlist
        self.fields = dict(fields or {})

        # Decks of another worker may be starting in the same folder, and ngspice
        # reads a start-up file caught half written as empty, so it is replaced whole.
        partial = self.dir / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        partial.write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
        os.replace(partial, self.dir / ".spiceinit")

    def run(self, template, name, values, tolerated=None):
        text = (DECKS / template).read_text()
        values = dict(self.fields, **values, HEADER=self.header, NETLIST=self.netlist, OUT=name)
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        missing = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
        if missing:
            raise ParamsError(f"{name}: unfilled fields {missing}")
        deck = self.dir / f"{name}.sp"
        deck.write_text(text)

        # A caller's run slots, shared with its own decks
        with self.slots.hold() if self.slots else contextlib.nullcontext():
            start = time.monotonic()
            result = subprocess.run(["ngspice", "-b", "-o", f"{name}.log", deck.name],
                                    cwd=self.dir, stdout=subprocess.DEVNULL,
                                    stderr=subprocess.STDOUT)
        log_text = (self.dir / f"{name}.log").read_text(errors="replace")
        errors = [line for line in log_text.splitlines()
                  if ("rror" in line or "aborted" in line)
                  and not (tolerated and tolerated.search(line))]
        if result.returncode != 0 or errors:
            raise ParamsError(f"{name}: ngspice failed, see {name}.log")
        log(f"deck {name} took {time.monotonic() - start:.0f} s")
        return log_text


# ----------------------------------------------------------------------------
# Oscillator
# ----------------------------------------------------------------------------

def oscillator_points(decks, name, points, vdd, guess=FIRST_GUESS_HZ):
    """Frequency at each (band, V_C, V_ctrl, reference, across, corner, ratio) point.

    A point's first guess is the frequency found at its reference point times
    the ratio of the across and corner points, or times its own ratio where
    across is -1, or the last guess where the reference is -1 too."""
    columns = list(zip(*points))
    bits = {f"BIT{bit}": " ".join(f"{vdd * ((band >> bit) & 1):g}" for band in columns[0])
            for bit in range(4)}
    decks.run("osc.sp", name, dict(
        bits, VC=" ".join(f"{v:.6f}" for v in columns[1]),
        VCTRL=" ".join(f"{v:.6f}" for v in columns[2]),
        REFS=" ".join(f"({r})" for r in columns[3]),
        ACROSS=" ".join(f"({r})" for r in columns[4]),
        CORNER=" ".join(f"({r})" for r in columns[5]),
        RATIOS=" ".join(f"{r:g}" for r in columns[6]),
        LEVEL=f"{vdd / 2:.6f}", FGUESS=f"{guess:g}", STEPS=STEPS, FAST=FAST, SLOW=SLOW,
        FIRST=SETTLE_CYCLES + 1, LAST=SETTLE_CYCLES + CYCLES + 1, EARLY=EARLY_EDGES[0],
        EARLY_END=EARLY_EDGES[1], TRIES=TRIES),
        GUESS_MISS)
    result = []
    for index in range(len(points)):
        t, v = waveform.read_wrdata(decks.dir / f"{name}_{index}", ["clk_out"])
        result.append(settled_frequency(t, v["clk_out"], vdd / 2))
    return result


def band_points(bands, vc_axis, vref):
    """Band-major points, each guessed from the band below in code.

    Past the first V_C point, the band step seen at the previous V_C point
    carries over, which guesses within a few percent."""
    count = len(vc_axis)
    points = []
    for b_index, band in enumerate(bands):
        for k, vc in enumerate(vc_axis):
            index = b_index * count + k
            if b_index > 0 and k > 0:
                guess = (index - count, index - 1, index - count - 1, 1.0)
            elif b_index > 0:
                guess = (index - count, -1, -1, BAND_STEP)
            elif k > 0:
                guess = (index - 1, -1, -1, VC_STEP)
            else:
                guess = (-1, -1, -1, 1.0)
            points.append((band, vc, vref) + guess)
    return points


def split(items, parts):
    """Consecutive parts of nearly equal length, the longer ones first."""
    items = list(items)
    if not 0 < parts <= len(items):
        raise ParamsError(f"{len(items)} items cannot be split in {parts} parts")
    size, extra = divmod(len(items), parts)
    bounds = np.cumsum([0] + [size + (index < extra) for index in range(parts)])
    return [items[start:stop] for start, stop in zip(bounds[:-1], bounds[1:])]


def band_table(decks, vref, vdd):
    vc_axis = [vref + offset for offset in VC_OFFSETS_V]
    with ThreadPoolExecutor(max_workers=DECKS_AT_ONCE) as pool:
        jobs = [pool.submit(oscillator_points, decks, f"bands{index}",
                            band_points(part, vc_axis, vref), vdd)
                for index, part in enumerate(split(range(BANDS), BAND_PARTS))]
        frequencies = [f for job in jobs for f in job.result()]
    table = np.array(frequencies).reshape(BANDS, len(vc_axis))
    return vc_axis, table


def header_temperature(text):
    """The temperature set by the header's single .temp line."""
    found = re.findall(rf"^\.temp\s+({NUMBER})\s*$", text, flags=re.MULTILINE | re.IGNORECASE)
    if len(found) != 1:
        raise ParamsError(f"the header sets .temp {len(found)} times, once expected")
    return float(found[0])


def far_temperatures(temperature):
    """Ends of the temperature range away from the corner's own temperature."""
    if temperature < ROOM_C:
        return (TEMPERATURE_RANGE_C[1],)
    if temperature > ROOM_C:
        return (TEMPERATURE_RANGE_C[0],)
    return TEMPERATURE_RANGE_C


def far_band_columns(workdir, header, netlist, vdd, vref):
    """Band frequencies at V_C = V_ctrl = V_ref at the far ends of the temperature range.

    The band search runs at V_ref, so one column of the band table is all that
    a search there needs."""
    text = Path(header).read_text()
    own = header_temperature(text)
    columns = {}
    for temperature in far_temperatures(own):
        tag = f"{'m' if temperature < 0 else 'p'}{abs(temperature):.0f}"
        moved = Path(workdir) / f"header_{tag}.spice"
        moved.write_text(re.sub(r"^\.temp\s+\S+\s*$", f".temp {temperature:g}", text,
                                flags=re.MULTILINE | re.IGNORECASE))
        decks = Decks(workdir, moved, netlist, wire_fields())
        halves = (range(0, BANDS // 2), range(BANDS // 2, BANDS))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(oscillator_points, decks, f"far_{tag}_{index}",
                                band_points(list(half), [vref], vref), vdd)
                    for index, half in enumerate(halves)]
            columns[temperature] = [f for job in jobs for f in job.result()]
        log(f"bands at V_ref and {temperature:g} C in MHz: "
            + " ".join(f"{f / 1e6:.1f}" for f in columns[temperature]))
    return own, columns


def sweep_order(count, start):
    """V_ctrl indices of one sweep: the start, then down to the first, then up to the last."""
    return [start] + list(range(start - 1, -1, -1)) + list(range(start + 1, count))


def ctrl_points(band, vc_axis, rows, ctrl_v, table_row, vref):
    """Points of the V_ctrl sweeps at the given V_C rows, in order.

    Each sweep starts at V_ref, guessed from the start of the sweep before it
    scaled by the band table, and steps out from there."""
    at_vref = ctrl_v.index(vref)
    order = sweep_order(len(ctrl_v), at_vref)
    points = []
    for index, k in enumerate(rows):
        start = len(points)
        placed = {}
        for m in order:
            if m == at_vref and index > 0:
                guess = (start - len(ctrl_v), -1, -1, table_row[k] / table_row[rows[index - 1]])
            elif m == at_vref:
                guess = (-1, -1, -1, 1.0)
            else:
                guess = (placed[m + 1 if m < at_vref else m - 1], -1, -1, 1.0)
            placed[m] = len(points)
            points.append((band, vc_axis[k], ctrl_v[m]) + guess)
    return points


def ctrl_sweeps(decks, name, band, vc_axis, rows, ctrl_v, table_row, vref, vdd):
    """Ratio rows f(V_C, V_ctrl) / f(V_C, V_ref) at the given V_C rows."""
    points = ctrl_points(band, vc_axis, rows, ctrl_v, table_row, vref)
    frequencies = oscillator_points(decks, name, points, vdd, table_row[rows[0]])
    count = len(ctrl_v)
    order = sweep_order(count, ctrl_v.index(vref))
    result = []
    for index in range(len(rows)):
        row = dict(zip(order, frequencies[index * count:(index + 1) * count]))
        result.append([row[m] / row[order[0]] for m in range(count)])
    return result


def lock_point(vc_axis, row, target):
    """V_C at which a band's table row meets the target, clamped to the table."""
    row = np.asarray(row, dtype=float)
    if len(row) != len(vc_axis) or np.any(np.diff(row) <= 0):
        raise ParamsError("a band's frequency must rise with V_C")
    return float(np.interp(target, row, vc_axis))


def gain_check(decks, vc_axis, table, vref, vdd):
    """Kof measured on the transistors at the lock point of each end ratio, in Hz/V,
    and the local Koc at the lock point of the first.

    The model takes Kof from the V_ctrl table of one band scaled by frequency,
    so this shows how far that holds on the bands at both ends of the divide
    range. The band table's 75 mV steps read Koc as a chord, several percent
    below its slope at the lock point, so the coarse margin takes it from here."""
    column = vc_axis.index(vref)
    points, where = [], {}
    for index, divide in enumerate(GAIN_DIVIDES):
        target = divide * FREF
        band = nearest_band(table, column, target)
        vc = lock_point(vc_axis, table[band], target)
        where[divide] = (band, vc)
        reference = (-1, -1, -1, 1.0) if index == 0 else (0, -1, -1, divide / GAIN_DIVIDES[0])
        points += [(band, vc, vref - KOF_STEP_V) + reference,
                   (band, vc, vref + KOF_STEP_V, 2 * index, -1, -1, 1.0)]
    band, vc = where[GAIN_DIVIDES[0]]
    points += [(band, vc - KOC_STEP_V, vref, 0, -1, -1, 1.0),
               (band, vc + KOC_STEP_V, vref, 0, -1, -1, 1.0)]
    frequencies = oscillator_points(decks, "gains", points, vdd, GAIN_DIVIDES[0] * FREF)
    low, high = frequencies[-2:]
    lock = {"divide": GAIN_DIVIDES[0], "band": band, "vc": vc,
            "koc": (high - low) / (2 * KOC_STEP_V)}
    log(f"Koc at N {GAIN_DIVIDES[0]} on the transistors: {lock['koc'] / 1e6:.1f} MHz/V "
        f"(band {band}, V_C {vc:.4f} V +- {KOC_STEP_V * 1e3:.0f} mV)")
    gains = {}
    for index, divide in enumerate(GAIN_DIVIDES):
        low, high = frequencies[2 * index:2 * index + 2]
        gains[divide] = (high - low) / (2 * KOF_STEP_V)
        band, vc = where[divide]
        log(f"Kof at N {divide} on the transistors: {gains[divide] / 1e6:.1f} MHz/V "
            f"(band {band}, V_C {vc:.4f} V)")
    return gains, lock


# ----------------------------------------------------------------------------
# Block decks
# ----------------------------------------------------------------------------

def pump(decks, vdd):
    """Pump currents and compliance at V_ref, and the current's ratio over V_C.

    The pump current comes from a replica of the coarse tail on V_C, so the
    ratio is given at every point of the oscillator tables' V_C axis."""
    text = decks.run("pump.sp", "pump", dict(
        STOP=f"{vdd:.6f}", STEP=f"{vdd / PUMP_STEPS:.8f}", VDD=vdd,
        VC_LO=f"{vdd / 2 - PUMP_VC_SPAN_V:.6f}", VC_HI=f"{vdd / 2 + PUMP_VC_SPAN_V:.6f}",
        VC_STEP=f"{PUMP_VC_STEP_V:g}"))
    ladder = read_echoes(text, ("vref_v", "vc_lo_th_v", "vc_hi_th_v"))
    vref = ladder["vref_v"]
    volts, up = read_sweep(decks.dir / "pump_up")
    volts_dn, dn = read_sweep(decks.dir / "pump_dn")
    if not np.allclose(volts, volts_dn):
        raise ParamsError("the UP and DN sweeps differ")
    dn = -dn
    cp_lo, cp_hi = compliance(volts, (up, dn), vref, vdd)
    vc_volts, vc_up = read_sweep(decks.dir / "pump_vc_up")
    vc_volts_dn, vc_dn = read_sweep(decks.dir / "pump_vc_dn")
    if not np.allclose(vc_volts, vc_volts_dn):
        raise ParamsError("the UP and DN sweeps over V_C differ")
    ratios = current_ratios(vc_volts, 0.5 * (vc_up - vc_dn), vref,
                            [vref + offset for offset in VC_OFFSETS_V])
    values = {"vref": vref, "vc_lo_th": ladder["vc_lo_th_v"], "vc_hi_th": ladder["vc_hi_th_v"],
              "icp_up": float(np.interp(vref, volts, up)),
              "icp_dn": float(np.interp(vref, volts, dn)), "cp_lo": cp_lo, "cp_hi": cp_hi}
    values.update({f"ficp_{k}": ratio for k, ratio in enumerate(ratios)})
    log("pump current over V_C, ratio to V_ref: " + " ".join(
        f"{offset * 1e3:+.0f}mV/{ratio:.3f}" for offset, ratio in zip(VC_OFFSETS_V, ratios)))
    return values


def current_ratios(volts, current, vref, points):
    """Current at each point over the current at V_ref, from an ascending sweep that spans them."""
    volts = np.asarray(volts, dtype=float)
    current = np.asarray(current, dtype=float)
    if volts.size < 3 or current.shape != volts.shape or np.any(np.diff(volts) <= 0):
        raise ParamsError("a V_C sweep needs three ascending voltages or more, a current each")
    if not np.all(np.isfinite(current)):
        raise ParamsError("the V_C sweep holds a current that is not finite")
    if min(points + [vref]) < volts[0] or max(points + [vref]) > volts[-1]:
        raise ParamsError("the V_C sweep does not span the table's V_C points")
    full = float(np.interp(vref, volts, current))
    if full <= 0:
        raise ParamsError("the pump gives no current with V_C at V_ref")
    ratios = [float(np.interp(point, volts, current)) / full for point in points]
    if any(ratio <= 0 for ratio in ratios):
        raise ParamsError("the pump gives no current at a V_C point")
    return ratios


def read_sweep(path):
    sweep, values = waveform.read_wrdata(path, ["i"])
    return sweep, values["i"]


def pfd_edges(vdd):
    """Reference and feedback PWL text: feedback late, early and aligned by turns."""
    offsets = (PFD_OFFSET_S, -PFD_OFFSET_S, 0.0)
    start = 3e-9

    def pwl(shifts):
        points = [(0.0, 0.0)]
        for index, shift in enumerate(shifts):
            rise = start + index * PFD_PERIOD_S + shift
            fall = rise + PFD_PERIOD_S / 2
            points += [(rise, 0.0), (rise + PFD_EDGE_S, vdd), (fall, vdd),
                       (fall + PFD_EDGE_S, 0.0)]
        return " ".join(f"{t:.4e} {v:.4f}" for t, v in points)

    stop = start + len(offsets) * PFD_PERIOD_S
    return pwl([0.0] * len(offsets)), pwl(offsets), stop


def pfd(decks, vdd):
    reference, feedback, stop = pfd_edges(vdd)
    decks.run("pfd.sp", "pfd", dict(REF_PWL=reference, FB_PWL=feedback, STOP=f"{stop:.4e}",
                                    MAXSTEP="20p"))
    t, v = waveform.read_wrdata(decks.dir / "pfd", ["up", "dn"])
    widths = overlap(t, v["up"], v["dn"], vdd / 2)
    log("PFD overlap in ps with feedback late, early and aligned: "
        + " ".join(f"{w * 1e12:.0f}" for w in widths))
    return {"t_reset": float(np.mean(widths))}


def delays(decks, vdd):
    decks.run("dly.sp", "dly", dict(STOP=f"{DLY_STOP_S:.4e}", MAXSTEP="20p"))
    t, v = waveform.read_wrdata(decks.dir / "dly", ["xo", "d1", "d2", "d3"])
    return {f"delay_{k}": delay(t, v["xo"], v[f"d{k}"], vdd / 2) for k in (1, 2, 3)}


def filter_values(decks):
    text = decks.run("filter.sp", "filter", dict(FREQ=f"{AC_HZ:g}"))
    values = read_echoes(text, ("r2", "r4", "rvc", "c1", "c2", "c4", "cvc"))
    if any(value <= 0 for value in values.values()):
        raise ParamsError("a filter element reads zero or negative")
    return values


def capacitors(decks, scsw_lines, scint_lines):
    groups = {"cs": capacitors_between(scsw_lines, CAPACITOR, SAMPLING_PLATES),
              "cs_extra": capacitors_between(scsw_lines, CAPACITOR, EXTRA_PLATES),
              "c3": capacitors_between(scint_lines, CAPACITOR, INTEGRATING_PLATES)}
    instances, measures, names = [], [], []
    for group, found in groups.items():
        for index, (_, parameters) in enumerate(found):
            name = f"{group}_{index}"
            names.append(name)
            instances += [f"vt_{name} t_{name} 0 dc 0 ac 1", f"vb_{name} b_{name} 0 dc 0",
                          f"x_{name} t_{name} b_{name} {CAPACITOR} {parameters}"]
            measures += [f"let {name} = imag(i(vb_{name}))/w", f'echo "{name} = $&{name}"']
    text = decks.run("caps.sp", "caps", dict(FREQ=f"{AC_HZ:g}", INSTANCES="\n".join(instances),
                                             MEASURES="\n".join(measures)))
    read = read_echoes(text, tuple(names))
    extra = [read[f"cs_extra_{k}"] for k in range(len(groups["cs_extra"]))]
    if len(extra) != len(EXTRA_PLATES):
        raise ParamsError(f"{len(extra)} extra capacitors, {len(EXTRA_PLATES)} expected")
    log("extra capacitors in fF: " + " ".join(f"{c * 1e15:.2f}" for c in extra))
    return {"cs": sum(read[f"cs_{k}"] for k in range(len(groups["cs"]))),
            "cs_extra": float(np.mean(extra)),
            "c3": sum(read[f"c3_{k}"] for k in range(len(groups["c3"])))}


def preset_core(top_text, name="preset_core"):
    """The analog top as a subcircuit without its ring chain.

    The ports are CORE_PORTS, the divided clock among them, and every other net
    of the top is internal. Wire capacitors left on a net of the chain alone go
    with it, and the ring's tail gates stay on V_ctrl and V_C."""
    lines = subcircuit(top_text, "cuplin")
    kept, dropped = [], set()
    for line in lines:
        fields = line.split()
        if fields[0][0] in "xX" and fields[-1].lower() in RING_CHAIN:
            dropped.add(fields[-1].lower())
        else:
            kept.append(fields)
    missing = [block for block in RING_CHAIN if block not in dropped]
    if missing:
        raise ParamsError(f"the top has no {', '.join(missing)} instance")

    used = {node for fields in kept if fields[0][0] not in "cC"
            for node in fields[1:] if "=" not in node}
    body = [" ".join(fields) for fields in kept
            if fields[0][0] not in "cC"
            or all(node in used for node in fields[1:3] if node not in ("0", "vss"))]
    for node, value in RING_GATES:
        if node not in used:
            raise ParamsError(f"the top has no {node} net for the ring's gates")
        body.append(f"cring_{node} {node} vss {value}")
    return "\n".join([f".subckt {name} {' '.join(CORE_PORTS)}"] + body + [f".ends {name}"])


def preset_table(time_s, levels, start_s, sample_s=PRESET_SAMPLE_S, still_s=PRESET_STILL_S,
                 still_v=PRESET_STILL_V):
    """Times from `start_s` and each level less its final value, sampled every `sample_s`.

    Every level must have come to rest: over the last `still_s` of the record it
    stays within `still_v` of its final value."""
    time_s = np.asarray(time_s, dtype=float)
    if time_s.size < 2 or time_s[0] > start_s or np.any(np.diff(time_s) <= 0):
        raise ParamsError("the preset record must rise in time from before en rises")
    if time_s[-1] - start_s < 2 * still_s:
        raise ParamsError("the preset record is too short to show the levels at rest")
    grid = np.arange(0.0, time_s[-1] - start_s, sample_s)
    columns = []
    for name in PRESET_LEVELS:
        if name not in levels:
            raise ParamsError(f"the preset record holds no {name}")
        value = np.asarray(levels[name], dtype=float)
        if value.shape != time_s.shape or not np.all(np.isfinite(value)):
            raise ParamsError(f"{name}: one finite value per time point is needed")
        final = value[-1]
        last = time_s >= time_s[-1] - still_s
        moved = float(np.max(np.abs(value[last] - final)))
        if moved > still_v:
            raise ParamsError(f"{name} still moves {moved * 1e3:.3f} mV over the last "
                              f"{still_s * 1e6:.0f} us of the preset record")
        columns.append(np.interp(start_s + grid, time_s, value) - final)
    return grid, np.column_stack(columns)


def time_within(grid, table, limit):
    """Time from which every column of the table stays within `limit` of zero: the end
    of the last sample outside, or zero where none is."""
    grid = np.asarray(grid, dtype=float)
    table = np.asarray(table, dtype=float)
    if grid.size < 2 or table.ndim != 2 or table.shape[0] != grid.size \
            or not np.all(np.isfinite(table)):
        raise ParamsError("a settling time needs a finite table row for each of two or more times")
    outside = np.nonzero(np.any(np.abs(table) > limit, axis=1))[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == grid.size - 1:
        raise ParamsError(f"the table is still outside {limit:g} at its end")
    return float(grid[outside[-1] + 1])


def write_preset_table(path, grid, table, corner):
    rule = "=" * 76
    lines = [f"# {rule}", f"# {Path(path).name}    Preset levels after en rises, {corner}",
             f"# {rule}", "# Written by scripts/params.py from benches/model/preset.sp at this corner.",
             "# time_s " + " ".join(PRESET_LEVELS) + ", each less its settled value in volts"]
    lines += [f"{t:.6e} " + " ".join(f"{v:.6e}" for v in row) for t, row in zip(grid, table)]
    Path(path).write_text("\n".join(lines) + "\n")


def preset_levels(workdir, header, netlist, corner, path):
    """Preset levels over the time since en rose, from the analog top at this corner,
    written to `path` for the model. The deck runs in a folder of its own below `workdir`."""
    decks = Decks(Path(workdir) / "preset_levels", header, netlist, {"ROOT": str(ROOT)})
    core = preset_core((ROOT / "analog" / "cuplin.spice").read_text())
    decks.run("preset.sp", "preset", dict(
        CORE=core, T_EN=f"{PRESET_EN_S:.4e}", T_EN_END=f"{PRESET_EN_S + 100e-12:.4e}",
        STOP=f"{PRESET_EN_S + PRESET_RECORD_S:.4e}", MAXSTEP=f"{PRESET_MAXSTEP_S:.4e}"))
    time_s, levels = waveform.read_wrdata(decks.dir / "preset", PRESET_LEVELS)
    grid, table = preset_table(time_s, levels, PRESET_EN_S)
    write_preset_table(path, grid, table, corner)
    for limit in (10e-3, 1e-3, 0.25e-3):
        log(f"V_ref and its thresholds within {limit * 1e3:g} mV of their settled values "
            f"{time_within(grid, table[:, :3], limit) * 1e6:.2f} us after en rises")
    return path


# ----------------------------------------------------------------------------
# Whole set
# ----------------------------------------------------------------------------

def assemble(scalars, vc_axis, table, ctrl_v, fctrl, ctrl_band):
    """The parameter set from the block values and the two oscillator tables.

    fctrl holds one row of V_ctrl ratios for each V_C point."""
    table = np.asarray(table, dtype=float)
    fctrl = np.asarray(fctrl, dtype=float)
    if table.shape != (BANDS, len(vc_axis)) or fctrl.shape != (len(vc_axis), len(ctrl_v)):
        raise ParamsError("the oscillator tables do not match their axes")
    if not np.all(np.isfinite(table)) or np.any(table <= 0):
        raise ParamsError("the band table holds a frequency that is not positive")
    if not np.all(np.isfinite(fctrl)) or np.any(fctrl <= 0):
        raise ParamsError("the V_ctrl table holds a ratio that is not positive")
    values = dict(scalars)
    values["vc_points"] = len(vc_axis)
    values.update({f"vc_{k}": float(v) for k, v in enumerate(vc_axis)})
    values.update({f"fband_{b}_{k}": float(table[b, k])
                   for b in range(BANDS) for k in range(len(vc_axis))})
    values["ctrl_points"] = len(ctrl_v)
    values.update({f"ctrl_{m}": float(v) for m, v in enumerate(ctrl_v)})
    values.update({f"fctrl_{k}_{m}": float(fctrl[k, m])
                   for k in range(len(vc_axis)) for m in range(len(ctrl_v))})
    values["ctrl_band"] = int(ctrl_band)
    model_run.check_params(values, "measured parameters")
    return values


def wire_fields():
    """Wire loads of the top level and the integrator, as deck fields."""
    scint_lines = subcircuit((ROOT / "analog" / "scint.spice").read_text(), "scint")
    top_lines = subcircuit((ROOT / "analog" / "cuplin.spice").read_text(), "cuplin")
    wires = {f"WIRE_{node.upper()}": f"{wire_load(top_lines, node):.4g}"
             for node in ("up", "dn", "vctrl", "vc", "clk_div")}
    wires["WIRE_XO"] = f"{wire_load(scint_lines, 'xo'):.4g}"
    return wires


def measure(workdir, header, netlist, vdd, corner, slots=None):
    """Every key of the model's parameter file, from decks run at this corner."""
    started = time.monotonic()
    scsw_lines = subcircuit(Path(netlist).read_text(), "scsw")
    scint_lines = subcircuit((ROOT / "analog" / "scint.spice").read_text(), "scint")
    decks = Decks(workdir, header, netlist, wire_fields(), slots)

    values = {"fref": FREF, "vdd": vdd}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        pumped = pool.submit(pump, decks, vdd)
        sized = pool.submit(capacitors, decks, scsw_lines, scint_lines)
        values.update(pumped.result())
        values.update(sized.result())
    vref = values["vref"]

    vc_axis, table = band_table(decks, vref, vdd)
    column = vc_axis.index(vref)
    ctrl_band = nearest_band(table, column, TARGET_HZ)

    def blocks():
        found = {}
        found.update(pfd(decks, vdd))
        found.update(delays(decks, vdd))
        found.update(filter_values(decks))
        return found, gain_check(decks, vc_axis, table, vref, vdd)

    # The V_ctrl table's parts run beside the block decks
    ctrl_v = ctrl_axis(vref)
    with ThreadPoolExecutor(max_workers=DECKS_AT_ONCE) as pool:
        found = pool.submit(blocks)
        parts = [pool.submit(ctrl_sweeps, decks, f"ctrl{index}", ctrl_band, vc_axis, rows,
                             ctrl_v, table[ctrl_band], vref, vdd)
                 for index, rows in enumerate(split(range(len(vc_axis)), CTRL_PARTS))]
        fctrl = [row for part in parts for row in part.result()]
        block_values, (direct, lock) = found.result()
        values.update(block_values)

    values = assemble(values, vc_axis, table, ctrl_v, fctrl, ctrl_band)
    for divide, kof in direct.items():
        model = model_run.gains(values, divide * FREF)["kof"]
        log(f"Kof at N {divide} from the tables: {model / 1e6:.1f} MHz/V, "
            f"{100 * (model / kof - 1):+.1f}% against the transistors")
    log(f"parameters at {corner} measured in {(time.monotonic() - started) / 60:.1f} min")
    return values, lock


# ----------------------------------------------------------------------------
# One measurement a corner for the benches of one sign-off run
# ----------------------------------------------------------------------------
# The loop and model benches run the same parameter decks at each corner from
# the same header and netlist. The first bench to reach them measures; the other
# waits on the entry's lock and takes the files. An entry is named by a digest of
# every input of the measurement, so a changed netlist, deck or script never
# meets an entry made from the old one.

STORED = ("model.params", "lock.params")
SCRIPTS = ROOT / "scripts"
INCLUDE = re.compile(r"^\s*\.(?:include|lib)\s+(\S+)", re.MULTILINE | re.IGNORECASE)


def included_files(header):
    """The files that a header's .include and .lib lines name, each as given."""
    return [Path(name.strip("'\"")) for name in INCLUDE.findall(Path(header).read_text())]


def without_comment_lines(text):
    """A SPICE file's lines less its whole-line comments, which no simulation reads; the
    benches' netlists differ only in such a line, which names the bench."""
    return "\n".join(line for line in text.splitlines()
                     if not line.lstrip().startswith("*")).encode()


def inputs_key(header, netlist, vdd, corner, version):
    """Digest of all that the parameter decks read: header and netlist text less whole-line
    comments, the size and time of each kit file that the header includes, the deck
    templates, the analog files that give the wire loads, the scripts, the simulator's
    version, the supply and the corner. A missing file raises."""
    digest = hashlib.sha256()

    def add(label, data):
        digest.update(f"{label}\0{len(data)}\0".encode())
        digest.update(data)

    add("header", without_comment_lines(Path(header).read_text()))
    add("netlist", without_comment_lines(Path(netlist).read_text()))
    for path in included_files(header):
        status = path.stat()
        add(f"kit {path}", f"{status.st_size} {status.st_mtime_ns}".encode())
    for path in (sorted(DECKS.glob("*.sp")) + [ROOT / "analog" / "scint.spice",
                                                ROOT / "analog" / "cuplin.spice"]
                 + sorted(SCRIPTS.glob("*.py"))):
        add(str(path.relative_to(ROOT)), path.read_bytes())
    add("version", version.encode())
    add("supply and corner", f"{float(vdd)!r} {corner}".encode())
    return digest.hexdigest()[:20]


def simulator_version():
    """ngspice's version line; a simulator that does not answer raises."""
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True, check=True)
    lines = [line.strip() for line in result.stdout.splitlines() if "ngspice" in line.lower()]
    if not lines:
        raise ParamsError("ngspice -v printed no version line")
    return lines[0]


@contextlib.contextmanager
def store_entry(store, key):
    """The entry's folder, held under an exclusive lock for the block's length."""
    folder = Path(store) / key
    folder.mkdir(parents=True, exist_ok=True)
    with open(folder / "lock", "w") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        try:
            yield folder
        finally:
            fcntl.flock(handle, fcntl.LOCK_UN)


def stored(folder):
    """True once every stored file is in the entry."""
    return all((Path(folder) / name).is_file() for name in STORED)


def put(source_dir, folder):
    """Copy the measured files into the entry, each whole before it appears."""
    for name in STORED:
        data = (Path(source_dir) / name).read_bytes()
        partial = Path(folder) / f".{name}.partial"
        partial.write_bytes(data)
        os.replace(partial, Path(folder) / name)


def take(folder, target_dir):
    """Copy the entry's files into a bench's own folder."""
    for name in STORED:
        (Path(target_dir) / name).write_bytes((Path(folder) / name).read_bytes())


def write(values, path, corner):
    rule = "=" * 76
    model_run.write_params(values, path, header=(
        f"{rule}\n{Path(path).name}    Cuplin model parameters at {corner}, extracted oscillator\n{rule}\n"
        "Written by scripts/params.py from block decks run at this corner.\n"
        "Regenerate with python3 scripts/params.py inside the model bench, which\n"
        "writes model.params in its run folder."))


def write_lock(lock, path, corner):
    """The transistors' gains at the lock point, for the coarse margin."""
    rule = "=" * 76
    lines = [f"# {rule}", f"# {Path(path).name}    Gains at the 1.0 GHz lock point, {corner}",
             f"# {rule}", "# Written by scripts/params.py from chain runs at this corner."]
    lines += [f"{name} {lock[name]:.9g}" for name in LOCK_KEYS]
    Path(path).write_text("\n".join(lines) + "\n")


def read_lock(path):
    """The lock-point gains written by write_lock; every key must be there once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ParamsError(f"cannot read {path}: {error}") from error
    found = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        fields = line.split()
        if len(fields) != 2 or fields[0] not in LOCK_KEYS or fields[0] in found:
            raise ParamsError(f"{path}:{number}: unexpected line {line!r}")
        try:
            found[fields[0]] = float(fields[1])
        except ValueError as error:
            raise ParamsError(f"{path}:{number}: {error}") from error
    missing = [name for name in LOCK_KEYS if name not in found]
    if missing:
        raise ParamsError(f"{path}: missing {', '.join(missing)}")
    if not found["koc"] > 0:
        raise ParamsError(f"{path}: Koc {found['koc']:g} is not positive")
    return found


def report(values):
    """Log the tables and print the headline parameters as figures."""
    vc_count = int(values["vc_points"])
    log("band frequencies in MHz at V_C " + " ".join(
        f"{values[f'vc_{k}']:.3f}" for k in range(vc_count)) + " V")
    for band in range(BANDS):
        log(f"band {band:2d}: " + " ".join(
            f"{values[f'fband_{band}_{k}'] / 1e6:7.1f}" for k in range(vc_count)))
    ctrl_count = int(values["ctrl_points"])
    log(f"V_ctrl ratios on band {int(values['ctrl_band'])} at V_ctrl " + " ".join(
        f"{values[f'ctrl_{m}']:.3f}" for m in range(ctrl_count)) + " V")
    for k in range(vc_count):
        log(f"V_C {values[f'vc_{k}']:.3f} V: " + " ".join(
            f"{values[f'fctrl_{k}_{m}']:.4f}" for m in range(ctrl_count)))
    found = model_run.gains(values)
    figures = {
        "icp_up_ua": values["icp_up"] * 1e6, "icp_dn_ua": values["icp_dn"] * 1e6,
        "cp_lo_v": values["cp_lo"], "cp_hi_v": values["cp_hi"],
        "band_1g": found["band"], "kof_mhz_per_v": found["kof"] / 1e6,
        "koc_mhz_per_v": found["koc"] / 1e6, "t_reset_ps": values["t_reset"] * 1e12,
        "delay_1_ns": values["delay_1"] * 1e9, "delay_2_ns": values["delay_2"] * 1e9,
        "delay_3_ns": values["delay_3"] * 1e9, "cs_ff": values["cs"] * 1e15,
        "cs_extra_ff": values["cs_extra"] * 1e15, "c3_pf": values["c3"] * 1e12,
    }
    for name, value in figures.items():
        waveform.emit(f"{name} = {value:.6g}")


def main():
    directory = Path(os.environ["SIGNOFF_DIR"])
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    values, lock = measure(directory, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                           float(os.environ["SIGNOFF_VDD"]), corner)
    write(values, directory / "model.params", corner)
    write_lock(lock, directory / "lock.params", corner)
    report(values)
    return 0


if __name__ == "__main__":
    sys.exit(main())
