# ============================================================================
# test_measure.py    Known-answer tests of the measurement code
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def square(period, duty, cycles, delay=0.0, points=200, edge=10e-12):
    """Trapezoid clock, 0 to 1.8 V, first rising edge at `delay`."""
    time = np.linspace(0.0, cycles * period, cycles * points + 1)
    phase = ((time - delay) / period) % 1.0
    value = np.where(phase < duty, 1.8, 0.0)
    return time, value


# ----------------------------------------------------------------------------
# Edges, period, duty
# ----------------------------------------------------------------------------

def test_frequency_of_known_clock():
    time, value = square(1e-9, 0.5, 40)
    edges = measure.crossings(time, value, 0.9)
    assert measure.frequency(edges) == pytest.approx(1e9, rel=1e-3)


def test_interpolated_crossing_lands_mid_ramp():
    edges = measure.crossings([0.0, 1.0, 2.0], [0.0, 0.0, 1.8], 0.9)
    assert edges == pytest.approx([1.5])


def test_duty_tells_high_from_low():
    time, value = square(1e-9, 0.3, 40)
    rising = measure.crossings(time, value, 0.9, rising=True)
    falling = measure.crossings(time, value, 0.9, rising=False)
    assert measure.duty_cycle(rising, falling) == pytest.approx(30.0, abs=0.6)
    assert measure.duty_cycle(falling, rising) == pytest.approx(70.0, abs=0.6)


def test_duty_rejects_missing_edge():
    with pytest.raises(measure.MeasureError):
        measure.duty_cycle([0.0, 1e-9, 2e-9], [0.5e-9])


def test_period_needs_two_edges():
    with pytest.raises(measure.MeasureError):
        measure.mean_period([1e-9])


# ----------------------------------------------------------------------------
# Phase, count, drift
# ----------------------------------------------------------------------------

def test_late_feedback_is_positive():
    ref = np.arange(10) * 20e-9
    times, errors = measure.phase_errors(ref, ref + 150e-12, 20e-9)
    assert len(errors) == 10
    assert errors == pytest.approx(np.full(10, 150e-12))
    _, errors = measure.phase_errors(ref, ref - 150e-12, 20e-9)
    assert errors == pytest.approx(np.full(10, -150e-12))


def test_phase_needs_feedback():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0, 20e-9], [], 20e-9)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([0.0], [15e-9], 20e-9)


def test_paired_errors_keep_large_steps():
    ref = np.arange(5) * 20e-9 + 6e-9
    fb = np.arange(5) * 20e-9 + 20e-9
    assert measure.paired_errors(ref, fb) == pytest.approx(np.full(5, 14e-9))
    assert measure.paired_errors(fb, ref) == pytest.approx(np.full(5, -14e-9))
    with pytest.raises(measure.MeasureError):
        measure.paired_errors([], fb)


def test_counts_per_reference_cycle():
    ref = np.arange(4) * 20e-9
    vco = np.concatenate([np.arange(20) * 1e-9, 20e-9 + np.arange(19) * 1.05e-9,
                          40e-9 + np.arange(21) * 0.95e-9])
    assert measure.counts_per_cycle(ref, vco) == [20, 19, 21]


def test_drift_of_a_ramp():
    times = np.arange(50) * 20e-9
    errors = 10e-12 + times * 2e-5
    assert measure.drift(times, errors, 0.5e-6) == pytest.approx(10e-12, rel=1e-6)
    assert measure.drift(times, errors[::-1], 0.5e-6) == pytest.approx(10e-12, rel=1e-6)


def test_time_average_weights_by_time():
    assert measure.time_average([0.0, 1.0, 3.0], [2.0, 2.0, 2.0]) == pytest.approx(2.0)
    assert measure.time_average([0.0, 1.0, 3.0], [0.0, 2.0, 2.0]) == pytest.approx(5.0 / 3.0)
    with pytest.raises(measure.MeasureError):
        measure.time_average([1.0], [1.0])


def test_worst_magnitude_in_both_orders():
    assert measure.worst_magnitude([3.0, -7.0, 5.0]) == -7.0
    assert measure.worst_magnitude([5.0, -7.0, 3.0]) == -7.0
    assert measure.worst_magnitude([-2.0, 9.0]) == 9.0
    assert measure.worst_magnitude([9.0, -2.0]) == 9.0
    with pytest.raises(measure.MeasureError):
        measure.worst_magnitude([])


# ----------------------------------------------------------------------------
# Spur
# ----------------------------------------------------------------------------

def test_spur_of_phase_modulated_carrier():
    carrier, offset, beta = 1e9, 50e6, 0.02
    time = np.linspace(0.0, 400e-9, 400001)
    value = np.cos(2 * math.pi * carrier * time + beta * np.sin(2 * math.pi * offset * time))
    expected = 20 * math.log10(beta / 2)
    assert measure.spur_dbc(time, value, carrier, offset) == pytest.approx(expected, abs=0.5)


def test_spur_needs_a_long_record():
    time = np.linspace(0.0, 20e-9, 2001)
    with pytest.raises(measure.MeasureError):
        measure.spur_dbc(time, np.cos(2 * math.pi * 1e9 * time), 1e9, 50e6)


# ----------------------------------------------------------------------------
# Bisection
# ----------------------------------------------------------------------------

def test_bisection_of_rising_and_falling_functions():
    x, y = measure.bisect(lambda v: 3e9 * v, 0.0, 1.0, 1e9, 1e6)
    assert x == pytest.approx(1 / 3, rel=1e-3)
    assert abs(y - 1e9) <= 1e6
    x, _ = measure.bisect(lambda v: -3e9 * v, -1.0, 0.0, 1e9, 1e6)
    assert x == pytest.approx(-1 / 3, rel=1e-3)


def test_bisection_refuses_unbracketed_target():
    with pytest.raises(measure.MeasureError):
        measure.bisect(lambda v: v, 0.0, 1.0, 2.0, 1e-3)


# ----------------------------------------------------------------------------
# Waveform files
# ----------------------------------------------------------------------------

def test_reads_written_vectors():
    time, vectors = measure.read_wrdata(CASES / "wrdata_two.txt", ["a", "b"])
    assert time.tolist() == [0.0, 1e-9, 2e-9]
    assert vectors["b"].tolist() == [1.8, 0.0, 1.8]


@pytest.mark.parametrize("name", ["wrdata_short_row.txt", "wrdata_text.txt",
                                  "wrdata_empty.txt", "wrdata_missing.txt"])
def test_garbled_or_missing_file_fails(name):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(CASES / name, ["a", "b"])
