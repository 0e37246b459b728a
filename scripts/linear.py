# ============================================================================
# linear.py    Linear loop response, bandwidth and peaking
# ============================================================================

import math

import numpy as np

REQUIRED = ("icp", "kof", "koc", "r2", "c2", "c1", "r4", "c4",
            "cs", "c3", "fref", "rvc", "cvc", "divide")


class LinearError(ValueError):
    pass


def check(values):
    missing = [key for key in REQUIRED if key not in values]
    if missing:
        raise LinearError(f"missing loop values: {', '.join(missing)}")
    for key in REQUIRED:
        value = values[key]
        if not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise LinearError(f"{key} must be a finite number >= 0, not {value!r}")
    for key in ("icp", "kof", "r2", "c2", "fref", "divide"):
        if values[key] == 0:
            raise LinearError(f"{key} must not be zero")


def open_loop(values, frequency):
    """Loop gain G(j 2 pi f) of the split-tuned loop (Wu et al., Section III)."""
    check(values)
    v = values
    s = 2j * np.pi * np.asarray(frequency, dtype=float)

    # Fine filter seen by the pump
    branch_zero = 1 / (v["r2"] + 1 / (s * v["c2"]))
    branch_pole = 1 / (v["r4"] + 1 / (s * v["c4"])) if v["c4"] > 0 else 0
    pump_node = 1 / (s * v["c1"] + branch_zero + branch_pole)
    vctrl = 1 / (1 + s * v["r4"] * v["c4"])
    c2_node = 1 / (1 + s * v["r2"] * v["c2"])

    # Coarse path: R3 = 1/(Cs fref) into C3, then the V_C pole
    coarse = 0
    if v["koc"] > 0 and v["cs"] > 0:
        r3c3 = v["c3"] / (v["cs"] * v["fref"])
        coarse = v["koc"] * c2_node / (s * r3c3) / (1 + s * v["rvc"] * v["cvc"])

    return v["icp"] * pump_node * (v["kof"] * vctrl + coarse) / (s * v["divide"])


def figures(values, low=1e3, high=1e9, points=4000):
    """Unity-gain frequency, phase margin, -3 dB bandwidth and peaking of the closed loop."""
    frequency = np.logspace(math.log10(low), math.log10(high), points)
    gain = open_loop(values, frequency)
    closed = np.abs(gain / (1 + gain))

    crossing = np.nonzero((np.abs(gain[:-1]) >= 1) & (np.abs(gain[1:]) < 1))[0]
    if len(crossing) == 0:
        raise LinearError("the loop gain never falls through unity")
    fc = frequency[crossing[-1]]
    margin = 180 + math.degrees(np.angle(gain[crossing[-1]]))

    below = np.nonzero(closed < 1 / math.sqrt(2))[0]
    if len(below) == 0:
        raise LinearError("the closed loop never falls 3 dB")
    bandwidth = frequency[below[0]]
    peaking = 20 * math.log10(closed.max())
    return {"fc_hz": fc, "phase_margin_deg": margin,
            "bandwidth_hz": bandwidth, "peaking_db": peaking}


def coarse_margin(values):
    """R3 C3 over (Koc/Kof) R2 C2, with Cs alone."""
    check(values)
    r3c3 = values["c3"] / (values["cs"] * values["fref"])
    return r3c3 / (values["koc"] / values["kof"] * values["r2"] * values["c2"])


def worst_case(values, divides):
    """Bandwidth extremes and worst peaking over the divide ratios."""
    results = [figures(dict(values, divide=divide)) for divide in divides]
    if not results:
        raise LinearError("no divide ratio given")
    return {"bandwidth_min_hz": min(r["bandwidth_hz"] for r in results),
            "bandwidth_max_hz": max(r["bandwidth_hz"] for r in results),
            "peaking_max_db": max(r["peaking_db"] for r in results)}
