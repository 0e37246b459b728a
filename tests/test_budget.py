# ============================================================================
# test_budget.py    Known-answer tests of the jitter budget arithmetic
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import budget  # noqa: E402

LOOP = dict(icp=40e-6, kof=166e6, koc=2640e6, r2=24.8e3, c2=41.7e-12, c1=1.4e-12,
            r4=60e3, c4=0.175e-12, cs=25e-15, c3=112e-12, fref=50e6,
            rvc=10e3, cvc=50e-12, divide=20)
LOW, HIGH = budget.LOW_HZ, budget.HIGH_HZ
CARRIER = LOOP["divide"] * LOOP["fref"]


def flat(level):
    return lambda frequency: np.full(np.shape(frequency), level)


def low_pass(corner):
    return lambda loop, frequency: 1 / (1 + 1j * np.asarray(frequency) / corner)


def unity(loop, frequency):
    return np.ones(np.shape(frequency))


def jitter_from_variance(variance):
    return math.sqrt(variance) / (2 * math.pi * CARRIER)


# ----------------------------------------------------------------------------
# Known answers
# ----------------------------------------------------------------------------

def test_white_source_through_low_pass_integrates_to_closed_form():
    level, corner = 3e-12, 1e6
    result = budget.budget(LOOP, {"white": (low_pass(corner), flat(level))})
    expected = level * corner * (math.atan(HIGH / corner) - math.atan(LOW / corner))
    assert result["sources"]["white"]["variance"] == pytest.approx(expected, rel=1e-4)
    assert result["jitter_s"] == pytest.approx(jitter_from_variance(expected), rel=1e-4)


def test_flicker_source_integrates_to_closed_form():
    k = 5e-6
    result = budget.budget(LOOP, {"flicker": (unity, lambda f: k / np.asarray(f))})
    assert result["variance"] == pytest.approx(k * math.log(HIGH / LOW), rel=1e-4)


def test_ring_density_white_and_flicker_terms():
    white, flicker = 2e-3, 4e2
    density = budget.ring_density({"white": white, "flicker": flicker})
    result = budget.budget(LOOP, {"ring": (unity, density)})
    expected = white * (1 / LOW - 1 / HIGH) + flicker / 2 * (1 / LOW ** 2 - 1 / HIGH ** 2)
    assert result["variance"] == pytest.approx(expected, rel=1e-4)


def test_thermal_density_and_reference_floor():
    assert budget.thermal(10e3, 27.0)([1e6])[0] == pytest.approx(1.6574e-16, rel=1e-4)
    assert budget.floor_dbc(-150.0)([1e6])[0] == pytest.approx(2e-15)
    level = budget.dbc(budget.floor_dbc(-150.0)(np.array([1e5])))
    assert level[0] == pytest.approx(-150.0)


def test_tabulated_density_interpolates_log_log():
    frequency = np.logspace(3, 8, 6)
    amplitude = np.sqrt(7e-6 / frequency)
    density = budget.tabulated(frequency, amplitude, scale=0.5)
    assert density(np.array([3.3e5]))[0] == pytest.approx(0.5 * 7e-6 / 3.3e5, rel=1e-9)
    result = budget.budget(LOOP, {"table": (unity, density)})
    assert result["variance"] == pytest.approx(0.5 * 7e-6 * math.log(HIGH / LOW), rel=1e-4)


# ----------------------------------------------------------------------------
# Loop transfer functions
# ----------------------------------------------------------------------------

def test_transfer_limits_in_and_out_of_band():
    low, high = np.array([1e2]), np.array([1e9])
    assert abs(budget.reference_to_phase(LOOP, low)[0]) == pytest.approx(20, rel=1e-3)
    assert abs(budget.reference_to_phase(LOOP, high)[0]) < 0.01
    assert abs(budget.pump_to_phase(LOOP, low)[0]) == pytest.approx(
        2 * math.pi * 20 / 40e-6, rel=1e-3)
    assert abs(budget.ring_to_phase(LOOP, low)[0]) < 1e-3
    assert abs(budget.ring_to_phase(LOOP, high)[0]) == pytest.approx(1, rel=1e-3)


def test_fine_transfer_far_above_the_loop_is_the_oscillator_alone():
    frequency = np.array([200e6])
    expected = LOOP["kof"] / frequency[0]
    assert abs(budget.fine_to_phase(LOOP, frequency)[0]) == pytest.approx(expected, rel=1e-3)
    coarse = LOOP["koc"] / frequency[0] / abs(1 + 2j * math.pi * 200e6 * 10e3 * 50e-12)
    assert abs(budget.coarse_to_phase(LOOP, frequency)[0]) == pytest.approx(coarse, rel=1e-3)


def test_r2_noise_reaches_vctrl_whole_without_c1_and_r4():
    loop = dict(LOOP, koc=0.0, c1=1e-20, r4=0.0, c4=0.0)
    frequency = np.logspace(4, 7, 7)
    assert np.allclose(abs(budget.r2_to_phase(loop, frequency)),
                       abs(budget.fine_to_phase(loop, frequency)), rtol=1e-4)


def test_r4_noise_reaches_vctrl_whole_at_low_frequency_of_its_pole():
    loop = dict(LOOP, koc=0.0)
    frequency = np.array([1e4])
    assert abs(budget.r4_to_phase(loop, frequency)[0]) == pytest.approx(
        abs(budget.fine_to_phase(loop, frequency)[0]), rel=1e-2)


# ----------------------------------------------------------------------------
# Shares and the worst source
# ----------------------------------------------------------------------------

def test_shares_sum_to_100_and_follow_the_variances():
    result = budget.budget(LOOP, {"a": (unity, flat(1e-13)), "b": (unity, flat(3e-13))})
    shares = {name: item["share_pct"] for name, item in result["sources"].items()}
    assert sum(shares.values()) == pytest.approx(100)
    assert shares["b"] == pytest.approx(75)
    assert result["variance"] == pytest.approx(
        sum(item["variance"] for item in result["sources"].values()))


@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_worst_does_not_depend_on_order(order):
    levels = {"small": 1e-13, "large": 2e-13}
    result = budget.budget(LOOP, {name: (unity, flat(levels[name])) for name in order})
    assert budget.worst(result) == "large"


def test_real_loop_sources_give_plausible_jitter():
    sources = {"rvc": ("coarse", budget.thermal(10e3, 27.0)),
               "r2": ("r2", budget.thermal(24.8e3, 27.0))}
    result = budget.budget(LOOP, sources)
    assert 1e-12 < result["sources"]["rvc"]["jitter_s"] < 5e-12
    assert result["sources"]["r2"]["jitter_s"] < result["sources"]["rvc"]["jitter_s"]


# ----------------------------------------------------------------------------
# Missing or garbled inputs
# ----------------------------------------------------------------------------

def test_missing_loop_value_raises():
    loop = dict(LOOP)
    del loop["kof"]
    with pytest.raises(ValueError, match="kof"):
        budget.budget(loop, {"a": ("ring", flat(1e-12))})


def test_nan_loop_value_raises():
    with pytest.raises(ValueError):
        budget.budget(dict(LOOP, r2=math.nan), {"a": ("r2", flat(1e-12))})


@pytest.mark.parametrize("density", [flat(-1e-15), flat(math.nan), lambda f: np.ones(3)])
def test_bad_density_raises(density):
    with pytest.raises(budget.BudgetError):
        budget.budget(LOOP, {"a": ("ring", density)})


def test_unknown_transfer_and_no_source_raise():
    with pytest.raises(budget.BudgetError):
        budget.budget(LOOP, {"a": ("nowhere", flat(1e-15))})
    with pytest.raises(budget.BudgetError):
        budget.budget(LOOP, {})


@pytest.mark.parametrize("ring", [{"white": 1e-3}, {"flicker": 1.0}, {"white": math.nan, "flicker": 1.0},
                                  {"white": -1e-3, "flicker": 1.0}, {"white": 0.0, "flicker": 0.0},
                                  "white 1e-3"])
def test_garbled_ring_result_raises(ring):
    with pytest.raises(budget.BudgetError):
        budget.ring_density(ring)


@pytest.mark.parametrize("frequency, amplitude", [
    ([1e3, 1e8], [1e-9, -1e-9]),
    ([1e3, 1e8], [1e-9, math.nan]),
    ([1e8, 1e3], [1e-9, 1e-9]),
    ([1e3, 1e8], [1e-9]),
    ([1e5, 1e8], [1e-9, 1e-9]),
    ([1e3, 1e6], [1e-9, 1e-9]),
])
def test_garbled_density_table_raises(frequency, amplitude):
    with pytest.raises(budget.BudgetError):
        budget.tabulated(frequency, amplitude)


def test_negative_or_nan_resistance_raises():
    with pytest.raises(budget.BudgetError):
        budget.thermal(-1.0, 27.0)
    with pytest.raises(budget.BudgetError):
        budget.thermal(math.nan, 27.0)
