# ============================================================================
# test_ring_noise.py    Known-answer tests of the ring phase noise code
# ============================================================================

import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import ring_noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "ring_noise"
PERIOD = 1.0e-9


# ----------------------------------------------------------------------------
# Crossings and phase shifts
# ----------------------------------------------------------------------------

def synthetic_crossings(step_s, kick_cycle=30, kick_phase=0.25, drift=2e-16):
    """Crossings with a slow drift and a step after the kick."""
    cycles = np.arange(120)
    times = 3e-9 + PERIOD * cycles + drift * cycles ** 2
    times[cycles > kick_cycle] += step_s
    kick = 3e-9 + PERIOD * (kick_cycle + kick_phase) + drift * kick_cycle ** 2
    return times, kick


@pytest.mark.parametrize("step_s", [0.5e-12, -0.3e-12])
def test_phase_shift_sign_and_size(step_s):
    times, kick = synthetic_crossings(step_s)
    shift, phase, period = ring_noise.phase_shift(times, kick)
    assert shift == pytest.approx(-2 * math.pi * step_s / PERIOD, rel=2e-3)
    assert phase == pytest.approx(0.25, abs=1e-3)
    assert period == pytest.approx(PERIOD + 2e-16, rel=1e-4)


def test_phase_shift_needs_crossings_after_the_kick():
    times, kick = synthetic_crossings(0.5e-12, kick_cycle=100)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.phase_shift(times, kick)


def test_phase_shift_stops_before_the_next_kick():
    times, kick = synthetic_crossings(0.5e-12)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.phase_shift(times, kick, next_kick=kick + 45 * PERIOD)


def test_rising_crossings_of_a_sine():
    time_s = np.arange(0, 20e-9, PERIOD / 200) + 1.3e-12
    value = np.sin(2 * math.pi * (time_s - 0.2e-9) / PERIOD)
    found = ring_noise.rising_crossings(time_s, value)
    expected = 0.2e-9 + PERIOD * np.arange(len(found))
    assert np.max(np.abs(found - expected)) < 1e-16


def test_node_shift_reads_a_delay_not_an_advance():
    phases = np.arange(360) / 360
    reference = np.sin(2 * math.pi * phases) + 0.3 * np.sin(4 * math.pi * phases)
    later = np.sin(2 * math.pi * (phases - 0.3)) + 0.3 * np.sin(4 * math.pi * (phases - 0.3))
    delay, residual = ring_noise.node_shift(reference, later)
    assert delay == pytest.approx(0.3, abs=1e-3)
    assert residual < 1e-2


# ----------------------------------------------------------------------------
# Combination
# ----------------------------------------------------------------------------

def test_constant_isf_and_density():
    phases = np.arange(16) / 16
    h = np.full(16, 2e12)
    white, flicker = ring_noise.combine(phases, h, np.arange(12) / 12, np.full(12, 1e-22),
                                        np.full(12, 3e-16))
    assert white == pytest.approx(4e24 * 1e-22 / (2 * math.pi) ** 2, rel=1e-9)
    assert flicker == pytest.approx(4e24 * 3e-16 / (2 * math.pi) ** 2, rel=1e-9)


def test_sinusoidal_isf_has_no_flicker_upconversion():
    phases = np.arange(360) / 360
    h = 2e12 * np.sin(2 * math.pi * phases)
    white, flicker = ring_noise.combine(phases, h, np.arange(12) / 12, np.full(12, 1e-22),
                                        np.full(12, 3e-16))
    assert white == pytest.approx(0.5 * 4e24 * 1e-22 / (2 * math.pi) ** 2, rel=1e-3)
    assert flicker < 1e-9 * 4e24 * 3e-16


@pytest.mark.parametrize("delay, share", [(0.25, 0.25), (-0.25, 0.0)])
def test_delay_moves_the_isf_later(delay, share):
    phases = np.arange(360) / 360
    h = np.where(phases < 0.25, 1e12, 0.0)
    density = np.where((phases >= 0.25) & (phases < 0.5), 1e-22, 0.0)
    white, _ = ring_noise.combine(phases, h, phases, density, np.zeros(360), delay)
    assert white * (2 * math.pi) ** 2 == pytest.approx(share * 1e24 * 1e-22, abs=2e-4)


def test_spot_noise():
    assert ring_noise.spot_dbc(1e-3, 0.0) == pytest.approx(10 * math.log10(5e-16), abs=1e-9)
    assert ring_noise.spot_dbc(0.0, 1e3) == pytest.approx(10 * math.log10(5e-16), abs=1e-9)


# ----------------------------------------------------------------------------
# Flicker and white separation
# ----------------------------------------------------------------------------

FREQUENCY = np.logspace(3, 9, 31)


def test_separation_of_a_one_over_f_density():
    white, flicker, exponent, misfit = ring_noise.separate_flicker(
        FREQUENCY, 1e-22 + 3e-16 / FREQUENCY)
    assert white == pytest.approx(1e-22, rel=1e-6)
    assert flicker == pytest.approx(3e-16, rel=1e-6)
    assert exponent == pytest.approx(1.0)
    assert misfit < 1e-6


def test_separation_of_a_steeper_density():
    white, flicker, exponent, _ = ring_noise.separate_flicker(
        FREQUENCY, 2e-22 + 3e-15 / FREQUENCY ** 1.2)
    assert exponent == pytest.approx(1.2)
    assert white == pytest.approx(2e-22, rel=1e-6)
    assert flicker / 1e6 == pytest.approx(3e-15 / 1e6 ** 1.2, rel=1e-6)


def test_separation_refuses_a_bad_density():
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.separate_flicker(FREQUENCY, np.zeros_like(FREQUENCY))
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.separate_flicker(FREQUENCY[:3], np.ones(3))
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.separate_flicker(FREQUENCY[::-1], np.ones_like(FREQUENCY))


# ----------------------------------------------------------------------------
# Kicks
# ----------------------------------------------------------------------------

def pwl_charge(text, node):
    lines = text.splitlines()
    start = lines.index(f"ikick_{node} 0 {node} pwl(")
    points = []
    for line in lines[start + 1:]:
        if line == "+ )":
            break
        points.append([float(field) for field in line[1:].split()])
    points = np.array(points)
    return np.trapezoid(points[:, 1], points[:, 0])


def test_kick_charge_and_sign():
    slots = [("outp", 1.0, 0.2), ("t1", 1.0, 0.5), ("outp", -2.0, 0.7), (None, 0.0, 0.1)]
    text = ring_noise.kick_sources(slots, ring_noise.kick_times(slots, 1e9))
    assert pwl_charge(text, "outp") == pytest.approx(-ring_noise.KICK_CHARGE_C["outp"],
                                                     rel=1e-4)
    assert pwl_charge(text, "t1") == pytest.approx(ring_noise.KICK_CHARGE_C["t1"], rel=1e-4)
    assert "ikick_s1p" not in text


def test_kick_plan_spans_the_cycle():
    plan = ring_noise.kick_plan()
    kicks = [slot for slot in plan if slot[0] is not None]
    assert 20 <= len(kicks) <= 50
    outp = sorted(phase for node, scale, phase in plan if node == "outp" and scale == 1.0)
    assert np.max(np.diff(outp + [outp[0] + 1])) <= 0.05 + 1e-12


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_file_fails(tmp_path):
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.read_columns(tmp_path / "absent", 2)


@pytest.mark.parametrize("name", ["noise_garbled.txt", "noise_short_row.txt"])
def test_garbled_noise_fails(name):
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.read_columns(CASES / name, 2)


def test_window_padding_is_cut_to_its_rows():
    data = ring_noise.read_columns(CASES / "window_padded.txt", 4, rows=3)
    assert data.shape == (3, 4)
    assert data[2, 3] == pytest.approx(0.142767131)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.read_columns(CASES / "window_padded.txt", 4)
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.read_columns(CASES / "window_padded.txt", 4, rows=5)


def test_ring_without_inner_nodes_fails():
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.ring_subcircuit(CASES / "ring_open.spice")


def test_band_out_of_range_fails():
    with pytest.raises(ring_noise.RingNoiseError):
        ring_noise.band_bits(16, 1.8)
    assert ring_noise.band_bits(4, 1.8) == {"BIT0": "0", "BIT1": "0", "BIT2": "1.8",
                                            "BIT3": "0"}
