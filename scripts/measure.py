# ============================================================================
# measure.py    Edge, phase, spur and search measurements
# ============================================================================

import math
import sys
import threading

import numpy as np

_OUTPUT = threading.Lock()


class MeasureError(ValueError):
    pass


def emit(*lines, stream=None):
    """Whole lines to standard output, never interleaved with another thread's.

    print writes the text and its newline apart, so two threads can splice a log
    line into a figure line, which then no longer reads as a figure."""
    stream = stream or sys.stdout
    with _OUTPUT:
        stream.write("".join(f"{line}\n" for line in lines))
        stream.flush()


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def read_wrdata(path, names):
    """Read an ngspice `wrdata` file of len(names) vectors against time."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from error
    if not lines:
        raise MeasureError(f"{path} holds no data")

    width = 2 * len(names)
    rows = []
    for number, fields in enumerate(lines, 1):
        if len(fields) != width:
            raise MeasureError(f"{path}:{number}: {len(fields)} columns, expected {width}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise MeasureError(f"{path}:{number}: {error}") from error

    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a value that is not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


# ----------------------------------------------------------------------------
# Edges
# ----------------------------------------------------------------------------

def crossings(time, value, level, rising=True):
    """Times where value crosses level, linearly interpolated."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("crossings need two equal vectors of two or more points")

    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]

    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def edges_between(edges, start, stop):
    edges = np.asarray(edges)
    return edges[(edges >= start) & (edges < stop)]


def mean_period(rising_edges):
    if len(rising_edges) < 2:
        raise MeasureError("a period needs two rising edges")
    return (rising_edges[-1] - rising_edges[0]) / (len(rising_edges) - 1)


def frequency(rising_edges):
    return 1.0 / mean_period(rising_edges)


def steady_frequency(rising_edges, start, window, tolerance):
    """Frequency once two successive windows agree, and the time from which it is read.

    Windows of `window` seconds follow one another from `start`. The frequency is read
    over every edge from the later window of the first pair whose frequencies differ by
    at most `tolerance` of the earlier one, to the last edge."""
    edges = edge_times(rising_edges, "clock")
    if window <= 0.0 or tolerance <= 0.0:
        raise MeasureError("the window and the tolerance must be positive")
    if edges.size < 2 or np.any(np.diff(edges) <= 0.0):
        raise MeasureError("a steady frequency needs rising edges in time order")
    windows = []
    begin = start
    while begin + window <= edges[-1]:
        inside = edges_between(edges, begin, begin + window)
        if inside.size < 3:
            raise MeasureError(f"the window from {begin:.3e} s holds under three edges")
        windows.append((begin, frequency(inside)))
        begin += window
    for (_, earlier), (later_start, later) in zip(windows, windows[1:]):
        if abs(later - earlier) <= tolerance * earlier:
            return frequency(edges_between(edges, later_start, edges[-1] + 1.0)), later_start
    raise MeasureError(f"no two successive windows of {len(windows)} agree within "
                       f"{tolerance:.1e}")


def duty_cycle(rising_edges, falling_edges):
    """High time over period, in percent, over whole periods only."""
    rising_edges = np.asarray(rising_edges)
    falling_edges = np.asarray(falling_edges)
    if len(rising_edges) < 2:
        raise MeasureError("duty needs two rising edges")

    high = []
    for start, stop in zip(rising_edges[:-1], rising_edges[1:]):
        inside = falling_edges[(falling_edges > start) & (falling_edges < stop)]
        if len(inside) != 1:
            raise MeasureError(f"{len(inside)} falling edges in the period from {start:.4g} s")
        high.append((inside[0] - start) / (stop - start))
    return 100.0 * float(np.mean(high))


# ----------------------------------------------------------------------------
# Loop figures
# ----------------------------------------------------------------------------

def edge_times(edges, name):
    """Edge times as a flat float array; raise on text, nesting or a value that is not finite."""
    try:
        edges = np.asarray(edges, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{name} edges are not numbers: {error}") from error
    if edges.ndim != 1:
        raise MeasureError(f"{name} edges must be a flat sequence")
    if not np.all(np.isfinite(edges)):
        raise MeasureError(f"{name} edges hold a value that is not finite")
    return edges


def nearest_errors(ref_edges, fb_edges, period):
    """fb minus ref for every ref edge (late fb > 0); NaN without an fb edge within half a period."""
    ref_edges = edge_times(ref_edges, "reference")
    fb_edges = np.sort(edge_times(fb_edges, "feedback"))
    if not (math.isfinite(period) and period > 0):
        raise MeasureError(f"period {period!r} is not a positive time")
    if fb_edges.size == 0:
        return np.full(ref_edges.shape, np.nan)

    after = np.minimum(np.searchsorted(fb_edges, ref_edges), fb_edges.size - 1)
    before = np.maximum(after - 1, 0)
    early, late = fb_edges[before], fb_edges[after]
    nearest = np.where(np.abs(early - ref_edges) <= np.abs(late - ref_edges), early, late)
    errors = nearest - ref_edges
    return np.where(np.abs(errors) < period / 2, errors, np.nan)


def phase_errors(ref_edges, fb_edges, period):
    """Times and errors of the ref edges that have an fb edge within half a period."""
    ref_edges = edge_times(ref_edges, "reference")
    fb_edges = edge_times(fb_edges, "feedback")
    if fb_edges.size == 0:
        raise MeasureError("no feedback edges")
    errors = nearest_errors(ref_edges, fb_edges, period)
    found = ~np.isnan(errors)
    if not found.any():
        raise MeasureError("no feedback edge lies within half a period of a reference edge")
    return ref_edges[found], errors[found]


def ordered_errors(ref_edges, fb_edges):
    """fb minus ref edge by edge in order, for every ref edge; NaN where the fb edges run out."""
    ref_edges = edge_times(ref_edges, "reference")
    fb_edges = edge_times(fb_edges, "feedback")
    errors = np.full(ref_edges.shape, np.nan)
    count = min(ref_edges.size, fb_edges.size)
    errors[:count] = fb_edges[:count] - ref_edges[:count]
    return errors


def paired_errors(ref_edges, fb_edges):
    """As ordered_errors but only as far as the shorter list, for errors beyond half a period."""
    ref_edges = edge_times(ref_edges, "reference")
    fb_edges = edge_times(fb_edges, "feedback")
    count = min(ref_edges.size, fb_edges.size)
    if count == 0:
        raise MeasureError("pairing needs reference and feedback edges")
    return ordered_errors(ref_edges, fb_edges)[:count]


def counts_per_cycle(ref_edges, vco_edges):
    """Oscillator rising edges in each reference cycle [ref_k, ref_k+1)."""
    vco_edges = np.asarray(vco_edges)
    return [int(np.count_nonzero((vco_edges >= start) & (vco_edges < stop)))
            for start, stop in zip(ref_edges[:-1], ref_edges[1:])]


def drift(times, errors, window):
    """Change of the fitted phase error over the last `window` seconds."""
    times = np.asarray(times)
    errors = np.asarray(errors)
    keep = times >= times[-1] - window
    if np.count_nonzero(keep) < 3:
        raise MeasureError("a drift needs three phase errors in its window")
    slope = np.polyfit(times[keep], errors[keep], 1)[0]
    return abs(slope) * window


def deviation(times, errors, window):
    """Largest departure of the phase error from its own mean over the last `window` seconds."""
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size == 0 or times.shape != errors.shape:
        raise MeasureError("times and phase errors must be equal and not empty")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("a time or phase error is not finite")
    if times[-1] - times[0] < window:
        raise MeasureError(f"the run spans {times[-1] - times[0]:.3g} s, less than the "
                           f"{window:.3g} s window")
    keep = times >= times[-1] - window
    if np.count_nonzero(keep) < 3:
        raise MeasureError("a deviation needs three phase errors in its window")
    return float(np.max(np.abs(errors[keep] - np.mean(errors[keep]))))


def settles(times, errors, drift_window, deviation_window, limit):
    """Drift, deviation and whether both stay under `limit`: a slope, hump or ring fails."""
    change = drift(times, errors, drift_window)
    spread = deviation(times, errors, deviation_window)
    return change, spread, bool(change < limit and spread < limit)


def tracked_errors(ref_edges, fb_edges, first_near):
    """fb minus ref for each ref edge, from the fb edge nearest the ref edge plus the last error.

    Errors beyond half a period, and a slip of a whole cycle, are followed rather than
    folded back, so the first error must be given roughly."""
    ref_edges = edge_times(ref_edges, "reference")
    fb_edges = np.sort(edge_times(fb_edges, "feedback"))
    if fb_edges.size == 0 or ref_edges.size == 0:
        raise MeasureError("tracking needs reference and feedback edges")
    errors = []
    previous = float(first_near)
    for edge in ref_edges:
        nearest = fb_edges[np.argmin(np.abs(fb_edges - (edge + previous)))]
        previous = float(nearest - edge)
        errors.append(previous)
    return np.array(errors)


def pulse_widths(time, value, high, windows):
    """Time a pulse spends high in each (start, stop) window, from its area over `high`."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("pulse widths need two equal vectors of two or more points")
    if not high > 0:
        raise MeasureError(f"high level {high!r} is not positive")
    widths = []
    for start, stop in windows:
        if not time[0] <= start < stop <= time[-1]:
            raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the run")
        inside = (time > start) & (time < stop)
        t = np.concatenate(([start], time[inside], [stop]))
        v = np.concatenate(([np.interp(start, time, value)], value[inside],
                            [np.interp(stop, time, value)]))
        widths.append(float(np.sum(0.5 * (v[1:] + v[:-1]) * np.diff(t))) / high)
    return np.array(widths)


def widths_follow_errors(errors, up, down, tolerance, floor, reset_max):
    """Cycles whose UP minus DN width misses the phase error, or whose other output stays on.

    A late fb (error > 0) calls for UP, an early one for DN; the other output may carry
    only the reset pulse. Returns the indices of the cycles that fail."""
    errors = np.asarray(errors, dtype=float)
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    if errors.size == 0 or not errors.shape == up.shape == down.shape:
        raise MeasureError("errors and widths must be equal and not empty")
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(up)) and np.all(np.isfinite(down))):
        raise MeasureError("an error or width is not finite")
    allowed = np.maximum(floor, tolerance * np.abs(errors))
    other = np.where(errors >= 0, down, up)
    wrong = (np.abs((up - down) - errors) > allowed) | (other > reset_max)
    return [int(index) for index in np.nonzero(wrong)[0]]


def sampled_levels(time, value, edges, threshold, setup, hold):
    """Level of a logic signal at each edge as a flip-flop takes it: 1 above the
    threshold, 0 below, None where it reaches the threshold from `setup` before the
    edge to `hold` after it."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time.shape != value.shape:
        raise MeasureError("sampling needs two equal vectors of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("a time or value to sample is not finite")
    if np.any(np.diff(time) < 0):
        raise MeasureError("time runs backwards")
    edges = edge_times(edges, "sampling")
    if not (math.isfinite(threshold) and math.isfinite(setup) and math.isfinite(hold)
            and setup >= 0 and hold >= 0):
        raise MeasureError("threshold, setup and hold must be finite, setup and hold not negative")
    levels = []
    for edge in edges:
        start, stop = edge - setup, edge + hold
        if not time[0] <= start <= stop <= time[-1]:
            raise MeasureError(f"sampling window at {edge:.4g} s lies outside the run")
        inside = (time > start) & (time < stop)
        seen = np.concatenate(([np.interp(start, time, value)], value[inside],
                               [np.interp(stop, time, value)]))
        if np.all(seen > threshold):
            levels.append(1)
        elif np.all(seen < threshold):
            levels.append(0)
        else:
            levels.append(None)
    return levels


def level_mismatches(levels, expected):
    """Cycles whose level differs from the one expected; None expects nothing, and a
    level of None, a signal caught switching, always differs."""
    levels = list(levels)
    expected = list(expected)
    if not levels or len(levels) != len(expected):
        raise MeasureError(f"{len(levels)} levels against {len(expected)} expectations")
    if any(level not in (0, 1, None) for level in levels + expected):
        raise MeasureError("levels and expectations must be 0, 1 or None")
    return sum(1 for level, wanted in zip(levels, expected)
               if wanted is not None and level != wanted)


def time_average(time, value):
    """Mean of a waveform over its own span, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.size < 2 or time[-1] <= time[0]:
        raise MeasureError("an average needs a span of time")
    return float(np.sum(0.5 * (value[1:] + value[:-1]) * np.diff(time)) / (time[-1] - time[0]))


def worst_magnitude(values):
    """The value of largest magnitude, sign kept."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=abs)


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def relative_rms(reference, other):
    """rms of (other - reference) over rms of reference, cycle by cycle."""
    reference = np.asarray(reference, dtype=float)
    other = np.asarray(other, dtype=float)
    if reference.size == 0 or reference.shape != other.shape:
        raise MeasureError(f"sequences of {reference.size} and {other.size} values")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(other))):
        raise MeasureError("a sequence holds a value that is not finite")
    scale = math.sqrt(float(np.mean(reference ** 2)))
    if scale == 0.0:
        raise MeasureError("the reference sequence is zero")
    return math.sqrt(float(np.mean((other - reference) ** 2))) / scale


def less_final_mean(times, values, final):
    """values less their own mean over the last `final` seconds."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.size == 0 or times.shape != values.shape:
        raise MeasureError("times and values must be equal and not empty")
    last = times >= times[-1] - final
    return values - float(np.mean(values[last]))


def settle_error(times, transistor, model, window, final):
    """Relative rms difference over the first `window` seconds, each less its final mean."""
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no cycles to compare")
    transistor = less_final_mean(times, transistor, final)
    model = less_final_mean(times, model, final)
    early = times < times[0] + window
    return relative_rms(transistor[early], model[early])


def tracked_model_error(ref, fb, model_ref, model_fb, start_error, window, final):
    """Transistor and model phase errors, both tracked from the start error, and the
    model's relative rms error over the first `window` seconds, each less its final mean.

    Tracking keeps a start beyond half a period on the edge it was started on, so
    either sign pairs the edges as the PFD does."""
    transistor = tracked_errors(ref, fb, start_error)
    model = tracked_errors(model_ref, model_fb, transistor[0])
    if model.size != transistor.size:
        raise MeasureError(f"{model.size} model cycles against {transistor.size}")
    return transistor, model, settle_error(edge_times(ref, "reference"), transistor, model,
                                           window, final)


def unwrap_errors(errors, period, first_near):
    """Phase errors moved by whole periods to run on from `first_near` without a jump."""
    unwrapped = []
    previous = first_near
    for error in np.asarray(errors, dtype=float):
        if not math.isfinite(error):
            raise MeasureError("a phase error is not finite")
        error += period * round((previous - error) / period)
        unwrapped.append(error)
        previous = error
    return np.array(unwrapped)


# ----------------------------------------------------------------------------
# Spectrum
# ----------------------------------------------------------------------------

def spur_dbc(time, value, carrier, offset, points=8192):
    """Worst sideband at carrier +- offset against the carrier, Hann window."""
    time = np.asarray(time, dtype=float)
    span = time[-1] - time[0]
    if span * offset < 4:
        raise MeasureError("the record must hold four offset periods or more")

    uniform = np.linspace(time[0], time[-1], points, endpoint=False)
    samples = np.interp(uniform, time, value)
    samples = samples - samples.mean()
    spectrum = np.abs(np.fft.rfft(samples * np.hanning(points)))
    bin_hz = 1.0 / (uniform[1] - uniform[0]) / points

    def peak(frequency_hz):
        centre = int(round(frequency_hz / bin_hz))
        if centre < 2 or centre + 2 >= len(spectrum):
            raise MeasureError(f"{frequency_hz:.4g} Hz lies outside the spectrum")
        return spectrum[centre - 2:centre + 3].max()

    carrier_level = peak(carrier)
    sideband = max(peak(carrier - offset), peak(carrier + offset))
    return 20.0 * math.log10(sideband / carrier_level)


# ----------------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------------

def bisect(function, low, high, target, tolerance, steps=40):
    """x in [low, high] where the monotonic function meets target within tolerance."""
    f_low = function(low) - target
    f_high = function(high) - target
    if f_low * f_high > 0:
        raise MeasureError(f"target {target:.6g} is not bracketed by [{low:.6g}, {high:.6g}]")

    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle) - target
        if abs(f_middle) <= tolerance:
            return middle, f_middle + target
        if f_middle * f_low > 0:
            low, f_low = middle, f_middle
        else:
            high = middle
    raise MeasureError(f"no point within {tolerance:.3g} after {steps} steps")


def regula_falsi(function, low, high, target, tolerance, steps=12):
    """As bisect, by false position with the Illinois step, for a function near linear."""
    f_low = function(low) - target
    f_high = function(high) - target
    if f_low * f_high > 0:
        raise MeasureError(f"target {target:.6g} is not bracketed by [{low:.6g}, {high:.6g}]")

    side = 0
    for _ in range(steps):
        middle = (low * f_high - high * f_low) / (f_high - f_low)
        f_middle = function(middle) - target
        if abs(f_middle) <= tolerance:
            return middle, f_middle + target
        if f_middle * f_high > 0:
            high, f_high = middle, f_middle
            if side < 0:
                f_low /= 2
            side = -1
        else:
            low, f_low = middle, f_middle
            if side > 0:
                f_high /= 2
            side = 1
    raise MeasureError(f"no point within {tolerance:.3g} after {steps} steps")
