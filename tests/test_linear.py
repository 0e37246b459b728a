# ============================================================================
# test_linear.py    Known-answer tests of the linear loop model
# ============================================================================

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import linear  # noqa: E402

SECOND_ORDER = dict(icp=50e-6, kof=175e6, koc=0.0, r2=18e3, c2=50e-12, c1=1e-18,
                    r4=0.0, c4=0.0, cs=25e-15, c3=80e-12, fref=50e6,
                    rvc=10e3, cvc=50e-12, divide=18)


def second_order_bandwidth(values):
    wn = math.sqrt(values["icp"] * values["kof"] / (values["divide"] * values["c2"]))
    zeta = values["r2"] * values["c2"] * wn / 2
    a = 1 + 2 * zeta ** 2
    return wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)


def test_second_order_bandwidth_matches_closed_form():
    result = linear.figures(SECOND_ORDER)
    assert result["bandwidth_hz"] == pytest.approx(second_order_bandwidth(SECOND_ORDER), rel=0.01)


def test_pump_current_moves_bandwidth():
    double = dict(SECOND_ORDER, icp=2 * SECOND_ORDER["icp"])
    assert linear.figures(double)["bandwidth_hz"] == pytest.approx(
        second_order_bandwidth(double), rel=0.01)
    assert linear.figures(double)["bandwidth_hz"] > 1.5 * linear.figures(SECOND_ORDER)["bandwidth_hz"]


def test_small_c1_costs_little_phase():
    wide = dict(SECOND_ORDER, c1=SECOND_ORDER["c2"] / 30)
    narrow = dict(SECOND_ORDER, c1=SECOND_ORDER["c2"] / 5)
    assert linear.figures(wide)["phase_margin_deg"] > linear.figures(narrow)["phase_margin_deg"]
    assert linear.figures(wide)["peaking_db"] < linear.figures(narrow)["peaking_db"]


def test_coarse_margin_ratio():
    values = dict(SECOND_ORDER, koc=20 * SECOND_ORDER["kof"])
    r3c3 = 80e-12 / (25e-15 * 50e6)
    assert linear.coarse_margin(values) == pytest.approx(r3c3 / (20 * 18e3 * 50e-12))


def test_worst_case_in_both_orders():
    forward = linear.worst_case(SECOND_ORDER, [16, 20])
    backward = linear.worst_case(SECOND_ORDER, [20, 16])
    assert forward == backward
    assert forward["bandwidth_max_hz"] == pytest.approx(
        linear.figures(dict(SECOND_ORDER, divide=16))["bandwidth_hz"])
    assert forward["bandwidth_min_hz"] == pytest.approx(
        linear.figures(dict(SECOND_ORDER, divide=20))["bandwidth_hz"])


@pytest.mark.parametrize("change", [{"icp": None}, {"r2": -1.0}, {"c2": float("nan")},
                                    {"kof": "175e6"}, {"divide": 0}])
def test_garbled_values_fail(change):
    values = dict(SECOND_ORDER)
    for key, value in change.items():
        if value is None:
            del values[key]
        else:
            values[key] = value
    with pytest.raises(linear.LinearError):
        linear.figures(values)


# ----------------------------------------------------------------------------
# Bench summaries
# ----------------------------------------------------------------------------

import linear_check  # noqa: E402


def test_printed_figures_are_read():
    text = "Circuit: cp\nicp_up_ua_0p9 = 49.51\ntpd = 1e-9 targ= 2e-9\nicp_dn_ua_0p9 = 4.955e+01\n"
    figures = linear_check.parse_log(text, "cp")
    assert figures == {"icp_up_ua_0p9": 49.51, "icp_dn_ua_0p9": 49.55}


def test_figure_printed_twice_reads_as_none():
    figures = linear_check.parse_log("r2_kohm = 18.0\nedge = 1e-9\nedge = 2e-9\n", "lf")
    assert figures["edge"] is None
    with pytest.raises(SystemExit):
        linear_check.pick({"lf": figures}, "lf", "edge")
    with pytest.raises(SystemExit):
        linear_check.pick({"lf": figures}, "lf", "c2_pf")


@pytest.mark.parametrize("text", ["", "icp = one\n", "Circuit only\n"])
def test_missing_or_garbled_log_fails(text):
    with pytest.raises(ValueError):
        linear_check.parse_log(text, "cp")


# ----------------------------------------------------------------------------
# Integrating capacitor and pump scaling
# ----------------------------------------------------------------------------

INTEGRATOR = """XOTA  vdd vss vref vg ibias vc_int ota
XC3   vg    vc_int sky130_fd_pr__cap_mim_m3_1 w=200 l=100   $ bottom plate on the output
XCX   vin   vss    sky130_fd_pr__cap_mim_m3_1 w=5 l=5
XC3B  vc_int vg    sky130_fd_pr__cap_mim_m3_1 w=10 l=10
"""


def test_mim_geometry_takes_both_plate_orders():
    geometry = linear_check.mim_geometry(INTEGRATOR, {"vg", "vc_int"})
    assert geometry == [(200.0, 100.0), (10.0, 10.0)]


def test_mim_capacitance_adds_area_and_perimeter():
    farads = linear_check.mim_capacitance([(200.0, 100.0), (10.0, 10.0)], 2.0, 0.5)
    expected = 2.0 * (20000 + 100) + 0.5 * 2 * (300 + 20)
    assert farads == pytest.approx(expected * 1e-15)
    assert linear_check.mim_capacitance([(200.0, 100.0)], 2.0, 0.0) == pytest.approx(40e-12)


@pytest.mark.parametrize("text", ["", "XC3 vg vc_int sky130_fd_pr__cap_mim_m3_1 w=200\n",
                                  "XC3 vg vc_int sky130_fd_pr__cap_mim_m3_1 w=big l=3\n",
                                  "XC3 vg vc_int sky130_fd_pr__cap_mim_m3_1 w=0 l=3\n",
                                  "XC3 vg vout sky130_fd_pr__cap_mim_m3_1 w=200 l=200\n"])
def test_missing_or_garbled_integrating_capacitor_fails(text):
    with pytest.raises(ValueError):
        linear_check.mim_geometry(text, {"vg", "vc_int"})


def bench_set(icp_up_ua=48.0, icp_dn_ua=52.0):
    return {"cp": {"icp_up_ua_0p9": icp_up_ua, "icp_dn_ua_0p9": icp_dn_ua},
            "lf": {"r2_kohm": 18.0, "c2_pf": 50.0, "c1_pf": 1.7, "r4_kohm": 60.0,
                   "c4_pf": 0.15, "c4_load_pf": 0.175, "rvc_kohm": 10.0, "cvc_pf": 50.0,
                   "mim_area_ff_per_um2": 2.0, "mim_perimeter_ff_per_um": 0.0},
            "vco_tuning": {"kof_mhz_per_v": 170.0, "koc_mhz_per_v": 3000.0},
            "scsw": {"step_mv_p1": 0.005}}


def test_loop_values_follow_the_netlist_and_the_pump():
    values = linear_check.loop_values(bench_set(), INTEGRATOR)
    assert values["icp"] == pytest.approx(50e-6)
    assert values["c3"] == pytest.approx(2e-15 * (20000 + 100))
    assert values["cs"] == pytest.approx(0.005e-3 / 0.02 * values["c3"])
    assert values["c4"] == pytest.approx(0.175e-12)
    smaller = linear_check.loop_values(bench_set(30.0, 34.0), INTEGRATOR)
    assert smaller["icp"] == pytest.approx(32e-6)


def test_loop_values_need_both_pump_currents():
    figures = bench_set()
    del figures["cp"]["icp_dn_ua_0p9"]
    with pytest.raises(SystemExit):
        linear_check.loop_values(figures, INTEGRATOR)


def test_missed_rows_alone_let_the_figures_be_read():
    output = ("lf tt: f_p4_mhz=14.7\n"
              "row lf_zero, met on the schematic: 177 kHz (at most 187.5) at tt\n"
              "row lf_third_pole, missed on the schematic: 14.7 MHz (at least 30) at tt\n")
    assert linear_check.only_missed_rows(output)


@pytest.mark.parametrize("output", [
    "",
    "row lf_zero, met on the schematic: 177 kHz (at most 187.5) at tt\n",
    "row lf_zero, not measured: 1 of 1 runs gave no value\nrow lf_c1, missed on the schematic: 1\n",
    "row lf_c1, missed on the schematic: 1\nngspice: Error: no such vector\n",
    "row lf_c1, missed on the schematic: 1\nTraceback (most recent call last):\n",
], ids=["nothing", "all met", "not measured", "error", "crash"])
def test_a_failed_bench_is_not_read_as_missed_rows(output):
    assert not linear_check.only_missed_rows(output)
