# ============================================================================
# test_logic_bench.py    Parsing of the logic bench's tool output
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import logic_bench  # noqa: E402
from logic_bench import BenchError  # noqa: E402

GOOD = """\
# case cold_start_16
CASE cold_start_16 PASS 0
# case divide_one_step
FAIL divide_one_step searched on a divide change
FAIL divide_one_step frequency off
CASE divide_one_step FAIL 2
SUMMARY cases 2 failures 2 cal_fail 1
""".splitlines()

STAT = """\
=== cuplin_ctrl ===

     1038 wires
     1303 wire bits
       19 ports
     1081 cells
       79   $_ANDNOT_
      118   $_DFFE_PN0P_
{extra}
Found and reported {problems} problems.
"""


# ----------------------------------------------------------------------------
# Testbench summary
# ----------------------------------------------------------------------------

def test_bench_counts_cases_and_failures():
    result = logic_bench.parse_bench(GOOD)
    assert result["cases"] == 2
    assert result["failures"] == 2
    assert result["cal_fail"] == 1
    assert result["results"] == [("cold_start_16", 0), ("divide_one_step", 2)]


def test_bench_without_summary_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_bench(GOOD[:-1])


def test_bench_with_garbled_summary_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_bench(GOOD[:-1] + ["SUMMARY cases 2 failures two cal_fail 1"])


def test_bench_with_garbled_case_fails():
    lines = [line.replace("CASE cold_start_16 PASS 0", "CASE cold_start_16 PAS 0") for line in GOOD]
    with pytest.raises(BenchError):
        logic_bench.parse_bench(lines)


def test_bench_with_missing_case_line_fails():
    lines = [line for line in GOOD if not line.startswith("CASE cold_start_16")]
    with pytest.raises(BenchError):
        logic_bench.parse_bench(lines)


def test_passed_case_with_failures_is_garbled():
    lines = [line.replace("FAIL 2", "PASS 2") for line in GOOD]
    with pytest.raises(BenchError):
        logic_bench.parse_bench(lines)


def test_summary_below_its_cases_fails():
    lines = [line.replace("failures 2", "failures 1") for line in GOOD]
    with pytest.raises(BenchError):
        logic_bench.parse_bench(lines)


def test_empty_output_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_bench([])


# ----------------------------------------------------------------------------
# Reset test
# ----------------------------------------------------------------------------

def test_reset_unknowns_read():
    lines = ["# reset, no clock: 3 of 27 output bits unknown", "RESET outputs 81 unknowns 3"]
    assert logic_bench.parse_reset(lines) == 3


def test_reset_line_missing_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_reset(["# reset, no clock: 0 of 27 output bits unknown"])


def test_reset_line_garbled_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_reset(["RESET outputs 81 unknowns x"])


def test_reset_line_twice_fails():
    with pytest.raises(BenchError):
        logic_bench.parse_reset(["RESET outputs 81 unknowns 0"] * 2)


# ----------------------------------------------------------------------------
# Lint and synthesis logs
# ----------------------------------------------------------------------------

def test_lint_counts_warnings_not_tally():
    text = """\
%Warning-UNUSEDSIGNAL: logic/cuplin_ctrl.sv:38:31: Signal is not used: 'busy'
   38 |     logic       busy;
%Warning-WIDTHTRUNC: logic/cuplin_regs.sv:12:5: Operator ASSIGN expects 3 bits
%Error: Exiting due to 2 warning(s)
"""
    assert logic_bench.lint_findings(text) == 2


def test_clean_lint_has_no_findings():
    assert logic_bench.lint_findings("- V e r i l a t i o n   R e p o r t: Verilator 5\n") == 0


def test_synthesis_clean():
    text = STAT.format(extra="", problems=0)
    assert logic_bench.synthesis_findings(text) == {"latches": 0, "unknown": 0, "problems": 0}


def test_synthesis_counts_latches_and_unknown_cells():
    extra = "        2   $_DLATCH_P_\n        1   $mem_v2\n        3   mystery_cell\n"
    text = STAT.format(extra=extra, problems=4)
    assert logic_bench.synthesis_findings(text) == {"latches": 2, "unknown": 4, "problems": 4}


def test_synthesis_log_without_statistics_fails():
    with pytest.raises(BenchError):
        logic_bench.synthesis_findings("Found and reported 0 problems.\n")


def test_synthesis_log_without_check_fails():
    with pytest.raises(BenchError):
        logic_bench.synthesis_findings(STAT.format(extra="", problems=0).split("Found")[0])
