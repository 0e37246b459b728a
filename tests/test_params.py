# ============================================================================
# test_params.py    Known-answer tests of the model parameter code
# ============================================================================

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import measure  # noqa: E402
import model_bench  # noqa: E402
import model_run  # noqa: E402
import params  # noqa: E402

MODEL_KEYS = ("fref", "vdd", "vref", "vc_lo_th", "vc_hi_th", "icp_up", "icp_dn", "cp_lo",
                 "cp_hi", "t_reset", "c1", "r2", "c2", "r4", "c4", "rvc", "cvc", "cs",
                 "cs_extra", "c3", "delay_1", "delay_2", "delay_3", "vc_points",
                 "ctrl_points", "ctrl_band")


def clock(periods, points=100, low=0.0, high=1.8):
    """Square wave whose successive periods are given, rising at each period start."""
    time, value, start = [], [], 0.0
    for period in periods:
        step = np.linspace(start, start + period, points, endpoint=False)
        time.append(step)
        value.append(np.where(step - start < period / 2, high, low))
        start += period
    time = np.concatenate(time + [[start]])
    value = np.concatenate(value + [[high]])
    return time, value


def pulse(time, rise, fall, high=1.8):
    return np.where((time >= rise) & (time < fall), high, 0.0)


# ----------------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("10f", 10e-15), ("2.5meg", 2.5e6), ("1e-12", 1e-12), ("4.7k", 4.7e3),
    ("1M", 1e-3), ("25fF", 25e-15), ("80p", 80e-12)])
def test_spice_numbers(text, value):
    assert params.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "f10", "1.2.3p", "ten"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(params.ParamsError):
        params.spice_number(text)


NETLIST = """\
* test
.subckt other a b
XC9 a b sky130_fd_pr__cap_mim_m3_1 w=9 l=9
.ends other
.subckt scsw vdd vss vin vref vg
XCS0  b0 a0 sky130_fd_pr__cap_mim_m3_1 w=3.54
+ l=3.54   $ 25 fF
* a comment line
XCS1  a1 b1 sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XM1   a0 ph1 vin vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
CW1   vg  vss  20f   $ wire
CW2   vss vin  5f
.ends scsw
"""


def test_subcircuit_joins_continuations_and_drops_comments():
    lines = params.subcircuit(NETLIST, "scsw")
    assert lines[0] == "XCS0  b0 a0 sky130_fd_pr__cap_mim_m3_1 w=3.54 l=3.54"
    assert not any("comment" in line or "XC9" in line for line in lines)


def test_subcircuit_header_continuation_is_no_body_line():
    text = ".subckt top a b\n+ c d\nR1 a b 1k\n.ends top\n"
    assert params.subcircuit(text, "top") == ["R1 a b 1k"]


TOP = """\
.subckt cuplin vdd vss ref en cpen preset nsel0 band0
+ clk_out fb_out
xbias   vdd vss en vc vref bias
xpfd    vdd vss ref fb up dn pfd
xlf     vss cp_out c2 vctrl vref preset vc_int vc   lf
xvco    vdd vss vctrl vc band0 outp outn   vco
xbuf    vdd vss outp outn clk_out clk_div  buf
xpresc  vdd vss clk_div mc presc_out       presc
xdiv    vdd vss presc_out nsel0 mc fb      div
XMFB    fb_out fb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15
cw_fb    fb       vss  8f
cw_div   clk_div  vss  4f    $ chain only
cw_vc    vc       vss  10f
cw_vctrl vctrl    vss  10f
.ends cuplin
"""


def test_preset_core_drops_the_ring_chain_and_its_wires():
    text = params.preset_core(TOP)
    lines = text.splitlines()
    assert lines[0] == ".subckt preset_core vdd vss ref en cpen preset fb"
    assert lines[-1] == ".ends preset_core"
    names = [line.split()[0] for line in lines[1:-1]]
    assert names == ["xbias", "xpfd", "xlf", "XMFB", "cw_fb", "cw_vc", "cw_vctrl",
                     "cring_vctrl", "cring_vc"]
    assert "cring_vc vc vss 150f" in lines


@pytest.mark.parametrize("drop", ["xvco", "xdiv"])
def test_preset_core_needs_every_chain_block(drop):
    text = "\n".join(line for line in TOP.splitlines() if not line.startswith(drop))
    with pytest.raises(params.ParamsError):
        params.preset_core(text)


def settling_record(tau=4e-6, start=1e-7, stop=60e-6, step=10e-9, offset=0.0):
    """Levels that fall exponentially from 1 V above their final values after `start`."""
    time = np.arange(0.0, stop, step)
    fall = np.where(time < start, 1.0, np.exp(-(time - start) / tau))
    levels = {name: 0.9 + (index + 1) * 0.01 + fall + offset * time
              for index, name in enumerate(params.PRESET_LEVELS)}
    return time, levels


def test_preset_table_of_a_known_settling():
    time, levels = settling_record()
    grid, table = params.preset_table(time, levels, 1e-7, sample_s=50e-9, still_s=20e-6)
    assert grid[0] == 0.0 and grid[1] == pytest.approx(50e-9)
    assert table.shape == (grid.size, len(params.PRESET_LEVELS))
    # one time constant after en: e^-1 above the final value, itself e^-15 above the rest
    row = int(round(4e-6 / 50e-9))
    final = np.exp(-(time[-1] - 1e-7) / 4e-6)
    assert table[row] == pytest.approx(np.full(len(params.PRESET_LEVELS), np.exp(-1) - final),
                                       rel=1e-3)
    assert table[0] == pytest.approx(np.full(len(params.PRESET_LEVELS), 1 - final), rel=1e-6)


def test_preset_table_refuses_levels_still_moving():
    time, levels = settling_record(tau=15e-6)
    with pytest.raises(params.ParamsError, match="still moves"):
        params.preset_table(time, levels, 1e-7)
    time, levels = settling_record(offset=20.0)     # 0.4 mV over the last 20 us
    with pytest.raises(params.ParamsError, match="still moves"):
        params.preset_table(time, levels, 1e-7)


def test_preset_table_refuses_a_bad_record():
    time, levels = settling_record()
    with pytest.raises(params.ParamsError):
        params.preset_table(time, levels, time[0] - 1e-9)       # en before the record
    with pytest.raises(params.ParamsError):
        params.preset_table(time[:3000], {k: v[:3000] for k, v in levels.items()}, 1e-7)
    broken = dict(levels, c2=levels["c2"][:-1])
    with pytest.raises(params.ParamsError):
        params.preset_table(time, broken, 1e-7)
    broken = dict(levels, vc=np.where(time > 30e-6, np.nan, levels["vc"]))
    with pytest.raises(params.ParamsError):
        params.preset_table(time, broken, 1e-7)
    with pytest.raises(params.ParamsError):
        params.preset_table(time, {k: v for k, v in levels.items() if k != "vref"}, 1e-7)


def test_time_within_of_a_known_settling_in_both_orders():
    grid = np.arange(0, 2000) * 50e-9
    fast = 0.9 * np.exp(-grid / 2e-6)
    slow = -0.9 * np.exp(-grid / 6e-6)
    # the slow column decides, in either place: 6 us times ln(900) for 1 mV
    expected = 6e-6 * np.log(900)
    for table in (np.column_stack([fast, slow]), np.column_stack([slow, fast])):
        assert params.time_within(grid, table, 1e-3) == pytest.approx(expected, abs=50e-9)
    assert params.time_within(grid, np.column_stack([fast]), 1e-3) == pytest.approx(
        2e-6 * np.log(900), abs=50e-9)
    assert params.time_within(grid, np.zeros((grid.size, 2)), 1e-3) == 0.0


def test_time_within_refuses_a_bad_table():
    grid = np.arange(0, 100) * 50e-9
    with pytest.raises(params.ParamsError):
        params.time_within(grid, np.ones((99, 2)) * 1e-4, 1e-3)
    with pytest.raises(params.ParamsError):
        params.time_within(grid, np.full((100, 2), np.nan), 1e-3)
    with pytest.raises(params.ParamsError):       # never inside
        params.time_within(grid, np.ones((100, 2)), 1e-3)


def test_missing_subcircuit_fails():
    with pytest.raises(params.ParamsError):
        params.subcircuit(NETLIST, "scint")


def test_capacitors_found_in_either_pin_order():
    lines = params.subcircuit(NETLIST, "scsw")
    found = params.capacitors_between(lines, params.CAPACITOR, (("b0", "a0"), ("b1", "a1")))
    assert found == [("XCS0", "w=3.54 l=3.54"), ("XCS1", "w=5 l=5")]


def test_missing_capacitor_fails():
    lines = params.subcircuit(NETLIST, "scsw")
    with pytest.raises(params.ParamsError):
        params.capacitors_between(lines, params.CAPACITOR, (("b3", "a3"),))


def test_wire_load_sums_capacitors_to_ground():
    lines = params.subcircuit(NETLIST, "scsw")
    assert params.wire_load(lines, "vg") == pytest.approx(20e-15)
    assert params.wire_load(lines, "vin") == pytest.approx(5e-15)
    with pytest.raises(params.ParamsError):
        params.wire_load(lines, "vref")


# ----------------------------------------------------------------------------
# Deck logs
# ----------------------------------------------------------------------------

def test_echoes_read_once_each():
    text = "Circuit: x\nr2 = 1.8e+04\n  c2 = 5e-11 \nnoise = 3\n"
    assert params.read_echoes(text, ("r2", "c2")) == {"r2": 18e3, "c2": 5e-11}


@pytest.mark.parametrize("text", [
    "r2 = 1.8e4\n",                      # c2 missing
    "r2 = 1.8e4\nc2 = 5e-11\nc2 = 6e-11\n",  # printed twice
    "r2 = 1.8e4\nc2 = nan\n",            # not finite
    "r2 = 1.8e4\nc2 = five\n",           # garbled
])
def test_bad_echoes_fail(text):
    with pytest.raises(params.ParamsError):
        params.read_echoes(text, ("r2", "c2"))


# ----------------------------------------------------------------------------
# Oscillator frequency
# ----------------------------------------------------------------------------

def test_settled_frequency_skips_the_start():
    # Slow cycles of start-up, then 1 GHz
    time, value = clock([1.5e-9] * params.SETTLE_CYCLES + [1e-9] * (params.CYCLES + 2))
    assert params.settled_frequency(time, value, 0.9) == pytest.approx(1e9, rel=1e-4)


def test_settled_frequency_of_a_slow_clock():
    time, value = clock([2e-9] * 30)
    assert params.settled_frequency(time, value, 0.9) == pytest.approx(0.5e9, rel=1e-4)


def test_too_few_cycles_fail():
    time, value = clock([1e-9] * (params.SETTLE_CYCLES + params.CYCLES - 1))
    with pytest.raises(measure.MeasureError):
        params.settled_frequency(time, value, 0.9)


def test_too_few_steps_fail():
    time, value = clock([1e-9] * 30, points=40)
    with pytest.raises(measure.MeasureError):
        params.settled_frequency(time, value, 0.9)


def test_nearest_band_in_both_orders():
    falling = [[1300e6, 1400e6], [1050e6, 1100e6], [960e6, 990e6], [800e6, 900e6]]
    assert params.nearest_band(falling, 0, 1.0e9) == 2
    assert params.nearest_band(falling[::-1], 0, 1.0e9) == 1
    assert params.nearest_band(falling, 1, 1.0e9) == 2


def test_nearest_band_needs_its_column():
    with pytest.raises(params.ParamsError):
        params.nearest_band([[1e9], [2e9]], 1, 1e9)


def test_lock_point_on_a_rising_row():
    row = [0.8e9, 0.9e9, 1.2e9]
    assert params.lock_point([0.8, 0.9, 1.0], row, 1.0e9) == pytest.approx(0.9333, abs=1e-4)
    assert params.lock_point([0.8, 0.9, 1.0], row, 1.5e9) == pytest.approx(1.0)


def test_lock_point_needs_a_rising_row():
    with pytest.raises(params.ParamsError):
        params.lock_point([0.8, 0.9, 1.0], [1.2e9, 0.9e9, 0.8e9], 1.0e9)


def test_ctrl_axis_holds_vref_once():
    axis = params.ctrl_axis(0.855)
    assert axis == sorted(axis) and axis.count(0.855) == 1 and len(axis) == 12
    merged = params.ctrl_axis(0.9004)
    assert 0.9 not in merged and 0.9004 in merged and len(merged) == 11


def test_ctrl_points_step_out_from_vref_in_each_sweep():
    points = params.ctrl_points(8, [0.75, 0.9, 1.05], [0, 2], [0.4, 0.6, 0.9, 1.4],
                                [1e9, 1.2e9, 1.5e9], 0.9)
    assert [p[:3] for p in points] == [(8, 0.75, 0.9), (8, 0.75, 0.6), (8, 0.75, 0.4),
                                       (8, 0.75, 1.4), (8, 1.05, 0.9), (8, 1.05, 0.6),
                                       (8, 1.05, 0.4), (8, 1.05, 1.4)]
    assert [p[3:] for p in points] == [(-1, -1, -1, 1.0), (0, -1, -1, 1.0), (1, -1, -1, 1.0),
                                       (0, -1, -1, 1.0), (0, -1, -1, 1.5), (4, -1, -1, 1.0),
                                       (5, -1, -1, 1.0), (4, -1, -1, 1.0)]


def test_ctrl_sweeps_give_ratios_to_vref_in_axis_order(monkeypatch):
    def oscillator(vc, vctrl):
        return 1e9 * (1 + 0.3 * (vc - 0.9)) * (1 + 0.2 * (vctrl - 0.9) + 0.1 * (vctrl - 0.9) ** 2)

    def fake_points(decks, name, points, vdd, guess):
        return [oscillator(point[1], point[2]) for point in points]

    monkeypatch.setattr(params, "oscillator_points", fake_points)
    ctrl_v = [0.4, 0.6, 0.9, 1.4]
    rows = params.ctrl_sweeps(None, "ctrl", 8, [0.75, 0.9, 1.05], [0, 2], ctrl_v,
                              [1e9, 1.2e9, 1.5e9], 0.9, 1.8)
    expected = [1 + 0.2 * (v - 0.9) + 0.1 * (v - 0.9) ** 2 for v in ctrl_v]
    assert len(rows) == 2
    for row in rows:
        assert row == pytest.approx(expected, rel=1e-12)


def test_sweep_order_covers_every_point_once():
    assert params.sweep_order(5, 2) == [2, 1, 0, 3, 4]
    assert params.sweep_order(3, 0) == [0, 1, 2]
    assert params.sweep_order(3, 2) == [2, 1, 0]


def test_band_points_guess_from_the_band_below():
    points = params.band_points([4, 5], [0.8, 0.9], 0.9)
    assert [p[:3] for p in points] == [(4, 0.8, 0.9), (4, 0.9, 0.9), (5, 0.8, 0.9), (5, 0.9, 0.9)]
    assert [p[3:] for p in points] == [(-1, -1, -1, 1.0), (0, -1, -1, params.VC_STEP),
                                       (0, -1, -1, params.BAND_STEP), (1, 2, 0, 1.0)]


# ----------------------------------------------------------------------------
# Pump, PFD, delays
# ----------------------------------------------------------------------------

def pump_curves(cp_lo, cp_hi, full=50e-6, vdd=1.8):
    volts = np.linspace(0.0, vdd, 73)
    up = full * np.clip((vdd - volts) / (vdd - cp_hi), 0, 1)
    dn = full * np.clip(volts / cp_lo, 0, 1)
    return volts, up, dn


def test_compliance_of_linear_pump():
    volts, up, dn = pump_curves(0.3, 1.5)
    assert params.compliance(volts, (up, dn), 0.9, 1.8) == pytest.approx((0.3, 1.5), abs=2e-3)


def test_compliance_at_the_low_supply():
    volts, up, dn = pump_curves(0.25, 1.4, vdd=1.71)
    volts[-1] -= 1e-9
    assert params.compliance(volts, (up, dn), 0.855, 1.71) == pytest.approx((0.25, 1.4), abs=2e-3)


def test_compliance_of_abrupt_pump_keeps_its_charge():
    # Full to 0.4 V then nothing: the same charge as a linear fall from 0.8 V
    volts = np.linspace(0.0, 1.8, 361)
    dn = np.where(volts >= 0.4, 50e-6, 0.0)
    up = np.where(volts <= 1.6, 50e-6, 0.0)
    cp_lo, cp_hi = params.compliance(volts, (up, dn), 0.9, 1.8)
    assert cp_lo == pytest.approx(0.8, abs=0.01)
    assert cp_hi == pytest.approx(1.4, abs=0.01)


def test_compliance_tells_up_from_dn():
    volts, up, dn = pump_curves(0.3, 1.5)
    with pytest.raises(params.ParamsError):
        params.compliance(volts, (dn, up), 0.9, 1.8)


@pytest.mark.parametrize("volts", [np.linspace(0.2, 1.8, 65), np.linspace(0.0, 1.2, 49)])
def test_compliance_needs_the_whole_range(volts):
    full = np.full_like(volts, 50e-6)
    with pytest.raises(params.ParamsError):
        params.compliance(volts, (full, full), 0.9, 1.8)


def test_overlap_after_the_later_edge_in_both_orders():
    time = np.linspace(0, 20e-9, 20001)
    up = pulse(time, 2e-9, 3.3e-9) + pulse(time, 12e-9, 13.3e-9)
    dn = pulse(time, 3e-9, 3.3e-9) + pulse(time, 11e-9, 13.3e-9)
    assert params.overlap(time, up, dn, 0.9) == pytest.approx([0.3e-9, 1.3e-9], abs=2e-12)
    assert params.overlap(time, dn, up, 0.9) == pytest.approx([0.3e-9, 1.3e-9], abs=2e-12)


def test_overlap_needs_matching_pulses():
    time = np.linspace(0, 20e-9, 20001)
    up = pulse(time, 2e-9, 3.3e-9) + pulse(time, 12e-9, 13.3e-9)
    dn = pulse(time, 3e-9, 3.3e-9)
    with pytest.raises(measure.MeasureError):
        params.overlap(time, up, dn, 0.9)


def test_overlap_rejects_separate_pulses():
    time = np.linspace(0, 20e-9, 20001)
    with pytest.raises(measure.MeasureError):
        params.overlap(time, pulse(time, 2e-9, 3e-9), pulse(time, 4e-9, 5e-9), 0.9)


def test_delay_from_input_to_output():
    time = np.linspace(0, 20e-9, 20001)
    before = pulse(time, 2e-9, 15e-9)
    after = pulse(time, 1e-9, 1.5e-9) + pulse(time, 4.5e-9, 18e-9)
    assert params.delay(time, before, after, 0.9) == pytest.approx(2.5e-9, abs=2e-12)


def test_delay_of_silent_output_fails():
    time = np.linspace(0, 20e-9, 20001)
    with pytest.raises(measure.MeasureError):
        params.delay(time, pulse(time, 2e-9, 15e-9), np.zeros_like(time), 0.9)


def test_pfd_feedback_late_then_early():
    reference, feedback, stop = params.pfd_edges(1.8)
    rises = [float(t) for t, v in zip(reference.split()[::2], reference.split()[1::2])][1::4]
    fb_rises = [float(t) for t in feedback.split()[::2]][1::4]
    shifts = np.array(fb_rises) - np.array(rises)
    assert shifts == pytest.approx([1e-9, -1e-9, 0.0], abs=1e-13)
    assert stop > rises[-1] + params.PFD_PERIOD_S / 2


# ----------------------------------------------------------------------------
# Parameter file
# ----------------------------------------------------------------------------

def block_values():
    return {"fref": 50e6, "vdd": 1.71, "vref": 0.855, "vc_lo_th": 0.71, "vc_hi_th": 0.99,
            "icp_up": 48e-6, "icp_dn": 49e-6, "cp_lo": 0.2, "cp_hi": 1.6, "t_reset": 300e-12,
            "c1": 1.7e-12, "r2": 18e3, "c2": 50e-12, "r4": 60e3, "c4": 0.17e-12,
            "rvc": 10e3, "cvc": 50e-12, "cs": 27e-15, "cs_extra": 53e-15, "c3": 80e-12,
            "delay_1": 2.7e-9, "delay_2": 5.3e-9, "delay_3": 10.7e-9,
            **{f"ficp_{k}": 1 + 3 * offset for k, offset in enumerate(params.VC_OFFSETS_V)}}


def tables(vref=0.855):
    vc_axis = [vref + offset for offset in params.VC_OFFSETS_V]
    table = [[1.5e9 * 0.92 ** b * (1 + 2 * (v - vref)) for v in vc_axis]
             for b in range(params.BANDS)]
    ctrl_v = params.ctrl_axis(vref)
    fctrl = [[1 + (0.17 - 0.1 * (vc - vref)) * (v - vref) for v in ctrl_v] for vc in vc_axis]
    return vc_axis, table, ctrl_v, fctrl


def test_written_file_holds_every_model_key(tmp_path):
    values = params.assemble(block_values(), *tables(), 6)
    path = tmp_path / "model.params"
    params.write(values, path, "ss")
    text = path.read_text()
    assert "model.params" in text.splitlines()[1] and "ss" in text.splitlines()[1]
    assert "scripts/params.py" in text
    read = model_run.read_params(path)
    for key in MODEL_KEYS:
        assert key in read
    vc_count, ctrl_count = int(read["vc_points"]), int(read["ctrl_points"])
    assert vc_count == len(params.VC_OFFSETS_V) and ctrl_count == 12
    for b in range(params.BANDS):
        for k in range(vc_count):
            assert read[f"fband_{b}_{k}"] == pytest.approx(values[f"fband_{b}_{k}"])
    assert read["ctrl_band"] == 6
    at_vref = params.ctrl_axis(0.855).index(0.855)
    for k in range(vc_count):
        assert read[f"fctrl_{k}_{at_vref}"] == pytest.approx(1.0)
    assert read["fctrl_0_0"] < read["fctrl_4_0"] < 1.0
    assert not any(key.count("_") == 1 and key.startswith("fctrl_") for key in read)


def test_assemble_rejects_a_ctrl_table_of_the_wrong_shape():
    vc_axis, table, ctrl_v, fctrl = tables()
    with pytest.raises(params.ParamsError):
        params.assemble(block_values(), vc_axis, table, ctrl_v, fctrl[:-1], 6)
    with pytest.raises(params.ParamsError):
        params.assemble(block_values(), vc_axis, table, ctrl_v, fctrl[0], 6)


def test_assemble_rejects_a_short_table():
    vc_axis, table, ctrl_v, fctrl = tables()
    with pytest.raises(params.ParamsError):
        params.assemble(block_values(), vc_axis, table[:-1], ctrl_v, fctrl, 6)


def test_assemble_rejects_a_dead_band():
    vc_axis, table, ctrl_v, fctrl = tables()
    table[3][2] = 0.0
    with pytest.raises(params.ParamsError):
        params.assemble(block_values(), vc_axis, table, ctrl_v, fctrl, 6)


def test_assemble_rejects_a_missing_block_value():
    values = block_values()
    del values["delay_2"]
    with pytest.raises(model_run.ModelError):
        params.assemble(values, *tables(), 6)


@pytest.mark.parametrize("key", ["ficp_0", "ficp_3"])
def test_assemble_rejects_a_missing_or_dead_pump_ratio(key):
    values = block_values()
    del values[key]
    with pytest.raises(model_run.ModelError):
        params.assemble(values, *tables(), 6)
    with pytest.raises(model_run.ModelError):
        params.assemble(dict(block_values(), **{key: 0.0}), *tables(), 6)


# ----------------------------------------------------------------------------
# Pump current over V_C
# ----------------------------------------------------------------------------

def test_current_ratios_of_a_known_ramp():
    volts = np.linspace(0.6, 1.2, 121)
    current = 40e-6 * (1 + 2.5 * (volts - 0.9))
    ratios = params.current_ratios(volts, current, 0.9, [0.8, 0.9, 0.95])
    assert ratios == pytest.approx([0.75, 1.0, 1.125], rel=1e-9)


def test_current_ratios_follow_the_reference_point():
    volts = np.linspace(0.6, 1.2, 121)
    current = 40e-6 * volts ** 2
    low, high = params.current_ratios(volts, current, 1.0, [0.8, 1.1])
    assert low == pytest.approx(0.64, rel=1e-3) and high == pytest.approx(1.21, rel=1e-3)


@pytest.mark.parametrize("case", ["outside", "descending", "not finite", "no current", "short"])
def test_bad_current_sweep_fails(case):
    volts = np.linspace(0.6, 1.2, 121)
    current = 40e-6 * (1 + 2.5 * (volts - 0.9))
    points = [0.8, 0.95]
    if case == "outside":
        points = [0.5, 0.95]
    elif case == "descending":
        volts = volts[::-1]
    elif case == "not finite":
        current[10] = np.nan
    elif case == "no current":
        current = np.zeros_like(volts)
    else:
        volts, current = volts[:2], current[:2]
    with pytest.raises(params.ParamsError):
        params.current_ratios(volts, current, 0.9, points)


# ----------------------------------------------------------------------------
# Far ends of the temperature range
# ----------------------------------------------------------------------------

def test_header_temperature_read_once():
    assert params.header_temperature(".option seed=1\n.temp 125\n.param vdd=1.71\n") == 125
    assert params.header_temperature(".TEMP -40\n") == -40


@pytest.mark.parametrize("text", ["", ".temp 27\n.temp 125\n", ".temp warm\n"],
                         ids=["none", "twice", "garbled"])
def test_bad_header_temperature_fails(text):
    with pytest.raises(params.ParamsError):
        params.header_temperature(text)


def test_far_temperatures_lie_away_from_the_corner():
    assert params.far_temperatures(27) == (-40, 125)
    assert params.far_temperatures(125) == (-40,)
    assert params.far_temperatures(-40) == (125,)


# ----------------------------------------------------------------------------
# Model bench
# ----------------------------------------------------------------------------

def test_cold_result_read_once():
    assert model_bench.cold_result(["# band 4", "cold_locked = 1"]) == 1
    assert model_bench.cold_result(["cold_locked = 0", "# lost"]) == 0


@pytest.mark.parametrize("lines", [[], ["# only a note"], ["cold_locked = 1", "cold_locked = 1"],
                                   ["cold_locked = yes"]])
def test_bad_cold_result_fails(lines):
    with pytest.raises(model_bench.BenchError):
        model_bench.cold_result(lines)


START_LINES = ["# divide 16: band 7", "stored_bands 7 6 5 5 4", "searches 5 after_lock 0",
               "cold_locked = 1"]


def test_start_result_read_once():
    assert model_bench.start_result(START_LINES) == {
        "bands": [7, 6, 5, 5, 4], "searches": 5, "after_lock": 0, "held": True}
    lines = START_LINES[:2] + ["searches 6 after_lock 1", "cold_locked = 0"]
    assert model_bench.start_result(lines) == {
        "bands": [7, 6, 5, 5, 4], "searches": 6, "after_lock": 1, "held": False}


@pytest.mark.parametrize("lines", [
    START_LINES[:1],
    START_LINES[:2] + START_LINES[3:],
    START_LINES + ["stored_bands 7 6 5 5 4"],
    START_LINES[:1] + ["stored_bands 7 6 5 5"] + START_LINES[2:],
    START_LINES[:1] + ["stored_bands 7 6 5 5 16"] + START_LINES[2:],
    START_LINES[:1] + ["stored_bands 7 six 5 5 4"] + START_LINES[2:],
    START_LINES[:2] + ["searches 5"] + START_LINES[3:],
    START_LINES[:2] + ["searches 5 before_lock 0"] + START_LINES[3:],
    START_LINES[:2] + ["searches 5 after_lock -1"] + START_LINES[3:],
    START_LINES[:2] + ["searches 5 after_lock 6"] + START_LINES[3:],
    START_LINES[:3] + ["cold_locked = yes"],
])
def test_bad_start_result_fails(lines):
    with pytest.raises(model_bench.BenchError):
        model_bench.start_result(lines)


def start_values():
    """Band b runs at 1.55 GHz less 50 MHz a band at V_ref, flat in V_C and V_ctrl."""
    values = params.assemble(block_values(), *tables(), 6)
    for band in range(params.BANDS):
        for k in range(int(values["vc_points"])):
            values[f"fband_{band}_{k}"] = 1.55e9 - 50e6 * band
    for key in [key for key in values if key.startswith("fctrl_")]:
        values[key] = 1.0
    return values


def test_band_counts_of_known_bands():
    values = start_values()
    bands = [12, 11, 10, 9, 8]
    counts = model_bench.band_counts(values, bands)
    expected = [64 * (1.55e9 - 50e6 * b) / (50e6 * n) for b, n in zip(bands, range(16, 21))]
    assert counts == pytest.approx(expected)
    assert counts[0] == pytest.approx(64 * 0.95e9 / 0.8e9)


def test_count_excess_in_both_orders():
    values = start_values()
    settled = [15, 14, 13, 12, 11]           # 0.8 to 1.0 GHz: every count on 64
    start = [15, 14, 12, 12, 11]             # N = 18 one band fast: 64 * 0.95 / 0.9
    fast = 64 * (0.95e9 / 0.9e9) - 64
    assert model_bench.count_excess(values, settled, start) == pytest.approx(fast)
    assert model_bench.count_excess(values, start, settled) == 0.0
    assert model_bench.count_excess(values, settled, settled) == 0.0

    # the worst ratio is taken, wherever it lies: N = 16 one band fast against N = 18
    other = [14, 14, 13, 12, 11]
    first = 64 * (0.85e9 / 0.8e9) - 64
    assert first > fast
    assert model_bench.count_excess(values, start, other) == pytest.approx(first)
    assert model_bench.count_excess(values, other, start) == pytest.approx(fast)


def test_count_excess_needs_a_band_a_ratio():
    values = start_values()
    with pytest.raises(model_bench.BenchError):
        model_bench.count_excess(values, [15, 14, 13, 12], [15, 14, 13, 12, 11])


def test_scaled_parameters_carry_the_scale(tmp_path):
    values = params.assemble(block_values(), *tables(), 6)
    path = model_bench.scaled_params(values, 0.45, tmp_path / "scaled.params")
    read = model_run.read_params(path)
    assert read["fscale"] == pytest.approx(0.45)
    assert read["fband_0_0"] == pytest.approx(values["fband_0_0"])


def column_at_vref(values):
    vref = values["vref"]
    return [model_run.band_frequency(values, band, vref) for band in range(params.BANDS)]


def test_drift_window_cases_lock_at_the_thresholds(tmp_path):
    values = params.assemble(block_values(), *tables(), 6)
    cases = model_bench.drift_cases(values, {-40.0: column_at_vref(values)}, tmp_path)
    window = [case for case in cases if case[0].startswith("window")]
    assert len(window) == 2 * len(model_bench.DRIFT_DIVIDES)
    for name, path, divide, band in window:
        case = model_run.read_params(path)
        target = divide * values["fref"]
        assert band == model_run.search_band(values, target)
        threshold = values["vc_lo_th"] if "low" in name else values["vc_hi_th"]
        assert model_run.lock_vc(case, band, target) == pytest.approx(threshold, abs=1e-6)


def test_drift_far_band_that_locks_inside_is_kept(tmp_path):
    values = params.assemble(block_values(), *tables(), 6)
    column = [f * 1.03 for f in column_at_vref(values)]
    cases = model_bench.drift_cases(values, {125.0: column}, tmp_path)
    far = [case for case in cases if "125 C" in case[0]]
    assert [case[2] for case in far] == list(model_bench.DRIFT_DIVIDES)
    for name, path, divide, band in far:
        assert path is None and "again" not in name
        target = divide * values["fref"]
        assert band == min(range(params.BANDS), key=lambda b: abs(column[b] - target))
        assert values["vc_lo_th"] <= model_run.lock_vc(values, band, target) <= values["vc_hi_th"]


def test_drift_far_band_outside_the_window_is_searched_again(tmp_path):
    values = params.assemble(block_values(), *tables(), 6)
    column = [f * 0.55 for f in column_at_vref(values)]
    cases = model_bench.drift_cases(values, {-40.0: column}, tmp_path)
    far = [case for case in cases if "-40 C" in case[0]]
    assert len(far) == len(model_bench.DRIFT_DIVIDES)
    for name, path, divide, band in far:
        assert name.endswith("searched again") and path is None
        assert band == model_run.search_band(values, divide * values["fref"])


@pytest.mark.parametrize("far", [{}, None, {-40.0: [1e9] * 15}, {-40.0: [1e9] * 15 + [0.0]}],
                         ids=["empty", "none", "short", "dead band"])
def test_drift_without_a_whole_far_column_fails(tmp_path, far):
    values = params.assemble(block_values(), *tables(), 6)
    with pytest.raises(model_bench.BenchError):
        model_bench.drift_cases(values, far, tmp_path)


# ----------------------------------------------------------------------------
# Lock-point gains
# ----------------------------------------------------------------------------

LOCK = {"divide": 20, "band": 5, "vc": 0.9065, "koc": 4.342e9}


def test_lock_gains_round_trip(tmp_path):
    path = tmp_path / "lock.params"
    params.write_lock(LOCK, path, "tt")
    assert params.read_lock(path) == pytest.approx(LOCK)


@pytest.mark.parametrize("text", [
    "divide 20\nband 5\nvc 0.9\n",
    "divide 20\nband 5\nvc 0.9\nkoc four\n",
    "divide 20\nband 5\nvc 0.9\nkoc 4e9\nkoc 4e9\n",
    "divide 20\nband 5\nvc 0.9\nkoc -4e9\n",
    "divide 20 band 5\nvc 0.9\nkoc 4e9\n",
], ids=["missing", "garbled", "repeated", "negative", "two on a line"])
def test_bad_lock_gains_fail(tmp_path, text):
    path = tmp_path / "lock.params"
    path.write_text(text)
    with pytest.raises(params.ParamsError):
        params.read_lock(path)


def test_missing_lock_file_fails(tmp_path):
    with pytest.raises(params.ParamsError):
        params.read_lock(tmp_path / "absent.params")


def test_loop_gain_of_known_loop():
    loop = {"icp": 40e-6, "r2": 20e3, "kof": 200e6, "divide": 20}
    assert model_bench.loop_gain(loop) == pytest.approx(1.2732e6, rel=1e-4)
    assert model_bench.loop_gain(dict(loop, divide=16)) == pytest.approx(1.5915e6, rel=1e-4)


# ----------------------------------------------------------------------------
# One measurement a corner: the store shared by the loop and model benches
# ----------------------------------------------------------------------------

def store_inputs(folder, netlist_text="* cells\n.subckt vco a b\n.ends\n"):
    kit = folder / "kit.spice"
    kit.write_text("* kit model\n")
    header = folder / "header.spice"
    header.write_text(f"* tt\n.include {kit}\n.temp 27\n")
    netlist = folder / "cells.spice"
    netlist.write_text(netlist_text)
    return header, netlist, kit


def test_key_is_the_same_for_the_same_inputs_and_moves_with_each(tmp_path):
    header, netlist, kit = store_inputs(tmp_path)
    key = params.inputs_key(header, netlist, 1.8, "tt", "ngspice-45")
    assert key == params.inputs_key(header, netlist, 1.8, "tt", "ngspice-45")
    assert key != params.inputs_key(header, netlist, 1.71, "tt", "ngspice-45")
    assert key != params.inputs_key(header, netlist, 1.8, "ss", "ngspice-45")
    assert key != params.inputs_key(header, netlist, 1.8, "tt", "ngspice-44")
    netlist.write_text(netlist.read_text() + "R9 a b 1k\n")
    moved = params.inputs_key(header, netlist, 1.8, "tt", "ngspice-45")
    assert moved != key
    kit.write_text("* kit model, another release\n")
    assert params.inputs_key(header, netlist, 1.8, "tt", "ngspice-45") != moved


def test_key_ignores_whole_line_comments_but_not_devices(tmp_path):
    header, netlist, _ = store_inputs(tmp_path, "* The cells of bench loop\nR1 a b 1k\n")
    key = params.inputs_key(header, netlist, 1.8, "tt", "ngspice-45")
    netlist.write_text("* The cells of bench model\nR1 a b 1k\n")
    assert params.inputs_key(header, netlist, 1.8, "tt", "ngspice-45") == key
    netlist.write_text("* The cells of bench model\nR1 a b 2k\n")
    assert params.inputs_key(header, netlist, 1.8, "tt", "ngspice-45") != key
    netlist.write_text("* The cells of bench model\n*R1 a b 1k\n")
    assert params.inputs_key(header, netlist, 1.8, "tt", "ngspice-45") != key


def test_key_fails_on_a_missing_input(tmp_path):
    header, netlist, kit = store_inputs(tmp_path)
    kit.unlink()
    with pytest.raises(OSError):
        params.inputs_key(header, netlist, 1.8, "tt", "ngspice-45")
    with pytest.raises(OSError):
        params.inputs_key(header, tmp_path / "nothing.spice", 1.8, "tt", "ngspice-45")


def test_store_gives_the_first_bench_s_files_to_the_second(tmp_path):
    first, second = tmp_path / "loop", tmp_path / "model"
    first.mkdir()
    second.mkdir()
    with params.store_entry(tmp_path / "store", "k1") as entry:
        assert not params.stored(entry)
        (first / "model.params").write_text("vref 0.9\n")
        (first / "lock.params").write_text("band 11\n")
        params.put(first, entry)
    with params.store_entry(tmp_path / "store", "k1") as entry:
        assert params.stored(entry)
        params.take(entry, second)
    assert (second / "model.params").read_text() == "vref 0.9\n"
    assert (second / "lock.params").read_text() == "band 11\n"
    with params.store_entry(tmp_path / "store", "k2") as entry:
        assert not params.stored(entry)


def test_store_with_one_file_missing_is_not_stored(tmp_path):
    with params.store_entry(tmp_path / "store", "k") as entry:
        (entry / "model.params").write_text("vref 0.9\n")
        assert not params.stored(entry)
    source = tmp_path / "bench"
    source.mkdir()
    (source / "model.params").write_text("vref 0.9\n")
    with pytest.raises(OSError):
        params.put(source, tmp_path / "store" / "k")


def test_second_bench_waits_for_the_first_to_store(tmp_path):
    import threading
    import time

    source = tmp_path / "loop"
    source.mkdir()
    order = []
    held = threading.Event()

    def first():
        with params.store_entry(tmp_path / "store", "k") as entry:
            held.set()
            time.sleep(0.3)
            for name in params.STORED:
                (source / name).write_text(name)
            params.put(source, entry)
            order.append("stored")

    def second():
        held.wait()
        with params.store_entry(tmp_path / "store", "k") as entry:
            order.append("taken" if params.stored(entry) else "measured again")

    threads = [threading.Thread(target=first), threading.Thread(target=second)]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert order == ["stored", "taken"]


def test_decks_start_up_file_is_whole_and_alone(tmp_path):
    (tmp_path / ".spiceinit").write_text("stale\n")
    params.Decks(tmp_path, "header.spice", "netlist.spice")
    assert (tmp_path / ".spiceinit").read_text() == (
        "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    assert sorted(path.name for path in tmp_path.iterdir()) == [".spiceinit"]
