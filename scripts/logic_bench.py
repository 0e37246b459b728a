#!/usr/bin/env python3
# ============================================================================
# logic_bench.py    Logic lint, synthesis, benches and reset test
# ============================================================================

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import model_run

ROOT = Path(__file__).resolve().parents[1]
LOGIC = ROOT / "logic"
BENCHES = ROOT / "benches" / "logic"
MODEL = ROOT / "model" / "cuplin_model.sv"
PARAMS = ROOT / "model" / "typical.params"

TOP = "cuplin_ctrl"
TOOLS = ("iverilog", "vvp", "verilator", "yosys")

# Band frequencies scaled below and above every target at V_C = V_ref
REACH_SCALES = (("low", 0.3), ("high", 2.5))

CASE_LINE = re.compile(r"CASE (\S+) (PASS|FAIL) (\d+)")
SUMMARY_LINE = re.compile(r"SUMMARY cases (\d+) failures (\d+) cal_fail ([01])")
RESET_LINE = re.compile(r"RESET outputs (\d+) unknowns (\d+)")
CELL_LINE = re.compile(r"\s*(\d+)\s+(\S+)")


class BenchError(Exception):
    pass


def log(text):
    # Log lines carry no '=' because signoff reads 'name = number' as figures
    print(f"# {text}".replace("=", ":"), flush=True)


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def parse_bench(lines):
    """Cases, failed checks and the final cal_fail of one testbench run."""
    results = []
    summary = None
    for line in lines:
        line = line.strip()
        if line.startswith("CASE"):
            match = CASE_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"garbled case line: {line}")
            name, verdict, count = match.group(1), match.group(2), int(match.group(3))
            if (verdict == "PASS") != (count == 0):
                raise BenchError(f"case verdict and count disagree: {line}")
            results.append((name, count))
        elif line.startswith("SUMMARY"):
            match = SUMMARY_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"garbled summary line: {line}")
            if summary is not None:
                raise BenchError("two summary lines")
            summary = tuple(int(value) for value in match.groups())
    if summary is None:
        raise BenchError("no summary line")
    cases, failures, cal_fail = summary
    if cases != len(results) or cases == 0:
        raise BenchError(f"summary gives {cases} cases, {len(results)} case lines")
    if failures < sum(count for _, count in results):
        raise BenchError(f"summary gives {failures} failures, fewer than its cases")
    return {"cases": cases, "failures": failures, "cal_fail": cal_fail, "results": results}


def parse_reset(lines):
    """Unknown output bits counted by the reset test."""
    found = []
    for line in lines:
        line = line.strip()
        if line.startswith("RESET"):
            match = RESET_LINE.fullmatch(line)
            if not match:
                raise BenchError(f"garbled reset line: {line}")
            found.append((int(match.group(1)), int(match.group(2))))
    if len(found) != 1:
        raise BenchError(f"{len(found)} reset lines, expected one")
    outputs, unknowns = found[0]
    if outputs == 0 or unknowns > outputs:
        raise BenchError(f"reset test looked at {outputs} bits and found {unknowns} unknown")
    return unknowns


def lint_findings(text):
    """Warnings and errors of a Verilator lint, without its closing tally."""
    count = 0
    for line in text.splitlines():
        if re.match(r"%(Warning|Error)", line) and "Exiting due to" not in line:
            count += 1
    return count


def synthesis_findings(text):
    """Latches, cells outside the generic gate set and check problems of a Yosys log."""
    start = text.rfind(f"=== {TOP} ===")
    if start < 0:
        raise BenchError("no statistics in the synthesis log")
    latches = unknown = cells = 0
    for line in text[start:].splitlines()[1:]:
        if line.startswith("==="):
            break
        match = CELL_LINE.fullmatch(line.rstrip())
        if not match or match.group(2) in ("cells", "wires", "ports"):
            continue
        kind, number = match.group(2), int(match.group(1))
        cells += number
        if "LATCH" in kind.upper():
            latches += number
        elif not kind.startswith("$_"):
            unknown += number
    if cells == 0:
        raise BenchError("no cells in the synthesis statistics")
    problems = [int(value) for value in re.findall(r"Found and reported (\d+) problems", text)]
    if not problems:
        raise BenchError("no check report in the synthesis log")
    return {"latches": latches, "unknown": unknown, "problems": max(problems)}


# ----------------------------------------------------------------------------
# Tools
# ----------------------------------------------------------------------------

def run(command, workdir, name):
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    (workdir / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{name} failed (exit {result.returncode}), see {name}.log")
    return result.stdout.splitlines()


def sources():
    files = sorted(LOGIC.glob("*.sv"))
    if not any(path.stem == TOP for path in files):
        raise BenchError(f"no {TOP}.sv in logic/")
    return [str(path) for path in files]


def lint(workdir):
    command = ["verilator", "--lint-only", "-Wall", "--top-module", TOP] + sources()
    result = subprocess.run(command, cwd=workdir, capture_output=True, text=True)
    text = result.stdout + result.stderr
    (workdir / "lint.log").write_text(text)
    findings = lint_findings(text)
    if result.returncode != 0 and findings == 0:
        raise BenchError("verilator failed without a finding, see lint.log")
    for line in text.splitlines():
        if line.startswith("%"):
            log(line)
    return findings


def synthesise(workdir):
    script = workdir / "synth.ys"
    script.write_text(
        f"read_slang {' '.join(sources())} --top {TOP}\n"
        f"hierarchy -check -top {TOP}\n"
        f"synth -top {TOP} -flatten\n"
        "check\n"
        "stat\n")
    run(["yosys", "-q", "-l", "synth.log", "-s", script.name], workdir, "synth_run")
    return synthesis_findings((workdir / "synth.log").read_text())


def simulate(workdir, name, bench, plusargs=(), model=True):
    files = ([str(MODEL)] if model else []) + sources() + [str(BENCHES / bench)]
    run(["iverilog", "-g2012", "-o", f"{name}.vvp"] + files, workdir, f"{name}_compile")
    lines = run(["vvp", "-n", f"{name}.vvp"] + list(plusargs), workdir, name)
    for line in lines:
        if line.startswith(("CASE", "FAIL", "SUMMARY", "RESET")):
            log(line)
        elif line.startswith("#"):
            log(line[1:].strip())
    return lines


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def bench(workdir):
    failures = 0
    cases = 0

    findings = lint(workdir)
    log(f"verilator lint: {findings} findings")
    failures += findings

    synthesis = synthesise(workdir)
    log(f"yosys: {synthesis['latches']} latches, {synthesis['unknown']} unknown cells, "
        f"{synthesis['problems']} check problems")
    failures += synthesis["latches"] + synthesis["unknown"] + synthesis["problems"]

    for path in (MODEL, PARAMS):
        if not path.exists():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")
    values = model_run.read_params(PARAMS)

    for name in ("nominal", "calibration"):
        result = parse_bench(simulate(workdir, name, "logic_tb.sv",
                                      [f"+params={PARAMS}", f"+case={name}"]))
        cases += result["cases"]
        failures += result["failures"]

    flagged = True
    for name, scale in REACH_SCALES:
        params = model_run.scaled_params(values, scale, workdir / f"reach_{name}.params")
        log(f"out of reach: band frequencies scaled by {scale}")
        result = parse_bench(simulate(workdir, f"reach_{name}", "logic_tb.sv",
                                      [f"+params={params}", "+case=reach"]))
        cases += result["cases"]
        failures += result["failures"]
        flagged = flagged and result["cal_fail"] == 1

    result = parse_bench(simulate(workdir, "sweep", "sweep_tb.sv", model=False))
    cases += result["cases"]
    failures += result["failures"]

    unknowns = parse_reset(simulate(workdir, "reset", "reset_tb.sv", model=False))

    return {"failures": failures, "cases": cases, "cal_fail_flagged": int(flagged),
            "reset_unknowns": unknowns}


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        log(f"missing tools: {' '.join(missing)}")
        return 1

    workdir = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    workdir.mkdir(parents=True, exist_ok=True)
    log(f"run folder {workdir}")

    try:
        figures = bench(workdir)
    except (BenchError, model_run.ModelError) as error:
        log(f"error: {error}")
        return 1

    for name, value in figures.items():
        print(f"{name} = {value}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
