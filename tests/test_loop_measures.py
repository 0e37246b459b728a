# ============================================================================
# test_loop_measures.py    Known-answer tests of the loop bench's own measures
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import loop  # noqa: E402
import measure  # noqa: E402

PERIOD = loop.PERIOD


def enables(edges, levels, points=20):
    """Enable vectors holding levels[i] = (en1, en2, en3) through cycle i."""
    t = np.linspace(edges[0], edges[-1] + PERIOD, points * (len(edges) + 1))
    v = {f"en{k}": np.zeros_like(t) for k in (1, 2, 3)}
    for edge, level in zip(edges, levels):
        inside = (t >= edge) & (t < edge + PERIOD)
        for k in (1, 2, 3):
            v[f"en{k}"][inside] = 1.8 * level[k - 1]
    return t, v


def test_late_pulse_sets_the_next_cycle():
    edges = np.arange(4) * PERIOD
    errors = [14e-9, 7e-9, 3.5e-9, 0.0]
    t, v = enables(edges, [(0, 0, 0), (1, 1, 1), (1, 1, 0), (1, 0, 0)])
    used, expected = loop.sampling_capacitance(t, v, edges, errors, 0.9)
    assert used == [1, 7, 5, 3]
    assert expected == [1, 7, 5, 3]


def test_early_pulse_sets_its_own_cycle():
    edges = np.arange(3) * PERIOD
    errors = [-14e-9, -7e-9, 0.0]
    t, v = enables(edges, [(1, 1, 1), (1, 1, 0), (0, 0, 0)])
    used, expected = loop.sampling_capacitance(t, v, edges, errors, 0.9)
    assert used == [7, 5, 1]
    assert expected == [7, 5, 1]


def test_width_near_a_threshold_has_no_expectation():
    edges = np.arange(2) * PERIOD
    t, v = enables(edges, [(0, 0, 0), (0, 0, 0)])
    _, expected = loop.sampling_capacitance(t, v, edges, [-5.2e-9, 0.0], 0.9)
    assert expected == [None, 1]


def test_stuck_enable_shows_as_a_mismatch():
    edges = np.arange(3) * PERIOD
    t, v = enables(edges, [(0, 0, 0), (0, 0, 0), (0, 0, 0)])
    used, expected = loop.sampling_capacitance(t, v, edges, [14e-9, 0.0, 0.0], 0.9)
    assert used == [1, 1, 1]
    assert expected == [1, 7, 1]


# ----------------------------------------------------------------------------
# Phase-error flag
# ----------------------------------------------------------------------------

def retimed_flag(edges, decisions, delay=1e-9):
    """perr holding decisions[k] from half a period after edge k, as the retiming gives it."""
    t = np.linspace(edges[0] - PERIOD, edges[-1] + PERIOD, 400 * (len(edges) + 2))
    perr = np.zeros_like(t)
    for edge, decision in zip(edges, decisions):
        perr[t >= edge + PERIOD / 2 + delay] = 1.8 * decision
    return t, perr


def test_late_step_raises_the_flag_one_cycle_after_its_pulse():
    edges = np.arange(6) * PERIOD
    errors = [14e-9, 13e-9, 12e-9, 1e-9, 0.0]
    called = loop.flag_expected(errors)
    assert called == [0, 1, 1, 1, 0]
    t, perr = retimed_flag(edges, called)
    flags = loop.flag_samples(t, perr, edges, 1.8)
    assert flags == [0, 1, 1, 1, 0]
    assert measure.level_mismatches(flags, called) == 0


def test_early_step_raises_the_flag_in_its_own_cycle():
    edges = np.arange(4) * PERIOD
    called = loop.flag_expected([-14e-9, -4e-9, -1e-9])
    assert called == [1, 1, 0]
    t, perr = retimed_flag(edges, called)
    assert loop.flag_samples(t, perr, edges, 1.8) == [1, 1, 0]


def test_flag_a_cycle_early_or_late_is_a_mismatch():
    edges = np.arange(6) * PERIOD
    called = loop.flag_expected([14e-9, 13e-9, 1e-9, 0.0, 0.0])
    assert called == [0, 1, 1, 0, 0]
    for shifted in ([1, 1, 0, 0, 0], [0, 0, 1, 1, 0]):
        t, perr = retimed_flag(edges, shifted)
        assert measure.level_mismatches(loop.flag_samples(t, perr, edges, 1.8), called) == 2


def test_flag_changing_at_the_sampling_edge_is_a_mismatch():
    edges = np.arange(4) * PERIOD
    t, perr = retimed_flag(edges, [0, 1, 1], delay=-PERIOD / 2 + 0.1e-9)
    flags = loop.flag_samples(t, perr, edges, 1.8)
    assert flags == [None, 1, 1]
    assert measure.level_mismatches(flags, [0, 1, 1]) == 1


def test_width_near_the_first_tap_is_not_judged():
    assert loop.flag_expected([2.6e-9, 0.0, -2.0e-9, -1.6e-9]) == [0, None, None, 0]


def test_flag_samples_need_edges_inside_the_run():
    edges = np.arange(3) * PERIOD
    t, perr = retimed_flag(edges, [0, 0])
    with pytest.raises(measure.MeasureError):
        loop.flag_samples(t, perr, edges[:1], 1.8)
    with pytest.raises(measure.MeasureError):
        loop.flag_samples(t, perr, np.append(edges, 5 * PERIOD), 1.8)
    with pytest.raises(measure.MeasureError):
        loop.flag_samples(t, perr[:-1], edges, 1.8)


def test_reference_edges_land_where_asked():
    edges = [1e-9, 21e-9, 27e-9, 47e-9]
    text = loop.reference_pwl(edges, 1.8, 60e-9)
    values = np.array([float(x) for x in text.split()]).reshape(-1, 2)
    rising = measure.crossings(values[:, 0], values[:, 1], 0.9)
    assert rising == pytest.approx(np.array(edges), abs=1e-13)
    falling = measure.crossings(values[:, 0], values[:, 1], 0.9, rising=False)
    assert np.all(falling[:3] < np.array(edges[1:]))


def test_reference_edges_follow_the_open_loop_edges():
    fb = np.array([0.5e-9, 5.6e-9, 6.6e-9, 10.6e-9, 30.6e-9, 50.6e-9])
    edges = loop.reference_edges(fb, 50.6e-9, 80e-12, 3)
    assert edges[:3] == pytest.approx([5.6e-9, 10.6e-9, 30.6e-9])
    assert edges[3:] == pytest.approx([50.52e-9, 70.52e-9, 90.52e-9])


def test_reference_edges_for_a_late_divided_clock():
    fb = np.array([10e-9, 30e-9, 50e-9])
    edges = loop.reference_edges(fb, 50e-9, 2e-9, 2)
    assert edges == pytest.approx([10e-9, 30e-9, 48e-9, 68e-9])


# ----------------------------------------------------------------------------
# ngspice logs
# ----------------------------------------------------------------------------

SOLUTION = """
Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vdd                                       1.89
outp                                       1.3
xdiv.j3m3                          1.50874e-13
m.xvco.xm1.msky130_fd_pr__pfet_01v8#body  1.89
vsup#branch                         -0.0021064


No. of Data Rows : 16
"""


def test_initial_solution_reads_node_voltages():
    nodes = loop.initial_solution("Circuit: chain\n" + SOLUTION)
    assert nodes == {"vdd": 1.89, "outp": 1.3, "xdiv.j3m3": pytest.approx(1.50874e-13)}


def test_initial_solution_must_be_there():
    with pytest.raises(RuntimeError):
        loop.initial_solution("Circuit: chain\nNote: Transient op started\n")
    with pytest.raises(RuntimeError):
        loop.initial_solution(SOLUTION.replace("1.3\n", "high\n"))


def test_failed_operating_point_is_fatal():
    converged = ("Warning: Dynamic gmin stepping failed\nNote: Starting source stepping\n"
                 "Note: Source stepping completed\n")
    assert loop.fatal_line(converged) is None
    assert loop.fatal_line("Warning: source stepping failed\n") == "Warning: source stepping failed"
    assert loop.fatal_line("Note: Transient op started\n") == "Note: Transient op started"
    assert loop.fatal_line("doAnalyses: TRAN:  Timestep too small; time = 1e-9\n")


# ----------------------------------------------------------------------------
# Sampling capacitance in the settling run
# ----------------------------------------------------------------------------

def test_cs_states_read_every_decision():
    edges = np.arange(4) * PERIOD
    t, v = enables(edges, [(0, 0, 0), (1, 0, 0), (1, 1, 0), (1, 1, 1)])
    assert loop.cs_states(t, v, edges, 0.9) == [1, 3, 5, 7]
    t, v = enables(edges, [(1, 1, 1), (0, 0, 0), (0, 1, 0), (0, 0, 1)])
    assert loop.cs_states(t, v, edges, 0.9) == [7, 1, 3, 3]



def preset_bench(curve, vref=0.855, band=3):
    """A bench whose chain runs are a known tuning curve, counting the runs."""
    bench = object.__new__(loop.Bench)
    bench.vref = vref
    bench.at_vref = {band: (curve(vref), {"outp": 1.3})}
    bench.calls = []

    def chain(name, band_code, vc, vctrl=None, start=None, divided=False, stop=None):
        assert start == {"outp": 1.3}
        bench.calls.append(vc)
        return curve(vc), {"outp": vc}

    bench.chain = chain
    return bench


@pytest.mark.parametrize("slope, lock, runs", [(3.5e9, 0.8493, 3), (1.6e9, 0.955, 6)],
                         ids=["below, near bracket", "above, whole window"])
def test_preset_finds_the_lock_point(slope, lock, runs):
    def curve(vc):
        return 1.0e9 + slope * (vc - lock)

    bench = preset_bench(curve)
    vc, f, state = bench.bisect_vc(3)
    assert state == {"outp": vc}
    assert abs(vc - lock) < 4e-4
    assert abs(f - loop.TARGET) <= loop.PRESET_TOLERANCE * loop.TARGET
    assert 0.855 not in bench.calls
    assert len(bench.calls) <= runs


def test_preset_out_of_the_window_fails():
    def curve(vc):
        return 0.5e9 + 1.0e9 * (vc - 0.855)

    bench = preset_bench(curve)
    with pytest.raises(RuntimeError):
        bench.bisect_vc(3)


def test_control_move_from_a_given_time():
    t = np.linspace(0.0, 10e-9, 11)
    rising = 0.9 + 1e7 * t
    assert loop.control_move(t, rising, 4e-9) == pytest.approx(0.06)
    assert loop.control_move(t, rising[::-1], 4e-9) == pytest.approx(-0.06)
    assert loop.control_move(t, rising, 2.5e-9) == pytest.approx(0.075)


@pytest.mark.parametrize("before", [-1e-9, 10e-9, 12e-9])
def test_control_move_outside_the_run_fails(before):
    t = np.linspace(0.0, 10e-9, 11)
    with pytest.raises(measure.MeasureError):
        loop.control_move(t, np.ones_like(t), before)


def test_control_move_needs_a_waveform():
    with pytest.raises(measure.MeasureError):
        loop.control_move([], [], 0.0)
    with pytest.raises(measure.MeasureError):
        loop.control_move([0.0, 1e-9], [0.9], 0.0)


# ----------------------------------------------------------------------------
# Model comparison input
# ----------------------------------------------------------------------------

def test_finite_values_pass_through():
    values = loop.finite_or_fail([1e-9, -2e-9], "settle (model)")
    assert values == pytest.approx([1e-9, -2e-9])


@pytest.mark.parametrize("bad", [float("nan"), float("inf")])
def test_a_value_that_is_not_finite_names_run_and_cycle(bad):
    with pytest.raises(RuntimeError, match=r"ten_late \(model\): cycle 3 "):
        loop.finite_or_fail([1e-9, 2e-9, bad, 4e-9], "ten_late (model)")


def test_case_names_carry_ratio_and_sign():
    assert loop.case_tag(16, 6e-9) == "n16_p6"
    assert loop.case_tag(20, -12e-9) == "n20_m12"


# ----------------------------------------------------------------------------
# Whole transistor run against the settling run
# ----------------------------------------------------------------------------

def test_runs_compared_cycle_by_cycle_after_the_start():
    times = np.arange(200) * PERIOD
    settle = np.full(200, -19e-12)
    transistor = settle.copy()
    transistor[10] += 50e-12
    transistor[120] += 12e-12
    transistor[150] -= 4e-12
    found = loop.compare_runs(times + 3e-9, transistor, times, settle, 1e-6)
    assert found["worst"] == pytest.approx(12e-12)
    assert found["over"] == 1
    assert found["cycles"] == 200
    swapped = loop.compare_runs(times, settle, times + 3e-9, transistor, 1e-6)
    assert swapped == found


def test_compared_runs_keep_their_offset():
    times = np.arange(100) * PERIOD
    found = loop.compare_runs(times, np.full(100, 30e-12), times, np.full(100, 18e-12), 1e-6)
    assert found["worst"] == pytest.approx(12e-12)
    assert found["over"] == 50


@pytest.mark.parametrize("times, errors, other_times, after", [
    (np.arange(10) * PERIOD, np.zeros(9), np.arange(10) * PERIOD, 0.0),
    (np.arange(10) * PERIOD, np.zeros(10), np.arange(10) * PERIOD + PERIOD / 2, 0.0),
    (np.arange(10) * PERIOD, np.zeros(10), np.arange(10) * PERIOD, 1e-6),
    ([], [], [], 0.0),
])
def test_compare_refuses_runs_that_do_not_pair(times, errors, other_times, after):
    with pytest.raises(measure.MeasureError):
        loop.compare_runs(times, errors, other_times, np.zeros(len(other_times)), after)


def snapshot_bench(tmp_path, text):
    bench = object.__new__(loop.Bench)
    bench.dir = tmp_path
    bench.nodes = ["outp", "xvco.t1"]
    (tmp_path / "run.snap").write_text(text)
    return bench


def test_snapshot_read_back(tmp_path):
    bench = snapshot_bench(tmp_path, "v(outp)[last] = 1.234500e+00\n"
                                     "v(xvco.t1)[last] = -3.5e-01\n")
    assert bench.read_snapshot("run") == {"outp": 1.2345, "xvco.t1": -0.35}


@pytest.mark.parametrize("text", ["v(outp)[last] = 1.2\n",
                                  "v(outp)[last] = 1.2\nv(xvco.t1)[last] = abc\n",
                                  "v(outp)[last] = 1.2\nv(xvco.t1) = 0.3\n"])
def test_snapshot_missing_or_garbled_fails(tmp_path, text):
    with pytest.raises(RuntimeError):
        snapshot_bench(tmp_path, text).read_snapshot("run")


# ----------------------------------------------------------------------------
# Band search, reference start, model comparisons
# ----------------------------------------------------------------------------

def falling_bands(top=1.3e9, step=0.93):
    return [top * step ** band for band in range(16)]


def binary_search(frequencies, target):
    low, high = 0, 15
    while low < high:
        middle = (low + high) // 2
        if frequencies[middle] > target:
            low = middle + 1
        else:
            high = middle
    return low


@pytest.mark.parametrize("target", [1.4e9, 1.3e9, 1.0e9, 0.8e9, 0.5e9, 0.3e9])
def test_band_bounds_match_a_binary_search_in_two_stages(target):
    frequencies = falling_bands()
    stages = []

    def run(bands):
        stages.append(list(bands))
        return [frequencies[band] for band in bands]

    low, high = loop.band_bounds(run, target)
    assert low == high == binary_search(frequencies, target)
    assert len(stages) <= 2
    assert all(len(stage) <= loop.BAND_PROBES for stage in stages)


def test_band_bounds_refuse_a_short_answer():
    with pytest.raises(RuntimeError):
        loop.band_bounds(lambda bands: [1.0e9], 1.0e9)


def test_band_probes_split_the_span():
    assert loop.band_probes(0, 15) == [3, 7, 11]
    assert loop.band_probes(4, 7) == [4, 5, 6]
    assert loop.band_probes(0, 1) == [0]


def test_reference_starts_a_period_late_for_an_early_fb():
    assert loop.reference_delay(-6e-9) == PERIOD
    assert loop.reference_delay(-0.1e-9) == PERIOD
    assert loop.reference_delay(2e-9) == 0.0
    assert loop.reference_delay(0.0) == 0.0


@pytest.mark.parametrize("order", [1, -1])
def test_worst_comparison_in_either_order(order):
    errors = dict(list({"settle": 0.094, "case_n16_m12": 0.31, "ten_late": 0.062}.items())[::order])
    assert loop.worst_comparison(errors) == ("case_n16_m12", 0.31)


@pytest.mark.parametrize("errors", [{}, {"settle": 0.1, "case_n20_p6": float("nan")}])
def test_worst_comparison_refuses_nothing_or_not_a_number(errors):
    with pytest.raises(RuntimeError):
        loop.worst_comparison(errors)


def test_slots_serve_the_critical_path_first():
    import threading

    slots = loop.Slots(1)
    slots.open()
    order = []

    def take(name, urgent):
        with slots.hold(urgent):
            order.append(name)

    with slots.hold(True):
        side = threading.Thread(target=take, args=("side", False))
        side.start()
        urgent = threading.Thread(target=take, args=("urgent", True))
        urgent.start()
        # The urgent run is queued before the slot is given back
        while slots.urgent == 0:
            threading.Event().wait(0.001)
    side.join()
    urgent.join()
    assert order == ["urgent", "side"]


def test_critical_path_does_not_wait_for_side_work():
    slots = loop.Slots(1)
    slots.open()
    with slots.hold(False):
        with slots.hold(True):
            assert slots.running == {True: 1, False: 1}


def test_side_runs_wait_until_opened():
    import threading

    slots = loop.Slots(2)
    order = []

    def take(name, urgent):
        with slots.hold(urgent):
            order.append(name)

    side = threading.Thread(target=take, args=("side", False))
    side.start()
    take("urgent", True)
    assert order == ["urgent"]
    slots.open()
    side.join()
    assert order == ["urgent", "side"]


def test_model_bench_opens_its_run_slots(monkeypatch):
    bench = object.__new__(loop.Bench)
    bench.slots = loop.Slots(loop.RUNS)
    seen = []

    def parameters(given):
        seen.append(given.slots.side_open)
        raise RuntimeError("stop after the parameters")

    monkeypatch.setattr(loop, "model_parameters", parameters)
    with pytest.raises(RuntimeError, match="stop after"):
        loop.model_only(bench)
    assert seen == [True]
