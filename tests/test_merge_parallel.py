# ============================================================================
# test_merge_parallel.py    Known-answer tests of the finger merge
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import merge_parallel  # noqa: E402

CASE = Path(__file__).parent / "cases" / "fingers.spice"


def devices(lines):
    return [l.split() for l in lines if l.startswith("XM")]


def params(fields):
    return dict(f.split("=") for f in fields if "=" in f)


def test_parallel_fingers_merge_with_their_junctions():
    out, fingers, count = merge_parallel.merge(CASE.read_text().splitlines())
    assert (fingers, count) == (4, 2)
    merged, longer = devices(out)
    # X0, X1 (drain and source swapped) and X4 (continued lines) are parallel
    assert merged[1:6] == ["a", "g", "b", "vss", "sky130_fd_pr__nfet_01v8"]
    p = params(merged)
    assert float(p["m"]) == 3
    # drain a: 1.0, 2.0 (X1's source), 1.0; source b: 0.5, 0.5, 0.5
    assert float(p["ad"]) == pytest.approx(4.0 / 3)
    assert float(p["as"]) == pytest.approx(0.5)
    assert float(p["pd"]) == pytest.approx(20.0 / 3)
    assert float(p["ps"]) == pytest.approx(3.0)
    assert float(p["w"]) == 2 and float(p["l"]) == 0.15
    # a different length stays its own device, with no multiplier
    assert float(params(longer)["l"]) == 0.3 and "m" not in params(longer)


def test_other_lines_are_kept_in_place():
    out, _, _ = merge_parallel.merge(CASE.read_text().splitlines())
    assert "X3 a b sky130_fd_pr__cap_mim_m3_1 l=2 w=2" in out
    assert "C0 a vss 1.5f" in out
    assert out[-1] == ".ends"


def test_a_weighted_multiplier_counts_its_fingers():
    lines = [".subckt t a g b vss",
             "X0 a g b vss sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15 m=3",
             "X1 a g b vss sky130_fd_pr__pfet_01v8 ad=5 pd=8 as=1 ps=4 w=1 l=0.15",
             ".ends"]
    out, _, count = merge_parallel.merge(lines)
    p = params(devices(out)[0])
    assert count == 1 and float(p["m"]) == 4
    assert float(p["ad"]) == pytest.approx(2.0) and float(p["pd"]) == pytest.approx(5.0)


@pytest.mark.parametrize("line", [
    "X0 a g b sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=1 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 w=1 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=four w=1 l=0.15",
    "X0 a g b vss sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps 4 w=1 l=0.15",
])
def test_a_garbled_transistor_fails(line):
    with pytest.raises(merge_parallel.NetlistError):
        merge_parallel.merge([".subckt t a g b vss", line, ".ends"])


def test_a_netlist_without_a_subcircuit_fails(tmp_path):
    empty = tmp_path / "empty.spice"
    empty.write_text("")
    assert merge_parallel.main(["merge_parallel.py", str(empty), str(tmp_path / "o")]) == 1
    assert merge_parallel.main(["merge_parallel.py", str(tmp_path / "none"),
                                str(tmp_path / "o")]) == 1
