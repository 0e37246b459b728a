# ============================================================================
# test_model_run.py    Known-answer tests of the model runs and measures
# ============================================================================

import math
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import linear  # noqa: E402
import model_run  # noqa: E402

TYPICAL = Path(__file__).resolve().parents[1] / "model" / "typical.params"
PERIOD = 20e-9


# ----------------------------------------------------------------------------
# Sinusoid fit and response
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("phase", [0.7, -2.1])
def test_fit_recovers_amplitude_and_phase(phase):
    time = np.arange(400) * PERIOD
    fm = 1.3e6
    signal = 2e-10 * np.cos(2 * math.pi * fm * time + phase) + 5e-12 + 1e-6 * time
    amplitude, found = model_run.fit_sinusoid(time, signal, fm)
    assert amplitude == pytest.approx(2e-10, rel=1e-6)
    assert found == pytest.approx(phase, abs=1e-6)


def test_fit_rejects_too_few_or_missing_samples():
    with pytest.raises(model_run.ModelError):
        model_run.fit_sinusoid([0.0, 1.0], [0.0, 1.0], 1.0)
    time = np.arange(20) * PERIOD
    with pytest.raises(model_run.ModelError):
        model_run.fit_sinusoid(time, np.where(time > 0, np.nan, 0.0), 1e6)


def test_response_of_known_gain_and_lag():
    fm = 0.8e6
    grid = PERIOD * np.arange(1, 2001)
    ref = grid + 1e-10 * np.sin(2 * math.pi * fm * grid)
    fb = grid + 0.5e-10 * np.sin(2 * math.pi * fm * grid - math.pi / 6)
    h = model_run.response(ref, fb, PERIOD, fm, settle=2e-6)
    assert abs(h) == pytest.approx(0.5, rel=1e-3)
    assert math.degrees(np.angle(h)) == pytest.approx(-30.0, abs=0.1)


# ----------------------------------------------------------------------------
# Bandwidth and peaking
# ----------------------------------------------------------------------------

def second_order(frequency, fn, zeta):
    x = 1j * np.asarray(frequency) / fn
    return 20 * np.log10(np.abs(1 / (x * x + 2 * zeta * x + 1)))


def test_bandwidth_and_peaking_of_second_order():
    fn, zeta = 1.2e6, 0.4
    frequency = np.logspace(5, 7, 60)
    gain_db = second_order(frequency, fn, zeta)
    expected_bandwidth = fn * math.sqrt(1 - 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 - 4 * zeta ** 2 + 2))
    expected_peaking = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta ** 2))
    bandwidth, peaking = model_run.bandwidth_and_peaking(frequency, gain_db)
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.01)
    assert peaking == pytest.approx(expected_peaking, abs=0.05)

    # the same points in reverse order
    bandwidth, peaking = model_run.bandwidth_and_peaking(frequency[::-1], gain_db[::-1])
    assert bandwidth == pytest.approx(expected_bandwidth, rel=0.01)


@pytest.mark.parametrize("reverse", [False, True])
def test_bandwidth_beyond_the_sweep_gives_the_sweep_end_as_bound(reverse):
    frequency = np.logspace(5, 6, 10)
    flat = np.linspace(0.5, -1.0, 10)
    low = np.linspace(-6.0, -20.0, 10)
    if reverse:
        frequency, flat, low = frequency[::-1], flat[::-1], low[::-1]

    with pytest.raises(model_run.OutsideSweep) as above:
        model_run.bandwidth_and_peaking(frequency, flat)
    assert above.value.bound_hz == pytest.approx(1e6)
    assert above.value.peaking_db == pytest.approx(0.5)

    with pytest.raises(model_run.OutsideSweep) as below:
        model_run.bandwidth_and_peaking(frequency, low)
    assert below.value.bound_hz == pytest.approx(1e5)
    assert below.value.peaking_db == pytest.approx(-6.0)


def test_bandwidth_of_a_garbled_response_fails():
    frequency = np.logspace(5, 6, 10)
    gain_db = np.full(10, -6.0)
    gain_db[4] = np.nan
    with pytest.raises(model_run.ModelError) as error:
        model_run.bandwidth_and_peaking(frequency, gain_db)
    assert not isinstance(error.value, model_run.OutsideSweep)
    with pytest.raises(model_run.ModelError):
        model_run.bandwidth_and_peaking(frequency[:2], gain_db[:2])


def test_refinement_lands_beside_the_peak_and_the_crossing():
    frequency = np.logspace(5, 7, 9)
    gain_db = second_order(frequency, 1.2e6, 0.4)
    points = {f: 10 ** (g / 20) for f, g in zip(frequency, gain_db)}
    extra = model_run.refine(points)
    peak = frequency[np.argmax(gain_db)]
    crossing = model_run.bandwidth_and_peaking(frequency, gain_db)[0]
    assert any(abs(math.log10(f / peak)) < 0.13 for f in extra)
    assert any(abs(math.log10(f / crossing)) < 0.13 for f in extra)
    assert all(f not in points for f in extra)


# ----------------------------------------------------------------------------
# Relock detection
# ----------------------------------------------------------------------------

def record(frequency_settles, phase_settles, stop=40e-6):
    time = np.arange(0.0, stop, PERIOD)
    frequency = np.where(time < frequency_settles, 0.01, 1e-4)
    phase = np.where(time < phase_settles, 3e-9, 0.2e-9)
    return time, frequency, phase


@pytest.mark.parametrize("frequency_settles, phase_settles", [(6e-6, 9e-6), (9e-6, 6e-6)])
def test_relock_is_the_later_of_the_two_settlings(frequency_settles, phase_settles):
    time, frequency, phase = record(frequency_settles, phase_settles)
    relock = model_run.relock_time(time, frequency, phase, step_time=1e-6)
    assert relock == pytest.approx(8e-6, abs=PERIOD)


def test_relock_that_never_holds_is_infinite():
    time, frequency, phase = record(6e-6, 38e-6)
    assert model_run.relock_time(time, frequency, phase, step_time=1e-6) == math.inf
    time, frequency, phase = record(6e-6, 9e-6)
    frequency[-1] = 0.01
    assert model_run.relock_time(time, frequency, phase, step_time=1e-6) == math.inf


def test_relock_counts_a_lost_edge_as_outside():
    time, frequency, phase = record(2e-6, 2e-6)
    phase[500] = np.nan
    relock = model_run.relock_time(time, frequency, phase, step_time=1e-6)
    assert relock == pytest.approx(time[501] - 1e-6)


# ----------------------------------------------------------------------------
# Parameter files and simulator output
# ----------------------------------------------------------------------------

def test_params_round_trip(tmp_path):
    values = model_run.read_params(TYPICAL)
    path = tmp_path / "copy.params"
    model_run.write_params(values, path, header="copy")
    assert model_run.read_params(path) == values


@pytest.mark.parametrize("start", [1.0, 0.6])
def test_scaled_params_replace_the_scale(tmp_path, start):
    values = dict(model_run.read_params(TYPICAL), fscale=start)
    path = model_run.scaled_params(values, 0.45, tmp_path / "scaled.params")
    assert sum(1 for line in path.read_text().splitlines() if line.startswith("fscale")) == 1
    scaled = model_run.read_params(path)
    assert scaled == dict(values, fscale=0.45)
    vref = values["vref"]
    assert model_run.band_frequency(scaled, 4, vref, vref) == pytest.approx(
        0.45 / start * model_run.band_frequency(values, 4, vref, vref), rel=1e-12)


def test_missing_or_garbled_params_fail(tmp_path):
    with pytest.raises(model_run.ModelError):
        model_run.read_params(tmp_path / "none.params")
    text = TYPICAL.read_text()
    garbled = tmp_path / "garbled.params"
    garbled.write_text(re.sub(r"(?m)^r2 .*$", "r2 18k", text))
    with pytest.raises(model_run.ModelError):
        model_run.read_params(garbled)
    short = tmp_path / "short.params"
    short.write_text(text.replace("fband_3_2 ", "# fband_3_2 "))
    with pytest.raises(model_run.ModelError):
        model_run.read_params(short)


def test_model_refuses_a_missing_key(tmp_path):
    short = tmp_path / "short.params"
    short.write_text(re.sub(r"(?m)^c4 ", "# c4 ", TYPICAL.read_text()))
    with pytest.raises(model_run.ModelError):
        model_run.step_run(short, tmp_path, {}, [20e-9, 40e-9], 20, 4)
    with pytest.raises(model_run.ModelError):
        model_run.step_run(tmp_path / "none.params", tmp_path, {}, [20e-9, 40e-9], 20, 4)


def test_single_axis_ctrl_curve_is_refused(tmp_path):
    old = tmp_path / "old.params"
    lines = [line for line in TYPICAL.read_text().splitlines() if not line.startswith("fctrl_")]
    count = int(model_run.read_params(TYPICAL)["ctrl_points"])
    old.write_text("\n".join(lines + [f"fctrl_{m} 1.0" for m in range(count)]) + "\n")
    with pytest.raises(model_run.ModelError, match="single-axis"):
        model_run.read_params(old)
    with pytest.raises(model_run.ModelError, match="single-axis"):
        model_run.step_run(old, tmp_path, {}, [20e-9, 40e-9], 20, 4)


def test_garbled_or_unfinished_bench_output_fails():
    with pytest.raises(model_run.ModelError):
        model_run.parse_edges(["ref 2e-8", "fb 2.0x-8", "done"])
    with pytest.raises(model_run.ModelError):
        model_run.parse_edges(["ref 2e-8", "fb 2e-8"])
    with pytest.raises(model_run.ModelError):
        model_run.parse_edges(["ref 2e-8", "state 2e-8 0.9", "done"])


# ----------------------------------------------------------------------------
# Oscillator tables
# ----------------------------------------------------------------------------

GRID_VC = [0.7, 0.8, 1.0]
GRID_CTRL = [0.4, 0.5, 1.5]
GRID = [[10 * k + m for m in range(3)] for k in range(3)]


@pytest.mark.parametrize("vc, vctrl, expected", [
    (0.85, 1.25, 14.25),
    (0.75, 0.45, 5.5),
    (0.5, 1.25, 1.75),
    (0.85, 9.0, 14.5),
    (2.0, 3.0, 22.0),
    (0.0, 0.0, 0.0),
])
def test_bilinear_interpolation_of_known_cells(vc, vctrl, expected):
    assert model_run.interp2(GRID_VC, GRID_CTRL, GRID, vc, vctrl) == pytest.approx(expected)


def test_bilinear_interpolation_needs_a_matching_table():
    with pytest.raises(model_run.ModelError):
        model_run.interp2(GRID_VC, GRID_CTRL, [row[:2] for row in GRID], 0.8, 0.5)


FREQUENCY_TB = """
module frequency_tb;
    logic       ref_clk = 0, en = 1, cpen = 0, preset = 0;
    logic [2:0] nsel = 4;
    logic [3:0] band = 0;
    logic       fb, up, dn, perr, vc_lo, vc_hi;
    integer     code;
    cuplin_model dut (.*);
    initial begin
        if (!$value$plusargs("band=%d", code)) $fatal(1, "no band");
        band = code;
        #10 $display("freq %.12e", dut.freq_hz);
        $finish;
    end
endmodule
"""


def curved_ctrl_table(values):
    """A ratio table that bends along both axes, so every cell differs."""
    vc_count, ctrl_count = int(values["vc_points"]), int(values["ctrl_points"])
    result = dict(values)
    for k in range(vc_count):
        for m in range(ctrl_count):
            vc, vctrl = values[f"vc_{k}"], values[f"ctrl_{m}"]
            result[f"fctrl_{k}_{m}"] = 1 + (0.2 - 0.3 * (vc - 0.9) ** 2) * (vctrl - 0.9) \
                + 0.05 * (vctrl - 0.9) ** 2
    return result


@pytest.mark.parametrize("vc, vctrl", [(0.93, 0.77), (0.3, 0.62), (1.0, 1.7), (1.6, 0.1)])
def test_model_frequency_follows_both_tables(tmp_path, vc, vctrl):
    values = curved_ctrl_table(model_run.read_params(TYPICAL))
    path = tmp_path / "curved.params"
    model_run.write_params(values, path)
    values = model_run.read_params(path)
    tb = tmp_path / "frequency_tb.sv"
    tb.write_text(FREQUENCY_TB)
    lines = model_run.run_tb(tb, path, tmp_path, {"band": 5, "vctrl0": vctrl, "vc0": vc,
                                                   "vc_int0": vc})
    found = [float(line.split()[1]) for line in lines if line.startswith("freq ")]
    assert len(found) == 1
    assert found[0] == pytest.approx(model_run.band_frequency(values, 5, vc, vctrl), rel=1e-9)


def test_fine_gain_follows_vc():
    values = model_run.read_params(TYPICAL)
    vc = [values[f"vc_{k}"] for k in range(int(values["vc_points"]))]
    vref = values["vref"]
    slopes = [0.4 / (1 + k) for k in range(len(vc))]
    for k, slope in enumerate(slopes):
        for m in range(int(values["ctrl_points"])):
            values[f"fctrl_{k}_{m}"] = 1 + slope * (values[f"ctrl_{m}"] - vref)

    def relative_gain(v):
        rise = (model_run.band_frequency(values, 5, v, vref + 0.05)
                - model_run.band_frequency(values, 5, v, vref - 0.05))
        return rise / (0.1 * model_run.band_frequency(values, 5, v, vref))

    assert relative_gain(vc[1]) == pytest.approx(slopes[1])
    assert relative_gain(0.5 * (vc[1] + vc[2])) == pytest.approx(0.5 * (slopes[1] + slopes[2]))
    assert relative_gain(vc[0] - 0.2) == pytest.approx(slopes[0])


# ----------------------------------------------------------------------------
# Coarse loop
# ----------------------------------------------------------------------------

def test_loop_polynomials_match_the_linear_loop():
    loop = model_run.linear_values(model_run.read_params(TYPICAL), 20)
    numerator, denominator = model_run.loop_polynomials(loop)
    frequency = np.array([1e4, 1e5, 1e6, 1e7])
    x = 2j * math.pi * frequency / 1e6
    assert numerator(x) / denominator(x) == pytest.approx(linear.open_loop(loop, frequency), rel=1e-9)


def test_pair_damping_of_known_poles():
    wn, zeta = 2e6, 0.3
    pair = wn * (-zeta + 1j * math.sqrt(1 - zeta ** 2))
    poles = [pair, pair.conjugate(), -5e7, -9e8]
    assert model_run.pair_damping(poles) == pytest.approx(zeta)
    assert model_run.pair_damping([-1e5, -4e5, -1e9]) == pytest.approx(5 / 4)


def test_damping_falls_as_the_sampling_capacitance_rises():
    damping = model_run.damping(model_run.read_params(TYPICAL))
    assert sorted(damping) == [1, 3, 5, 7]
    assert damping[1] > damping[3] > damping[5] > damping[7]


# ----------------------------------------------------------------------------
# The model itself
# ----------------------------------------------------------------------------

def test_late_pulse_widens_the_next_cycle_and_early_its_own(tmp_path):
    values = model_run.read_params(TYPICAL)
    vc = model_run.lock_vc(values, 4, 1e9)
    edges = [PERIOD * k for k in range(1, 6)]
    late = model_run.step_run(TYPICAL, tmp_path, {"vc": vc, "vc_int": vc, "phase0_s": 7e-9},
                              edges, 20, 4)
    assert [r["cs_units"] for r in late[:2]] == [1, 5]
    assert late[0]["error_s"] == pytest.approx(7e-9, abs=0.1e-9)
    early = model_run.step_run(TYPICAL, tmp_path, {"vc": vc, "vc_int": vc, "phase0_s": -7e-9},
                               edges, 20, 4)
    assert early[0]["cs_units"] == 5
    assert early[0]["error_s"] == pytest.approx(-7e-9, abs=0.1e-9)


def pump_ratio_params(tmp_path, name, ratio_of_offset):
    values = model_run.read_params(TYPICAL)
    for k in range(int(values["vc_points"])):
        values[f"ficp_{k}"] = ratio_of_offset(values[f"vc_{k}"] - values["vref"])
    path = tmp_path / f"{name}.params"
    model_run.write_params(values, path)
    return path


@pytest.mark.parametrize("phase0", [7e-9, -7e-9])
def test_pump_current_follows_vc(tmp_path, phase0):
    values = model_run.read_params(TYPICAL)
    vref = values["vref"]
    vc = vref + 0.5 * (values["vc_3"] - vref + values["vc_4"] - vref)
    offset = vc - vref
    # Read 10 ns after the first edge, before the second cycle's pulse can start
    edges = [PERIOD, 1.5 * PERIOD, 2.5 * PERIOD]

    def moved(name, ratio_of_offset):
        path = pump_ratio_params(tmp_path, name, ratio_of_offset)
        run = model_run.step_run(path, tmp_path, {"vc": vc, "vc_int": vc, "phase0_s": phase0},
                                 edges, 20, 4)
        return run[1]["vctrl"] - vref

    flat = moved("flat", lambda x: 1.0)
    assert math.copysign(1, flat) == math.copysign(1, phase0) and abs(flat) > 1e-3
    assert moved("double", lambda x: 2.0) / flat == pytest.approx(2.0, rel=0.01)
    assert moved("ramp", lambda x: 1 + 4 * x) / flat == pytest.approx(1 + 4 * offset, rel=0.005)
    assert pytest.approx(1 + 4 * offset) == model_run.pump_ratio(
        model_run.read_params(tmp_path / "ramp.params"), vc)


FLAG_TB = """
`timescale 1ps/1fs
module flag_tb;
    logic       ref_clk = 0, en = 1, cpen = 1, preset = 0;
    logic [2:0] nsel = 4;
    logic [3:0] band = 4;
    logic       fb, up, dn, perr, vc_lo, vc_hi;
    cuplin_model dut (.*);
    initial begin
        #20000;
        repeat (5) begin
            ref_clk = 1;
            #10000 ref_clk = 0;
            #10000;
        end
        $display("done");
        $finish;
    end
    always @(ref_clk) $display("ref %0d %0d", $time, ref_clk);
    always @(perr) if ($time > 0) $display("perr %0d %0d", $time, perr);
endmodule
"""


@pytest.mark.parametrize("phase0, first_rise_ps", [(7e-9, 50000), (-7e-9, 30000)],
                         ids=["late", "early"])
def test_model_flag_reloads_as_the_reference_falls(tmp_path, phase0, first_rise_ps):
    values = model_run.read_params(TYPICAL)
    vc = model_run.lock_vc(values, 4, 1e9)
    tb = tmp_path / "flag_tb.sv"
    tb.write_text(FLAG_TB)
    lines = model_run.run_tb(tb, TYPICAL, tmp_path, {"vc0": vc, "vc_int0": vc,
                                                     "phase0_s": phase0})
    assert "done" in lines
    falling = [int(line.split()[1]) for line in lines if line.startswith("ref ")
               and line.split()[2] == "0"]
    changes = [(int(line.split()[1]), line.split()[2]) for line in lines
               if line.startswith("perr ")]
    assert changes and changes[0] == (first_rise_ps, "1")
    assert all(time in falling for time, _ in changes)


@pytest.mark.parametrize("divide", [16, 20])
def test_model_bandwidth_agrees_with_the_linear_loop(tmp_path, divide):
    values = model_run.read_params(TYPICAL)
    expected = linear.figures(model_run.linear_values(values, divide))["bandwidth_hz"]
    found = model_run.transfer(TYPICAL, divide, tmp_path)["bandwidth_hz"]
    assert found == pytest.approx(expected, rel=0.15)


# ----------------------------------------------------------------------------
# Errors paired in order
# ----------------------------------------------------------------------------

def test_paired_errors_keep_a_late_step_beyond_half_a_period():
    ref = np.array([0.0, 20e-9, 40e-9])
    fb = np.array([-30e-9, 14e-9, 33e-9, 51e-9])
    errors = model_run.paired_errors(ref, fb, 20e-9)
    assert np.allclose(errors, [14e-9, 13e-9, 11e-9])


def test_paired_errors_keep_an_early_step_and_mark_missing_edges():
    ref = np.array([20e-9, 40e-9, 60e-9])
    fb = np.array([12e-9, 35e-9])
    errors = model_run.paired_errors(ref, fb, 20e-9)
    assert np.allclose(errors[:2], [-8e-9, -5e-9])
    assert np.isnan(errors[2])


def test_paired_errors_without_following_edges_are_all_missing():
    errors = model_run.paired_errors(np.array([20e-9, 40e-9]), np.array([-5e-9, 5e-9]), 20e-9)
    assert errors.shape == (2,) and np.all(np.isnan(errors))


# ----------------------------------------------------------------------------
# Coarse margin at the lock point
# ----------------------------------------------------------------------------

def test_coarse_margin_falls_as_the_local_koc_rises():
    values = model_run.read_params(TYPICAL)
    chord = model_run.gains(values)["koc"]
    table = model_run.coarse_margin(values)
    assert model_run.coarse_margin(values, chord) == pytest.approx(table, rel=1e-9)
    assert model_run.coarse_margin(values, 1.15 * chord) == pytest.approx(table / 1.15, rel=1e-9)
    assert model_run.coarse_margin(values, 0.5 * chord) == pytest.approx(2 * table, rel=1e-9)


@pytest.mark.parametrize("koc", [0.0, -3e9, float("nan")])
def test_coarse_margin_refuses_a_bad_koc(koc):
    with pytest.raises(model_run.ModelError):
        model_run.coarse_margin(model_run.read_params(TYPICAL), koc)


# ----------------------------------------------------------------------------
# Relock after drift
# ----------------------------------------------------------------------------

def test_drift_ratios_are_far_over_own_at_vref():
    values = model_run.read_params(TYPICAL)
    vref = values["vref"]
    own = [model_run.band_frequency(values, b, vref, vref) for b in range(model_run.BANDS)]
    far = [f * (0.7 + 0.05 * b) for b, f in enumerate(own)]
    ratios = model_run.drift_ratios(values, far)
    assert ratios == pytest.approx([0.7 + 0.05 * b for b in range(model_run.BANDS)], rel=1e-12)


def test_drift_ratios_follow_the_band_scale():
    values = model_run.read_params(TYPICAL)
    vref = values["vref"]
    own = [model_run.band_frequency(values, b, vref, vref) for b in range(model_run.BANDS)]
    ratios = model_run.drift_ratios(dict(values, fscale=2.0), own)
    assert ratios == pytest.approx([0.5] * model_run.BANDS, rel=1e-12)


@pytest.mark.parametrize("column", [
    [1e9] * 15,
    [1e9] * 17,
    [1e9] * 15 + [0.0],
    [1e9] * 15 + [-1e9],
    [1e9] * 15 + [math.nan],
    [1e9] * 15 + ["fast"],
    None,
])
def test_garbled_far_column_fails(column):
    values = model_run.read_params(TYPICAL)
    with pytest.raises(model_run.ModelError):
        model_run.drift_ratios(values, column)


def test_step_line_is_split_from_the_records():
    lines = ["# cold start", "ref 2e-08", "step 4.000000000000000e-08", "ref 4e-08", "done"]
    step, rest = model_run.split_step(lines)
    assert step == 4e-8
    assert rest == ["# cold start", "ref 2e-08", "ref 4e-08", "done"]


@pytest.mark.parametrize("lines", [
    ["ref 2e-08", "done"],
    ["step 2e-08", "step 4e-08", "done"],
    ["step 2.0x-08", "done"],
    ["step", "done"],
    ["step 2e-08 4e-08", "done"],
    ["step inf", "done"],
])
def test_missing_or_garbled_step_fails(lines):
    with pytest.raises(model_run.ModelError):
        model_run.split_step(lines)


SCALE_TB = """
module scale_tb;
    logic       ref_clk = 0, en = 1, cpen = 0, preset = 0;
    logic [2:0] nsel = 4;
    logic [3:0] band = 0;
    logic       fb, up, dn, perr, vc_lo, vc_hi;
    cuplin_model dut (.*);
    initial begin
        band = 5;
        #10 $display("freq %.12e", dut.freq_hz);
        dut.band_scale[5] = 0.8;
        dut.band_scale[6] = 3.0;
        band = 6;
        #10 band = 5;
        #10 $display("freq %.12e", dut.freq_hz);
        $finish;
    end
endmodule
"""


def test_model_band_scale_moves_its_own_band_alone(tmp_path):
    tb = tmp_path / "scale_tb.sv"
    tb.write_text(SCALE_TB)
    lines = model_run.run_tb(tb, TYPICAL, tmp_path, {"vc0": 0.93, "vc_int0": 0.93})
    found = [float(line.split()[1]) for line in lines if line.startswith("freq ")]
    assert len(found) == 2
    assert found[1] == pytest.approx(0.8 * found[0], rel=1e-9)


# ----------------------------------------------------------------------------
# Preset levels after en rises
# ----------------------------------------------------------------------------

PRESET_TB = """
module preset_tb;
    logic       ref_clk = 0, en = 0, cpen = 0, preset = 1;
    logic [2:0] nsel = 4;
    logic [3:0] band = 0;
    logic       fb, up, dn, perr, vc_lo, vc_hi;
    cuplin_model dut (.*);
    always #10000 ref_clk = ~ref_clk;

    task show(input string name);
        $display("%s %.9f %.9f %.9f %.9f %.9f %.9f %.9f", name, dut.vref_now, dut.vc_lo_now,
                 dut.vc_hi_now, dut.cp_out, dut.c2, dut.vctrl, dut.vc_int);
    endtask

    initial begin
        $display("start_vc %.9f", dut.vc);
        #101000 show("low");
        #99000 en = 1;
        #501000 show("half");
        #1000000 show("later");
        #2000000 show("after");
        $finish;
    end
endmodule
"""

# Row times and a base deviation; level k deviates by (k + 1) times the base
PRESET_ROWS = ((0.0, 0.4), (1e-6, 0.16), (2e-6, 0.04))


def preset_file(path, rows=PRESET_ROWS, levels=8):
    path.write_text("# time and eight levels\n" + "".join(
        f"{t:.6e} " + " ".join(f"{base * (k + 1):.6e}" for k in range(levels)) + "\n"
        for t, base in rows))
    return path


def test_model_preset_levels_follow_the_table(tmp_path):
    values = model_run.read_params(TYPICAL)
    tb = tmp_path / "preset_tb.sv"
    tb.write_text(PRESET_TB)
    table = preset_file(tmp_path / "preset.table")
    lines = model_run.run_tb(tb, TYPICAL, tmp_path, {"preset_start": str(table)})
    found = {line.split()[0]: [float(x) for x in line.split()[1:]] for line in lines
             if line.split() and line.split()[0] in ("start_vc", "low", "half", "later", "after")}
    settled = [values["vref"], values["vc_lo_th"], values["vc_hi_th"]] + [values["vref"]] * 4

    def expected(base):
        return [level + base * (k + 1) for k, level in enumerate(settled)]

    assert found["start_vc"][0] == pytest.approx(values["vref"] + 0.4 * 8, abs=1e-9)
    # en low holds the first row; 0.5 us and 1.5 us after en interpolate; past the end, settled
    assert found["low"] == pytest.approx(expected(0.4), abs=1e-6)
    assert found["half"] == pytest.approx(expected(0.28), abs=1e-6)
    assert found["later"] == pytest.approx(expected(0.10), abs=1e-6)
    assert found["after"] == pytest.approx(settled, abs=1e-9)


def test_model_without_a_preset_table_starts_settled(tmp_path):
    values = model_run.read_params(TYPICAL)
    tb = tmp_path / "preset_tb.sv"
    tb.write_text(PRESET_TB)
    lines = model_run.run_tb(tb, TYPICAL, tmp_path)
    low = [float(x) for x in next(line for line in lines if line.startswith("low")).split()[1:]]
    assert low == pytest.approx([values["vref"], values["vc_lo_th"], values["vc_hi_th"]]
                                + [values["vref"]] * 4, abs=1e-9)


@pytest.mark.parametrize("rows, levels", [
    (((1e-7, 0.4), (1e-6, 0.1)), 8),             # first row not at time zero
    (((0.0, 0.4), (1e-6, 0.1), (1e-6, 0.0)), 8),  # times not ascending
    (((0.0, 0.4),), 8),                           # one row
    (PRESET_ROWS, 7),                             # a level missing
    (PRESET_ROWS, 9),                             # a level too many
])
def test_garbled_preset_table_fails(tmp_path, rows, levels):
    tb = tmp_path / "preset_tb.sv"
    tb.write_text(PRESET_TB)
    table = preset_file(tmp_path / "preset.table", rows, levels)
    with pytest.raises(model_run.ModelError):
        model_run.run_tb(tb, TYPICAL, tmp_path, {"preset_start": str(table)})


def test_missing_preset_table_fails(tmp_path):
    tb = tmp_path / "preset_tb.sv"
    tb.write_text(PRESET_TB)
    with pytest.raises(model_run.ModelError):
        model_run.run_tb(tb, TYPICAL, tmp_path, {"preset_start": str(tmp_path / "none.table")})
