# ============================================================================
# test_deck_measures.py    Known-answer tests of the benches' control code
# ============================================================================

import math
import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
MEASURE = ROOT / "benches" / "measure"
CASES = Path(__file__).resolve().parent / "cases"
FIGURE = re.compile(r"^(\w+) =(.*)$")


def run_deck(folder, circuit, control, params=None, every=False, sources=()):
    """Run a deck of circuit and control lines in ngspice, return its figures and errors.

    A figure printed without a number is left out, as sign-off would not read it either.
    With every set, each name maps to the list of all values printed under it. The deck
    must reach its last line, so a test that expects no figure cannot pass on a deck that
    never ran.
    """
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is needed to run the benches' measurements"
    lines = ["deck measure test", ".param vdd = 1.8"]
    if circuit:
        lines.append(f".include {CASES / circuit}")
    lines += [f".param {name} = {value}" for name, value in (params or {}).items()]
    lines += list(sources)
    if not circuit:
        lines += ["vdummy dummy 0 0", "rdummy dummy 0 1k"]
    lines += [".control", "set noaskquit", *([] if circuit else ["op", "setplot const"]), *control,
              'echo "deck_end = 1"', ".endc", ".end"]
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    (folder / "case.sp").write_text("\n".join(lines) + "\n")
    result = subprocess.run([ngspice, "-b", "case.sp"], cwd=folder, capture_output=True, text=True)
    output = result.stdout + result.stderr
    figures = {}
    for line in output.splitlines():
        if match := FIGURE.match(line.strip()):
            try:
                value = float(match[2])
            except ValueError:
                continue
            figures.setdefault(match[1], []).append(value)
    errors = [line for line in output.splitlines() if line.strip().startswith("Error")]
    assert result.returncode == 0 and figures.pop("deck_end", None) == [1.0], output[-2000:]
    if not every:
        figures = {name: printed[-1] for name, printed in figures.items()}
    return figures, errors


def include(name):
    assert (MEASURE / name).is_file(), name
    return f".include {MEASURE / name}"


def values(name, numbers):
    return f"compose {name} values " + " ".join(f"({value:.9g})" for value in numbers)


# ----------------------------------------------------------------------------
# Ring frequency
# ----------------------------------------------------------------------------

def ring_frequency(folder, tdelay, stop, **params):
    control = ["tran 5p " + stop, f"set tdelay = {tdelay}", include("ring_freq.inc"),
               'echo "f_mhz = $&f"']
    figures, _ = run_deck(folder, "ring_clock.cir", control, params)
    return figures["f_mhz"]


@pytest.mark.parametrize("duty", [0.3, 0.7])
def test_ring_frequency_of_known_clock(tmp_path, duty):
    assert ring_frequency(tmp_path, 2e-9, "12n", freq=1.25e9, freq_early=1.25e9,
                          duty=duty) == pytest.approx(1250.0, rel=1e-3)


def test_ring_frequency_waits_for_tdelay(tmp_path):
    assert ring_frequency(tmp_path, 10e-9, "25n", freq=1e9, freq_early=2e9,
                          t_change=10e-9) == pytest.approx(1000.0, rel=1e-3)


def test_ring_frequency_without_crossings_is_negative(tmp_path):
    assert ring_frequency(tmp_path, 2e-9, "20n", amp=0) < 0
    assert ring_frequency(tmp_path, 2e-9, "7n", freq=1e9, freq_early=1e9) < 0


# ----------------------------------------------------------------------------
# Period spread
# ----------------------------------------------------------------------------

def ring_spread(folder, tdelay, stop, **params):
    control = ["tran 2p " + stop, f"set tdelay = {tdelay}", include("ring_spread.inc"),
               'echo "spread_ratio = $&spread"']
    figures, _ = run_deck(folder, "ring_clock.cir", control, params)
    return figures["spread_ratio"]


def rising_edges(freq_early, freq, t_change, tdelay, count=21):
    """Rising crossings of the ring_clock case at half duty, where its phase is a whole turn."""
    edges, turn = [], 1
    while len(edges) < count:
        if turn <= freq_early * t_change:
            time = turn / freq_early
        else:
            time = t_change + (turn - freq_early * t_change) / freq
        if time > tdelay:
            edges.append(time)
        turn += 1
    return edges


def test_period_spread_of_steady_clock(tmp_path):
    assert ring_spread(tmp_path, 2.3e-9, "30n", freq=1e9, freq_early=1e9) == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("freq_early, freq", [(1e9, 0.8e9), (0.8e9, 1e9)])
def test_period_spread_of_a_frequency_step_either_way(tmp_path, freq_early, freq):
    periods = np.diff(rising_edges(freq_early, freq, 12e-9, 2.3e-9))
    expected = (periods.max() - periods.min()) / periods.mean()
    spread = ring_spread(tmp_path, 2.3e-9, "40n", freq=freq, freq_early=freq_early, t_change=12e-9)
    assert spread == pytest.approx(expected, rel=1e-3)
    assert spread == pytest.approx(0.25e-9 / periods.mean(), rel=1e-3)
    assert 0.2 < spread < 0.25


def test_period_spread_waits_for_tdelay(tmp_path):
    assert ring_spread(tmp_path, 10.2e-9, "40n", freq=1e9, freq_early=0.5e9,
                       t_change=10e-9) == pytest.approx(0, abs=1e-4)


def test_period_spread_without_twenty_periods_is_negative(tmp_path):
    assert ring_spread(tmp_path, 2.3e-9, "30n", amp=0) < 0
    assert ring_spread(tmp_path, 2.3e-9, "22n", freq=1e9, freq_early=1e9) < 0


def spread_figures(folder, spreads):
    return run_deck(folder, None, [values("spreads", spreads), include("vco_spread.inc")])


@pytest.mark.parametrize("spreads, point", [([2e-5, 0.3, 1e-4], 1), ([0.3, 2e-5, 1e-4], 0)])
def test_worst_period_spread_in_both_orders(tmp_path, spreads, point):
    figures, errors = spread_figures(tmp_path, spreads)
    assert not errors
    assert figures["period_spread_pct"] == pytest.approx(30.0, rel=1e-6)
    assert figures["period_spread_point"] == point


@pytest.mark.parametrize("lost", [0, 2])
def test_period_spread_with_a_missing_point_prints_nothing(tmp_path, lost):
    spreads = [1e-5, 2e-5, 3e-5]
    spreads[lost] = -1
    figures, errors = spread_figures(tmp_path, spreads)
    assert errors
    assert "period_spread_pct" not in figures


# ----------------------------------------------------------------------------
# Band coverage, overlap and steps
# ----------------------------------------------------------------------------

def band_table(ratios, top=1800.0, low=0.85, high=1.15):
    """Sixteen bands falling by the given ratios, each spanning low to high of its centre."""
    mids = [top]
    for ratio in ratios:
        mids.append(mids[-1] / ratio)
    return [low * mid for mid in mids], mids, [high * mid for mid in mids]


def band_figures(folder, flo, fmid, fhi):
    control = [values("flo", flo), values("fmid", fmid), values("fhi", fhi), include("vco_bands.inc")]
    return run_deck(folder, None, control)


def overlap_of(ratio, low=0.85, high=1.15):
    return 100 * (high - low * ratio) / (high - low)


@pytest.mark.parametrize("narrow, wide", [(3, 10), (10, 3)])
def test_worst_overlap_and_steps_in_both_orders(tmp_path, narrow, wide):
    ratios = [1.08] * 15
    ratios[narrow] = 1.12
    ratios[wide] = 1.05
    flo, fmid, fhi = band_table(ratios)
    figures, errors = band_figures(tmp_path, flo, fmid, fhi)
    assert not errors
    assert figures["overlap_pct"] == pytest.approx(66.0, abs=1e-3)
    assert figures["overlap_pct"] == pytest.approx(overlap_of(1.12), abs=1e-3)
    assert figures["band_step_pct_max"] == pytest.approx(12.0, abs=1e-3)
    assert figures["band_step_pct_min"] == pytest.approx(5.0, abs=1e-3)


@pytest.mark.parametrize("ascending", [False, True])
def test_coverage_from_the_extreme_bands(tmp_path, ascending):
    flo, fmid, fhi = band_table([1.08] * 15)
    expected_lo, expected_hi = flo[-1], fhi[0]
    if ascending:
        flo, fmid, fhi = flo[::-1], fmid[::-1], fhi[::-1]
    figures, errors = band_figures(tmp_path, flo, fmid, fhi)
    assert not errors
    assert figures["cover_lo_mhz"] == pytest.approx(expected_lo, rel=1e-5)
    assert figures["cover_hi_mhz"] == pytest.approx(expected_hi, rel=1e-5)
    assert figures["overlap_pct"] == pytest.approx(overlap_of(1.08), abs=1e-3)
    assert figures[f"f_b{15 if ascending else 0:02d}_hi_mhz"] == pytest.approx(expected_hi, rel=1e-5)


def test_gap_between_bands_gives_negative_overlap(tmp_path):
    ratios = [1.08] * 15
    ratios[7] = 1.5
    figures, errors = band_figures(tmp_path, *band_table(ratios))
    assert not errors
    assert figures["overlap_pct"] == pytest.approx(overlap_of(1.5), abs=1e-3)
    assert figures["overlap_pct"] < -40


@pytest.mark.parametrize("above, below, best", [(1040.0, 970.0, 8), (1030.0, 960.0, 7)])
def test_band_nearest_1ghz(tmp_path, above, below, best):
    fmid = [1800.0 - 100.0 * code for code in range(16)]
    fmid[7], fmid[8] = above, below
    flo = [0.8 * mid for mid in fmid]
    fhi = [1.2 * mid for mid in fmid]
    figures, _ = band_figures(tmp_path, flo, fmid, fhi)
    assert figures["band_1g_code"] == best
    assert figures["f_1g_mid_mhz"] == fmid[best]


@pytest.mark.parametrize("lost", [-1.0, 0.0])
def test_band_without_frequency_prints_no_coverage(tmp_path, lost):
    flo, fmid, fhi = band_table([1.08] * 15)
    flo[15] = lost
    figures, errors = band_figures(tmp_path, flo, fmid, fhi)
    assert errors
    for name in ("cover_lo_mhz", "cover_hi_mhz", "overlap_pct"):
        assert name not in figures


def test_band_falling_with_vc_prints_no_overlap(tmp_path):
    flo, fmid, fhi = band_table([1.08] * 15)
    figures, errors = band_figures(tmp_path, fhi, fmid, flo)
    assert errors
    for name in ("cover_lo_mhz", "cover_hi_mhz", "overlap_pct"):
        assert name not in figures


# ----------------------------------------------------------------------------
# Tuning gains
# ----------------------------------------------------------------------------

def tuning_curve(slopes, start=700.0):
    """Eleven points 0.1 V apart, two segments at each of the given slopes."""
    curve = [start]
    for slope in slopes:
        curve += [curve[-1] + 0.1 * slope, curve[-1] + 0.2 * slope]
    return curve


def gain_figures(folder, fgain, fctrl):
    control = [values("fgain", fgain), values("fctrl", fctrl), values("fmid", [1000.0] * 16),
               "let best = 3", include("vco_gains.inc")]
    return run_deck(folder, None, control)


def test_gains_have_their_sign_and_size(tmp_path):
    figures, errors = gain_figures(tmp_path, [990.0, 1010.0, 998.0, 1002.0], tuning_curve([500.0] * 5))
    assert not errors
    assert figures["koc_mhz_per_v"] == pytest.approx(500.0, rel=1e-5)
    assert figures["kof_mhz_per_v"] == pytest.approx(100.0, rel=1e-5)
    assert figures["koc_over_kof"] == pytest.approx(5.0, rel=1e-5)
    figures, _ = gain_figures(tmp_path, [1010.0, 990.0, 998.0, 1002.0], tuning_curve([500.0] * 5))
    assert figures["koc_mhz_per_v"] == pytest.approx(-500.0, rel=1e-5)


@pytest.mark.parametrize("slopes", [[300.0, 500.0, 600.0, 400.0, 200.0],
                                    [200.0, 400.0, 600.0, 500.0, 300.0]])
def test_fine_gain_spread_in_both_orders(tmp_path, slopes):
    figures, errors = gain_figures(tmp_path, [990.0, 1010.0, 998.0, 1002.0], tuning_curve(slopes))
    assert not errors
    assert figures["kof_ratio"] == pytest.approx(3.0, rel=1e-5)
    for tag, slope in zip(("0p5", "0p7", "0p9", "1p1", "1p3"), slopes):
        assert figures[f"kof_mhz_per_v_{tag}"] == pytest.approx(slope, rel=1e-5)
    assert figures["f_ctrl_mhz_0p4"] == 700.0
    assert figures["f_ctrl_rel_1p4"] == pytest.approx((700.0 + 0.2 * sum(slopes)) / 1000.0, rel=1e-5)


def test_fine_gain_falling_curve_is_not_zero(tmp_path):
    figures, _ = gain_figures(tmp_path, [990.0, 1010.0, 1002.0, 998.0],
                              tuning_curve([-200.0, -600.0, -300.0, -300.0, -300.0], start=1500.0))
    assert figures["kof_mhz_per_v"] == pytest.approx(-100.0, rel=1e-5)
    assert figures["kof_ratio"] == pytest.approx(1 / 3, rel=1e-5)


def test_gain_run_without_frequency_prints_no_gain(tmp_path):
    fctrl = tuning_curve([500.0] * 5)
    fctrl[6] = -1.0
    figures, errors = gain_figures(tmp_path, [990.0, 1010.0, 998.0, 1002.0], fctrl)
    assert errors
    assert "kof_mhz_per_v" not in figures
    assert "kof_ratio" not in figures


# ----------------------------------------------------------------------------
# Duty search
# ----------------------------------------------------------------------------

def duty_figures(folder, **params):
    control = [include("duty_search.inc"),
               "if failed = 0",
               "  alter vvc dc = $&vc_now",
               "  tran 5p 28n",
               "  " + include("duty_cycle.inc"),
               "end"]
    return run_deck(folder, "duty_ring.cir", control, params)


@pytest.mark.parametrize("f0, kvc, duty, code", [(1.6e9, 1.0, 0.42, 8), (1.537e9, -1.0, 0.58, 7)],
                         ids=["rising", "falling"])
def test_duty_search_on_either_characteristic(tmp_path, f0, kvc, duty, code):
    spacing = 0.06
    figures, errors = duty_figures(tmp_path, f0=f0, spacing=spacing, kvc=kvc, duty=duty)
    assert not errors
    band = f0 * math.exp(-code * spacing)
    assert figures["band_code"] == code
    assert figures["vc_v"] == pytest.approx(0.9 + (1e9 / band - 1) / kvc, abs=1e-3)
    assert figures["f_mhz"] == pytest.approx(1000.0, rel=3e-3)
    assert figures["duty_pct"] == pytest.approx(100 * duty, abs=0.2)


def test_duty_search_without_clock_prints_no_duty(tmp_path):
    figures, _ = duty_figures(tmp_path, amp=0, duty=0.3)
    assert "duty_pct" not in figures
    assert "f_mhz" not in figures


def test_duty_search_out_of_reach_prints_no_duty(tmp_path):
    figures, errors = duty_figures(tmp_path, f0=1.12e9, spacing=0.2, kvc=0.05, duty=0.5)
    assert errors
    assert "duty_pct" not in figures


# ----------------------------------------------------------------------------
# OTA gain span
# ----------------------------------------------------------------------------

def gain_span(folder, width_below, width_above, peak=80.0):
    levels = [0.1 + 0.01 * k for k in range(161)]
    gains = [peak - 20 * ((level - 0.9) / (width_below if level < 0.9 else width_above)) ** 2
             for level in levels]
    control = [values("level_v", levels), values("gain_db", gains), "let vref_v = 0.9",
               "let levels = 161", include("gain_span.inc")]
    return run_deck(folder, None, control)


@pytest.mark.parametrize("below, above", [(0.345, 0.305), (0.305, 0.345)])
def test_gain_span_ends_in_both_orders(tmp_path, below, above):
    figures, errors = gain_span(tmp_path, below, above)
    assert not errors
    assert figures["out_lo_v"] == pytest.approx(0.9 - below, abs=2e-3)
    assert figures["out_hi_v"] == pytest.approx(0.9 + above, abs=2e-3)


def test_gain_span_below_60db_at_vref_prints_nothing(tmp_path):
    figures, errors = gain_span(tmp_path, 0.35, 0.30, peak=55.0)
    assert errors
    assert "out_lo_v" not in figures and "out_hi_v" not in figures


def test_gain_span_beyond_the_sweep_prints_nothing(tmp_path):
    figures, errors = gain_span(tmp_path, 0.35, 2.0)
    assert errors
    assert "out_lo_v" not in figures and "out_hi_v" not in figures


# ----------------------------------------------------------------------------
# Bias start-up time
# ----------------------------------------------------------------------------

def settle_time(folder, current):
    control = ["let tvec = vector(2001)*1e-8", f"let ib = {current}", "let ibias_end = 10e-6",
               "let npts = length(tvec)", include("settle_time.inc"),
               'echo "startup_us = $&startup_us"']
    figures, _ = run_deck(folder, None, control)
    return figures.get("startup_us")


def test_settle_time_from_below_and_above(tmp_path):
    rising = settle_time(tmp_path, "10e-6*(1 - exp(-tvec/2e-6))")
    assert rising == pytest.approx(2 * math.log(20), abs=0.02)
    falling = settle_time(tmp_path, "10e-6*(1 + 0.2*exp(-tvec/2e-6))")
    assert falling == pytest.approx(2 * math.log(4), abs=0.02)


def test_settle_time_is_the_last_exit(tmp_path):
    glitch = "10e-6*(1 - exp(-tvec/2e-6)) + 1e-6*(tvec gt 15e-6)*(tvec lt 15.1e-6)"
    assert settle_time(tmp_path, glitch) == pytest.approx(15.09, abs=0.011)


def test_settle_time_of_a_current_that_never_settles(tmp_path):
    assert settle_time(tmp_path, "10e-6*tvec/10e-6") == pytest.approx(20.0, abs=1e-6)
    assert settle_time(tmp_path, "10e-6 + tvec*0") == 0.0


def test_settle_time_without_current_prints_nothing(tmp_path):
    assert settle_time(tmp_path, "no_such_vector") is None


# ----------------------------------------------------------------------------
# Filter phase peak
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("first, second, expected", [(60.0, 40.0, 10 ** 5.3), (40.0, 60.0, 10 ** 7.0)])
def test_phase_peak_picks_the_higher_in_both_orders(tmp_path, first, second, expected):
    control = ["let fvec = 10^(3 + vector(601)/100)",
               f"let zph = -90 + {first}*exp(-(log10(fvec) - 5.3)^2/0.1)"
               f" + {second}*exp(-(log10(fvec) - 7)^2/0.1)",
               include("phase_peak.inc"), "let f_peak = f_ph_max", 'echo "f_peak = $&f_peak"']
    figures, errors = run_deck(tmp_path, None, control)
    assert not errors
    assert figures["f_peak"] == pytest.approx(expected, rel=0.03)


# ----------------------------------------------------------------------------
# Window comparator resolution
# ----------------------------------------------------------------------------

def window_resolution(folder, wrong, stop="1030n"):
    control = [f"tran 1n {stop}", "let vdd_v = v(vdd)[0]", include("window_resolution.inc")]
    return run_deck(folder, "window_outputs.cir", control, {"wrong": wrong})


@pytest.mark.parametrize("wrong, expected", [(-1, 1.0), (18, 10.0), (8, 5.0), (23, 2.0)])
def test_window_resolution_stops_at_the_first_wrong_level(tmp_path, wrong, expected):
    figures, _ = window_resolution(tmp_path, wrong)
    assert figures["resolution_mv"] == expected


def test_window_wrong_at_the_coarsest_drive_prints_nothing(tmp_path):
    figures, _ = window_resolution(tmp_path, 1)
    assert "resolution_mv" not in figures


@pytest.mark.parametrize("stop", ["500n", "540n"])
def test_window_without_late_samples_prints_nothing(tmp_path, stop):
    figures, _ = window_resolution(tmp_path, -1, stop=stop)
    assert "resolution_mv" not in figures


# ----------------------------------------------------------------------------
# Two-phase clock
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("gap12, gap21", [(0.5, 0.8), (0.8, 0.5)])
def test_clock_phases_in_both_orders(tmp_path, gap12, gap21):
    params = {"gap12": f"{gap12}n", "gap21": f"{gap21}n", "lag": "0.3n", "high1": "8n"}
    figures, errors = run_deck(tmp_path, "clock_phases.cir", ["run", include("clock_phases.inc")], params)
    assert not errors
    assert figures["nonoverlap_ns"] == pytest.approx(0.5, abs=2e-3)
    assert figures["gap_ph1_ph2_ns"] == pytest.approx(gap12, abs=2e-3)
    assert figures["gap_ph2_ph1_ns"] == pytest.approx(gap21, abs=2e-3)
    assert figures["duty_ph1_pct"] == pytest.approx(40.0, abs=0.05)
    assert figures["ph2_high_ns"] == pytest.approx(20.0 - 8.0 - gap12 - gap21, abs=2e-3)
    assert figures["ph1_rise_after_ref_ns"] == pytest.approx(0.3, abs=2e-3)
    assert figures["ph2_fall_after_ref_ns"] == pytest.approx(0.3 - gap21, abs=2e-3)


# ----------------------------------------------------------------------------
# Integrator step left when phi2 ends
# ----------------------------------------------------------------------------

def phase_settling(folder, t_rest="39n", **params):
    control = ["tran 10p 40n", "let vc3 = v(vc3)", "let t_dump = 5n", f"let t_rest = {t_rest}",
               include("phase_settling.inc")]
    return run_deck(folder, "phase_step.cir", control, params)


def still_to_come(tau, width, t_dump=5e-9, t_rest=39e-9):
    final = 1 - math.exp(-(t_rest - t_dump) / tau)
    return 100 * (final - (1 - math.exp(-width / tau))) / final


@pytest.mark.parametrize("tau, width", [(1e-9, 9e-9), (2e-9, 9e-9), (2e-9, 4.5e-9)])
def test_phase_settling_of_known_step(tmp_path, tau, width):
    figures, errors = phase_settling(tmp_path, tau=tau, width=width)
    assert not errors
    assert figures["ph2_high_ns"] == pytest.approx(1e9 * width, abs=2e-3)
    assert figures["settle_ph2_pct"] == pytest.approx(still_to_come(tau, width), rel=0.02)


@pytest.mark.parametrize("amp", ["0.2m", "-0.2m"])
def test_phase_settling_of_either_sign_from_a_high_start(tmp_path, amp):
    figures, errors = phase_settling(tmp_path, amp=amp, start_high=1)
    assert not errors
    assert figures["ph2_high_ns"] == pytest.approx(9.0, abs=2e-3)
    assert figures["settle_ph2_pct"] == pytest.approx(still_to_come(2e-9, 9e-9), rel=0.02)


def test_phase_settling_without_phi2_prints_nothing(tmp_path):
    figures, errors = phase_settling(tmp_path, rise="50n")
    assert errors
    assert "settle_ph2_pct" not in figures and "ph2_high_ns" not in figures


def test_phase_settling_without_step_prints_nothing(tmp_path):
    figures, errors = phase_settling(tmp_path, amp=0)
    assert errors
    assert "settle_ph2_pct" not in figures


def test_phase_settling_past_the_settled_read_prints_nothing(tmp_path):
    figures, errors = phase_settling(tmp_path, t_rest="12n")
    assert errors
    assert "settle_ph2_pct" not in figures


# ----------------------------------------------------------------------------
# Flicker corner
# ----------------------------------------------------------------------------

NOISE_F = [10 ** (3 + k / 10) for k in range(51)]


def flicker_corner(folder, spectrum, fit_hi=10e6, frequencies=NOISE_F):
    control = [values("noise_f", frequencies), values("noise_v", spectrum), "let fit_lo = 1e3",
               f"let fit_hi = {fit_hi}", include("flicker_corner.inc")]
    return run_deck(folder, None, control)


@pytest.mark.parametrize("corner", [0.3e6, 2e6])
def test_flicker_corner_of_known_spectrum(tmp_path, corner):
    white = 7e-9
    spectrum = [white * math.sqrt(1 + corner / f) for f in NOISE_F]
    figures, errors = flicker_corner(tmp_path, spectrum)
    assert not errors
    assert figures["flicker_corner_mhz"] == pytest.approx(corner / 1e6, rel=1e-3)
    assert figures["noise_white_nv"] == pytest.approx(7.0, rel=1e-3)


def test_flicker_corner_ignores_points_above_the_fit(tmp_path):
    spectrum = [7e-9 * math.sqrt(1 + 0.5e6 / f) * (3 if f > 20e6 else 1) for f in NOISE_F]
    figures, _ = flicker_corner(tmp_path, spectrum)
    assert figures["flicker_corner_mhz"] == pytest.approx(0.5, rel=1e-3)


def test_flicker_corner_of_white_or_rising_noise_prints_nothing(tmp_path):
    figures, errors = flicker_corner(tmp_path, [7e-9 * math.sqrt(1 + f / 1e6) for f in NOISE_F])
    assert errors
    assert "flicker_corner_mhz" not in figures


def test_flicker_corner_without_points_in_the_fit_prints_nothing(tmp_path):
    figures, errors = flicker_corner(tmp_path, [7e-9] * 3, frequencies=[20e6, 50e6, 100e6])
    assert errors
    assert "flicker_corner_mhz" not in figures


# ----------------------------------------------------------------------------
# Extra capacitors sampling and dumping in the same cycle
# ----------------------------------------------------------------------------

def sample_dump(folder, stop="100n", **params):
    control = [f"tran 10p {stop}", "set phase = ph2", "set sample_gate = g1", "set dump_gate = g2",
               "let unpaired = 0", "let used = 0", "let broken = 0", "let ncycles = 3",
               include("sample_dump.inc"),
               'echo "unpaired = $&unpaired"', 'echo "used = $&used"', 'echo "broken = $&broken"']
    return run_deck(folder, "sample_dump.cir", control, params)


def test_sample_dump_of_clean_cycles(tmp_path):
    figures, errors = sample_dump(tmp_path)
    assert not errors
    assert (figures["unpaired"], figures["used"], figures["broken"]) == (0, 5, 0)


@pytest.mark.parametrize("fault", [dict(drop_dump=2, fault_cap=1), dict(drop_sample=3, fault_cap=2),
                                   dict(runt=1, fault_cap=1), dict(runt=3, fault_cap=2)])
def test_sample_dump_counts_each_broken_pair(tmp_path, fault):
    figures, errors = sample_dump(tmp_path, **fault)
    assert not errors
    assert (figures["unpaired"], figures["used"]) == (1, 4)


def test_sample_dump_sees_a_dump_just_after_phi2(tmp_path):
    figures, _ = sample_dump(tmp_path, tail=2)
    assert (figures["unpaired"], figures["used"]) == (1, 5)


def test_sample_dump_from_a_high_phase(tmp_path):
    figures, errors = sample_dump(tmp_path, start_high=1)
    assert not errors
    assert (figures["unpaired"], figures["used"], figures["broken"]) == (0, 4, 0)


@pytest.mark.parametrize("case", [dict(swing=0), dict(stop="70n")])
def test_sample_dump_without_the_cycles_is_broken(tmp_path, case):
    figures, errors = sample_dump(tmp_path, **case)
    assert errors
    assert figures["broken"] == 1
    assert (figures["unpaired"], figures["used"]) == (0, 0)


# ----------------------------------------------------------------------------
# Extra capacitors carried past their own pulse
# ----------------------------------------------------------------------------

def carryover(folder, stop="100n", **params):
    control = [f"tran 10p {stop}", "set phase = ph2", "set sample_gate = g1", "set pulse = xo",
               "set reference = ref", "let carryover = 0", "let judged = 0", "let garbled = 0",
               "let ncycles = 5", include("carryover.inc"),
               'echo "carryover = $&carryover"', 'echo "judged = $&judged"', 'echo "garbled = $&garbled"']
    return run_deck(folder, "carryover.cir", control, params)


def test_carryover_of_alternating_pulses(tmp_path):
    figures, errors = carryover(tmp_path)
    assert not errors
    assert (figures["carryover"], figures["judged"], figures["garbled"]) == (0, 2, 0)


@pytest.mark.parametrize("cycle", [2, 4])
def test_carryover_counts_an_extra_capacitor_after_a_short_pulse(tmp_path, cycle):
    figures, errors = carryover(tmp_path, **{f"used{cycle}": 1})
    assert not errors
    assert (figures["carryover"], figures["judged"]) == (1, 2)


def test_carryover_counts_a_partial_sample(tmp_path):
    figures, _ = carryover(tmp_path, used2=3, partial=0.3)
    assert (figures["carryover"], figures["judged"]) == (1, 2)


@pytest.mark.parametrize("used, carried", [(1, 0), (2, 1)])
def test_carryover_of_a_pulse_between_the_first_taps(tmp_path, used, carried):
    figures, _ = carryover(tmp_path, late1=3.4, used2=used)
    assert (figures["carryover"], figures["judged"]) == (carried, 2)


@pytest.mark.parametrize("used, carried", [(2, 0), (3, 1)])
@pytest.mark.parametrize("late, early", [(1.3, 6.8), (6.8, 1.3)])
def test_carryover_takes_the_longer_pulse_of_a_window(tmp_path, used, carried, late, early):
    figures, _ = carryover(tmp_path, late1=late, early2=early, used2=used, late2=0, used3=0)
    assert (figures["carryover"], figures["judged"]) == (carried, 3)


def test_carryover_leaves_a_pulse_near_a_tap_unjudged(tmp_path):
    figures, _ = carryover(tmp_path, late1=5.5, used2=3)
    assert (figures["carryover"], figures["judged"]) == (0, 1)


@pytest.mark.parametrize("case", [dict(flat=1), dict(stop="85n")])
def test_carryover_without_its_inputs_is_garbled(tmp_path, case):
    figures, errors = carryover(tmp_path, **case)
    assert errors
    assert figures["garbled"] == 1


# ----------------------------------------------------------------------------
# Buffer duty, delay, edges and power
# ----------------------------------------------------------------------------

def buf_figures(folder, **params):
    return run_deck(folder, "buf_clock.cir", ["run", include("buf_edges.inc")], params)


@pytest.mark.parametrize("duty_out, duty_div", [(0.46, 0.55), (0.55, 0.46)])
def test_buffer_figures_of_known_outputs(tmp_path, duty_out, duty_div):
    figures, errors = buf_figures(tmp_path, duty_out=duty_out, duty_div=duty_div)
    assert not errors
    assert figures["duty_pct"] == pytest.approx(100 * duty_out, abs=0.1)
    assert figures["duty_div_pct"] == pytest.approx(100 * duty_div, abs=0.1)
    assert figures["delay_ps"] == pytest.approx(120.0, abs=1.0)
    assert figures["rise_ps"] == pytest.approx(40.0, abs=1.0)
    assert figures["fall_ps"] == pytest.approx(60.0, abs=1.0)
    assert figures["power_mw"] == pytest.approx(1.8, rel=1e-3)


def test_buffer_delay_runs_to_the_next_output_edge(tmp_path):
    figures, _ = buf_figures(tmp_path, delay="-150p")
    assert figures["delay_ps"] == pytest.approx(850.0, abs=1.0)


def test_buffer_stuck_output_prints_nothing(tmp_path):
    figures, _ = buf_figures(tmp_path, out_high=0)
    for name in ("duty_pct", "duty_div_pct", "delay_ps", "power_mw"):
        assert name not in figures


# ----------------------------------------------------------------------------
# Prescaler ratios, power and speed limit
# ----------------------------------------------------------------------------

def presc_figures(folder, **params):
    return run_deck(folder, "presc_clock.cir", [include("presc_speed.inc")], params)


@pytest.mark.parametrize("i_mc1, i_mc0", [("0.5m", "0.4m"), ("0.4m", "0.5m")])
def test_prescaler_ratios_and_worst_power(tmp_path, i_mc1, i_mc0):
    figures, errors = presc_figures(tmp_path, i_mc1=i_mc1, i_mc0=i_mc0)
    assert not errors
    assert figures["ratio_mc1"] == pytest.approx(3.0, abs=1e-6)
    assert figures["ratio_mc0"] == pytest.approx(2.0, abs=1e-6)
    assert figures["power_mw"] == pytest.approx(0.9, rel=1e-3)
    assert figures["fmax_ghz"] == pytest.approx(3.0, rel=1e-6)


@pytest.mark.parametrize("slip_mc1, slip_mc0", [(1, 0), (0, 1)])
def test_prescaler_either_wrong_ratio_ends_the_speed_range(tmp_path, slip_mc1, slip_mc0):
    figures, _ = presc_figures(tmp_path, slip_mc1=slip_mc1, slip_mc0=slip_mc0)
    assert figures["fmax_ghz"] == pytest.approx(3.0, rel=1e-6)


def test_prescaler_speed_limit_is_latched(tmp_path):
    figures, _ = presc_figures(tmp_path, break_lo=2.2e9, break_hi=2.8e9)
    assert figures["fmax_ghz"] == pytest.approx(2.0, rel=1e-6)
    figures, _ = presc_figures(tmp_path, break_lo=1e12)
    assert figures["fmax_ghz"] == pytest.approx(4.5, rel=1e-6)


def test_prescaler_wrong_ratio_is_seen(tmp_path):
    figures, _ = presc_figures(tmp_path, break_lo=1.2e9)
    assert figures["ratio_mc1"] == pytest.approx(4.0, abs=1e-6)
    assert figures["fmax_ghz"] == pytest.approx(1.0, rel=1e-6)


@pytest.mark.parametrize("break_lo, break_hi, fmax", [(1.2e9, 1.5e9, 1.0), (0.9e9, 1.1e9, 0.0)])
def test_prescaler_ratio_lost_below_the_fast_runs_ends_the_range(tmp_path, break_lo, break_hi, fmax):
    figures, _ = presc_figures(tmp_path, break_lo=break_lo, break_hi=break_hi)
    assert figures["fmax_ghz"] == pytest.approx(fmax, abs=1e-9)


def test_prescaler_without_output_fails_its_figures(tmp_path):
    figures, _ = presc_figures(tmp_path, swing=0)
    assert figures["ratio_mc1"] == 0.0
    assert figures["ratio_mc0"] == 0.0
    assert figures["fmax_ghz"] == 0.0


# ----------------------------------------------------------------------------
# Divider ratios, steps and fb delay
# ----------------------------------------------------------------------------

DIV_STEPS = [0, 1, 2, 3.3, 4.3, 5.6, 6.6]
DIV_RATIOS = [16, 17, 18, 19, 20, 16]


def divider_clock(fin, delays, high=5, first=3, late=False, odd=None, stop=None, lag=0):
    """clk at fin and an fb that rises a delay after a clk rise.

    Each fb period takes the ratio at its first rise, or with late set at the end it
    would have with that ratio, so a step inside it already counts. With lag set, it
    takes the ratio of the period lag before it. With odd set to (step, count), the
    first period holding that step counts count instead, and fb stops rising after stop.
    """
    period, seg = 1 / fin, 80 / fin
    steps = [step * seg for step in DIV_STEPS]
    points, edge, index, taken = ["0 0"], first, 0, []
    while True:
        rise = edge * period + 10e-12 + delays[index % len(delays)]
        if rise + 2 * high * period > steps[-1] or (stop and rise > stop):
            break
        segment = max(s for s in range(6) if steps[s] <= rise)
        if late:
            end = rise + DIV_RATIOS[segment] * period
            segment = max(s for s in range(6) if steps[s] <= end)
        taken.append(segment)
        count = DIV_RATIOS[taken[max(0, len(taken) - 1 - lag)]]
        if odd and rise < steps[odd[0]] <= rise + count * period:
            count, odd = odd[1], None
        fall = rise + high * period
        points += [f"{rise - 20e-12:.6e} 0", f"{rise + 20e-12:.6e} 1.8",
                   f"{fall - 20e-12:.6e} 1.8", f"{fall + 20e-12:.6e} 0"]
        edge += count
        index += 1
    sources = [f"Vclk clk 0 pulse(0 1.8 0 20p 20p {period / 2 - 20e-12:.6e} {period:.6e})",
               "Vfb fb 0 pwl(" + " ".join(points) + ")"]
    return sources, steps


def divider_figures(folder, fin, delays, **clock):
    sources, steps = divider_clock(fin, delays, **clock)
    control = [f"let fnow = {fin}", values("t_step", steps), f"tran 10p {steps[-1]:.6e} 0 10p",
               "let vsup = 1.8", include("div_counts.inc")]
    figures, _ = run_deck(folder, None, control, every=True, sources=sources)
    return figures


@pytest.mark.parametrize("delays", [[300e-12, 320e-12], [320e-12, 300e-12]])
def test_divider_counts_and_delay(tmp_path, delays):
    figures = divider_figures(tmp_path, 1.3e9, delays)
    for ratio in (16, 17, 18, 19, 20):
        assert figures[f"n_meas_{ratio}"]
        assert set(figures[f"n_meas_{ratio}"]) == {ratio}
    assert figures["n_before_18_19"] == [18] and figures["n_change_18_19"] == [18]
    assert figures["n_after_18_19"] == [19]
    assert figures["n_before_20_16"] == [20] and figures["n_change_20_16"] == [20]
    assert figures["n_after_20_16"] == [16]
    assert figures["fb_delay_ps"][0] == pytest.approx(310.0, abs=2.0)
    assert figures["fb_delay_spread_ps"][0] == pytest.approx(20.0, abs=0.2)
    assert figures["wrong_cycles"] == [0]


def test_divider_periods_around_a_step_taken_late(tmp_path):
    figures = divider_figures(tmp_path, 1.3e9, [300e-12], late=True)
    assert figures["n_before_18_19"] == [18] and figures["n_change_18_19"] == [19]
    assert figures["n_after_18_19"] == [19]
    assert figures["n_before_20_16"] == [20] and figures["n_change_20_16"] == [16]
    assert figures["n_after_20_16"] == [16]
    assert figures["wrong_cycles"] == [0]


@pytest.mark.parametrize("step, count", [(3, 12), (3, 25), (5, 14), (5, 22), (1, 18)])
def test_divider_short_or_long_cycle_at_a_step_is_wrong(tmp_path, step, count):
    figures = divider_figures(tmp_path, 1.3e9, [300e-12], odd=(step, count))
    assert figures["wrong_cycles"] == [1]


@pytest.mark.parametrize("lag, wrong", [(1, 0), (2, 5)])
def test_divider_ratio_loaded_late(tmp_path, lag, wrong):
    figures = divider_figures(tmp_path, 1.0e9, [300e-12], lag=lag)
    assert figures["wrong_cycles"] == [wrong]


def test_divider_that_stops_is_wrong(tmp_path):
    figures = divider_figures(tmp_path, 1.3e9, [300e-12], stop=5.0 * 80 / 1.3e9)
    assert figures["wrong_cycles"] == [1]


def test_divider_delay_is_from_the_last_clk_rise(tmp_path):
    figures = divider_figures(tmp_path, 1.0e9, [700e-12])
    assert figures["fb_delay_ps"][0] == pytest.approx(700.0, abs=2.0)
    assert figures["fb_delay_spread_ps"][0] == pytest.approx(0.0, abs=0.2)


def test_divider_without_fb_prints_no_delay(tmp_path):
    sources, steps = divider_clock(1.3e9, [300e-12])
    sources[1] = "Vfb fb 0 0"
    control = ["let fnow = 1.3e9", values("t_step", steps), f"tran 10p {steps[-1]:.6e} 0 10p",
               "let vsup = 1.8", include("div_counts.inc")]
    figures, _ = run_deck(tmp_path, None, control, every=True, sources=sources)
    assert "fb_delay_ps" not in figures
    assert "wrong_cycles" not in figures
    assert not any(name.startswith("n_") for name in figures)


# ----------------------------------------------------------------------------
# Delay cell static power
# ----------------------------------------------------------------------------

def static_power(folder, low, high, stop="40n", supply="Vcell"):
    """power_uw of a supply that carries low, then high from 2 ns, with 50 uA at each edge."""
    current = (f"Icell vcell 0 pwl(0 {low} 2n {low} 2.1n 50u 2.3n {high} 16n {high}"
               f" 16.1n 50u 16.3n {low})")
    sources = [f"{supply} vcell 0 {{vdd}}", current]
    control = [f"tran 10p {stop}", include("static_power.inc")]
    figures, _ = run_deck(folder, None, control, sources=sources)
    return figures.get("power_uw")


@pytest.mark.parametrize("low, high", [(4e-6, 12e-6), (12e-6, 4e-6)])
def test_static_power_of_known_currents(tmp_path, low, high):
    assert static_power(tmp_path, low, high) == pytest.approx(1.8 * 8.0, rel=1e-3)


def test_static_power_of_a_reversed_current_prints_nothing(tmp_path):
    assert static_power(tmp_path, -4e-6, -12e-6) is None


def test_static_power_without_the_supply_prints_nothing(tmp_path):
    assert static_power(tmp_path, 4e-6, 12e-6, supply="Vother") is None


def test_static_power_of_a_short_run_prints_nothing(tmp_path):
    assert static_power(tmp_path, 4e-6, 12e-6, stop="14n") is None


# ----------------------------------------------------------------------------
# Pump charge over the phase sweep
# ----------------------------------------------------------------------------

def pump_cycles(folder, case_index=1, stop="83n", **params):
    control = ["let cycle_charge = 0*vector(9)", "let cycles = 3", "let period = 20n",
               "let cycle_start = 2.5n", f"let case_index = {case_index}",
               f"tran 5p {stop} 0 10p", include("pump_cycles.inc"),
               "let k = 0", "while k < 9", "  let q_fc = cycle_charge[k]*1e15",
               '  echo "q_fc = $&q_fc"', "  let k = k + 1", "end"]
    figures, errors = run_deck(folder, "pump_pulses.cir", control, params, every=True)
    return figures.get("q_fc"), errors


@pytest.mark.parametrize("amp", [40e-6, -25e-6])
def test_pump_cycles_of_known_pulses(tmp_path, amp):
    charges, errors = pump_cycles(tmp_path, amp=amp, width="1.5n", extra=1)
    assert not errors
    one = amp * 1.51e-9 * 1e15
    assert charges[:3] == [0.0, 0.0, 0.0] and charges[6:] == [0.0, 0.0, 0.0]
    assert charges[3] == pytest.approx(one, rel=2e-3)
    assert charges[4] == pytest.approx(one + amp * 2.01e-9 * 1e15, rel=2e-3)
    assert charges[5] == pytest.approx(one, rel=2e-3)


def test_pump_cycles_of_a_short_run_fail(tmp_path):
    _, errors = pump_cycles(tmp_path, stop="70n")
    assert errors


def test_pump_cycles_without_a_slot_fail(tmp_path):
    charges, errors = pump_cycles(tmp_path, case_index=3)
    assert errors
    assert charges == [0.0] * 9


def pump_faults(folder, offsets, currents, charges, cycles=3, levels=None):
    levels = [0.9] * len(offsets) if levels is None else levels
    control = [values("case_offset", offsets), values("case_current", currents),
               values("case_level", levels), values("cycle_charge", charges),
               f"let cycles = {cycles}", include("pump_faults.inc")]
    return run_deck(folder, None, control)


SWEEP = [-18e-9, -1e-9, -30e-12, 30e-12, 1e-9, 18e-9]
ICP = [38e-6, 38e-6, 38e-6, 40e-6, 40e-6, 40e-6]


def sweep_charges(extra_time=None, gain=None):
    """Three cycles a case at Icp times the offset, moved by extra_time or scaled by gain."""
    charges = []
    for case, (offset, current) in enumerate(zip(SWEEP, ICP)):
        for cycle in range(3):
            moved = (extra_time or {}).get((case, cycle), 0.0)
            charges.append((gain or {}).get(case, 1.0) * current * offset + current * moved)
    return charges


def test_pump_faults_of_a_healthy_sweep(tmp_path):
    charges = sweep_charges({(0, 1): 0.3e-9, (3, 0): 20e-12, (3, 2): 20e-12, (4, 1): -10e-12})
    figures, errors = pump_faults(tmp_path, SWEEP, ICP, charges)
    assert not errors
    assert figures["sweep_faults"] == 0
    assert figures["sweep_cycles"] == 18
    assert figures["sweep_dev_pct_max"] == pytest.approx(100 * 20 / 30, rel=1e-4)
    assert figures["sweep_tol_ratio_max"] == pytest.approx(0.3 / (0.02 * 18 + 0.05), rel=1e-4)


@pytest.mark.parametrize("cycle", [0, 1, 2])
def test_pump_faults_count_a_held_pulse_in_any_cycle(tmp_path, cycle):
    charges = sweep_charges({(4, cycle): 2e-9})
    figures, errors = pump_faults(tmp_path, SWEEP, ICP, charges)
    assert not errors
    assert figures["sweep_faults"] == 1
    assert figures["sweep_dev_pct_max"] == pytest.approx(200.0, rel=1e-4)


@pytest.mark.parametrize("case", [0, 5])
def test_pump_faults_count_a_missed_edge_at_the_widest_offsets(tmp_path, case):
    charges = sweep_charges({(case, 1): 2e-9 if SWEEP[case] < 0 else -2e-9})
    figures, _ = pump_faults(tmp_path, SWEEP, ICP, charges)
    assert figures["sweep_faults"] == 1
    assert figures["sweep_tol_ratio_max"] == pytest.approx(2 / (0.02 * 18 + 0.05), rel=1e-4)


@pytest.mark.parametrize("gain", [2.0, 0.5, -1.0])
def test_pump_faults_count_a_wrong_size_or_sign(tmp_path, gain):
    figures, _ = pump_faults(tmp_path, SWEEP, ICP, sweep_charges(gain={1: gain}))
    assert figures["sweep_faults"] == 3
    assert figures["sweep_dev_pct_max"] == pytest.approx(100 * abs(gain - 1), rel=1e-4)


@pytest.mark.parametrize("moved, faults", [(95e-12, 0), (110e-12, 3)])
def test_pump_faults_hold_100ps_at_the_smallest_offset(tmp_path, moved, faults):
    charges = sweep_charges({(3, 0): moved, (3, 1): moved, (3, 2): moved})
    figures, _ = pump_faults(tmp_path, SWEEP, ICP, charges)
    assert figures["sweep_faults"] == faults


@pytest.mark.parametrize("first, second", [(1.01, 1.03), (1.03, 1.01)])
def test_pump_faults_worst_departure_in_both_orders(tmp_path, first, second):
    figures, _ = pump_faults(tmp_path, SWEEP, ICP, sweep_charges(gain={0: first, 5: second}))
    assert figures["sweep_faults"] == 0
    assert figures["sweep_dev_pct_max"] == pytest.approx(3.0, rel=1e-4)
    assert figures["sweep_tol_ratio_max"] == pytest.approx(0.03 * 18 / (0.05 * 18 + 0.1), rel=1e-4)


def test_pump_faults_of_a_case_off_its_neighbours(tmp_path):
    charges = sweep_charges({(5, 0): 0.6e-9, (5, 1): -0.6e-9})
    figures, _ = pump_faults(tmp_path, SWEEP, ICP, charges)
    assert figures["sweep_faults"] == 2


@pytest.mark.parametrize("change", ["short", "no_current", "zero_offset", "levels"])
def test_pump_faults_of_a_broken_sweep_print_nothing(tmp_path, change):
    offsets, currents, charges, levels = list(SWEEP), list(ICP), sweep_charges(), None
    if change == "short":
        charges = charges[:-1]
    elif change == "no_current":
        currents[2] = -1.0
    elif change == "zero_offset":
        offsets[3] = 0.0
    else:
        levels = [0.9] * 5
    figures, errors = pump_faults(tmp_path, offsets, currents, charges, levels=levels)
    assert errors
    assert not any(name.startswith("sweep_") for name in figures)


def test_pump_faults_without_charges_print_nothing(tmp_path):
    control = [values("case_offset", SWEEP), values("case_current", ICP),
               values("case_level", [0.9] * 6), "let cycles = 3", include("pump_faults.inc")]
    figures, errors = run_deck(tmp_path, None, control)
    assert errors
    assert not any(name.startswith("sweep_") for name in figures)


# ----------------------------------------------------------------------------
# UP against DN charge of equal pulses
# ----------------------------------------------------------------------------

def pump_match(folder, pairs, cycles=3, levels=None, widths=None):
    """Run pump_match.inc on pairs of (UP cycle charges, DN cycle charges) in fC."""
    charges = [q * 1e-15 for up, dn in pairs for q in (*up, *dn)]
    levels = [0.9] * len(pairs) if levels is None else levels
    widths = [1e-9] * len(pairs) if widths is None else widths
    control = [values("match_level", levels), values("match_width", widths),
               values("cycle_charge", charges), f"let cycles = {cycles}", include("pump_match.inc")]
    return run_deck(folder, None, control)


def test_pump_match_of_known_charges(tmp_path):
    figures, errors = pump_match(tmp_path, [([40, 40, 40], [-38, -38, -38]), ([30] * 3, [-30] * 3)])
    assert not errors
    assert figures["pulse_mismatch_pct_max"] == pytest.approx(200 * 2 / 78, rel=1e-6)


def test_pump_match_of_twice_the_charge(tmp_path):
    figures, _ = pump_match(tmp_path, [([40] * 3, [-40] * 3), ([80] * 3, [-40] * 3)])
    assert figures["pulse_mismatch_pct_max"] == pytest.approx(200 * 40 / 120, rel=1e-6)


def test_pump_match_takes_the_mean_of_the_cycles(tmp_path):
    figures, _ = pump_match(tmp_path, [([40, 40, 46], [-42, -42, -42]), ([40] * 3, [-40] * 3)])
    assert figures["pulse_mismatch_pct_max"] == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("first, second", [(1.01, 1.02), (1.02, 1.01)])
def test_pump_match_worst_pair_in_both_orders(tmp_path, first, second):
    pairs = [([40 * first] * 3, [-40] * 3), ([40] * 3, [-40 * second] * 3)]
    figures, errors = pump_match(tmp_path, pairs)
    assert not errors
    assert figures["pulse_mismatch_pct_max"] == pytest.approx(200 * 0.02 / 2.02, rel=1e-6)


@pytest.mark.parametrize("broken", [([40] * 3, [38] * 3), ([-40] * 3, [-38] * 3), ([0] * 3, [-38] * 3),
                                    ([40] * 3, [-38, 1e15, -38])])
def test_pump_match_of_a_wrong_sign_prints_nothing(tmp_path, broken):
    figures, errors = pump_match(tmp_path, [([40] * 3, [-40] * 3), broken])
    assert errors
    assert "pulse_mismatch_pct_max" not in figures


@pytest.mark.parametrize("change", ["short", "widths", "cycles"])
def test_pump_match_of_broken_runs_prints_nothing(tmp_path, change):
    pairs = [([40] * 3, [-40] * 3), ([40] * 3, [-40] * 3)]
    if change == "short":
        pairs[1] = ([40] * 3, [-40] * 2)
        figures, errors = pump_match(tmp_path, pairs)
    elif change == "widths":
        figures, errors = pump_match(tmp_path, pairs, widths=[1e-9])
    else:
        figures, errors = pump_match(tmp_path, pairs, cycles=0)
    assert errors
    assert "pulse_mismatch_pct_max" not in figures


def test_pump_match_without_charges_prints_nothing(tmp_path):
    control = [values("match_level", [0.9, 1.3]), values("match_width", [1e-9, 1e-9]), "let cycles = 3",
               include("pump_match.inc")]
    figures, errors = run_deck(tmp_path, None, control)
    assert errors
    assert "pulse_mismatch_pct_max" not in figures


def pump_dummy(folder, case_index=1, stop="82n", **params):
    control = ["let dummy_dev = 0*vector(3)", "let cycles = 3", "let period = 20n",
               "let cycle_start = 1.5n", f"let case_index = {case_index}", f"tran 10p {stop} 0 50p",
               "let dummy_v = v(dum)", "let output_v = v(out)", include("pump_dummy.inc"),
               "let k = 0", "while k < 3", "  let dev_mv = dummy_dev[k]*1e3", '  echo "dev_mv = $&dev_mv"',
               "  let k = k + 1", "end"]
    figures, errors = run_deck(folder, "dummy_nodes.cir", control, params, every=True)
    return figures.get("dev_mv"), errors


@pytest.mark.parametrize("dip, rise", [(0.08, 0.03), (0.03, 0.08)])
def test_pump_dummy_departure_of_either_sign(tmp_path, dip, rise):
    departures, errors = pump_dummy(tmp_path, dip=dip, rise=rise)
    assert not errors
    assert departures[0] == 0.0 and departures[2] == 0.0
    assert departures[1] == pytest.approx(1e3 * max(dip, rise), rel=1e-3)


def test_pump_dummy_leaves_out_the_settling_cycle(tmp_path):
    departures, _ = pump_dummy(tmp_path, early=0.5)
    assert departures[1] == pytest.approx(80.0, rel=1e-3)


def test_pump_dummy_of_a_short_run_fails(tmp_path):
    departures, errors = pump_dummy(tmp_path, stop="70n")
    assert errors
    assert departures[1] == pytest.approx(1e3)


def test_pump_dummy_without_a_slot_fails(tmp_path):
    departures, errors = pump_dummy(tmp_path, case_index=3)
    assert errors
    assert departures == [0.0] * 3
