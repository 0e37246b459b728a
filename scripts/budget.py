# ============================================================================
# budget.py    Loop noise shaping and integrated jitter
# ============================================================================

import math

import numpy as np

import linear

BOLTZMANN = 1.380649e-23
LOW_HZ = 10e3
HIGH_HZ = 25e6
POINTS = 4000


class BudgetError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Transfer functions to output phase
# ----------------------------------------------------------------------------

def _s(frequency):
    frequency = np.asarray(frequency, dtype=float)
    if frequency.size == 0 or not np.all(np.isfinite(frequency)) or np.any(frequency <= 0):
        raise BudgetError("frequencies must be finite and above zero")
    return 2j * np.pi * frequency


def _gain(loop, frequency):
    try:
        return linear.open_loop(loop, frequency)
    except linear.LinearError as error:
        raise BudgetError(str(error)) from error


def _coarse(loop, s):
    """V_C per volt on the integrator's input (c2 node), through R3 C3 and the V_C pole."""
    if loop["cs"] <= 0:
        return 0 * s
    r3c3 = loop["c3"] / (loop["cs"] * loop["fref"])
    return 1 / (s * r3c3) * vc_pole(loop, s)


def vc_pole(loop, s):
    return 1 / (1 + s * loop["rvc"] * loop["cvc"])


def _controls_to_phase(loop, s, gain, vctrl, c2):
    """Output phase from voltages that appear at V_ctrl and on the c2 node."""
    phase = 2 * np.pi * (loop["kof"] * vctrl + loop["koc"] * _coarse(loop, s) * c2) / s
    return phase / (1 + gain)


def pump_to_phase(loop, frequency):
    """Radians per ampere of pump noise current."""
    gain = _gain(loop, frequency)
    return 2 * np.pi * loop["divide"] / loop["icp"] * gain / (1 + gain)


def reference_to_phase(loop, frequency):
    gain = _gain(loop, frequency)
    return loop["divide"] * gain / (1 + gain)


def ring_to_phase(loop, frequency):
    gain = _gain(loop, frequency)
    return 1 / (1 + gain)


def fine_to_phase(loop, frequency):
    """Radians per volt at V_ctrl."""
    gain = _gain(loop, frequency)
    s = _s(frequency)
    return 2 * np.pi * loop["kof"] / s / (1 + gain)


def coarse_to_phase(loop, frequency):
    """Radians per volt at the integrator output, which reaches V_C through R_vc C_vc."""
    gain = _gain(loop, frequency)
    s = _s(frequency)
    return 2 * np.pi * loop["koc"] * vc_pole(loop, s) / s / (1 + gain)


def _filter(loop, s):
    zero = 1 / (loop["r2"] + 1 / (s * loop["c2"]))
    pole = 1 / (loop["r4"] + 1 / (s * loop["c4"])) if loop["c4"] > 0 else 0 * s
    pump_node = 1 / (s * loop["c1"] + zero + pole)
    return zero, pole, pump_node


def r2_to_phase(loop, frequency):
    """Radians per volt of noise in series with R2, the pump's output open."""
    gain = _gain(loop, frequency)
    s = _s(frequency)
    zero, _, pump_node = _filter(loop, s)
    vcp = zero * pump_node
    c2 = (vcp - 1) * zero / (s * loop["c2"])
    vctrl = vcp / (1 + s * loop["r4"] * loop["c4"])
    return _controls_to_phase(loop, s, gain, vctrl, c2)


def r4_to_phase(loop, frequency):
    """Radians per volt of noise in series with R4, the pump's output open."""
    gain = _gain(loop, frequency)
    s = _s(frequency)
    _, pole, pump_node = _filter(loop, s)
    vcp = pole * pump_node
    vctrl = (vcp - 1) * pole / (s * loop["c4"]) if loop["c4"] > 0 else vcp
    c2 = vcp / (1 + s * loop["r2"] * loop["c2"])
    return _controls_to_phase(loop, s, gain, vctrl, c2)


TRANSFERS = {"pump": pump_to_phase, "reference": reference_to_phase, "ring": ring_to_phase,
             "fine": fine_to_phase, "coarse": coarse_to_phase, "r2": r2_to_phase,
             "r4": r4_to_phase}


# ----------------------------------------------------------------------------
# Source densities, one-sided
# ----------------------------------------------------------------------------

def finite_positive(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or value < 0:
        raise BudgetError(f"{name} must be a finite number >= 0, not {value!r}")
    return float(value)


def thermal(resistance, temperature_c):
    """4kTR in V^2/Hz."""
    resistance = finite_positive(resistance, "resistance")
    kelvin = finite_positive(temperature_c + 273.15, "temperature")
    return lambda frequency: np.full(np.shape(frequency), 4 * BOLTZMANN * kelvin * resistance)


def floor_dbc(level_dbc):
    """S_phi = 2 L for a flat phase-noise floor in dBc/Hz."""
    if not isinstance(level_dbc, (int, float)) or not math.isfinite(level_dbc):
        raise BudgetError(f"phase-noise floor {level_dbc!r} is not a number")
    return lambda frequency: np.full(np.shape(frequency), 2 * 10 ** (level_dbc / 10))


def ring_density(result):
    """S_phi = white/f^2 + flicker/f^3 from the ring's phase-noise result."""
    if not isinstance(result, dict):
        raise BudgetError("the ring's result is not a mapping")
    for key in ("white", "flicker"):
        if key not in result:
            raise BudgetError(f"the ring's result has no {key}")
    white = finite_positive(result["white"], "ring white")
    flicker = finite_positive(result["flicker"], "ring flicker")
    if white == 0 and flicker == 0:
        raise BudgetError("the ring's phase noise is zero")
    return lambda frequency: white / np.asarray(frequency) ** 2 + flicker / np.asarray(frequency) ** 3


def tabulated(frequency, amplitude, scale=1.0, low=LOW_HZ, high=HIGH_HZ):
    """Power density from an amplitude table (unit/sqrt(Hz)), log-log interpolated, times scale.

    The table must span low to high, since nothing is extrapolated."""
    frequency = np.asarray(frequency, dtype=float)
    amplitude = np.asarray(amplitude, dtype=float)
    if frequency.ndim != 1 or frequency.shape != amplitude.shape or frequency.size < 2:
        raise BudgetError("a density table needs two matching columns of two rows or more")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(amplitude))):
        raise BudgetError("a density table holds a value that is not finite")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise BudgetError("a density table's frequencies must rise from above zero")
    if np.any(amplitude <= 0):
        raise BudgetError("a density table holds a density that is not positive")
    if frequency[0] > low * (1 + 1e-9) or frequency[-1] < high * (1 - 1e-9):
        raise BudgetError(f"a density table spans {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                          f"not {low:.3g} to {high:.3g} Hz")
    scale = finite_positive(scale, "density scale")
    log_f = np.log(frequency)
    log_p = 2 * np.log(amplitude)

    def density(points):
        return scale * np.exp(np.interp(np.log(points), log_f, log_p))
    return density


# ----------------------------------------------------------------------------
# Integration
# ----------------------------------------------------------------------------

def grid(low=LOW_HZ, high=HIGH_HZ, points=POINTS):
    if not (0 < low < high) or points < 100:
        raise BudgetError("the band must rise from above zero with 100 points or more")
    return np.logspace(math.log10(low), math.log10(high), points)


def integrate(frequency, density):
    """Integral of a one-sided density over a log grid, trapezoids in ln f."""
    frequency = np.asarray(frequency, dtype=float)
    density = np.asarray(density, dtype=float)
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise BudgetError("a density to integrate is not finite or is negative")
    return float(np.trapezoid(density * frequency, np.log(frequency)))


def budget(loop, sources, low=LOW_HZ, high=HIGH_HZ, points=POINTS):
    """Output phase noise, variance, jitter and share of every source.

    sources maps a name to (transfer, density): transfer is a key of TRANSFERS or a
    function (loop, frequency) and density a function of frequency in unit^2/Hz."""
    if not sources:
        raise BudgetError("no noise source given")
    linear.check(loop)
    frequency = grid(low, high, points)
    carrier = loop["divide"] * loop["fref"]
    found = {}
    for name, (transfer, density) in sources.items():
        function = TRANSFERS.get(transfer) if isinstance(transfer, str) else transfer
        if function is None:
            raise BudgetError(f"{name}: no transfer function {transfer!r}")
        source = np.asarray(density(frequency), dtype=float)
        if source.shape != frequency.shape or not np.all(np.isfinite(source)) \
                or np.any(source < 0):
            raise BudgetError(f"{name}: its density is not finite and >= 0 over the band")
        phase = np.abs(function(loop, frequency)) ** 2 * source
        variance = integrate(frequency, phase)
        found[name] = {"phase": phase, "variance": variance,
                       "jitter_s": math.sqrt(variance) / (2 * math.pi * carrier)}

    total = sum(item["variance"] for item in found.values())
    if not total > 0:
        raise BudgetError("the sources integrate to no phase noise")
    for item in found.values():
        item["share_pct"] = 100 * item["variance"] / total
    return {"frequency": frequency, "carrier_hz": carrier, "sources": found,
            "variance": total, "jitter_s": math.sqrt(total) / (2 * math.pi * carrier)}


def worst(result):
    """Name of the source with the largest variance."""
    return max(result["sources"], key=lambda name: result["sources"][name]["variance"])


def dbc(phase_density):
    """L(f) in dBc/Hz from a one-sided S_phi."""
    return 10 * np.log10(np.maximum(np.asarray(phase_density) / 2, 1e-300))
