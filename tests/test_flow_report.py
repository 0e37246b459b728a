# ============================================================================
# test_flow_report.py    Reading of the stock flow's final reports
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import flow_report  # noqa: E402
from flow_report import ReportError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def run_folder(tmp_path, corners="corners_slow_setup.rpt", finish="finish_slow_setup.json",
               route="route_clean.json"):
    (tmp_path / "reports").mkdir()
    (tmp_path / "logs").mkdir()
    for name, target in ((corners, "reports/6_corners.rpt"),
                         (finish, "logs/6_report.json"),
                         (route, "logs/5_2_route.json")):
        if name is not None:
            shutil.copy(CASES / name, tmp_path / target)
    return tmp_path


# ----------------------------------------------------------------------------
# Worst corner
# ----------------------------------------------------------------------------

def test_slow_setup_and_fast_hold(tmp_path):
    values = flow_report.figures(run_folder(tmp_path))
    assert values["setup_slack_ns"] == pytest.approx(0.2178)
    assert values["hold_slack_ns"] == pytest.approx(0.1260)
    assert values["setup_slack_fast_ns"] == pytest.approx(3.3285)
    assert values["hold_slack_slow_ns"] == pytest.approx(0.4524)


def test_fast_setup_and_slow_hold(tmp_path):
    values = flow_report.figures(run_folder(
        tmp_path, corners="corners_fast_setup.rpt", finish="finish_fast_setup.json"))
    assert values["setup_slack_ns"] == pytest.approx(0.7310)
    assert values["hold_slack_ns"] == pytest.approx(0.0830)
    assert values["setup_slack_slow_ns"] == pytest.approx(1.9040)
    assert values["hold_slack_fast_ns"] == pytest.approx(0.5120)


def test_negative_slack_keeps_its_sign(tmp_path):
    values = flow_report.figures(run_folder(
        tmp_path, corners="corners_negative.rpt", finish="finish_negative.json"))
    assert values["setup_slack_ns"] == pytest.approx(-0.3125)
    assert values["hold_slack_ns"] == pytest.approx(-0.0410)


def test_corners_must_agree_with_finish_metrics(tmp_path):
    with pytest.raises(ReportError, match="differs"):
        flow_report.figures(run_folder(tmp_path, finish="finish_fast_setup.json"))


# ----------------------------------------------------------------------------
# Violations and area
# ----------------------------------------------------------------------------

def test_clean_route(tmp_path):
    values = flow_report.figures(run_folder(tmp_path))
    assert values["violations"] == 0
    assert values["cells"] == 1832
    assert values["area_um2"] == pytest.approx(14315)


def test_drc_and_antenna_added(tmp_path):
    values = flow_report.figures(run_folder(tmp_path, route="route_violations.json"))
    assert values["route_drc"] == 3
    assert values["antenna_nets"] == 2
    assert values["violations"] == 5


# ----------------------------------------------------------------------------
# Missing and garbled reports
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("missing", ["corners", "finish", "route"])
def test_missing_report_fails(tmp_path, missing):
    with pytest.raises(ReportError, match="cannot read"):
        flow_report.figures(run_folder(tmp_path, **{missing: None}))


def test_garbled_corner_line_fails(tmp_path):
    with pytest.raises(ReportError, match="unreadable line"):
        flow_report.figures(run_folder(tmp_path, corners="corners_garbled.rpt"))


def test_missing_corner_fails(tmp_path):
    with pytest.raises(ReportError, match="expected"):
        flow_report.figures(run_folder(tmp_path, corners="corners_one.rpt"))


def test_metric_that_is_no_number_fails(tmp_path):
    with pytest.raises(ReportError, match="not a number"):
        flow_report.figures(run_folder(tmp_path, finish="finish_no_area.json"))


def test_truncated_metrics_fail(tmp_path):
    with pytest.raises(ReportError, match="not JSON"):
        flow_report.figures(run_folder(tmp_path, route="route_truncated.json"))


def test_command_exits_non_zero_on_a_missing_report(tmp_path, capsys):
    assert flow_report.main(["flow_report.py", str(run_folder(tmp_path, route=None))]) == 1
    assert capsys.readouterr().out == ""


def test_command_prints_figures(tmp_path, capsys):
    assert flow_report.main(["flow_report.py", str(run_folder(tmp_path))]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "setup_slack_ns = 0.2178" in lines
    assert "hold_slack_ns = 0.1260" in lines
    assert "violations = 0" in lines
