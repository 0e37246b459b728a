#!/usr/bin/env python3
# ============================================================================
# loop.py    Closed-loop bench: preset, settle, ten-cycle runs
# ============================================================================

import copy
import os
import re
import subprocess
import sys
import threading
import time
from concurrent.futures import Future, ThreadPoolExecutor
from contextlib import contextmanager
from pathlib import Path

import numpy as np

import measure

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "loop"

FREF = 50e6
PERIOD = 1 / FREF
DIVIDE = 20
TARGET = DIVIDE * FREF
WINDOW_V = 0.15
WORKERS = 3

# Runs at once, and the nice step of the critical path's runs over side work.
# Neither changes a figure.
RUNS = 4
URGENT_NICE = 10
BAND_PROBES = 3

# The run's store of model parameters, beside the benches' folders (bench/corner)
PARAMS_STORE = "model_params"

# Open-loop chain. A frequency is read once two successive 20 ns windows agree.
CHAIN_START_S = 15e-9
CHAIN_WINDOW_S = 20e-9
CHAIN_TOLERANCE = 1e-5
CHAIN_COLD_S = 140e-9
CHAIN_WARM_S = 80e-9
CHAIN_DIVIDED_S = 140e-9
# At ff the step runs visit V_ctrl near 0.15 V, where the fine path is off and the
# chain settles over about 400 ns (Design failures, note 9.11).
CHAIN_RUNS = 6
COLD_START = "v(outp)=1.3 v(outn)=0.5"
CHAIN_CONTROLS = {"vdd", "vctrl", "vc"} | {f"band{bit}" for bit in range(4)} \
    | {f"nsel{bit}" for bit in range(3)}

# Preset and hand-off searches
PRESET_TOLERANCE = 5e-4
PRESET_BRACKET_V = 0.04
HANDOFF_TOLERANCE = 5e-5
HANDOFF_BRACKET_V = 0.01
HANDOFF_STEP_V = 0.3e-3
FIT_VC_SPAN_V = 2e-3
HANDOFF_ROUNDS = 3
HOLD_PROBES = (("ihold", "i(vhold_vctrl)"),)

# Settling run
PHASE_ERROR_S = 2e-9
SETTLE_STOP_S = 12e-6
SETTLE_WINDOW_S = 0.5e-6
SETTLE_DRIFT_S = 5e-12
SETTLE_DEVIATION_WINDOW_S = 2e-6
QUIET_S = 2e-9
INTEGRATOR_CYCLES = 4
SETTLE_VECTORS = ("ref", "fb", "vctrl", "vc", "vc_int", "c2", "cp_out", "vg", "en1", "en2", "en3",
                  "up", "dn")

# Settling from larger phase errors, typical corner
CASE_ERRORS_S = (6e-9, -6e-9, 12e-9, -12e-9)
CASE_DIVIDES = (16, 20)
CASE_STOP_S = 2e-6
CASE_CYCLES = 5
CASE_WIDTH_TOLERANCE = 0.1
CASE_WIDTH_FLOOR_S = 0.5e-9
CASE_RESET_MAX_S = 1.5e-9
CASE_FINAL_S = 1e-9
CASE_OVERSHOOT_S = 2e-9

# Whole transistor run against the settling run
FULL_STOP_S = 3e-6
FULL_AFTER_S = 1e-6
FULL_CYCLE_LIMIT_S = 10e-12
# The settling deck's reference pulse crosses mid-supply 50 ps after it starts
REF_MIDPOINT_S = 50e-12

# Ten-cycle runs
CYCLES = 10
ENABLES = tuple((f"en{k}", f"v(xdut.xscint.xsw.en{k})") for k in (1, 2, 3))
TEN_PROBES = ENABLES + (("perr", "v(perr)"),)
WIDTHS_S = (2.5e-9, 5e-9, 10e-9)
WIDTH_MARGIN = 0.3
# The logic registers perr on the reference's rising edge. The kit's flip-flop
# (sky130_fd_sc_hd__dfrtp_1, tt) asks under 0.7 ns of setup and 0.2 ns of hold.
SAMPLE_SETUP_S = 1e-9
SAMPLE_HOLD_S = 0.5e-9
STEP_S = 14e-9
ALIGN_AFTER_S = 45e-9
PILOT_S = 100e-9
# The operating point may leave a PFD latch set, which pumps until the next
# edge, so both latches start released (reference low, divided clock high).
PFD_IDLE = ("xpfd.upl", "xpfd.dnl")

# The operating point may also leave the integrator's Cs decisions set, which
# switches all four capacitors in the first cycle, so they start cleared as
# after a preset with no phase error, and so does the phase-error flag's
# retiming flip-flop. Node and level, 1 for the supply.
DECISIONS_CLEAR = tuple((f"xscint.xsw.{node}{k}", level) for k in (1, 2, 3)
                        for node, level in (("q", 0), ("qb", 1), ("m", 0), ("s", 1))) \
    + (("xscint.xsw.fm", 1), ("xscint.xsw.fs", 0))

# Model comparison
COMPARE_WINDOW_S = 3e-6

# ngspice gives up on the operating point or the time step with these lines.
# The transient operating point that follows a failed source stepping drops
# every .ic, so it counts as a failure too.
FATAL = ("source stepping failed", "Transient op started", "imestep too small",
         "Too many iterations without convergence", "simulation(s) aborted")


def log(text):
    # Log lines carry no '=' because signoff reads 'name = number' as figures
    measure.emit(f"# {text}")


def figure(name, value, run):
    measure.emit(f"{name} = {value:.6g}", f"# {name} from run {run}")


def fatal_line(text):
    """The first line of an ngspice log that shows a run which cannot converge."""
    for line in text.splitlines():
        if any(pattern in line for pattern in FATAL):
            return line.strip()
    return None


def initial_solution(text):
    """Node voltages of the 'Initial Transient Solution' table of an ngspice log."""
    if "Initial Transient Solution" not in text:
        raise RuntimeError("the log holds no initial transient solution")
    lines = text.split("Initial Transient Solution", 1)[1].splitlines()
    nodes = {}
    for line in lines[2:]:
        fields = line.split()
        if not fields or set(fields[0]) <= {"-"} or fields[0] == "Node":
            continue
        if len(fields) != 2:
            break
        if "#" in fields[0]:
            continue
        try:
            nodes[fields[0]] = float(fields[1])
        except ValueError as error:
            raise RuntimeError(f"garbled operating point line {line!r}") from error
    if not nodes:
        raise RuntimeError("the initial transient solution is empty")
    return nodes


class Slots:
    """Runs at once: `count` on the critical path, which never waits for side work, and
    side runs only once `open` is called, while fewer than `count` run in all and no
    critical-path run waits.

    The critical path opens the side work when it reaches its one long run, so side
    work never holds the slots that its short parallel stages need."""

    def __init__(self, count):
        self.count = count
        self.running = {True: 0, False: 0}
        self.urgent = 0
        self.side_open = False
        self.condition = threading.Condition()

    def open(self):
        with self.condition:
            self.side_open = True
            self.condition.notify_all()

    def _blocked(self, urgent):
        if urgent:
            return self.running[True] >= self.count
        return (not self.side_open or self.urgent
                or self.running[True] + self.running[False] >= self.count)

    @contextmanager
    def hold(self, urgent=False):
        with self.condition:
            self.urgent += int(urgent)
            while self._blocked(urgent):
                self.condition.wait()
            self.urgent -= int(urgent)
            self.running[urgent] += 1
        try:
            yield
        finally:
            with self.condition:
                self.running[urgent] -= 1
                self.condition.notify_all()


def raise_priority(pid, step):
    """Lower a child's nice value by `step` where this process may; otherwise leave it."""
    try:
        os.setpriority(os.PRIO_PROCESS, pid, os.getpriority(os.PRIO_PROCESS, 0) - step)
        return True
    except OSError:
        return False


class Bench:
    def __init__(self):
        self.dir = Path(os.environ["SIGNOFF_DIR"])
        self.header = os.environ["SIGNOFF_HEADER"]
        self.netlist = os.environ["SIGNOFF_NETLIST"]
        self.corner = os.environ.get("SIGNOFF_CORNER", "tt")
        self.vdd = float(os.environ["SIGNOFF_VDD"])
        self.vref = self.vdd / 2
        self.runs = 0
        self.at_vref = {}
        self.band_jobs = {}
        self.band_lock = threading.Lock()
        self.nodes = None
        self.slots = Slots(RUNS)
        self.urgent = True
        (self.dir / ".spiceinit").write_text(
            "set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")

    def aside(self):
        """The same bench for work off the critical path: normal priority, served last."""
        other = copy.copy(self)
        other.urgent = False
        return other

    # ------------------------------------------------------------------------
    # Simulation
    # ------------------------------------------------------------------------

    def simulate(self, template, name, values):
        text = (DECKS / template).read_text()
        values = dict(values, HEADER=self.header, NETLIST=self.netlist, ROOT=str(ROOT),
                      OUT=f"{name}.dat")
        for key, value in values.items():
            text = text.replace(f"@{key}@", str(value))
        missing = sorted(set(re.findall(r"@[A-Z0-9_]+@", text)))
        if missing:
            raise RuntimeError(f"{name}: unfilled fields {missing}")
        deck = self.dir / f"{name}.sp"
        deck.write_text(text)

        # The log is watched so that a run which cannot converge stops at once
        log_path = self.dir / f"{name}.log"
        log_path.unlink(missing_ok=True)
        with self.slots.hold(self.urgent):
            start = time.monotonic()
            process = subprocess.Popen(["ngspice", "-b", "-o", log_path.name, deck.name],
                                       cwd=self.dir, stdout=subprocess.DEVNULL,
                                       stderr=subprocess.STDOUT)
            if self.urgent:
                raise_priority(process.pid, URGENT_NICE)
            failure = None
            while process.poll() is None:
                time.sleep(1.0)
                if log_path.exists():
                    failure = fatal_line(log_path.read_text(errors="replace"))
                    if failure:
                        process.kill()
                        break
            process.wait()
            seconds = time.monotonic() - start
        log(f"run {name} took {seconds:.0f} s{'' if self.urgent else ' (side)'}")
        log_text = log_path.read_text(errors="replace") if log_path.exists() else ""
        failure = failure or fatal_line(log_text)
        if failure:
            raise RuntimeError(f"{name}: does not converge ({failure}), see {name}.log")
        if process.returncode != 0 or "rror" in log_text or "aborted" in log_text:
            raise RuntimeError(f"{name}: ngspice failed, see {name}.log")
        self.runs += 1
        return self.dir / f"{name}.dat", seconds

    # ------------------------------------------------------------------------
    # Open-loop chain
    # ------------------------------------------------------------------------

    def control_bits(self, band, divide=DIVIDE):
        bits = {f"BAND{bit}": self.vdd * ((band >> bit) & 1) for bit in range(4)}
        nsel = divide - 16
        bits.update({f"NSEL{bit}": self.vdd * ((nsel >> bit) & 1) for bit in range(3)})
        return bits

    def chain_nodes(self):
        """Nodes of the oscillator, buffer and divider, from the chain's operating point."""
        if self.nodes is None:
            self.simulate("chain.sp", "chain_nodes", dict(
                self.control_bits(0), VCTRL=self.vref, VC=self.vref, IC=COLD_START,
                STOP="10p", MAXSTEP="10p", SNAPSHOT=""))
            nodes = initial_solution((self.dir / "chain_nodes.log").read_text(errors="replace"))
            self.nodes = sorted(node for node in nodes if node not in CHAIN_CONTROLS)
        return self.nodes

    def snapshot_lines(self, name):
        """Control lines that print every chain node at the run's last time point."""
        nodes = self.chain_nodes()
        lines = []
        for index in range(0, len(nodes), 16):
            vectors = " ".join(f"v({node})[last]" for node in nodes[index:index + 16])
            lines.append(f"print {vectors} {'>' if index == 0 else '>>'} {name}.snap")
        return "\n".join(lines)

    def read_snapshot(self, name):
        path = self.dir / f"{name}.snap"
        if not path.exists():
            raise RuntimeError(f"{name}: no snapshot written")
        values = {}
        for line in path.read_text().splitlines():
            match = re.fullmatch(r"\s*v\((\S+)\)\[last\]\s*=\s*(\S+)\s*", line)
            try:
                values[match.group(1)] = float(match.group(2))
            except (AttributeError, ValueError) as error:
                raise RuntimeError(f"{name}: garbled snapshot line {line!r}") from error
        missing = set(self.chain_nodes()) - set(values)
        if missing:
            raise RuntimeError(f"{name}: the snapshot lacks {sorted(missing)[:3]}")
        return values

    def chain(self, name, band, vc, vctrl=None, start=None, divided=False, stop=None):
        """Steady frequency of the open-loop chain, and its state at the run's end.

        A cold run starts from the operating point, a warm one from `start`, the state
        at the end of an earlier run. A run whose windows do not agree yet goes on
        from its own end, at most CHAIN_RUNS times."""
        vctrl = self.vref if vctrl is None else vctrl
        for attempt in range(CHAIN_RUNS):
            run = name if attempt == 0 else f"{name}_more{attempt}"
            ic = COLD_START if start is None else " ".join(
                f"v({node})={value:.6g}" for node, value in start.items())
            length = stop or (CHAIN_COLD_S if start is None else CHAIN_WARM_S)
            path, _ = self.simulate("chain.sp", run, dict(
                self.control_bits(band), VCTRL=vctrl, VC=vc, IC=ic, STOP=length,
                MAXSTEP="10p", SNAPSHOT=self.snapshot_lines(run)))
            t, v = measure.read_wrdata(path, ["clk_out", "fb"])
            start = self.read_snapshot(run)
            try:
                f, since = measure.steady_frequency(measure.crossings(t, v["clk_out"], self.vref),
                                                    CHAIN_START_S, CHAIN_WINDOW_S,
                                                    CHAIN_TOLERANCE)
            except measure.MeasureError as error:
                if "agree" not in str(error):
                    raise RuntimeError(f"{run}: {error}") from error
                log(f"run {run} not steady yet, going on from its end")
                continue
            if divided:
                fb = measure.edges_between(measure.crossings(t, v["fb"], self.vref), since,
                                           t[-1])
                f = measure.frequency(fb) * DIVIDE
            return f, start
        raise RuntimeError(f"{name}: the chain is not steady after {CHAIN_RUNS} runs")

    def band_at_vref(self, band):
        """The band's chain run at V_C = V_ref, made once for every search that asks."""
        with self.band_lock:
            job = self.band_jobs.get(band)
            owner = job is None
            if owner:
                job = self.band_jobs[band] = Future()
        if owner:
            try:
                result = self.chain(f"band{band:02d}", band, self.vref)
            except BaseException as error:
                job.set_exception(error)
                raise
            self.at_vref[band] = result
            log(f"band {band}: {result[0] / 1e6:.4f} MHz at V_C = V_ref")
            job.set_result(result)
        return job.result()[0]

    def band_search(self, target=TARGET):
        """The band nearest the target at V_ref; frequency falls as the code rises."""
        with ThreadPoolExecutor(max_workers=BAND_PROBES) as pool:
            low, high = band_bounds(lambda bands: list(pool.map(self.band_at_vref, bands)),
                                    target)
        choices = [band for band in (low - 1, low) if 0 <= band <= 15]
        return min(choices, key=lambda band: abs(self.band_at_vref(band) - target))

    def bisect_vc(self, band, target=TARGET, prefix=""):
        """V_C for the target, its frequency and end state, from the band's run at V_ref."""
        steps = iter(range(100))
        states = {}

        def at(vc):
            if vc == self.vref:
                f, states[vc] = self.at_vref[band]
                return f
            f, states[vc] = self.chain(f"{prefix}bisect{next(steps):02d}", band, vc,
                                       start=self.at_vref[band][1])
            return f

        # The tuning curve bends near V_ref, so a bracket within the band step
        # converges in fewer runs than the whole window.
        side = 1.0 if self.at_vref[band][0] < target else -1.0
        for width in (PRESET_BRACKET_V, WINDOW_V):
            ends = sorted((self.vref, self.vref + side * width))
            try:
                vc, f = measure.regula_falsi(at, ends[0], ends[1], target,
                                             PRESET_TOLERANCE * target)
                return vc, f, states[vc]
            except measure.MeasureError as error:
                if "bracketed" not in str(error):
                    raise
        raise RuntimeError(f"band {band} does not reach the target within the V_C window")

    def handoff_vc(self, band, vctrl, guess, start):
        """V_C for 1.0 GHz on the open-loop chain at the settled V_ctrl, and its end state."""
        steps = iter(range(100))
        states = {}
        found = {}

        def run(vc, name):
            f, states[vc] = self.chain(name, band, vc, vctrl, start)
            log(f"chain hand-off V_C {vc:.5f} V: {f / 1e6:.4f} MHz")
            return f

        def at(vc):
            if vc not in found:
                found[vc] = run(vc, f"handoff{next(steps):02d}")
            return found[vc]

        # Both ends of the bracket run at once, and the search reads them back
        low = max(guess - HANDOFF_BRACKET_V, self.vref - WINDOW_V)
        high = min(guess + HANDOFF_BRACKET_V, self.vref + WINDOW_V)
        names = [f"handoff{next(steps):02d}" for _ in range(2)]
        with ThreadPoolExecutor(max_workers=2) as pool:
            found.update(zip((low, high), pool.map(run, (low, high), names)))
        try:
            vc, f = measure.regula_falsi(at, low, high, TARGET, HANDOFF_TOLERANCE * TARGET)
        except measure.MeasureError as error:
            if "bracketed" not in str(error):
                raise
            log("hand-off V_C outside the bracket, searching the whole window")
            vc, f = measure.regula_falsi(at, self.vref - WINDOW_V, self.vref + WINDOW_V,
                                         TARGET, HANDOFF_TOLERANCE * TARGET)
        return vc, f, states[vc]

    # ------------------------------------------------------------------------
    # Settling run
    # ------------------------------------------------------------------------

    def preset_state(self, vc0, vg):
        """Filter nodes at V_ref, V_C and vc_int at the preset, the virtual ground at vg."""
        return {"vctrl": self.vref, "cp_out": self.vref, "c2": self.vref,
                "vc_int": vc0, "vc": vc0, "xscint.vg": vg}

    def settle_deck(self, name, band, vc0, kof, koc, vg, pump_on, error, stop,
                    divide=DIVIDE, f0=None):
        """A run of the fitted oscillator and divider from a start error (fb late > 0).

        An early fb must reach the PFD before the reference does, so the reference
        starts one period late for a negative error and the PFD pairs the edges as meant."""
        ic = self.preset_state(vc0, vg)
        ic.update({node: level * self.vdd for node, level in DECISIONS_CLEAR})
        ic.update({node: self.vdd for node in PFD_IDLE})
        return self.simulate("settle.sp", name, dict(
            F0=f0 or divide * FREF, FLOCK=divide * FREF, KOF=kof, KOC=koc, VCTRL0=self.vref,
            VC0=vc0,
            N=divide, FREF=FREF, PHASE0=0.0 - error * FREF, REFDELAY=reference_delay(error),
            CPEN="{vdd}" if pump_on else "0",
            CIN_FINE="20f", CIN_COARSE="150f",
            IC=" ".join(f"v({node})={value:.6f}" for node, value in ic.items()),
            STOP=stop, MAXSTEP="250p"))

    def integrator_vg(self, band, vc0, kof, koc, divide=DIVIDE, name="integrator", f0=None):
        """The integrator amplifier's input while it runs, at the quiet point of a cycle.

        Switching and comparator kick-back hold it some tenths of a millivolt above its
        static level. Started at the static level, vc_int would step by the difference
        when the run begins, a frequency step of about 0.1%."""
        stop = INTEGRATOR_CYCLES * PERIOD
        path, _ = self.settle_deck(name, band, vc0, kof, koc, self.vref, False, 0.0, stop, divide,
                                   f0=f0)
        t, v = measure.read_wrdata(path, SETTLE_VECTORS)
        if t[-1] < stop - QUIET_S:
            raise RuntimeError(f"{name}: the run ended early")
        return float(np.interp(stop - QUIET_S, t, v["vg"]))

    def settle(self, band, vc0, kof, koc, vg, f0, stop=SETTLE_STOP_S, name="settle"):
        path, seconds = self.settle_deck(name, band, vc0, kof, koc, vg, True,
                                         PHASE_ERROR_S, stop, f0=f0)
        t, v = measure.read_wrdata(path, SETTLE_VECTORS)
        ref = measure.crossings(t, v["ref"], self.vref)
        fb = measure.crossings(t, v["fb"], self.vref)
        times, errors = measure.phase_errors(ref, fb, PERIOD)

        # State while the reference is low, away from the pump and sampling edges
        quiet = t[-1] - QUIET_S
        final = {node: float(np.interp(quiet, t, v[node]))
                 for node in ("vctrl", "cp_out", "c2", "vc", "vc_int")}
        final["xscint.vg"] = float(np.interp(quiet, t, v["vg"]))
        units = cs_states(t, v, times, self.vref)
        return times, errors, final, units, seconds

    # ------------------------------------------------------------------------
    # Whole loop on transistors
    # ------------------------------------------------------------------------

    def closed(self, name, band, ic, ring, ref_edges, pump_on, stop, probes=(),
               maxstep="10p", hold=None):
        pfd = re.search(r"^\.subckt\s+pfd\s.*?^\.ends", Path(self.netlist).read_text(),
                        re.M | re.S | re.I)
        for node in PFD_IDLE:
            if not pfd or not re.search(rf"\s{node.split('.')[-1]}\s", pfd.group(0)):
                raise RuntimeError(f"{name}: the PFD has no node {node}")
        ic = dict(ic, **{node: self.vdd for node in PFD_IDLE})
        ic.update({node: level * self.vdd for node, level in DECISIONS_CLEAR})
        conditions = [f"v(xdut.{node})={value:.6g}" for node, value in ic.items()]
        conditions += [f"v({node if node == 'clk_out' else 'xdut.' + node})={value:.6g}"
                       for node, value in ring.items()]
        path, seconds = self.simulate("closed.sp", name, dict(
            self.control_bits(band), REF_PWL=reference_pwl(ref_edges, self.vdd, stop),
            CPEN="{vdd}" if pump_on else "0", IC=" ".join(conditions),
            STOP=stop, MAXSTEP=maxstep, PROBES=" ".join(vector for _, vector in probes),
            HOLD="" if hold is None else "\n".join(
                f"vhold_{node} xdut.{node} 0 {value:.6f}" for node, value in hold.items())))
        names = ["ref", "fb", "clk_out", "vctrl", "vc", "isup"] + [name for name, _ in probes]
        t, v = measure.read_wrdata(path, names)
        return t, v, seconds

    def pilot(self, name, band, ic, ring, vctrl, vc):
        """The whole transistor loop held open: reference low, pump off, V_ctrl and V_C
        held by sources. Its steady frequency, waveforms and run time."""
        hold = {"vctrl": vctrl, "vc": vc}
        ic = dict(ic, vctrl=vctrl, vc=vc, vc_int=vc + ic["vc_int"] - ic["vc"])
        t, v, seconds = self.closed(name, band, ic, ring, [], False, PILOT_S, HOLD_PROBES,
                                    hold=hold)
        try:
            f, _ = measure.steady_frequency(measure.crossings(t, v["clk_out"], self.vref),
                                            CHAIN_START_S, CHAIN_WINDOW_S, CHAIN_TOLERANCE)
        except measure.MeasureError as error:
            raise RuntimeError(f"{name}: {error}") from error
        log(f"run {name} at V_C {vc:.5f} V, V_ctrl {vctrl:.5f} V: {f / 1e6:.4f} MHz, "
            f"V_ctrl source {1e9 * float(np.mean(v['ihold'][t > CHAIN_START_S])):.2f} nA")
        return f, t, v, seconds

    def handoff_closed(self, band, ic, ring, vctrl, guess):
        """V_C for 1.0 GHz on the whole transistor loop held open at the settled V_ctrl.

        Three pilots about the chain's hand-off V_C give a line, and each further pilot,
        at the line's root, adds a point until one lands within the tolerance."""
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            futures = {vc: pool.submit(self.pilot, f"handoff_pilot{index}", band, ic, ring,
                                       vctrl, vc)
                       for index, vc in enumerate((guess - HANDOFF_STEP_V, guess,
                                                   guess + HANDOFF_STEP_V))}
            points = {vc: future.result() for vc, future in futures.items()}
        offset = (points[guess][0] - TARGET) / TARGET
        for index in range(HANDOFF_ROUNDS):
            nearest = sorted(points, key=lambda vc: abs(points[vc][0] - TARGET))[:3]
            slope, intercept = np.polyfit(nearest, [points[vc][0] for vc in nearest], 1)
            vc = (TARGET - intercept) / slope
            if not self.vref - WINDOW_V < vc < self.vref + WINDOW_V:
                raise RuntimeError(f"the closed-loop hand-off V_C {vc:.4f} V leaves the window")
            points[vc] = self.pilot(f"pilot{index}", band, ic, ring, vctrl, vc)
            if abs(points[vc][0] - TARGET) <= CHAIN_TOLERANCE * TARGET:
                return vc, offset, points[vc]
        raise RuntimeError(f"no closed-loop hand-off V_C within {CHAIN_TOLERANCE:.0e} after "
                           f"{HANDOFF_ROUNDS} pilots")


def band_probes(low, high, count=BAND_PROBES):
    """Bands that split [low, high] into count + 1 parts, each probed at once."""
    return sorted({low + (high - low) * index // (count + 1) for index in range(1, count + 1)})


def band_bounds(frequencies, target, bands=16):
    """The first band at or below the target, the last one if none is.

    `frequencies` runs a list of bands at once. Each stage narrows the span as a
    binary search would in log2(BAND_PROBES + 1) stages."""
    low, high = 0, bands - 1
    while low < high:
        probes = band_probes(low, high)
        found = frequencies(probes)
        if len(found) != len(probes):
            raise RuntimeError(f"{len(found)} frequencies for {len(probes)} bands")
        for band, f in zip(probes, found):
            if f > target:
                low = band + 1
            else:
                high = band
                break
    return low, high


def reference_delay(error):
    """Start of the settling deck's reference for a start error (fb late > 0)."""
    return PERIOD if error < 0 else 0.0


def cs_states(t, v, ref_edges, vref):
    """Sampling capacitance in Cs units in each cycle, read from the three decisions."""
    used = []
    for edge in ref_edges:
        index = min(np.searchsorted(t, edge + PERIOD / 4), len(t) - 1)
        used.append(1 + 2 * sum(int(v[f"en{k}"][index] > vref) for k in (1, 2, 3)))
    return used


def decision_widths(errors):
    """Width of the phase-error pulse that each cycle's decisions answer.

    The decisions load at the reference edge, so an early fb's pulse, which ends there,
    sets the cycle it ends in, and a late fb's pulse sets the next one."""
    widths = []
    previous = 0.0
    for error in errors:
        widths.append(max(-min(error, 0.0), max(previous, 0.0)))
        previous = error
    return widths


def sampling_capacitance(t, v, ref_edges, errors, vref):
    """Cs in use in each cycle, and the Cs that the last phase-error pulse calls for.

    A width within the delay cells' tolerance of a threshold may go either way, so such
    a cycle has no expectation."""
    used = cs_states(t, v, ref_edges, vref)
    expected = []
    for width in decision_widths(errors):
        near = any(abs(width - w) < WIDTH_MARGIN * w for w in WIDTHS_S)
        expected.append(None if near else 1 + 2 * sum(int(width > w) for w in WIDTHS_S))
    return used, expected


def flag_samples(t, perr, ref_edges, vdd):
    """perr as the logic registers it for each cycle, one fewer than the edges given.

    The flag reloads half a cycle after the decisions, so the sample at edge k + 1
    answers the decisions of cycle k. A sample that perr crosses mid-supply within the
    flip-flop's setup and hold is None."""
    ref_edges = measure.edge_times(ref_edges, "reference")
    if ref_edges.size < 2:
        raise measure.MeasureError("perr samples need two or more reference edges")
    return measure.sampled_levels(t, perr, ref_edges[1:], vdd / 2, SAMPLE_SETUP_S,
                                  SAMPLE_HOLD_S)


def flag_expected(errors):
    """perr that each cycle's phase error calls for: 1 above the first delay tap, 0 below,
    None within the delay cells' tolerance of it."""
    tap = WIDTHS_S[0]
    return [None if abs(width - tap) < WIDTH_MARGIN * tap else int(width > tap)
            for width in decision_widths(errors)]


def control_move(t, value, before):
    """Change of a control voltage from the time `before` to the end of the run."""
    t = np.asarray(t, dtype=float)
    value = np.asarray(value, dtype=float)
    if t.size < 2 or value.shape != t.shape:
        raise measure.MeasureError("a control move needs a waveform")
    if not t[0] <= before < t[-1]:
        raise measure.MeasureError("the control's starting time lies outside the run")
    return float(value[-1] - np.interp(before, t, value))


def reference_pwl(edges, vdd, stop, edge=100e-12):
    """Rising edges crossing mid-supply at `edges`, high for half the gap to the next edge,
    at most 10 ns."""
    points = [(0.0, 0.0)]
    edges = list(edges)
    for index, crossing in enumerate(edges):
        rise = crossing - edge / 2
        after = edges[index + 1] if index + 1 < len(edges) else crossing + PERIOD
        high = min(PERIOD / 2, (after - crossing) / 2)
        points += [(rise, 0.0), (rise + edge, vdd), (rise + high, vdd), (rise + high + edge, 0.0)]
    points.append((stop, 0.0))
    return " ".join(f"{t:.5e} {v:.4f}" for t, v in points)


# ----------------------------------------------------------------------------
# Bench
# ----------------------------------------------------------------------------

def gains(bench, band, vc0, start, prefix=""):
    """Kof and Koc around the preset, from four chain runs."""
    with ThreadPoolExecutor(max_workers=4) as pool:
        fine_up = pool.submit(bench.chain, f"{prefix}kof_up", band, vc0, bench.vref + 0.05, start)
        fine_down = pool.submit(bench.chain, f"{prefix}kof_down", band, vc0, bench.vref - 0.05,
                                start)
        coarse_up = pool.submit(bench.chain, f"{prefix}koc_up", band, vc0 + 0.01, None, start)
        coarse_down = pool.submit(bench.chain, f"{prefix}koc_down", band, vc0 - 0.01, None, start)
        kof = (fine_up.result()[0] - fine_down.result()[0]) / 0.1
        koc = (coarse_up.result()[0] - coarse_down.result()[0]) / 0.02
    return kof, koc


def preset(bench, band):
    """V_C, centre frequency and gains of the fitted oscillator in the searched band, and
    the chain's state at the preset."""
    vc0, f0, start = bench.bisect_vc(band)
    log(f"preset band {band}, V_C {vc0:.4f} V, {f0 / 1e6:.4f} MHz (run bisect)")
    figure("preset_band", band, "band search")
    figure("preset_vc_v", vc0, "bisect")

    kof, koc = gains(bench, band, vc0, start)
    figure("kof_mhz_per_v", kof / 1e6, "kof_up and kof_down")
    figure("koc_mhz_per_v", koc / 1e6, "koc_up and koc_down")
    return vc0, f0, kof, koc, start


def divided_check(bench, band, vc0, f0, start):
    """The divider's output at the preset, and the chain's state at its end."""
    f_divided, state = bench.chain("divided", band, vc0, None, start, True, CHAIN_DIVIDED_S)
    preset_error = 100 * (f_divided - TARGET) / TARGET
    figure("preset_error_pct", preset_error, "divided (divider output)")

    # The fitted oscillator runs at the chain's own steady frequency at the preset
    figure("fit_center_error_pct", abs(100 * (f_divided - f0) / f0),
           "divided against the fitted centre from bisect")
    return preset_error, state


def alignment(t, v, vref, name):
    """Divided-clock edges of a pilot, and the first one after start-up.

    Nothing moves the controls in a pilot, so the ten-cycle runs, fed reference edges
    at these times from the same start, repeat its edges."""
    fb = measure.crossings(t, v["fb"], vref)
    later = fb[fb >= ALIGN_AFTER_S]
    if len(later) == 0:
        raise RuntimeError(f"{name}: no divided edge after start-up")
    return fb, later[0]


def reference_edges(fb, anchor_fb, offset, count):
    """Reference edges on every divided edge before the anchor, then `offset` early from it."""
    edges = []
    for edge in fb[fb < anchor_fb - 1e-9]:
        if edge > 1e-9 and (not edges or edge - edges[-1] > 2e-9):
            edges.append(float(edge))
    return edges + [anchor_fb - offset + index * PERIOD for index in range(count)]


def fit_gains(bench, band, vctrl, vc, start, visited, kof, koc, centre):
    """Chords of the chain's tuning from the lock point to each end of the visited V_ctrl
    and V_C, over the fitted Kof and Koc. `centre` is the lock point's own run."""
    low, high = visited["vctrl"]
    coarse_low, coarse_high = visited["vc"]
    coarse_low = min(coarse_low, vc - FIT_VC_SPAN_V)
    coarse_high = max(coarse_high, vc + FIT_VC_SPAN_V)
    log(f"visited V_ctrl {low:.4f} to {high:.4f} V, V_C {visited['vc'][0]:.5f} to "
        f"{visited['vc'][1]:.5f} V; chords to V_C {coarse_low:.5f} and {coarse_high:.5f} V")
    points = {"centre": (vctrl, vc), "kof_low": (low, vc), "kof_high": (high, vc),
              "koc_low": (vctrl, coarse_low), "koc_high": (vctrl, coarse_high)}
    with ThreadPoolExecutor(max_workers=RUNS) as pool:
        futures = {name: pool.submit(bench.chain, f"fit_{name}", band, point[1], point[0], start)
                   for name, point in points.items() if name != "centre"}
        f = {name: future.result()[0] for name, future in futures.items()}
    f["centre"] = centre.result()[0]
    for name, fitted, index in (("kof", kof, 0), ("koc", koc, 1)):
        for side in ("low", "high"):
            key = f"{name}_{side}"
            chord = (f[key] - f["centre"]) / (points[key][index] - points["centre"][index])
            figure(f"fit_{key}_ratio", chord / fitted, f"fit_{key} and fit_centre")


def case_tag(divide, error):
    return f"n{divide}_{'p' if error > 0 else 'm'}{abs(error) * 1e9:.0f}"


def ratio_preset(bench, divide):
    """Band, V_C, centre frequency, gains and integrator input of the fitted oscillator
    at another ratio."""
    target = divide * FREF
    band = bench.band_search(target)
    vc0, f0, start = bench.bisect_vc(band, target, f"n{divide}_")
    kof, koc = gains(bench, band, vc0, start, f"n{divide}_")
    log(f"N {divide}: band {band}, V_C {vc0:.4f} V, {f0 / 1e6:.2f} MHz, Kof "
        f"{kof / 1e6:.0f} MHz/V, Koc {koc / 1e6:.0f} MHz/V (runs n{divide}_*)")
    vg = bench.integrator_vg(band, vc0, kof, koc, divide, f"n{divide}_integrator", f0)
    return band, vc0, f0, kof, koc, vg


def large_error_case(bench, divide, band, vc0, kof, koc, vg, error, f0):
    """One settling run from a large phase error: PFD widths and convergence.

    Returns the verdict and the run's reference and divided edges."""
    name = f"case_{case_tag(divide, error)}"
    path, _ = bench.settle_deck(name, band, vc0, kof, koc, vg, True, error, CASE_STOP_S,
                                divide, f0)
    t, v = measure.read_wrdata(path, SETTLE_VECTORS)
    ref = measure.crossings(t, v["ref"], bench.vref)
    fb = measure.crossings(t, v["fb"], bench.vref)
    errors = measure.tracked_errors(ref, fb, error)
    if errors.size <= CASE_CYCLES:
        raise RuntimeError(f"{name}: {errors.size} reference cycles, too few to judge")
    windows = [(max(t[0], min(edge, edge + e) - 1e-9), min(t[-1], max(edge, edge + e) + 2e-9))
               for edge, e in zip(ref[:CASE_CYCLES], errors[:CASE_CYCLES])]
    up = measure.pulse_widths(t, v["up"], bench.vdd, windows)
    down = measure.pulse_widths(t, v["dn"], bench.vdd, windows)
    wrong = measure.widths_follow_errors(errors[:CASE_CYCLES], up, down, CASE_WIDTH_TOLERANCE,
                                         CASE_WIDTH_FLOOR_S, CASE_RESET_MAX_S)
    final = float(errors[-1])
    overshoot = float(np.max(np.abs(errors))) - abs(error)
    passes = not wrong and abs(final) < CASE_FINAL_S and overshoot < CASE_OVERSHOOT_S
    for index in range(CASE_CYCLES):
        log(f"{name} cycle {index + 1}: phase error {errors[index] * 1e9:.2f} ns, "
            f"UP {up[index] * 1e9:.2f} ns, DN {down[index] * 1e9:.2f} ns")
    verdict = "passes" if passes else (
        f"fails: widths off in cycles {[index + 1 for index in wrong]}, "
        f"final error {final * 1e9:.2f} ns, largest beyond the start {overshoot * 1e9:.2f} ns")
    log(f"{name} (N {divide}, initial error {error * 1e9:+.0f} ns) {verdict}; "
        f"final error {final * 1e12:.0f} ps after {CASE_STOP_S * 1e6:.0f} us")
    return passes, ref, fb


def large_error_cases(bench, presets, parameters):
    """Settling runs from +-6 and +-12 ns at N = 16 and N = 20, failures counted, then the
    model against each run. `presets` and `parameters` may still be running."""
    jobs = {}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        for divide in sorted(CASE_DIVIDES, reverse=True):
            preset = presets[divide]
            band, vc0, f0, kof, koc, vg = (preset.result() if isinstance(preset, Future)
                                           else preset)
            for error in CASE_ERRORS_S:
                jobs[case_tag(divide, error)] = (divide, band, vc0, vg, error, pool.submit(
                    large_error_case, bench, divide, band, vc0, kof, koc, vg, error, f0))
        runs = {tag: job[:5] + job[5].result()[1:] for tag, job in jobs.items()}
        failures = [tag for tag, job in jobs.items() if not job[5].result()[0]]
    log(f"large-error cases failing: {failures if failures else 'none'}")
    figure("large_error_failures", len(failures), "case_*")

    params_path = parameters.result()
    errors = {}
    for tag, (divide, band, vc0, vg, error, ref, fb) in runs.items():
        errors[f"case_{tag}"] = case_against_model(bench, params_path, tag, divide, band, vc0,
                                                   vg, error, ref, fb)
    return errors


def model_edges(params_path, workdir, initial, ref_edges, divide, band, name):
    """Reference and divided edges of the model fed the given reference edges."""
    import model_run

    workdir.mkdir(parents=True, exist_ok=True)
    edges = measure.edge_times(ref_edges, "reference")
    edge_file = workdir / f"edges_{name}.txt"
    edge_file.write_text("".join(f"{edge:.15e}\n" for edge in edges))
    names = {"vctrl": "vctrl0", "c2": "c20", "cp_out": "cp_out0", "vc_int": "vc_int0",
             "vc": "vc0", "phase0_s": "phase0_s"}
    plusargs = {names[key]: float(value) for key, value in initial.items()}
    plusargs.update({"divide": divide, "band": band, "edges": edge_file.name,
                     "count": edges.size})
    try:
        lines = model_run.run_tb(model_run.BENCHES / "step.sv", params_path, workdir, plusargs)
    finally:
        edge_file.unlink(missing_ok=True)
    ref, fb, _ = model_run.parse_edges(lines)
    if ref.size != edges.size:
        raise RuntimeError(f"model {name}: {ref.size} of {edges.size} reference edges")
    return ref, fb


def case_against_model(bench, params_path, tag, divide, band, vc0, vg, error, ref, fb):
    """The model from a larger-error run's start and reference edges, both runs' phase
    errors tracked from the start error; the relative rms error over the run."""
    import model_run

    values = model_run.read_params(params_path)
    vc = model_run.lock_vc(values, band, divide * FREF, bench.vref)
    initial = dict(bench.preset_state(vc0, vg), vc=vc, vc_int=vc)
    del initial["xscint.vg"]
    transistor = measure.tracked_errors(ref, fb, error)
    initial["phase0_s"] = float(transistor[0])
    model_ref, model_fb = model_edges(params_path, bench.dir / "model_runs", initial,
                                      ref + (PERIOD - ref[0]), divide, band, f"case_{tag}")
    transistor, model, relative = measure.tracked_model_error(
        ref, fb, model_ref, model_fb, error, CASE_STOP_S, SETTLE_WINDOW_S)
    log(f"case_{tag} phase errors in ns, first {CASE_CYCLES} cycles: transistors "
        + " ".join(f"{e * 1e9:.2f}" for e in transistor[:CASE_CYCLES]) + ", model "
        + " ".join(f"{e * 1e9:.2f}" for e in model[:CASE_CYCLES]))
    figure("model_error_pct", 100 * relative, f"case_{tag} against the model")
    return relative


def worst_comparison(errors):
    """The comparison with the largest error, and its error."""
    if not errors:
        raise RuntimeError("no model comparison to pick from")
    for name, value in errors.items():
        if not np.isfinite(value):
            raise RuntimeError(f"model against {name} gives {value}")
    name = max(errors, key=errors.get)
    return name, errors[name]


def full(bench):
    """The whole transistor loop and the settling run from the same start, compared."""
    band = bench.band_search()
    vc0, f0, kof, koc, start = preset(bench, band)
    _, ring = divided_check(bench, band, vc0, f0, start)
    vg = bench.integrator_vg(band, vc0, kof, koc, f0=f0)
    figure("integrator_offset_mv", (vg - bench.vref) * 1e3, "integrator")
    ic = bench.preset_state(vc0, vg)
    _, t, v, _ = bench.pilot("full_pilot", band, ic, ring, bench.vref, vc0)
    fb, anchor_fb = alignment(t, v, bench.vref, "full_pilot")
    # The settling deck's first reference edge crosses mid-supply 50 ps into its run
    # while its fb is 2 ns in, so its phase error starts 50 ps short of 2 ns
    start_error = PHASE_ERROR_S - REF_MIDPOINT_S
    anchor = anchor_fb - start_error
    edges = reference_edges(fb, anchor_fb, start_error, int(FULL_STOP_S / PERIOD) + 1)

    # Fitted settling run beside the whole transistor run
    with ThreadPoolExecutor(max_workers=1) as side:
        fitted = side.submit(bench.settle, band, vc0, kof, koc, vg, f0, FULL_STOP_S,
                             "full_settle")
        t, v, seconds = bench.closed("full", band, ic, ring, edges, True, anchor + FULL_STOP_S)
        settle_times, settle_errors, settle_final, _, _ = fitted.result()

    ref = measure.edges_between(measure.crossings(t, v["ref"], bench.vref), anchor - 1e-9,
                                anchor + FULL_STOP_S)
    times, errors = measure.phase_errors(ref, measure.crossings(t, v["fb"], bench.vref), PERIOD)
    comparison = compare_runs(times - anchor, errors, settle_times - settle_times[0],
                              settle_errors, FULL_AFTER_S)
    figure("full_cycle_difference_ps", comparison["worst"] * 1e12,
           f"full against full_settle, cycles after {FULL_AFTER_S * 1e6:.0f} us")
    figure("full_cycles_over_limit", comparison["over"],
           f"full against full_settle, cycles after {FULL_AFTER_S * 1e6:.0f} us beyond "
           f"{FULL_CYCLE_LIMIT_S * 1e12:.0f} ps")

    # Controls at the same quiet point of the last cycle
    quiet = anchor + FULL_STOP_S - QUIET_S - REF_MIDPOINT_S
    for node in ("vctrl", "vc"):
        transistor = float(np.interp(quiet, t, v[node]))
        figure(f"full_{node}_difference_mv", 1e3 * (transistor - settle_final[node]),
               f"full against full_settle at {FULL_STOP_S * 1e6:.0f} us")
        log(f"{node} at {FULL_STOP_S * 1e6:.0f} us: {transistor:.5f} V on transistors, "
            f"{settle_final[node]:.5f} V in the settling run")
    last = times >= times[-1] - SETTLE_WINDOW_S
    figure("full_static_phase_ps", abs(float(np.mean(errors[last]))) * 1e12, "full, last 0.5 us")
    figure("full_settle_static_phase_ps",
           abs(float(np.mean(settle_errors[settle_times >= settle_times[-1] - SETTLE_WINDOW_S])))
           * 1e12, "full_settle, last 0.5 us")

    # Cycle by cycle record for the lock transient plot, controls at each quiet point
    ts, vs = measure.read_wrdata(bench.dir / "full_settle.dat", SETTLE_VECTORS)
    with open(bench.dir / "full_compare.csv", "w") as record:
        record.write("time_s,transistor_error_s,settle_error_s,transistor_vctrl_v,"
                     "settle_vctrl_v,transistor_vc_v,settle_vc_v\n")
        for index in range(comparison["cycles"]):
            own = times[index] + PERIOD - QUIET_S
            other = settle_times[index] + PERIOD - QUIET_S
            row = [times[index] - anchor, errors[index], settle_errors[index]]
            for node in ("vctrl", "vc"):
                row += [np.interp(own, t, v[node]), np.interp(other, ts, vs[node])]
            record.write(",".join(f"{value:.7g}" for value in row) + "\n")
    log(f"run full took {seconds / 60:.1f} min")
    return 0


def compare_runs(times, errors, other_times, other_errors, after):
    """Cycle by cycle difference of two runs' phase errors, each cycle's time counted
    from its own run's first reference edge. The largest difference after `after`, the
    cycles beyond FULL_CYCLE_LIMIT_S there, and the cycles compared."""
    times = measure.edge_times(times, "first run")
    other_times = measure.edge_times(other_times, "second run")
    errors = measure.edge_times(errors, "first run's error")
    other_errors = measure.edge_times(other_errors, "second run's error")
    if times.shape != errors.shape or other_times.shape != other_errors.shape:
        raise measure.MeasureError("each run needs one error a cycle")
    cycles = min(times.size, other_times.size)
    if cycles == 0 or np.any(np.abs(times[:cycles] - other_times[:cycles]) > PERIOD / 4):
        raise measure.MeasureError("the two runs' reference edges do not pair up")
    late = times[:cycles] >= after
    if not np.any(late):
        raise measure.MeasureError("no cycle after the comparison's start")
    difference = np.abs(errors[:cycles] - other_errors[:cycles])[late]
    return {"worst": float(np.max(difference)),
            "over": int(np.count_nonzero(difference > FULL_CYCLE_LIMIT_S)),
            "cycles": cycles}


# ----------------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------------

def model_parameters(bench):
    """Model parameters measured at this corner, written to the run folder.

    The loop and model benches of one sign-off run need the same parameters at each
    corner. Their store lies beside the benches' folders in the run's own folder,
    which every run empties first: the first bench measures, the other takes its files
    (params.py, One measurement a corner)."""
    import params

    path = bench.dir / "model.params"
    key = params.inputs_key(bench.header, bench.netlist, bench.vdd, bench.corner,
                            params.simulator_version())
    with params.store_entry(bench.dir.parents[1] / PARAMS_STORE, key) as entry:
        if params.stored(entry):
            params.take(entry, bench.dir)
            log(f"model parameters taken from {entry}, measured by the other bench of this "
                f"run at this corner from the same inputs (key {key}); its decks and logs "
                "are in that bench's folder")
        else:
            values, lock = params.measure(bench.dir, bench.header, bench.netlist, bench.vdd,
                                          bench.corner, bench.slots)
            params.write(values, path, bench.corner)
            params.write_lock(lock, bench.dir / "lock.params", bench.corner)
            params.put(bench.dir, entry)
            log(f"model parameters measured here and stored as {entry} (key {key})")
    log(f"model parameters in {path.name}, lock-point gains in lock.params")
    return path


def model_only(bench):
    import model_bench
    import model_run
    import params

    # The parameter decks are the whole bench here, so they need not wait for a
    # critical path
    bench.slots.open()
    path = model_parameters(bench)
    values = model_run.read_params(path)
    params.report(values)

    def far_columns():
        temperature, far = params.far_band_columns(bench.dir, bench.header, bench.netlist,
                                                   bench.vdd, values["vref"])
        log(f"band search at the far ends of the temperature range from {temperature:g} C: "
            + ", ".join(f"{t:g} C" for t in far))
        return far

    def preset_levels():
        return params.preset_levels(bench.dir, bench.header, bench.netlist, bench.corner,
                                    bench.dir / "preset_start.table")

    # The far columns and the preset levels run beside the model's parts that do not
    # need them
    with ThreadPoolExecutor(max_workers=2) as beside:
        far = beside.submit(far_columns)
        levels = beside.submit(preset_levels)
        return model_bench.run_model(bench.dir, path, bench.corner, bench.dir / "lock.params",
                                     far, levels)


def finite_or_fail(values, run):
    """The values as an array; a value that is not finite stops with its run and cycle."""
    values = np.asarray(values, dtype=float)
    bad = np.nonzero(~np.isfinite(values))[0]
    if bad.size:
        raise RuntimeError(f"model against {run}: cycle {bad[0] + 1} gives {values[bad[0]]}, "
                           "not a phase error")
    return values


def model_at_lock(values, band, state, run):
    """The state with V_C and vc_int moved to where the model's tables give 1.0 GHz.

    The tables are read at a few V_C points, so the model's lock V_C differs from the
    transistors' by about a millivolt, which alone would pull the frequency."""
    import model_run

    vc = model_run.lock_vc(values, band, TARGET, state["vctrl"])
    log(f"model lock V_C {vc:.5f} V against {state['vc']:.5f} V on the transistors "
        f"(run {run})")
    return dict(state, vc=vc, vc_int=vc)


def settle_against_model(bench, parameters, band, settle_run):
    """model_error_pct against the settling run, once the parameters are there."""
    import model_run

    params_path = parameters.result()
    values = model_run.read_params(params_path)

    # Same start, same reference edges moved to start one period in
    times, transistor, initial = settle_run
    shift = PERIOD - times[0]
    records = model_run.step_run(params_path, bench.dir / "model_runs",
                                 dict(model_at_lock(values, band, initial, "settle"),
                                      phase0_s=transistor[0]),
                                 list(times + shift), DIVIDE, band)
    model = finite_or_fail([record["error_s"] for record in records], "settle (model)")
    transistor = finite_or_fail(transistor, "settle (transistors)")
    if len(model) != len(transistor):
        raise RuntimeError(f"the model gave {len(model)} of {len(transistor)} settling cycles")
    error = measure.settle_error(times, transistor, model, COMPARE_WINDOW_S, SETTLE_WINDOW_S)
    figure("model_error_pct", 100 * error, "settle against the model")
    return error


def model_comparison(bench, params_path, band, steps, others):
    """model_error_pct and model_cs_mismatches against the step runs. `others` holds the
    comparisons already made and printed."""
    import model_run

    workdir = bench.dir / "model_runs"
    values = model_run.read_params(params_path)
    errors = {}

    # Step runs: raw over their ten cycles, from the same state and edges
    mismatches = 0
    for case, (edges, anchor_fb, phase0, step_errors, used, state) in steps.items():
        shift = PERIOD - anchor_fb
        records = model_run.step_run(params_path, workdir,
                                     dict(model_at_lock(values, band, state, f"ten_{case}"),
                                          phase0_s=phase0),
                                     [edge + shift for edge in edges], DIVIDE, band,
                                     paired=True)
        picked = records[1:1 + len(step_errors)]
        if len(picked) != len(step_errors):
            raise RuntimeError(f"the model gave {len(picked)} of {len(step_errors)} {case} cycles")
        step_errors = finite_or_fail(step_errors, f"ten_{case} (transistors)")
        model = measure.unwrap_errors(
            finite_or_fail([record["error_s"] for record in picked], f"ten_{case} (model)"),
            PERIOD, step_errors[0])
        errors[f"ten_{case}"] = measure.relative_rms(step_errors, model)
        units = [record["cs_units"] for record in picked]
        mismatches += sum(1 for a, b in zip(used, units) if a != b)
        log(f"model {case} step phase errors in ps: " + " ".join(f"{e * 1e12:.0f}" for e in model))
        log(f"model {case} step sampling capacitance in Cs: {units}, transistors {used}")

    for name, error in errors.items():
        figure("model_error_pct", 100 * error, f"{name} against the model")
    figure("model_cs_mismatches", mismatches, "ten_late and ten_early against the model")
    worst, error = worst_comparison(dict(others, **errors))
    log(f"model comparisons made: {len(others) + len(errors)}, worst {worst} at "
        f"{100 * error:.1f}%")


# ----------------------------------------------------------------------------
# Loop bench
# ----------------------------------------------------------------------------

def main():
    bench = Bench()
    started = time.monotonic()
    log(f"corner {bench.corner}, {bench.vdd} V, N {DIVIDE}, target {TARGET / 1e6:.0f} MHz")
    if "--full" in sys.argv[1:]:
        return full(bench)
    if "--model" in sys.argv[1:]:
        return model_only(bench)

    # Side work: the model's parameters, the other ratio's preset for the larger-error
    # cases, the divided run. It starts with the settling run.
    bench.chain_nodes()
    aside = bench.aside()
    side = ThreadPoolExecutor(max_workers=4)
    parameters = side.submit(model_parameters, aside)
    typical = bench.corner == "tt"

    # The other ratio's preset runs on the critical path's priority, so that its
    # larger-error cases start beside the settling run; its search follows this one's
    band = bench.band_search()
    presets = {divide: side.submit(ratio_preset, bench, divide)
               for divide in CASE_DIVIDES if typical and divide != DIVIDE}
    vc0, f0, kof, koc, preset_start = preset(bench, band)
    divided = side.submit(divided_check, aside, band, vc0, f0, preset_start)
    vg = bench.integrator_vg(band, vc0, kof, koc, f0=f0)
    figure("integrator_offset_mv", (vg - bench.vref) * 1e3, "integrator")
    # This ratio's cases start from the settling run's own preset and integrator input
    presets[DIVIDE] = (band, vc0, f0, kof, koc, vg)
    large_cases = side.submit(large_error_cases, aside, presets, parameters) if typical else None

    # Settling run, fitted oscillator and divider, with the side work beside it
    start = bench.preset_state(vc0, vg)
    del start["xscint.vg"]
    bench.slots.open()
    times, errors, final, units, settle_s = bench.settle(band, vc0, kof, koc, vg, f0)
    settle_model = side.submit(settle_against_model, aside, parameters, band,
                               (times, errors, start))
    drift, spread, settled = measure.settles(times, errors, SETTLE_WINDOW_S,
                                             SETTLE_DEVIATION_WINDOW_S, SETTLE_DRIFT_S)
    last = times >= times[-1] - SETTLE_WINDOW_S
    static_phase = float(np.mean(errors[last]))
    figure("settle_drift_ps", drift * 1e12, "settle")
    figure("settle_deviation_ps", spread * 1e12, "settle, last 2 us")
    figure("static_phase_ps", abs(static_phase) * 1e12, "settle")
    if not settled:
        log("the settling run has not settled, its static phase is given all the same")
    log(f"run settle took {settle_s / 60:.1f} min")
    # The first cycle's decisions come from the operating point, not from a pulse
    last_units = [u for u, keep in zip(units, last) if keep]
    figure("settle_cs_max", max(units[1:]), "settle")
    figure("settle_cs_extra_cycles", sum(1 for u in last_units if u > 1), "settle, last 0.5 us")
    log(f"settled state: " + ", ".join(f"{k} {v:.4f} V" for k, v in final.items()))
    fitted = f0 + kof * (final["vctrl"] - bench.vref) + koc * (final["vc"] - vc0)
    log(f"the fitted oscillator gives {fitted / 1e6:.4f} MHz at the settled controls")

    # Hand-off: V_C for 1.0 GHz at the settled V_ctrl, first on the chain, then on the
    # whole loop held open, which also gives the reference edges
    preset_error, preset_chain = divided.result()
    vc_chain, _, ring = bench.handoff_vc(band, final["vctrl"], final["vc"], preset_chain)
    figure("chain_handoff_vc_v", vc_chain, "handoff")

    # The fit's own lock point runs beside the pilots
    beside = ThreadPoolExecutor(max_workers=1)
    centre = beside.submit(bench.chain, "fit_centre", band, vc_chain, final["vctrl"], ring)
    # vc_int keeps its settled distance from V_C, which the integrator's kick-back holds
    ripple = final["vc_int"] - final["vc"]
    ic = dict(final, vc=vc_chain, vc_int=vc_chain + ripple)
    vc_handoff, offset, (f_handoff, t, v, pilot_s) = bench.handoff_closed(
        band, ic, ring, final["vctrl"], vc_chain)
    figure("handoff_vc_v", vc_handoff, "pilot")
    figure("handoff_error_pct", 100 * (f_handoff - TARGET) / TARGET, "pilot")
    figure("chain_offset_pct", 100 * offset, "handoff_pilot1 against the chain")
    figure("chain_offset_mv", 1e3 * (vc_handoff - vc_chain), "pilot against handoff")
    ic = dict(final, vc=vc_handoff, vc_int=vc_handoff + ripple)
    pilot_fb, anchor_fb = alignment(t, v, bench.vref, "pilot")
    anchor = anchor_fb - static_phase
    log(f"the pilot projects {pilot_s * (FULL_STOP_S / PILOT_S) / 60:.0f} min for the "
        f"{FULL_STOP_S * 1e6:.0f} us run with every block on transistors")

    # Ten-cycle runs: locked, late and early steps
    base = reference_edges(pilot_fb, anchor_fb, static_phase, CYCLES + 2)
    first = len(base) - (CYCLES + 2)
    stop = anchor + (CYCLES + 1) * PERIOD + 2e-9

    def shifted(step):
        return [edge + (step if index > first else 0.0) for index, edge in enumerate(base)]

    cases = {"locked": 0.0, "late": -STEP_S, "early": STEP_S}
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {case: pool.submit(bench.closed, f"ten_{case}", band, ic, ring, shifted(step),
                                     True, stop + max(step, 0.0), TEN_PROBES)
                   for case, step in cases.items()}
        results = {case: future.result() for case, future in futures.items()}

    # Locked run: count, frequency, drift, power, spur
    t, v, _ = results["locked"]
    ref = measure.crossings(t, v["ref"], bench.vref)
    window = measure.edges_between(ref, anchor - 1e-9, stop)[:CYCLES + 1]
    clk = measure.crossings(t, v["clk_out"], bench.vref)
    counts = measure.counts_per_cycle(window, clk)
    inside = measure.edges_between(clk, window[0], window[-1])
    f_locked = measure.frequency(inside)
    frequency_error = 100 * (f_locked - TARGET) / TARGET
    keep = (t >= window[0]) & (t <= window[-1])
    power = -measure.time_average(t[keep], v["isup"][keep]) * bench.vdd
    spur = measure.spur_dbc(t[keep], v["clk_out"][keep], TARGET, FREF)
    locked_times, locked_errors = measure.phase_errors(
        window, measure.crossings(t, v["fb"], bench.vref), PERIOD)
    log(f"counts per reference cycle (run ten_locked): {counts}")
    log("locked phase errors in ps (run ten_locked): "
        + " ".join(f"{e * 1e12:.0f}" for e in locked_errors))
    figure("count_min", min(counts), "ten_locked")
    figure("count_max", max(counts), "ten_locked")
    figure("frequency_error_pct", frequency_error, "ten_locked")
    figure("locked_phase_ps", measure.worst_magnitude(locked_errors) * 1e12, "ten_locked")
    figure("static_phase_ps", abs(float(np.mean(locked_errors))) * 1e12, "ten_locked, mean")
    figure("locked_drift_ps", measure.drift(locked_times, locked_errors, CYCLES * PERIOD) * 1e12,
           "ten_locked")
    figure("locked_start_ps", abs(locked_errors[0] - static_phase) * 1e12,
           "ten_locked, first cycle against the settled static phase of settle")
    figure("power_mw", power * 1e3, "ten_locked")
    if len(window) != CYCLES + 1:
        raise RuntimeError(f"ten_locked: {len(window)} of {CYCLES + 1} reference edges")
    flags = flag_samples(t, v["perr"], window, bench.vdd)
    log(f"locked perr by cycle (run ten_locked): {flags}")
    figure("perr_locked_cycles", sum(1 for level in flags if level != 0), "ten_locked")
    if settled:
        figure("spur_dbc", spur, "ten_locked")
    else:
        log(f"spur not given: the loop had not settled, {spur:.1f} dBc in run ten_locked")

    # Step runs: the correction must have the right sign
    steps = {}
    for case in ("late", "early"):
        t, v, _ = results[case]
        ref = measure.crossings(t, v["ref"], bench.vref)
        fb = measure.crossings(t, v["fb"], bench.vref)
        window = measure.edges_between(ref, anchor + 1e-9, stop + 30e-9)[:CYCLES]
        following = measure.edges_between(fb, anchor + static_phase + 1e-9, stop + 30e-9)
        step_errors = measure.paired_errors(window, following)
        sign = 1.0 if case == "late" else -1.0
        # Read from before the first pulse of the step. An early step's first DN pulse
        # starts at the divided edge, ahead of the window's first reference edge.
        vctrl_move = control_move(t, v["vctrl"], anchor - STEP_S - 1e-9)
        shrinks = abs(step_errors[-1]) < abs(step_errors[0]) and sign * step_errors[0] > 0
        corrects = int(shrinks and sign * vctrl_move > 0)
        log(f"{case} step phase errors in ps (run ten_{case}): "
            + " ".join(f"{e * 1e12:.0f}" for e in step_errors))
        used, expected = sampling_capacitance(t, v, window, step_errors, bench.vref)
        log(f"{case} step sampling capacitance in Cs (run ten_{case}): used {used}, "
            f"expected from the previous cycle's width {expected}")
        mismatches = sum(1 for u, e in zip(used, expected) if e is not None and u != e)
        figure(f"step_{case}_cs_max", max(used), f"ten_{case}")
        figure(f"step_{case}_cs_mismatches", mismatches, f"ten_{case}")
        figure(f"step_{case}_corrects", corrects, f"ten_{case}")
        figure(f"step_{case}_vctrl_mv", vctrl_move * 1e3, f"ten_{case}")

        # perr registered at edge k + 1 answers cycle k's decisions
        sampling = measure.edges_between(ref, anchor + 1e-9, stop + 30e-9)[:CYCLES + 1]
        if len(sampling) != CYCLES + 1:
            raise RuntimeError(f"ten_{case}: {len(sampling)} of {CYCLES + 1} reference edges")
        flags = flag_samples(t, v["perr"], sampling, bench.vdd)
        called = flag_expected(step_errors)
        log(f"{case} step perr by cycle (run ten_{case}): {flags}, called for by the "
            f"pulse widths {called}")
        figure("perr_step_cycles", sum(1 for level in flags if level == 1), f"ten_{case}")
        figure("perr_step_mismatches", measure.level_mismatches(flags, called), f"ten_{case}")

        # The model starts on this run's divided edge at the anchor
        at_anchor = float(fb[np.argmin(np.abs(fb - anchor_fb))])
        steps[case] = (shifted(cases[case])[first:], anchor_fb, at_anchor - anchor_fb,
                       step_errors, used, {key: ic[key] for key in start})

    locked = (settled and min(counts) == DIVIDE and max(counts) == DIVIDE
              and abs(frequency_error) < 0.1 and abs(preset_error) < 0.1)
    figure("locked", int(locked), "settle and ten_locked")

    # Fitted gains against the chain over the controls that the step runs visit
    visited = {}
    for node in ("vctrl", "vc"):
        values = np.concatenate([results[case][1][node] for case in ("late", "early")])
        visited[node] = (float(np.min(values)), float(np.max(values)))
    fit_gains(bench, band, final["vctrl"], vc_chain, ring, visited, kof, koc, centre)
    beside.shutdown()

    # Model from the same states and reference edges
    params_path = parameters.result()
    others = large_cases.result() if large_cases is not None else {}
    others["settle"] = settle_model.result()
    side.shutdown()
    model_comparison(bench, params_path, band, steps, others)
    log(f"bench took {(time.monotonic() - started) / 60:.1f} min")
    return 0


if __name__ == "__main__":
    sys.exit(main())
