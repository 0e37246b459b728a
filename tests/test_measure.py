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


def test_nearest_errors_per_reference_edge():
    ref = [20.0, 40.0, 60.0, 80.0, 100.0]
    fb = [21.0, 38.5, 70.2, 110.0]
    expected = [1.0, -1.5, math.nan, -9.8, math.nan]
    assert measure.nearest_errors(ref, fb, 20.0) == pytest.approx(expected, nan_ok=True)
    assert measure.nearest_errors(ref, fb[::-1], 20.0) == pytest.approx(expected, nan_ok=True)
    assert measure.nearest_errors(ref, [59.0], 20.0) == pytest.approx(
        [math.nan, math.nan, -1.0, math.nan, math.nan], nan_ok=True)
    assert np.all(np.isnan(measure.nearest_errors(ref, [], 20.0)))
    assert measure.nearest_errors([], fb, 20.0).size == 0


def test_phase_errors_keep_the_edges_that_pair():
    times, errors = measure.phase_errors([20.0, 40.0, 60.0, 80.0], [21.0, 38.5, 70.2], 20.0)
    assert times == pytest.approx([20.0, 40.0, 80.0])
    assert errors == pytest.approx([1.0, -1.5, -9.8])


def test_ordered_errors_pad_with_nan():
    errors = measure.ordered_errors([0.0, 20.0, 40.0], [14.0, 33.0])
    assert errors == pytest.approx([14.0, 13.0, math.nan], nan_ok=True)
    assert measure.ordered_errors([0.0, 20.0], [14.0, 33.0, 51.0]) == pytest.approx([14.0, 13.0])
    assert measure.ordered_errors([], [14.0]).size == 0


def test_paired_errors_stop_at_the_shorter_list():
    assert measure.paired_errors([0.0, 20.0, 40.0], [14.0, 33.0]) == pytest.approx([14.0, 13.0])
    assert measure.paired_errors([14.0, 33.0], [0.0, 20.0, 40.0]) == pytest.approx([-14.0, -13.0])
    with pytest.raises(measure.MeasureError):
        measure.paired_errors([0.0, 20.0], [])


@pytest.mark.parametrize("ref, fb, period", [
    ([0.0, 20.0], ["late"], 20.0),
    ([[0.0, 20.0]], [1.0], 20.0),
    ([0.0, math.nan], [1.0], 20.0),
    ([0.0, 20.0], [1.0, math.inf], 20.0),
    ([0.0, 20.0], [1.0], 0.0),
])
def test_garbled_edges_fail(ref, fb, period):
    with pytest.raises(measure.MeasureError):
        measure.nearest_errors(ref, fb, period)
    with pytest.raises(measure.MeasureError):
        measure.phase_errors(ref, fb, period)
    if period > 0:
        with pytest.raises(measure.MeasureError):
            measure.ordered_errors(ref, fb)
        with pytest.raises(measure.MeasureError):
            measure.paired_errors(ref, fb)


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


# ----------------------------------------------------------------------------
# Settling test
# ----------------------------------------------------------------------------

SETTLE_TIMES = np.arange(601) * 20e-9          # 12 us of reference cycles
DRIFT_WINDOW = 0.5e-6
DEVIATION_WINDOW = 2e-6
SETTLE_LIMIT = 5e-12


def centred(window):
    """Time from the middle of the last `window` seconds of the run."""
    return SETTLE_TIMES - (SETTLE_TIMES[-1] - window / 2)


@pytest.mark.parametrize("window", [DRIFT_WINDOW, DEVIATION_WINDOW])
def test_parabola_with_no_slope_fails(window):
    errors = 20e-12 * (centred(window) / 1e-6) ** 2
    drift, spread, settled = measure.settles(SETTLE_TIMES, errors, DRIFT_WINDOW,
                                             DEVIATION_WINDOW, SETTLE_LIMIT)
    assert not settled
    assert spread > SETTLE_LIMIT
    if window == DRIFT_WINDOW:
        assert drift < 1e-15


def test_slow_sine_with_no_slope_fails():
    errors = 20e-12 * np.cos(2 * np.pi * centred(DRIFT_WINDOW) / 4e-6)
    drift, spread, settled = measure.settles(SETTLE_TIMES, errors, DRIFT_WINDOW,
                                             DEVIATION_WINDOW, SETTLE_LIMIT)
    assert drift < 1e-15
    assert spread > SETTLE_LIMIT
    assert not settled


def test_flat_run_with_small_noise_settles():
    noise = np.random.default_rng(7).normal(0.0, 0.5e-12, SETTLE_TIMES.size)
    drift, spread, settled = measure.settles(SETTLE_TIMES, 12e-12 + noise, DRIFT_WINDOW,
                                             DEVIATION_WINDOW, SETTLE_LIMIT)
    assert settled
    assert spread < 2.5e-12


def test_deviation_of_a_step_is_half_its_height():
    errors = np.where(SETTLE_TIMES < SETTLE_TIMES[-1] - 1e-6 + 1e-12, 0.0, 10e-12)
    assert measure.deviation(SETTLE_TIMES, errors, 2e-6 - 10e-9) == pytest.approx(5e-12, rel=0.02)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_deviation_finds_an_outlier_of_either_sign(sign):
    errors = np.full(SETTLE_TIMES.size, 3e-12)
    errors[-40] += sign * 8e-12
    assert measure.deviation(SETTLE_TIMES, errors, DEVIATION_WINDOW) == pytest.approx(8e-12, rel=0.02)
    assert measure.deviation(SETTLE_TIMES, errors[::-1], 12e-6) == pytest.approx(8e-12, rel=0.02)


def test_deviation_refuses_a_short_or_garbled_run():
    with pytest.raises(measure.MeasureError):
        measure.deviation(SETTLE_TIMES[:50], np.zeros(50), DEVIATION_WINDOW)
    errors = np.zeros(SETTLE_TIMES.size)
    errors[-3] = np.nan
    with pytest.raises(measure.MeasureError):
        measure.deviation(SETTLE_TIMES, errors, DEVIATION_WINDOW)
    with pytest.raises(measure.MeasureError):
        measure.deviation(SETTLE_TIMES, np.zeros(10), DEVIATION_WINDOW)


# ----------------------------------------------------------------------------
# Large phase errors: tracking and PFD widths
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("error", [12e-9, -12e-9, 6e-9, -6e-9])
def test_tracked_errors_keep_errors_beyond_half_a_period(error):
    ref = np.arange(1, 8) * 20e-9
    fb = np.arange(0, 10) * 20e-9 + (error % 20e-9)
    tracked = measure.tracked_errors(ref, fb, error)
    assert tracked == pytest.approx(np.full(ref.size, error), abs=1e-15)


def test_tracked_errors_follow_a_slip():
    ref = np.arange(1, 12) * 20e-9
    errors = 12e-9 + np.arange(ref.size) * 1.5e-9      # 12 ns to 27 ns late
    tracked = measure.tracked_errors(ref, ref + errors, 12e-9)
    assert tracked == pytest.approx(errors, abs=1e-15)
    assert tracked[-1] > 20e-9


def test_tracked_errors_need_edges():
    with pytest.raises(measure.MeasureError):
        measure.tracked_errors([20e-9], [], 0.0)
    with pytest.raises(measure.MeasureError):
        measure.tracked_errors([20e-9, float("nan")], [21e-9], 0.0)


# ----------------------------------------------------------------------------
# Model against a larger-error run
# ----------------------------------------------------------------------------

PERIOD = 20e-9


def ramp_run(start_error, first_edge, bump=0.0, cycles=100):
    """Reference edges and fb edges whose error falls linearly from the start to zero in
    20 cycles, with `bump` added in cycle 5."""
    ref = first_edge + PERIOD * np.arange(cycles)
    errors = start_error * np.clip(1 - np.arange(cycles) / 20, 0.0, None)
    errors[5] += bump
    return ref, ref + errors


# rms of the 20-cycle ramp over 100 cycles is |e0| sqrt(7.175 / 100), one bump of e0/10
RAMP_ANSWER = 0.1 / math.sqrt(7.175)


@pytest.mark.parametrize("start, first_edge", [(12e-9, 0.05e-9), (-12e-9, 20.05e-9),
                                               (6e-9, 0.05e-9), (-6e-9, 20.05e-9)])
def test_model_against_a_case_pairs_either_sign(start, first_edge):
    ref, fb = ramp_run(start, first_edge)
    model_ref, model_fb = ramp_run(start, PERIOD, bump=start / 10)
    transistor, model, error = measure.tracked_model_error(ref, fb, model_ref, model_fb,
                                                           start, 2e-6, 0.5e-6)
    assert transistor[0] == pytest.approx(start, abs=1e-15)
    assert model[0] == pytest.approx(start, abs=1e-15)
    assert model[5] - transistor[5] == pytest.approx(start / 10, abs=1e-15)
    assert error == pytest.approx(RAMP_ANSWER, rel=1e-9)


def test_model_against_a_case_sees_a_doubled_error():
    ref, fb = ramp_run(-12e-9, 20.05e-9)
    model_ref, model_fb = ramp_run(-12e-9, PERIOD, bump=-2.4e-9)
    _, _, error = measure.tracked_model_error(ref, fb, model_ref, model_fb, -12e-9, 2e-6,
                                              0.5e-6)
    assert error == pytest.approx(2 * RAMP_ANSWER, rel=1e-9)


def test_model_against_a_case_needs_equal_runs():
    ref, fb = ramp_run(12e-9, 0.05e-9)
    model_ref, model_fb = ramp_run(12e-9, PERIOD, cycles=90)
    with pytest.raises(measure.MeasureError):
        measure.tracked_model_error(ref, fb, model_ref, model_fb, 12e-9, 2e-6, 0.5e-6)


@pytest.mark.parametrize("garble", ["text", "nan", "empty"])
def test_model_against_a_case_refuses_garbled_edges(garble):
    ref, fb = ramp_run(12e-9, 0.05e-9)
    model_ref, model_fb = ramp_run(12e-9, PERIOD)
    model_fb = list(model_fb)
    if garble == "text":
        model_fb[3] = "1.2e-8 ns"
    elif garble == "nan":
        model_fb[3] = float("nan")
    else:
        model_fb = []
    with pytest.raises(measure.MeasureError):
        measure.tracked_model_error(ref, fb, model_ref, model_fb, 12e-9, 2e-6, 0.5e-6)


def test_pulse_widths_from_area():
    time = np.linspace(0.0, 40e-9, 4001)
    value = np.where((time >= 5e-9) & (time < 8e-9), 1.8, 0.0)
    value += np.where((time >= 25e-9) & (time < 26e-9), 1.8, 0.0)
    widths = measure.pulse_widths(time, value, 1.8, [(0.0, 20e-9), (20e-9, 40e-9)])
    assert widths == pytest.approx([3e-9, 1e-9], rel=0.01)
    assert measure.pulse_widths(time, value, 0.9, [(0.0, 20e-9)]) == pytest.approx([6e-9], rel=0.01)
    with pytest.raises(measure.MeasureError):
        measure.pulse_widths(time, value, 1.8, [(30e-9, 50e-9)])


def test_widths_that_follow_the_errors_pass():
    errors = np.array([6e-9, -6e-9, 12e-9, -12e-9, 0.05e-9])
    up = np.array([6.3e-9, 0.3e-9, 12.3e-9, 0.3e-9, 0.35e-9])
    down = np.array([0.3e-9, 6.3e-9, 0.3e-9, 12.3e-9, 0.3e-9])
    assert measure.widths_follow_errors(errors, up, down, 0.1, 0.5e-9, 1.5e-9) == []


def test_swapped_or_held_outputs_fail():
    errors = np.array([6e-9, -6e-9, 12e-9])
    up = np.array([6.3e-9, 0.3e-9, 12.3e-9])
    down = np.array([0.3e-9, 6.3e-9, 0.3e-9])
    assert measure.widths_follow_errors(errors, down, up, 0.1, 0.5e-9, 1.5e-9) == [0, 1, 2]
    held = down.copy()
    held[2] = 16e-9
    assert measure.widths_follow_errors(errors, up, held, 0.1, 0.5e-9, 1.5e-9) == [2]
    doubled = up * 2
    assert measure.widths_follow_errors(errors, doubled, down, 0.1, 0.5e-9, 1.5e-9) == [0, 2]


def test_widths_need_equal_finite_sequences():
    with pytest.raises(measure.MeasureError):
        measure.widths_follow_errors([1e-9], [1e-9, 0.0], [0.0], 0.1, 0.5e-9, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.widths_follow_errors([float("nan")], [1e-9], [0.0], 0.1, 0.5e-9, 1.5e-9)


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


# ----------------------------------------------------------------------------
# Model against transistors
# ----------------------------------------------------------------------------

def test_relative_rms_of_known_sequences():
    reference = np.array([3.0, -3.0, 3.0, -3.0])
    assert measure.relative_rms(reference, reference + 0.6) == pytest.approx(0.2)
    assert measure.relative_rms(reference, 2 * reference) == pytest.approx(1.0)
    assert measure.relative_rms(2 * reference, reference) == pytest.approx(0.5)


def test_relative_rms_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        measure.relative_rms([], [])
    with pytest.raises(measure.MeasureError):
        measure.relative_rms([1.0, 2.0], [1.0])
    with pytest.raises(measure.MeasureError):
        measure.relative_rms([0.0, 0.0], [1.0, 1.0])
    with pytest.raises(measure.MeasureError):
        measure.relative_rms([1.0, 2.0], [1.0, float("nan")])


def test_final_mean_is_removed():
    times = np.arange(10) * 1.0
    values = np.array([5.0, 4, 3, 2, 1, 1, 1, 3, 3, 3])
    assert measure.less_final_mean(times, values, 2.0) == pytest.approx(values - 3.0)


def test_static_phase_does_not_enter_the_settling_error():
    times = np.arange(400) * 20e-9
    transistor = 2e-9 * np.exp(-times / 1e-6) * np.cos(2 * np.pi * times / 2e-6) + 30e-12
    assert measure.settle_error(times, transistor, transistor - 60e-12, 3e-6, 0.5e-6) \
        == pytest.approx(0.0, abs=1e-9)
    slower = 2e-9 * np.exp(-times / 1.5e-6) * np.cos(2 * np.pi * times / 2e-6)
    early = times < 3e-6
    plain = transistor - 30e-12
    expected = (np.sqrt(np.mean((slower - plain)[early] ** 2))
                / np.sqrt(np.mean(plain[early] ** 2)))
    assert measure.settle_error(times, transistor, slower, 3e-6, 0.5e-6) \
        == pytest.approx(expected, rel=0.05)
    assert measure.settle_error(times, slower, transistor, 3e-6, 0.5e-6) \
        != pytest.approx(expected, rel=0.05)


def test_settling_error_needs_cycles():
    with pytest.raises(measure.MeasureError):
        measure.settle_error([], [], [], 3e-6, 0.5e-6)
    with pytest.raises(measure.MeasureError):
        measure.settle_error([0.0, 1e-8], [1e-9, 2e-9], [1e-9], 3e-6, 0.5e-6)


def test_unwrap_follows_a_large_step():
    period = 20e-9
    errors = [-6e-9, -7e-9, -9e-9, 9e-9, 5e-9]
    assert measure.unwrap_errors(errors, period, 14e-9) \
        == pytest.approx([14e-9, 13e-9, 11e-9, 9e-9, 5e-9])
    assert measure.unwrap_errors([6e-9, 8e-9], period, -14e-9) \
        == pytest.approx([-14e-9, -12e-9])
    with pytest.raises(measure.MeasureError):
        measure.unwrap_errors([float("nan")], period, 0.0)


# ----------------------------------------------------------------------------
# False position
# ----------------------------------------------------------------------------

def test_false_position_finds_a_near_linear_root():
    calls = []

    def frequency(vc):
        calls.append(vc)
        return 1e9 + 3e9 * (vc - 0.9) + 2e9 * (vc - 0.9) ** 2

    vc, f = measure.regula_falsi(frequency, 0.88, 0.92, 1.0e9 + 1.2e6, 50e3)
    assert abs(f - 1.0012e9) <= 50e3
    assert vc == pytest.approx(0.9004, abs=2e-5)
    assert len(calls) <= 6


def test_false_position_for_a_falling_function():
    vc, _ = measure.regula_falsi(lambda x: -2.0 * x + 1.0, -1.0, 1.0, 0.2, 1e-9)
    assert vc == pytest.approx(0.4)


def test_false_position_needs_a_bracket_and_a_count():
    with pytest.raises(measure.MeasureError):
        measure.regula_falsi(lambda x: x, 1.0, 2.0, 0.0, 1e-3)
    with pytest.raises(measure.MeasureError):
        measure.regula_falsi(lambda x: x ** 9, -1.0, 3.0, 0.5, 1e-12, steps=3)


# ----------------------------------------------------------------------------
# Logic levels at sampling edges
# ----------------------------------------------------------------------------

def flag(levels, period=20e-9, change=0.5, edge=0.2e-9, points=400):
    """A flag taking levels[k] at (k + change) periods, with linear edges."""
    time = np.linspace(0.0, (len(levels) + 1) * period, (len(levels) + 1) * points + 1)
    value = np.zeros_like(time)
    for index, level in enumerate(levels):
        start = (index + change) * period
        ramp = np.clip((time - start) / edge, 0.0, 1.0)
        previous = levels[index - 1] if index else 0
        inside = time >= start
        value[inside] = 1.8 * (previous + (level - previous) * ramp[inside])
    return time, value


def test_levels_at_the_rising_edges_after_each_change():
    time, value = flag([0, 1, 1, 0, 1])
    edges = np.arange(1, 6) * 20e-9
    assert measure.sampled_levels(time, value, edges, 0.9, 1e-9, 0.5e-9) == [0, 1, 1, 0, 1]


def test_sampling_on_the_changing_edge_is_caught():
    time, value = flag([0, 1, 0, 1])
    falling = (np.arange(1, 4) + 0.5) * 20e-9
    assert measure.sampled_levels(time, value, falling, 0.9, 1e-9, 0.5e-9) == [None] * 3


@pytest.mark.parametrize("before, level", [(0.8e-9, None), (1.2e-9, 1), (-0.3e-9, None),
                                           (-0.7e-9, 0)],
                         ids=["inside setup", "before setup", "inside hold", "after hold"])
def test_setup_and_hold_window(before, level):
    time = np.linspace(0.0, 10e-9, 2001)
    change = 5e-9 - before
    value = np.where(time >= change, 1.8, 0.0)
    assert measure.sampled_levels(time, value, [5e-9], 0.9, 1e-9, 0.5e-9) == [level]


@pytest.mark.parametrize("time, value, edges, setup", [
    ([0.0, 1e-8], [0.0, 1.8], [9.8e-9], 1e-9),
    ([0.0, 1e-8], [0.0, 1.8], [0.5e-9], 1e-9),
    ([0.0, 1e-8], [0.0], [5e-9], 1e-9),
    ([0.0, 1e-8], [0.0, float("nan")], [5e-9], 1e-9),
    ([0.0, 1e-8], [0.0, 1.8], ["edge"], 1e-9),
    ([0.0, 1e-8], [0.0, 1.8], [5e-9], -1e-9),
], ids=["past the end", "before the start", "short vector", "not finite", "garbled edge",
        "negative setup"])
def test_sampling_refuses_bad_input(time, value, edges, setup):
    with pytest.raises(measure.MeasureError):
        measure.sampled_levels(time, value, edges, 0.9, setup, 0.5e-9)


def test_mismatches_count_switching_samples_and_skip_unjudged_cycles():
    assert measure.level_mismatches([0, 1, 1, 0], [0, 1, 1, 0]) == 0
    assert measure.level_mismatches([0, 1, 1, 0], [1, 1, 0, 0]) == 2
    assert measure.level_mismatches([None, 1, 0], [0, None, None]) == 1


@pytest.mark.parametrize("levels, expected", [([0, 1], [0]), ([], []), ([0, 2], [0, 1]),
                                              ([0, 1], [0, "1"])])
def test_mismatches_need_matching_logic_levels(levels, expected):
    with pytest.raises(measure.MeasureError):
        measure.level_mismatches(levels, expected)


# ----------------------------------------------------------------------------
# Steady frequency
# ----------------------------------------------------------------------------

def settling_edges(final, start_offset, tau, stop):
    """Rising edges of a clock whose frequency is final * (1 + start_offset e^(-t/tau))."""
    edges = [0.0]
    while edges[-1] < stop:
        f = final * (1.0 + start_offset * math.exp(-edges[-1] / tau))
        edges.append(edges[-1] + 1.0 / f)
    return np.array(edges)


def test_steady_frequency_of_a_constant_clock():
    edges = np.arange(0.0, 100e-9, 1.0 / 1.001e9)
    f, since = measure.steady_frequency(edges, 15e-9, 20e-9, 1e-5)
    assert f == pytest.approx(1.001e9, rel=1e-9)
    assert since == pytest.approx(35e-9)


def test_steady_frequency_waits_for_the_settling_clock():
    # 0.1% falling with a 13 ns time constant: windows agree within 1e-5 only
    # from about 60 ns, and the reading is then within 1e-5 of the final value
    edges = settling_edges(1e9, 1e-3, 13e-9, 200e-9)
    f, since = measure.steady_frequency(edges, 15e-9, 20e-9, 1e-5)
    assert since == pytest.approx(75e-9)
    assert f == pytest.approx(1e9, rel=1e-5)
    assert f > 1e9


def test_steady_frequency_of_a_rising_clock():
    edges = settling_edges(1e9, -1e-3, 13e-9, 200e-9)
    f, since = measure.steady_frequency(edges, 15e-9, 20e-9, 1e-5)
    assert since == pytest.approx(75e-9)
    assert f < 1e9
    assert f == pytest.approx(1e9, rel=1e-5)


def test_steady_frequency_fails_on_a_run_too_short_to_settle():
    edges = settling_edges(1e9, 1e-3, 13e-9, 60e-9)
    with pytest.raises(measure.MeasureError, match="agree"):
        measure.steady_frequency(edges, 15e-9, 20e-9, 1e-5)


def test_steady_frequency_fails_on_a_stalled_clock():
    edges = np.concatenate([np.arange(0.0, 40e-9, 1e-9), [80e-9, 81e-9, 82e-9]])
    with pytest.raises(measure.MeasureError, match="under three edges"):
        measure.steady_frequency(edges, 15e-9, 20e-9, 1e-5)


@pytest.mark.parametrize("edges, tolerance", [
    ([], 1e-5),
    ([3e-9, 2e-9, 1e-9], 1e-5),
    (["a", "b"], 1e-5),
    (np.arange(0.0, 100e-9, 1e-9), 0.0),
])
def test_steady_frequency_refuses_bad_input(edges, tolerance):
    with pytest.raises(measure.MeasureError):
        measure.steady_frequency(edges, 15e-9, 20e-9, tolerance)


# ----------------------------------------------------------------------------
# Output
# ----------------------------------------------------------------------------

class SlowStream:
    """A stream that yields to other threads between every character it takes."""

    def __init__(self):
        self.text = []

    def write(self, text):
        import time

        for character in text:
            self.text.append(character)
            time.sleep(0)

    def flush(self):
        pass


def test_lines_from_threads_stay_whole():
    import threading

    stream = SlowStream()

    def speak(name):
        for index in range(50):
            measure.emit(f"# {name} log line {index}", f"{name}_{index} = {index}", stream=stream)

    threads = [threading.Thread(target=speak, args=(name,)) for name in ("settle", "case")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    lines = "".join(stream.text).splitlines()
    assert len(lines) == 200
    figures = [line for line in lines if " = " in line]
    assert len(figures) == 100
    assert all(not line.startswith("#") for line in figures)
