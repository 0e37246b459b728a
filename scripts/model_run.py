# ============================================================================
# model_run.py    Runs and measurements of the real-number loop model
# ============================================================================

import itertools
import math
import os
import re
from pathlib import Path
import subprocess
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import linear
import measure

ROOT = Path(__file__).resolve().parents[1]
MODEL = ROOT / "model" / "cuplin_model.sv"
BENCHES = ROOT / "benches" / "model"

BANDS = 16
SCALARS = ("fref", "vdd", "vref", "vc_lo_th", "vc_hi_th", "icp_up", "icp_dn", "cp_lo", "cp_hi",
           "t_reset", "c1", "r2", "c2", "r4", "c4", "rvc", "cvc", "cs", "cs_extra", "c3",
           "delay_1", "delay_2", "delay_3")
OPTIONAL = ("fscale",)

# gains, as the loop bench steps them
KOF_STEP_V       = 0.05
KOC_STEP_V       = 0.01
TARGET_HZ        = 1.0e9

# transfer sweep
SWEEP_LOW_HZ     = 0.1e6
SWEEP_HIGH_HZ    = 10e6
SWEEP_POINTS     = 13
MODULATION_S     = 0.1e-9
SETTLE_MIN_S     = 8e-6
FIT_MIN_S        = 6e-6

# relock
RELOCK_FREQUENCY = 1e-3
RELOCK_PHASE_S   = 1e-9
RELOCK_HOLD_S    = 5e-6
RELOCK_RUN_S     = 60e-6
RELOCK_SETTLE_S  = 40e-6
STEP_CYCLE       = 50
DRIFT_FROM       = 18
DRIFT_TO         = 19

WORKERS          = 2
_counter = itertools.count()


class ModelError(RuntimeError):
    pass


class NoLockPoint(ModelError):
    """The band's tables hold no V_C at which the oscillator meets the target."""


class OutsideSweep(ModelError):
    """The -3 dB crossing lies beyond one end of the swept frequencies."""

    def __init__(self, message, bound_hz, peaking_db):
        super().__init__(message)
        self.bound_hz = bound_hz
        self.peaking_db = peaking_db


# ----------------------------------------------------------------------------
# Parameter files
# ----------------------------------------------------------------------------

def read_params(path):
    """Read `name value` lines; raise on a missing file, a garbled line or a missing key."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ModelError(f"cannot read parameter file {path}: {error}") from error

    values = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split("#", 1)[0].split()
        if not fields:
            continue
        if len(fields) != 2:
            raise ModelError(f"{path}:{number}: expected 'name value', found {line.strip()!r}")
        name, field = fields
        try:
            value = float(field)
        except ValueError as error:
            raise ModelError(f"{path}:{number}: {field!r} is not a number") from error
        if not math.isfinite(value):
            raise ModelError(f"{path}:{number}: {name} is not finite")
        if name in values:
            raise ModelError(f"{path}:{number}: {name} given twice")
        values[name] = value

    check_params(values, path)
    return values


def check_params(values, source="parameters"):
    single = sorted(name for name in values if re.fullmatch(r"fctrl_\d+", name))
    if single:
        raise ModelError(f"{source}: {single[0]} is a single-axis V_ctrl curve; the model needs "
                         "fctrl_<k>_<m> at every V_C point, so rerun scripts/params.py")
    missing = [name for name in SCALARS + ("vc_points", "ctrl_points", "ctrl_band")
               if name not in values]
    if missing:
        raise ModelError(f"{source}: missing {', '.join(missing)}")
    vc_count, ctrl_count = int(values["vc_points"]), int(values["ctrl_points"])
    if vc_count < 2 or ctrl_count < 2:
        raise ModelError(f"{source}: a table needs two points or more")
    missing = [name for name in key_order(values) if name not in values]
    if missing:
        raise ModelError(f"{source}: missing {len(missing)} table keys, the first {missing[0]}")
    for axis, count in (("vc", vc_count), ("ctrl", ctrl_count)):
        points = [values[f"{axis}_{k}"] for k in range(count)]
        if any(b <= a for a, b in zip(points, points[1:])):
            raise ModelError(f"{source}: {axis} points not ascending")
    unknown = sorted(set(values) - set(key_order(values)))
    if unknown:
        raise ModelError(f"{source}: unknown key {unknown[0]}")
    if any(values[f"ficp_{k}"] <= 0 for k in range(vc_count)):
        raise ModelError(f"{source}: a pump current ratio is not positive")


def key_order(values):
    """Every key of a parameter set, in the order they are written."""
    vc_count, ctrl_count = int(values["vc_points"]), int(values["ctrl_points"])
    keys = [name for name in SCALARS + OPTIONAL if name in values]
    keys += ["vc_points"] + [f"vc_{k}" for k in range(vc_count)]
    keys += [f"ficp_{k}" for k in range(vc_count)]
    keys += [f"fband_{b}_{k}" for b in range(BANDS) for k in range(vc_count)]
    keys += ["ctrl_points", "ctrl_band"]
    keys += [f"ctrl_{m}" for m in range(ctrl_count)]
    keys += [f"fctrl_{k}_{m}" for k in range(vc_count) for m in range(ctrl_count)]
    return keys


def write_params(values, path, header=""):
    """Write the parameter format, header lines first as comments."""
    check_params(values, path)
    lines = [f"# {line}".rstrip() for line in header.splitlines()]
    lines.append("")
    for name in key_order(values):
        value = values[name]
        text = str(int(value)) if name in ("vc_points", "ctrl_points", "ctrl_band") else f"{value:.9g}"
        lines.append(f"{name:14s} {text}")
    Path(path).write_text("\n".join(lines) + "\n")


def scaled_params(values, scale, path):
    """Write a copy of the parameters with every band frequency scaled by `scale`."""
    write_params(dict(values, fscale=scale), path,
                 header=f"Model parameters with every band frequency scaled by {scale}")
    return path


# ----------------------------------------------------------------------------
# Oscillator tables
# ----------------------------------------------------------------------------

def _axis(values, name, count):
    return np.array([values[f"{name}_{k}"] for k in range(int(values[count]))])


def interp2(x_axis, y_axis, table, x, y):
    """Bilinear interpolation of table[i][j] at (x, y), clamped at the table ends."""
    x_axis = np.asarray(x_axis, dtype=float)
    y_axis = np.asarray(y_axis, dtype=float)
    table = np.asarray(table, dtype=float)
    if table.shape != (len(x_axis), len(y_axis)) or len(x_axis) < 2 or len(y_axis) < 2:
        raise ModelError("a table does not match its axes")

    def cell(axis, value):
        value = min(max(float(value), axis[0]), axis[-1])
        index = int(np.clip(np.searchsorted(axis, value, side="right") - 1, 0, len(axis) - 2))
        return index, (value - axis[index]) / (axis[index + 1] - axis[index])

    i, u = cell(x_axis, x)
    j, t = cell(y_axis, y)
    return float((1 - u) * (1 - t) * table[i, j] + u * (1 - t) * table[i + 1, j]
                 + (1 - u) * t * table[i, j + 1] + u * t * table[i + 1, j + 1])


def ctrl_table(values):
    """The V_ctrl ratios as an array, one row a V_C point."""
    vc_count, ctrl_count = int(values["vc_points"]), int(values["ctrl_points"])
    return np.array([[values[f"fctrl_{k}_{m}"] for m in range(ctrl_count)]
                     for k in range(vc_count)])


def band_frequency(values, band, vc, vctrl=None):
    """Oscillator frequency from the tables, as the model computes it."""
    vc_axis = _axis(values, "vc", "vc_points")
    table = np.array([values[f"fband_{band}_{k}"] for k in range(len(vc_axis))])
    ratio = 1.0
    if vctrl is not None:
        ratio = interp2(vc_axis, _axis(values, "ctrl", "ctrl_points"), ctrl_table(values),
                        vc, vctrl)
    return values.get("fscale", 1.0) * np.interp(vc, vc_axis, table) * ratio


def pump_ratio(values, vc):
    """Pump current at V_C over its value at V_ref, from the table, flat beyond its ends."""
    vc_axis = _axis(values, "vc", "vc_points")
    return float(np.interp(vc, vc_axis, _axis(values, "ficp", "vc_points")))


def search_band(values, target_hz):
    """Band nearest the target at V_C = V_ctrl = V_ref, as the band search picks it."""
    vref = values["vref"]
    errors = [abs(band_frequency(values, b, vref, vref) - target_hz) for b in range(BANDS)]
    return int(np.argmin(errors))


def lock_vc(values, band, target_hz, vctrl=None):
    """V_C at which the band gives the target, by bisection, with V_ctrl at V_ref unless given."""
    vref = values["vref"] if vctrl is None else vctrl
    vc_axis = _axis(values, "vc", "vc_points")
    low, high = vc_axis[0], vc_axis[-1]
    f_low = band_frequency(values, band, low, vref)
    f_high = band_frequency(values, band, high, vref)
    if not min(f_low, f_high) <= target_hz <= max(f_low, f_high):
        raise NoLockPoint(f"band {band} does not reach {target_hz / 1e6:.1f} MHz over its V_C table")
    rising = f_high > f_low
    for _ in range(60):
        middle = 0.5 * (low + high)
        if (band_frequency(values, band, middle, vref) < target_hz) == rising:
            low = middle
        else:
            high = middle
    return 0.5 * (low + high)


def gains(values, target_hz=TARGET_HZ, band=None):
    """Band, lock V_C, Kof and Koc (Hz/V) at the target, from the same steps as the loop bench.

    The band is the searched one unless given."""
    band = search_band(values, target_hz) if band is None else band
    vc = lock_vc(values, band, target_hz)
    vref = values["vref"]
    kof = (band_frequency(values, band, vc, vref + KOF_STEP_V)
           - band_frequency(values, band, vc, vref - KOF_STEP_V)) / (2 * KOF_STEP_V)
    koc = (band_frequency(values, band, vc + KOC_STEP_V, vref)
           - band_frequency(values, band, vc - KOC_STEP_V, vref)) / (2 * KOC_STEP_V)
    return {"band": band, "vc": vc, "kof": float(kof), "koc": float(koc)}


def linear_values(values, divide, target_hz=None, band=None):
    """The linear loop's inputs at the band and V_C that give divide x fref."""
    target = divide * values["fref"] if target_hz is None else target_hz
    found = gains(values, target, band)
    icp = 0.5 * (values["icp_up"] + values["icp_dn"]) * pump_ratio(values, found["vc"])
    return dict(icp=icp, kof=found["kof"],
                koc=found["koc"], r2=values["r2"], c2=values["c2"], c1=values["c1"],
                r4=values["r4"], c4=values["c4"], cs=values["cs"], c3=values["c3"],
                fref=values["fref"], rvc=values["rvc"], cvc=values["cvc"], divide=divide)


# ----------------------------------------------------------------------------
# Coarse loop
# ----------------------------------------------------------------------------

def coarse_margin(values, koc=None):
    """R3C3 / ((Koc/Kof) R2C2) with Cs alone, at the band and V_C for 1.0 GHz.

    koc, where given, replaces the band table's chord by the slope at the lock point."""
    loop = linear_values(values, round(TARGET_HZ / values["fref"]), TARGET_HZ)
    if koc is not None:
        if not (math.isfinite(koc) and koc > 0):
            raise ModelError(f"Koc {koc!r} is not a positive gain")
        loop["koc"] = float(koc)
    return linear.coarse_margin(loop)


def loop_polynomials(loop, scale=1e6):
    """Open loop G = numerator / denominator as polynomials in s / scale (linear.open_loop's loop).

    G = Icp (Kof a s r e + Koc b) / (N s^3 r e D1), with a = 1 + s R2C2, b = 1 + s R4C4,
    e = 1 + s Rvc Cvc, r = R3C3 and D1 = C1 a b + C2 b + C4 a."""
    poly = np.polynomial.Polynomial

    def first_order(tau):
        return poly([1.0, tau * scale])

    s = poly([0.0, scale])
    a = first_order(loop["r2"] * loop["c2"])
    b = first_order(loop["r4"] * loop["c4"])
    e = first_order(loop["rvc"] * loop["cvc"])
    r = loop["c3"] / (loop["cs"] * loop["fref"])
    d1 = loop["c1"] * a * b + loop["c2"] * b + loop["c4"] * a
    numerator = loop["icp"] * (loop["kof"] * a * s * r * e + loop["koc"] * b)
    denominator = loop["divide"] * s ** 3 * r * e * d1
    return numerator, denominator


def closed_loop_poles(loop):
    scale = 1e6
    numerator, denominator = loop_polynomials(loop, scale)
    return (numerator + denominator).roots() * scale


def pair_damping(poles):
    """Damping of the two poles nearest the origin, complex or real."""
    poles = sorted(poles, key=abs)[:2]
    product = (poles[0] * poles[1]).real
    total = -(poles[0] + poles[1]).real
    if product <= 0:
        raise ModelError("the coarse pole pair is not stable")
    return total / (2 * math.sqrt(product))


def damping(values):
    """Damping of the coarse pole pair with 1, 3, 5 and 7 Cs in use, at 1.0 GHz."""
    loop = linear_values(values, round(TARGET_HZ / values["fref"]), TARGET_HZ)
    result = {}
    for extra in range(4):
        poles = closed_loop_poles(dict(loop, cs=values["cs"] + extra * values["cs_extra"]))
        result[1 + 2 * extra] = pair_damping(poles)
    return result


# ----------------------------------------------------------------------------
# Simulator
# ----------------------------------------------------------------------------

def compile_tb(tb, workdir, extra_sources=()):
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    output = workdir / f"{Path(tb).stem}.{os.getpid()}.{next(_counter)}.vvp"
    sources = [str(MODEL), str(tb)] + [str(source) for source in extra_sources]
    result = subprocess.run(["iverilog", "-g2012", "-o", str(output)] + sources,
                            capture_output=True, text=True)
    if result.returncode != 0:
        raise ModelError(f"iverilog failed on {Path(tb).name}:\n{result.stdout}{result.stderr}")
    return output


def run_vvp(compiled, params_path, workdir, plusargs=None):
    params = Path(params_path).resolve()
    if not params.is_file():
        raise ModelError(f"no parameter file {params_path}")
    arguments = [f"+params={params}"]
    for name, value in (plusargs or {}).items():
        arguments.append(f"+{name}={value:.12g}" if isinstance(value, float) else f"+{name}={value}")
    result = subprocess.run(["vvp", "-n", str(compiled)] + arguments, cwd=workdir,
                            capture_output=True, text=True)
    lines = result.stdout.splitlines()
    fatal = [line for line in lines + result.stderr.splitlines()
             if "FATAL" in line or "ERROR" in line.upper()[:8]]
    if result.returncode != 0 or fatal:
        tail = "\n".join((lines + result.stderr.splitlines())[-20:])
        raise ModelError(f"vvp failed on {Path(compiled).name} (exit {result.returncode}):\n{tail}")
    return lines


def run_tb(tb, params_path, workdir, plusargs=None, extra_sources=()):
    """Compile the model with a testbench, run it and return its output lines."""
    compiled = compile_tb(tb, workdir, extra_sources)
    try:
        return run_vvp(compiled, params_path, workdir, plusargs)
    finally:
        compiled.unlink(missing_ok=True)


def parse_edges(lines):
    """`ref t`, `fb t` and `state t vctrl vc vc_int freq cs` lines of the model benches."""
    ref, fb, states = [], [], []
    for line in lines:
        fields = line.split()
        if not fields or fields[0].startswith("#") or fields[0] == "VCD":
            continue
        try:
            numbers = [float(field) for field in fields[1:]]
        except ValueError as error:
            raise ModelError(f"garbled bench line {line!r}") from error
        if fields[0] == "ref" and len(numbers) == 1:
            ref.append(numbers[0])
        elif fields[0] == "fb" and len(numbers) == 1:
            fb.append(numbers[0])
        elif fields[0] == "state" and len(numbers) == 6:
            states.append(numbers)
        elif fields[0] != "done":
            raise ModelError(f"unexpected bench line {line!r}")
    if "done" not in [line.strip() for line in lines]:
        raise ModelError("the bench did not finish")
    return np.array(ref), np.array(fb), np.array(states).reshape(-1, 6)


# ----------------------------------------------------------------------------
# Closed-loop transfer
# ----------------------------------------------------------------------------

def fit_sinusoid(time, signal, frequency):
    """Least-squares amplitude and phase (rad, of a cosine) at one frequency, with offset and slope."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.size != signal.size or time.size < 8 or not np.all(np.isfinite(signal)):
        raise ModelError("a sinusoid fit needs eight finite samples or more")
    omega = 2 * math.pi * frequency
    centre = time - time.mean()
    basis = np.column_stack([np.ones_like(time), centre, np.cos(omega * time), np.sin(omega * time)])
    coefficients, *_ = np.linalg.lstsq(basis, signal, rcond=None)
    cosine, sine = coefficients[2], coefficients[3]
    return math.hypot(cosine, sine), math.atan2(-sine, cosine)


def bandwidth_and_peaking(frequency, magnitude_db):
    """-3 dB frequency, interpolated in log frequency, and the largest gain in dB."""
    frequency = np.asarray(frequency, dtype=float)
    magnitude_db = np.asarray(magnitude_db, dtype=float)
    order = np.argsort(frequency)
    frequency, magnitude_db = frequency[order], magnitude_db[order]
    if frequency.size < 3 or not np.all(np.isfinite(magnitude_db)):
        raise ModelError("the response needs three finite points or more")
    level = 20 * math.log10(1 / math.sqrt(2))
    below = np.nonzero(magnitude_db < level)[0]
    peaking = float(magnitude_db.max())
    if below.size == 0:
        raise OutsideSweep("the response never falls 3 dB within the sweep",
                           float(frequency[-1]), peaking)
    index = below[0]
    if index == 0:
        raise OutsideSweep("the response is already 3 dB down at the lowest frequency",
                           float(frequency[0]), peaking)
    x0, x1 = math.log10(frequency[index - 1]), math.log10(frequency[index])
    y0, y1 = magnitude_db[index - 1], magnitude_db[index]
    bandwidth = 10 ** (x0 + (level - y0) * (x1 - x0) / (y1 - y0))
    return bandwidth, peaking


def transfer_point(compiled, params_path, workdir, divide, band, vc, fm):
    period = 1.0 / read_params(params_path)["fref"]
    settle = max(SETTLE_MIN_S, 2.0 / fm)
    fit = max(FIT_MIN_S, 3.0 / fm)
    fit = math.ceil(fit * fm) / fm
    cycles = int(math.ceil((settle + fit) / period)) + 2
    lines = run_vvp(compiled, params_path, workdir,
                    {"divide": divide, "band": band, "vc0": vc, "vc_int0": vc, "fm": float(fm),
                     "amplitude": MODULATION_S, "cycles": cycles})
    ref, fb, _ = parse_edges(lines)
    return response(ref, fb, period, fm, settle)


def response(ref, fb, period, fm, settle):
    """Complex fb/ref phase response at fm from edge times after `settle`."""
    if ref.size < 16:
        raise ModelError("too few reference edges")
    errors = measure.nearest_errors(ref, fb, period)
    keep = (ref > ref[0] + settle) & np.isfinite(errors)
    if keep.sum() < 8:
        raise ModelError("too few paired edges after the settling time")
    grid = ref[0] + period * np.round((ref - ref[0]) / period)
    ref_shift = ref - grid
    fb_shift = ref_shift + errors
    amplitude_in, phase_in = fit_sinusoid(grid[keep], ref_shift[keep], fm)
    amplitude_out, phase_out = fit_sinusoid(grid[keep], fb_shift[keep], fm)
    return amplitude_out / amplitude_in * np.exp(1j * (phase_out - phase_in))


def sweep_frequencies(low=SWEEP_LOW_HZ, high=SWEEP_HIGH_HZ, points=SWEEP_POINTS):
    return list(np.logspace(math.log10(low), math.log10(high), points))


def refine(points):
    """Extra frequencies beside the peak and between the points around the -3 dB crossing."""
    frequency = sorted(points)
    gain = [20 * math.log10(abs(points[f])) for f in frequency]
    extra = set()
    peak = int(np.argmax(gain))
    for neighbour in (peak - 1, peak + 1):
        if 0 <= neighbour < len(frequency):
            extra.add(math.sqrt(frequency[peak] * frequency[neighbour]))

    # a peak at the lowest point may lie below the sweep
    if peak == 0:
        extra.update(frequency[0] / 1.5 ** k for k in (1, 2))
    level = 20 * math.log10(1 / math.sqrt(2))
    for index in range(1, len(frequency)):
        if gain[index - 1] >= level > gain[index]:
            low, high = frequency[index - 1], frequency[index]
            extra.update(low * (high / low) ** (k / 3) for k in (1, 2))
            break
    return sorted(extra)


def transfer(params_path, divide, workdir, band=None):
    """Closed-loop phase response of the model at one divide ratio, by reference modulation,
    on the searched band unless one is given.

    Points are (frequency in Hz, gain in dB, phase in degrees), ascending."""
    values = read_params(params_path)
    workdir = Path(workdir)
    target = divide * values["fref"]
    band = search_band(values, target) if band is None else band
    vc = lock_vc(values, band, target)
    compiled = compile_tb(BENCHES / "transfer.sv", workdir)
    points = {}
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            def measure(frequencies):
                jobs = {f: pool.submit(transfer_point, compiled, params_path, workdir,
                                       divide, band, vc, f) for f in frequencies}
                points.update({f: job.result() for f, job in jobs.items()})

            measure(sweep_frequencies())
            measure(refine(points))
    finally:
        compiled.unlink(missing_ok=True)
    frequency = sorted(points)
    magnitude_db = [20 * math.log10(abs(points[f])) for f in frequency]
    outside = None
    try:
        bandwidth, peaking = bandwidth_and_peaking(frequency, magnitude_db)
    except OutsideSweep as error:
        bandwidth, peaking, outside = error.bound_hz, error.peaking_db, str(error)
    return {"bandwidth_hz": bandwidth, "peaking_db": peaking, "outside": outside,
            "band": band, "vc": vc,
            "points": [(f, m, math.degrees(np.angle(points[f])))
                       for f, m in zip(frequency, magnitude_db)]}


# ----------------------------------------------------------------------------
# Relock
# ----------------------------------------------------------------------------

def relock_time(times, frequency_errors, phase_errors, step_time,
                frequency_limit=RELOCK_FREQUENCY, phase_limit=RELOCK_PHASE_S, hold=RELOCK_HOLD_S):
    """Time after the step from which both errors stay within their limits; inf if they never do.

    The limits must then hold for at least `hold` to the end of the record."""
    times = np.asarray(times, dtype=float)
    frequency_errors = np.asarray(frequency_errors, dtype=float)
    phase_errors = np.asarray(phase_errors, dtype=float)
    if not (times.size == frequency_errors.size == phase_errors.size) or times.size == 0:
        raise ModelError("relock needs equal, non-empty records")
    after = times >= step_time
    if not after.any():
        raise ModelError("the record ends before the step")
    inside = (np.abs(frequency_errors) <= frequency_limit) & (np.abs(phase_errors) <= phase_limit)
    inside &= np.isfinite(phase_errors)
    outside = np.nonzero(after & ~inside)[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if last == times.size - 1 or times[-1] - times[last + 1] < hold:
        return math.inf
    return float(times[last + 1] - step_time)


def relock_case(compiled, params_path, workdir, divides):
    """Locked at divides[0] on its own band, then stepped through the rest; relock of the last step."""
    values = read_params(params_path)
    fref = values["fref"]
    period = 1.0 / fref
    bands = [search_band(values, n * fref) for n in divides]
    vc = lock_vc(values, bands[0], divides[0] * fref)
    steps = [STEP_CYCLE + k * round(RELOCK_SETTLE_S / period) for k in range(len(divides) - 1)]
    cycles = steps[-1] + round(RELOCK_RUN_S / period)
    plusargs = {"divide": divides[0], "band": bands[0], "vc0": vc, "vc_int0": vc,
                "cycles": cycles}
    for index, (divide, band, cycle) in enumerate(zip(divides[1:], bands[1:], steps), 1):
        plusargs.update({f"divide{index}": divide, f"band{index}": band, f"step{index}": cycle})
    ref, fb, states = parse_edges(run_vvp(compiled, params_path, workdir, plusargs))
    if states.shape[0] != ref.size:
        raise ModelError("the relock bench printed a state for some reference edges only")

    step_time = ref[steps[-1]]
    errors = measure.nearest_errors(ref, fb, period)
    target = divides[-1] * fref
    frequency_errors = states[:, 4] / target - 1
    relock = relock_time(ref, frequency_errors, errors, step_time)
    return {"divides": list(divides), "bands": bands, "relock_s": relock,
            "cs_max": int(states[ref >= step_time, 5].max())}


def relock(params_path, workdir):
    """Relock after a divide step to 19, from 18 and from 17 through 18; the worse of the two."""
    workdir = Path(workdir)
    compiled = compile_tb(BENCHES / "relock.sv", workdir)
    try:
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(relock_case, compiled, params_path, workdir, divides)
                    for divides in ((18, 19), (17, 18, 19))]
            cases = [job.result() for job in jobs]
    finally:
        compiled.unlink(missing_ok=True)
    return {"relock_s": max(case["relock_s"] for case in cases), "cases": cases}


# ----------------------------------------------------------------------------
# Relock after drift across temperature
# ----------------------------------------------------------------------------

def drift_ratios(values, column):
    """Each band's frequency at the far temperature over its own, both at V_C = V_ctrl = V_ref.

    The far column holds one frequency a band at V_ref alone. The drifted band table is
    therefore the corner's own curve over V_C for each band, scaled by this ratio, so
    Koc/f of every band is taken from the corner's own temperature; the fine tuning and
    pump tables stay the corner's own as well."""
    try:
        column = [float(f) for f in column]
    except (TypeError, ValueError) as error:
        raise ModelError(f"the far band column is not a list of numbers: {error}") from error
    if len(column) != BANDS or not all(math.isfinite(f) and f > 0 for f in column):
        raise ModelError(f"the far band column is not {BANDS} positive frequencies")
    vref = values["vref"]
    own = [float(band_frequency(values, b, vref, vref)) for b in range(BANDS)]
    if not all(math.isfinite(f) and f > 0 for f in own):
        raise ModelError("the band table has a band without a positive frequency at V_ref")
    return [far / near for far, near in zip(column, own)]


def split_step(lines):
    """The time of the single `step t` line, and the other lines."""
    steps, rest = [], []
    for line in lines:
        fields = line.split()
        if fields and fields[0] == "step":
            try:
                if len(fields) != 2:
                    raise ValueError(line)
                steps.append(float(fields[1]))
            except ValueError as error:
                raise ModelError(f"garbled step line {line!r}") from error
        else:
            rest.append(line)
    if len(steps) != 1 or not math.isfinite(steps[0]):
        raise ModelError(f"the drift bench printed {len(steps)} step lines, one expected")
    return steps[0], rest


def drift_relock(params_path, workdir, column, logic_sources, start=DRIFT_FROM, end=DRIFT_TO):
    """Logic and model from a cold start on the corner's tables, drifted to the far column,
    searched again by the monitor, then stepped from start to end; relock of that step."""
    values = read_params(params_path)
    ratios = drift_ratios(values, column)
    plusargs = {"divide": start, "next": end}
    plusargs.update({f"ratio{b}": float(r) for b, r in enumerate(ratios)})
    lines = run_tb(BENCHES / "drift.sv", params_path, workdir, plusargs, logic_sources)
    step_time, lines = split_step(lines)
    notes = [line[1:].strip() for line in lines if line.startswith("#")]
    ref, fb, states = parse_edges([line for line in lines if not line.startswith("#")])
    if states.shape[0] != ref.size or ref.size < 16:
        raise ModelError("the drift bench printed a state for some reference edges only")
    period = 1.0 / values["fref"]
    errors = measure.nearest_errors(ref, fb, period)
    frequency_errors = states[:, 4] / (end * values["fref"]) - 1
    relock = relock_time(ref, frequency_errors, errors, step_time)
    return {"relock_s": relock, "record_s": float(ref[-1] - step_time), "notes": notes,
            "ratios": ratios, "cs_max": int(states[ref >= step_time, 5].max())}


# ----------------------------------------------------------------------------
# Step runs
# ----------------------------------------------------------------------------

def paired_errors(ref_edges, fb_edges, period):
    """fb minus ref edge by edge in order, from the first fb edge after half a period before
    the first reference edge; NaN where the fb edges run out."""
    fb_edges = measure.edge_times(fb_edges, "feedback")
    if len(ref_edges):
        fb_edges = fb_edges[fb_edges >= ref_edges[0] - period / 2]
    return measure.ordered_errors(ref_edges, fb_edges)


def step_run(params_path, workdir, initial, ref_edges_s, divide, band, paired=False):
    """The model from a given state, fed the given reference edges; one record a reference edge.

    With paired, the fb edges are taken in order against the reference edges, so that a
    step of more than half a period keeps its sign."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    edges = np.asarray(ref_edges_s, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise ModelError("step_run needs two or more ascending reference edges")
    edge_file = workdir / f"edges.{os.getpid()}.{next(_counter)}.txt"
    edge_file.write_text("".join(f"{edge:.15e}\n" for edge in edges))
    names = {"vctrl": "vctrl0", "c2": "c20", "cp_out": "cp_out0", "vc_int": "vc_int0",
             "vc": "vc0", "phase0_s": "phase0_s"}
    unknown = set(initial) - set(names)
    if unknown:
        raise ModelError(f"unknown initial state {sorted(unknown)[0]}")
    plusargs = {names[key]: float(value) for key, value in initial.items()}
    plusargs.update({"divide": divide, "band": band, "edges": edge_file.name,
                     "count": edges.size})
    try:
        lines = run_tb(BENCHES / "step.sv", params_path, workdir, plusargs)
    finally:
        edge_file.unlink(missing_ok=True)
    ref, fb, states = parse_edges(lines)
    if ref.size != edges.size or states.shape[0] != edges.size:
        raise ModelError(f"the step bench gave {ref.size} of {edges.size} reference edges")
    period = float(np.median(np.diff(edges)))
    errors = paired_errors(ref, fb, period) if paired else measure.nearest_errors(ref, fb, period)
    return [{"time_s": float(t), "error_s": float(e), "vctrl": float(s[1]), "vc": float(s[2]),
             "cs_units": int(s[5])} for t, e, s in zip(ref, errors, states)]
