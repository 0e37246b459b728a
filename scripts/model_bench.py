#!/usr/bin/env python3
# ============================================================================
# model_bench.py    Loop figures of the real-number model
# ============================================================================

import math
import re
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from pathlib import Path

import linear
import measure
import model_run
from model_run import scaled_params

ROOT = Path(__file__).resolve().parents[1]
COLD_BENCH = ROOT / "benches" / "model" / "cold.sv"
LOGIC = ROOT / "logic"

DIVIDES = (16, 17, 18, 19, 20)
DRIFT_DIVIDES = (16, 20)
# Extraction ratios of the drawn ring, run as cold starts at the ends of the range
SCALED = (("0p8", 0.8), ("0p45", 0.45))
SCALED_DIVIDES = (16, 20)
WORKERS = 2
# Cold start with the preset levels of the analog top, against one with them settled
START_DIVIDE = 16
START_HOLD = 2048
COUNT_TARGET = 64
# Parts of the bench that run side by side; each runs its own simulations two at a time
PARTS_AT_ONCE = 3


class BenchError(RuntimeError):
    pass


def log(text):
    # Log lines carry no '=' because signoff reads 'name = number' as figures
    measure.emit(f"# {text}".replace("=", " "))


def figure(name, value, run):
    # The figure and its note as one write, so that parts side by side do not split them
    measure.emit(f"{name} = {value:.6g}", f"# {name} from {run}".replace("=", " "))


def loop_gain(loop):
    """Icp R2 Kof / (2 pi N), the unity-gain frequency of the loop with C1 and R4C4 left out."""
    return loop["icp"] * loop["r2"] * loop["kof"] / (2 * math.pi * loop["divide"])


def cold_result(lines):
    """The single `cold_locked = 0|1` line of a cold-start run."""
    found = [re.fullmatch(r"\s*cold_locked\s*=\s*([01])\s*", line) for line in lines]
    found = [match for match in found if match]
    if len(found) != 1:
        raise BenchError(f"the cold-start bench printed {len(found)} results, one expected")
    return int(found[0].group(1))


def start_result(lines):
    """Stored bands for N = 16 to 20, the searches of the run and those after its first lock,
    and whether it locked and held, from a cold start held after its lock."""
    found = {}
    for line in lines:
        fields = line.split()
        if fields and fields[0] in ("stored_bands", "searches", "cold_locked"):
            if fields[0] in found:
                raise BenchError(f"the cold-start bench printed {fields[0]} twice")
            found[fields[0]] = fields[1:]
    if set(found) != {"stored_bands", "searches", "cold_locked"}:
        raise BenchError("the cold-start bench did not print its stored bands, searches and lock")
    searched = found["searches"]
    if len(searched) != 3 or searched[1] != "after_lock" or found["cold_locked"] not in (
            ["=", "0"], ["=", "1"]):
        raise BenchError("garbled count of searches or lock")
    try:
        bands = [int(field) for field in found["stored_bands"]]
        searches, after_lock = int(searched[0]), int(searched[2])
    except ValueError as error:
        raise BenchError(f"garbled cold-start result: {error}") from error
    if len(bands) != len(DIVIDES) or not all(0 <= band < model_run.BANDS for band in bands):
        raise BenchError(f"stored bands {bands} are not {len(DIVIDES)} bands")
    if not 0 <= after_lock <= searches:
        raise BenchError(f"{after_lock} searches after the lock of {searches} in the run")
    return {"bands": bands, "searches": searches, "after_lock": after_lock,
            "held": found["cold_locked"][1] == "1"}


def band_counts(values, bands):
    """Divided-clock edges in the counting window of each stored band at V_C = V_ctrl = V_ref,
    N = 16 to 20 in turn."""
    if len(bands) != len(DIVIDES):
        raise BenchError(f"{len(bands)} stored bands, {len(DIVIDES)} expected")
    vref = values["vref"]
    return [COUNT_TARGET * model_run.band_frequency(values, band, vref, vref)
            / (divide * values["fref"]) for band, divide in zip(bands, DIVIDES)]


def count_excess(values, settled, start):
    """Worst distance of a start-up band's count from the target beyond that of the band
    stored with V_ref settled, in counts."""
    distances = [[abs(count - COUNT_TARGET) for count in band_counts(values, bands)]
                 for bands in (settled, start)]
    return max(own - reference for reference, own in zip(*distances))


def cold_lines(params_path, workdir, plusargs, label):
    """Lines that the cold-start bench prints around the logic, its comments logged."""
    sources = sorted(LOGIC.glob("*.sv"))
    if not sources:
        raise BenchError(f"no logic sources in {LOGIC}")
    lines = model_run.run_tb(COLD_BENCH, params_path, workdir, plusargs, sources)
    for line in lines:
        if line.startswith("#"):
            log(f"{label}: {line[1:].strip()}")
    return lines


def cold_start(params_path, workdir, divide):
    return cold_result(cold_lines(params_path, workdir, {"divide": divide},
                                  f"cold start N {divide} ({Path(params_path).name})"))


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def drift_cases(values, far_columns, workdir):
    """Lock points that drift can reach before the window monitor acts.

    Each case is (name, parameter file, divide, band). The window cases scale every
    band until the searched band locks at a threshold. The far cases take the band
    that a search at the far end of the temperature range picks, and run it on this
    corner's tables, or search again where it locks outside the window."""
    fref, vref = values["fref"], values["vref"]
    low, high = values["vc_lo_th"], values["vc_hi_th"]
    if not far_columns:
        raise BenchError("no band table at the far end of the temperature range")
    cases = []
    for divide in DRIFT_DIVIDES:
        target = divide * fref
        band = model_run.search_band(values, target)
        for side, threshold in (("low", low), ("high", high)):
            scale = target / model_run.band_frequency(values, band, threshold, vref)
            path = scaled_params(values, scale, Path(workdir) / f"drift_{side}_{divide}.params")
            cases.append((f"window {side}, N {divide}", path, divide, band))
        for temperature, column in sorted(far_columns.items()):
            if len(column) != model_run.BANDS or not all(f > 0 for f in column):
                raise BenchError(f"the band column at {temperature:g} C is not {model_run.BANDS} "
                                 "positive frequencies")
            far = min(range(model_run.BANDS), key=lambda b: abs(column[b] - target))
            try:
                vc = model_run.lock_vc(values, far, target)
                inside = low <= vc <= high
            except model_run.NoLockPoint:
                vc, inside = math.nan, False
            name = f"searched at {temperature:g} C, N {divide}"
            if inside:
                log(f"{name}: band {far} locks at V_C {vc:.4f} V, inside the window")
                cases.append((name, None, divide, far))
            else:
                again = model_run.search_band(values, target)
                log(f"{name}: band {far} would lock at V_C {vc:.4f} V, outside the window, "
                    f"so the search runs again and picks band {again}")
                cases.append((name + ", searched again", None, divide, again))
    return cases


def run_model(workdir, params_path, corner, lock_path, far_columns=None, preset_table=None):
    """Print the model bench figures; raise after printing if any part failed.

    The parts run side by side, each in its own folder. `far_columns` and
    `preset_table` may be Futures still running; the parts that need them wait."""
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)
    values = model_run.read_params(params_path)
    failures = []
    failures_lock = threading.Lock()
    parts = []

    def part(name, action):
        parts.append((name, action))

    def run_part(name, action):
        started = time.monotonic()
        try:
            action()
        except (model_run.ModelError, linear.LinearError, BenchError, OSError,
                ValueError, RuntimeError) as error:
            with failures_lock:
                failures.append(name)
            log(f"{name} failed: {error}")
        log(f"{name} took {time.monotonic() - started:.0f} s")

    def far():
        return far_columns.result() if isinstance(far_columns, Future) else far_columns

    def levels():
        return preset_table.result() if isinstance(preset_table, Future) else preset_table

    log(f"model bench at {corner} from {Path(params_path).name}")

    # Closed-loop response, model and linear check
    def response(divide):
        def action():
            found = model_run.transfer(params_path, divide, workdir / f"transfer{divide}")
            log(f"N {divide}: band {found['band']}, V_C {found['vc']:.4f} V, response points "
                + " ".join(f"{f / 1e6:.3g}MHz/{m:.2f}dB" for f, m, _ in found["points"]))
            if found["outside"]:
                log(f"N {divide}: {found['outside']}, so the sweep's end, "
                    f"{found['bandwidth_hz'] / 1e6:.3g} MHz, is printed as the bandwidth's bound")
            figure("bandwidth_mhz", found["bandwidth_hz"] / 1e6, f"model transfer N {divide}")
            figure("peaking_db", found["peaking_db"], f"model transfer N {divide}")
            loop = model_run.linear_values(values, divide)
            check = linear.figures(loop)
            figure("linear_bandwidth_mhz", check["bandwidth_hz"] / 1e6, f"linear check N {divide}")
            figure("icp_r2_kof_mhz", loop_gain(loop) / 1e6, f"lock point N {divide}")
            figure("linear_peaking_db", check["peaking_db"], f"linear check N {divide}")
        return action

    # A ratio whose band cannot reach its target has no lock point and so no
    # closed-loop response: its bandwidth is given as zero, which fails the row.
    def no_lock(divide, action):
        def guarded():
            try:
                action()
            except model_run.NoLockPoint as error:
                log(f"N {divide}: {error}, so the loop has no lock point there")
                figure("bandwidth_mhz", 0.0, f"no lock point at N {divide}")
        return guarded

    for divide in DIVIDES:
        part(f"transfer N {divide}", no_lock(divide, response(divide)))

    # Relock from 18 to 19, and from 17 through 18 to 19
    def relock():
        found = model_run.relock(params_path, workdir / "relock")
        for case in found["cases"]:
            steps = " to ".join(str(n) for n in case["divides"])
            log(f"relock {steps}: bands {case['bands']}, {case['relock_s'] * 1e6:.3g} us, "
                f"up to {case['cs_max']} Cs")
        figure("relock_us", found["relock_s"] * 1e6, "model relock, worse case")

    def relock_or_none():
        try:
            relock()
        except model_run.NoLockPoint as error:
            log(f"relock: {error}, so the loop cannot relock")
            figure("relock_us", math.inf, "no lock point for the relock")

    part("relock", relock_or_none)

    # Drift after the band trim, before any new search
    def drift():
        nominal = {}
        for divide in DRIFT_DIVIDES:
            loop = model_run.linear_values(values, divide)
            nominal[divide] = loop["icp"] * loop["kof"]
        for name, path, divide, band in drift_cases(values, far(), workdir):
            path = params_path if path is None else path
            case = model_run.read_params(path)
            loop = model_run.linear_values(case, divide, band=band)
            found = model_run.transfer(path, divide, workdir / "drift", band)
            log(f"drift {name}: band {band}, V_C {found['vc']:.4f} V, Kof "
                f"{loop['kof'] / 1e6:.1f} MHz/V, Icp {loop['icp'] * 1e6:.1f} uA, Icp*Kof "
                f"{loop['icp'] * loop['kof'] / nominal[divide]:.3f} of its searched value")
            if found["outside"]:
                log(f"drift {name}: {found['outside']}, so the sweep's end is the bound")
            figure("drift_bandwidth_mhz", found["bandwidth_hz"] / 1e6, f"model transfer, {name}")
            figure("icp_r2_kof_mhz", loop_gain(loop) / 1e6, f"lock point, {name}")
            figure("drift_peaking_db", found["peaking_db"], f"model transfer, {name}")

    part("drift", drift)

    # Cold start here, drift to each far temperature, the monitor's search, then 18 to 19
    def drift_relock():
        columns = far()
        if not columns:
            raise BenchError("no band table at the far end of the temperature range")
        sources = sorted(LOGIC.glob("*.sv"))
        if not sources:
            raise BenchError(f"no logic sources in {LOGIC}")
        temperatures = sorted(columns)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(model_run.drift_relock, params_path,
                                workdir / f"drift_relock_{index}", columns[temperature],
                                sources)
                    for index, temperature in enumerate(temperatures)]
            results = [job.result() for job in jobs]
        for temperature, found in zip(temperatures, results):
            name = f"drift to {temperature:g} C"
            log(f"{name}: band ratios at V_ref " + " ".join(f"{r:.3f}" for r in found["ratios"]))
            for note in found["notes"]:
                log(f"{name}: {note}")
            run = f"logic and model, {name}, relock {model_run.DRIFT_FROM} to {model_run.DRIFT_TO}"
            log(f"{name}: relock from {model_run.DRIFT_FROM} to {model_run.DRIFT_TO} "
                f"{found['relock_s'] * 1e6:.3g} us, up to {found['cs_max']} Cs")
            # A run that never relocks prints its record's length, a bound that fails the row
            if math.isfinite(found["relock_s"]):
                figure("drift_relock_us", found["relock_s"] * 1e6, run)
            else:
                log(f"{name}: no relock within the {found['record_s'] * 1e6:.3g} us after the step, "
                    "so the record's length is printed as a lower bound")
                figure("drift_relock_us", found["record_s"] * 1e6, run + ", not relocked, bound")

    part("drift relock", drift_relock)

    # Coarse loop
    def coarse():
        import params

        lock = params.read_lock(lock_path)
        chord = model_run.gains(values)["koc"]
        log(f"Koc {lock['koc'] / 1e6:.0f} MHz/V at the lock point (band {lock['band']:.0f}, "
            f"V_C {lock['vc']:.4f} V, transistors), {chord / 1e6:.0f} MHz/V from the band table")
        figure("coarse_margin", model_run.coarse_margin(values, lock["koc"]),
               "parameters at 1.0 GHz, Koc at the lock point")
        for units, zeta in sorted(model_run.damping(values).items()):
            figure(f"damping_cs{units}", zeta, f"coarse poles with {units} Cs")

    part("coarse loop", coarse)

    # Cold starts: every ratio, then the extraction cases
    def cold():
        runs = [("cold_locked", params_path, divide) for divide in DIVIDES]
        for tag, scale in SCALED:
            path = scaled_params(values, scale, workdir / f"scaled_{tag}.params")
            runs += [(f"cold_locked_scaled_{tag}", path, divide) for divide in SCALED_DIVIDES]
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(cold_start, path, workdir / "cold", divide)
                    for _, path, divide in runs]
            results = [job.result() for job in jobs]
        for (name, path, divide), result in zip(runs, results):
            figure(name, result, f"cold start N {divide} ({Path(path).name})")

    part("cold start", cold)

    # Cold start at N = 16 with the analog top's preset levels after en rises, against
    # the same start with every level settled from time zero
    def preset_start():
        table = levels()
        if table is None:
            raise BenchError("no preset levels from the analog top")
        cases = (("settled", {}), ("top", {"preset_start": str(Path(table).resolve())}))
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            jobs = [pool.submit(cold_lines, params_path, workdir / f"preset_{name}",
                                dict(extra, divide=START_DIVIDE, hold=START_HOLD),
                                f"cold start, preset levels {name}")
                    for name, extra in cases]
            runs = [job.result() for job in jobs]
        results = {}
        for (name, _), lines in zip(cases, runs):
            results[name] = start_result(lines)
            bands = " ".join(str(band) for band in results[name]["bands"])
            counts = " ".join(f"{count:.1f}" for count in band_counts(values, results[name]["bands"]))
            log(f"cold start, preset levels {name}: stored bands for N 16 to 20 {bands}, counts "
                f"at V_ref {counts}, {results[name]['after_lock']} of {results[name]['searches']} "
                f"searches in the {START_HOLD} cycles after the first lock")
        run = f"logic and model, cold start at N {START_DIVIDE} with the top's preset levels"
        figure("start_band_excess_counts",
               count_excess(values, results["settled"]["bands"], results["top"]["bands"]),
               run + " against the same with them settled")
        # A start that does not lock and hold has no clean lock to count from, so every
        # search of its run is printed, a bound that fails the row.
        top = results["top"]
        if top["held"]:
            figure("start_searches_after_lock", top["after_lock"], run)
        else:
            log("cold start, preset levels top: no lock held, so every search of the run is "
                "printed as the searches after the lock")
            figure("start_searches_after_lock", top["searches"], run + ", no lock held, bound")

    part("preset start", preset_start)

    # The longest part that needs no far column first, those that need one last
    order = ("cold start", "transfer", "relock", "coarse loop", "preset start", "drift",
             "drift relock")
    parts.sort(key=lambda item: max(index for index, prefix in enumerate(order)
                                    if item[0].startswith(prefix)))
    with ThreadPoolExecutor(max_workers=PARTS_AT_ONCE) as pool:
        for future in [pool.submit(run_part, name, action) for name, action in parts]:
            future.result()

    if failures:
        raise BenchError(f"model bench parts failed: {', '.join(failures)}")
    return 0
