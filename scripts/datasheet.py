#!/usr/bin/env python3
# ============================================================================
# datasheet.py    Cuplin datasheet from a sign-off run
# ============================================================================

import argparse
import csv
import json
import re
import subprocess
import sys
import textwrap
import tomllib
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import area  # noqa: E402

GENERATOR = "scripts/datasheet.py"
CORNERS = ("tt", "ss", "ff")
FIGURE_LINE = re.compile(r"^\s*(\w+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$")


class DatasheetError(Exception):
    pass


# ----------------------------------------------------------------------------
# Pin descriptions
# ----------------------------------------------------------------------------

ANALOG_PINS = {
    "vdd":     ("supply", "1.8 V", "Analog supply, 1.71 to 1.89 V"),
    "vss":     ("supply", "ground", "Analog ground"),
    "ref":     ("input", "vdd", "50 MHz reference clock"),
    "en":      ("input", "vdd", "Bias enable from the logic, active high"),
    "cpen":    ("input", "vdd", "Charge-pump enable from the logic, active high"),
    "preset":  ("input", "vdd", "Holds V_ctrl and the integrator at V_ref while high"),
    "nsel2":   ("input", "vdd", "Divide ratio select, N = 16 + nsel, bit 2"),
    "nsel1":   ("input", "vdd", "Divide ratio select, bit 1"),
    "nsel0":   ("input", "vdd", "Divide ratio select, bit 0"),
    "band3":   ("input", "vdd", "Oscillator band, bit 3 (most significant)"),
    "band2":   ("input", "vdd", "Oscillator band, bit 2"),
    "band1":   ("input", "vdd", "Oscillator band, bit 1"),
    "band0":   ("input", "vdd", "Oscillator band, bit 0"),
    "clk_out": ("output", "vdd", "0.8 to 1.0 GHz clock into the 20 fF serializer input"),
    "vc_lo":   ("output", "vdd", "Integrator output below the low window threshold"),
    "vc_hi":   ("output", "vdd", "Integrator output above the high window threshold"),
    "fb_out":  ("output", "vdd", "Divided clock, buffered to the logic"),
    "perr":    ("output", "vdd", "Phase-error flag (XOR width above 2.5 ns), retimed"),
}

LOGIC_PINS = {
    "clk":       ("input", "clk", "Reference clock, 50 MHz"),
    "rst_n":     ("input", "async", "Reset, active low"),
    "fb":        ("input", "fb", "Divided clock from fb_out, counted in its own domain"),
    "vc_lo":     ("input", "clk", "Low window comparator, registered on clk"),
    "vc_hi":     ("input", "clk", "High window comparator, registered on clk"),
    "perr":      ("input", "clk", "Phase-error flag, registered on clk"),
    "reg_we":    ("input", "clk", "Register write enable"),
    "reg_addr":  ("input", "clk", "Register address"),
    "reg_wdata": ("input", "clk", "Register write data"),
    "reg_rdata": ("output", "clk", "Register read data, one cycle after the address"),
    "en":        ("output", "clk", "Bias enable to the analog top"),
    "cpen":      ("output", "clk", "Charge-pump enable to the analog top"),
    "preset":    ("output", "clk", "Preset of V_ctrl and V_C to the analog top"),
    "nsel":      ("output", "clk", "Divide ratio select to the analog top"),
    "band":      ("output", "clk", "Oscillator band to the analog top"),
    "locked":    ("output", "clk", "Loop in lock"),
    "lost":      ("output", "clk", "Lock lost and not regained, or the lock wait ran out with V_C inside the window or the monitor off"),
    "cal_fail":  ("output", "clk", "A band search since start-up failed, cleared by a restart"),
    "searching": ("output", "clk", "Band search in progress"),
}

# Block bench that prints each block's supply power, where one does
POWER_BENCH = {
    "bias": "bias", "pfd": "pfd", "cp": "cp", "lf": None, "vco": "vco_tuning",
    "buf": "buf", "presc": "presc", "div": "div", "clkgen": "clkgen", "dly": "dly",
    "scsw": "scsw", "ota": "ota", "vcwin": "vcwin",
}

CELL_WORDS = {"vco": "oscillator"}


# ----------------------------------------------------------------------------
# Run and configuration
# ----------------------------------------------------------------------------

def project_root(run):
    try:
        result = subprocess.run(["git", "-C", str(run), "rev-parse", "--show-toplevel"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError):
        return None
    return Path(result.stdout.strip())


def run_commit(root):
    try:
        result = subprocess.run(["git", "-C", str(root), "rev-parse", "HEAD"],
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise DatasheetError(f"{root}: no commit to name ({error}); give --commit") from None
    return result.stdout.strip()


def read_config(root, name):
    path = Path(root) / "signoff" / f"{name}.toml"
    if not path.is_file():
        raise DatasheetError(f"{path}: no configuration")
    with open(path, "rb") as handle:
        config = tomllib.load(handle)
    specs, corners = [], []
    if "include" in config:
        included = Path(root) / config["include"]
        if not included.is_file():
            raise DatasheetError(f"{included}: included limits are missing")
        with open(included, "rb") as handle:
            limits = tomllib.load(handle)
        specs += limits.get("spec", [])
        corners += limits.get("corner", [])
    specs += config.get("spec", [])
    corners += config.get("corner", [])
    config["all_specs"] = specs
    config["all_corners"] = corners
    return config


def read_values(path, specs):
    """values.csv as (row, corner, condition, value, unit) records."""
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no values.csv in the run")
    names = {spec["name"] for spec in specs}
    records = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for line, fields in enumerate(reader, 2):
            if len(fields) != 5:
                raise DatasheetError(f"{path}:{line}: {len(fields)} fields, not 5")
            row, where, value, unit, _netlist = fields
            if row not in names:
                raise DatasheetError(f"{path}:{line}: row {row!r} is not in the configuration")
            try:
                value = float(value)
            except ValueError:
                raise DatasheetError(f"{path}:{line}: value {value!r} is not a number") from None
            corner, condition = split_where(where, f"{path}:{line}")
            records.append((row, corner, condition, value, unit))
    if not records:
        raise DatasheetError(f"{path}: no values")
    return records


def split_where(where, place):
    tokens = where.split()
    if not tokens or tokens[0] not in CORNERS:
        raise DatasheetError(f"{place}: corner of {where!r} not understood")
    rest = tokens[1:]
    if not rest:
        return tokens[0], ""
    if len(rest) == 2 and rest[0] == "sample" and rest[1].isdigit():
        return tokens[0], "samples"
    words = []
    for token in rest:
        key, equals, value = token.partition("=")
        if not equals or not value:
            raise DatasheetError(f"{place}: condition {token!r} not understood")
        words.append(f"{value} C" if key == "temp" else f"{key} = {value}")
    return tokens[0], ", ".join(words)


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no report.json in the run")
    try:
        return json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_pending(path):
    pending = {}
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no pending list")
    for line in path.read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.strip().partition(" ")
            pending[key] = reason.strip()
    return pending


def row_statuses(report, specs, values, pending, name):
    """met, missed or not measured for every row, and pending where listed."""
    try:
        items = {item["name"]: item for item in report["checks"]["spec"]["items"]}
    except (KeyError, TypeError):
        raise DatasheetError("the run's report has no spec items") from None
    stretch = {}
    for note in report["checks"]["spec"].get("notes", []):
        found = re.match(r"stretch row (\w+), ([^:]+):", note)
        if found:
            stretch[found.group(1)] = found.group(2)
    measured = {record[0] for record in values}

    statuses = {}
    for spec in specs:
        row = spec["name"]
        if row in items:
            state = items[row]["status"]
            if state == "pass":
                text = "met"
            elif state == "fail":
                text = "missed" if row in measured else "not measured"
            else:
                raise DatasheetError(f"row {row}: status {state!r} not understood")
        elif row in stretch:
            text = stretch[row].split(" on the ")[0] + " (stretch)"
        else:
            raise DatasheetError(f"row {row}: not in the run's report")
        if f"{name}:spec:{row}" in pending:
            text += ", pending"
        statuses[row] = text
    return statuses


# ----------------------------------------------------------------------------
# Row sources
# ----------------------------------------------------------------------------

def deck_cells(deck, root, library, seen=None):
    """Library cells that a deck places, directly or through a parent."""
    seen = set() if seen is None else seen
    deck = Path(deck)
    if deck in seen:
        return set()
    seen.add(deck)
    if not deck.is_file():
        raise DatasheetError(f"{deck}: deck or include not found")
    cells = set()
    for raw in deck.read_text().splitlines():
        text = raw.split("$", 1)[0].strip()
        if text.lower().startswith(".include"):
            target = text.split(None, 1)[1].strip().strip("\"'")
            found = [place / target for place in (deck.parent, Path(root))
                     if (place / target).is_file()]
            if not found:
                raise DatasheetError(f"{deck}: include {target} not found")
            cells |= deck_cells(found[0], root, library, seen)
        elif text[:1] in ("x", "X"):
            names = [token for token in text.split()[1:] if "=" not in token]
            model = names[-1] if names else ""
            if model in library:
                cells.add(model)
            elif (Path(root) / "analog" / f"{model}.spice").is_file():
                cells |= deck_cells(Path(root) / "analog" / f"{model}.spice", root,
                                    library, seen)
    return cells


def bench_cells(bench, config, root):
    library = set(config["library"]["cells"])
    if "cell" in bench:
        cells = bench["cell"]
        return set([cells] if isinstance(cells, str) else cells)
    if "deck" in bench:
        return deck_cells(Path(root) / bench["deck"], root, library)
    return set()


def row_source(spec, config, root):
    bench_name = spec["figure"].split(".")[0]
    fixed = {"model": "model", "logic": "logic", "flow": "flow", "noise": "noise budget"}
    if bench_name in fixed:
        return fixed[bench_name]
    benches = {bench["name"]: bench for bench in config.get("bench", [])}
    if bench_name not in benches:
        raise DatasheetError(f"row {spec['name']}: no bench {bench_name!r} in the configuration")
    extracted = {cell["name"] for cell in config.get("cell", []) if "extracted" in cell}
    drawn = sorted(bench_cells(benches[bench_name], config, root) & extracted)
    if drawn:
        return "transistors, extracted " + ", ".join(CELL_WORDS.get(cell, cell) for cell in drawn)
    return "schematic"


# ----------------------------------------------------------------------------
# Table cells
# ----------------------------------------------------------------------------

def number(value):
    return f"{value:.4g}"


def limit_text(spec):
    low, high = spec.get("min"), spec.get("max")
    if low is not None and high is not None:
        text = f"{number(low)}" if low == high else f"{number(low)} to {number(high)}"
    elif high is not None:
        text = f"at most {number(high)}"
    elif low is not None:
        text = f"at least {number(low)}"
    else:
        text = ""
    return text + (" (stretch)" if spec.get("stretch") else "")


def outside(spec, value):
    return (("min" in spec and value < spec["min"]) or
            ("max" in spec and value > spec["max"]))


def corner_cell(spec, values):
    """Worst value against a one-sided limit, or the span against a two-sided one."""
    if not values:
        return ""
    low, high = min(values), max(values)
    if "min" in spec and "max" in spec:
        text = number(low) if number(low) == number(high) else f"{number(low)} to {number(high)}"
    elif "max" in spec:
        text = number(high)
    else:
        text = number(low)
    if any(outside(spec, value) for value in values):
        text = f"**{text}**"
    return text


def electrical_rows(specs, values, statuses, sources):
    rows = []
    for spec in specs:
        name = spec["name"]
        own = [record for record in values if record[0] == name]
        conditions = []
        for record in own:
            if record[2] not in conditions:
                conditions.append(record[2])
        if not conditions:
            conditions = [""]
        for condition in conditions:
            label = f"``{name}``"
            if condition == "samples":
                count = len([r for r in own if r[2] == "samples" and r[1] == "tt"])
                label += f", {count} mismatch samples"
            elif condition:
                label += f" at {condition}"
            cells = []
            for corner in CORNERS:
                picked = [r[3] for r in own if r[1] == corner and r[2] == condition]
                cells.append(corner_cell(spec, picked) if picked else "")

            # A row missed at one temperature is met at the others
            status = statuses[name]
            held = [r[3] for r in own if r[2] == condition]
            if len(conditions) > 1 and status.startswith("missed"):
                if not any(outside(spec, value) for value in held):
                    status = "met"
            rows.append([label, limit_text(spec), spec.get("unit", ""), *cells,
                         status, sources[name]])
    return rows


# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------

def spice_ports(path, name):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    text = re.sub(r"\n\+", " ", path.read_text())
    for line in text.splitlines():
        tokens = line.split()
        if len(tokens) > 1 and tokens[0].lower() == ".subckt" and tokens[1] == name:
            return [token for token in tokens[2:] if "=" not in token]
    raise DatasheetError(f"{path}: no .subckt {name}")


def sv_ports(path, module):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: not found")
    text = re.sub(r"//[^\n]*", "", path.read_text())
    found = re.search(rf"\bmodule\s+{module}\s*\((.*?)\);", text, re.S)
    if not found:
        raise DatasheetError(f"{path}: no module {module}")
    pattern = re.compile(r"\s*(input|output|inout)\s+(?:logic|wire)?\s*(\[[^\]]+\])?\s*(\w+)\s*$")
    ports = []
    for part in found.group(1).split(","):
        declared = pattern.match(part)
        if not declared:
            raise DatasheetError(f"{path}: port declaration {part.strip()!r} not understood")
        width = (declared.group(2) or "").replace(" ", "")
        ports.append((declared.group(3), declared.group(1), width))
    return ports


def pin_rows(ports, descriptions, source):
    names = [port[0] for port in ports]
    missing = [name for name in descriptions if name not in names]
    if missing:
        raise DatasheetError(f"{source}: has no port {', '.join(missing)}")
    rows = []
    for name, direction, width in ports:
        if name not in descriptions:
            raise DatasheetError(f"{source}: port {name} has no description")
        kind, domain, function = descriptions[name]
        if direction and kind != "supply" and direction != kind:
            raise DatasheetError(f"{source}: port {name} is an {direction}, described as {kind}")
        rows.append([f"``{name}{width}``", kind, domain, function])
    return rows


# ----------------------------------------------------------------------------
# Bench figures
# ----------------------------------------------------------------------------

def log_figures(path):
    figures = {}
    for line in Path(path).read_text(errors="replace").splitlines():
        found = FIGURE_LINE.match(line)
        if found:
            figures.setdefault(found.group(1), []).append(float(found.group(2)))
    return figures


def bench_log(run, bench, corner="tt"):
    folder = Path(run) / "spec" / bench / corner
    for name in ("run.log", "command.log"):
        if (folder / name).is_file():
            return folder / name
    return None


def power_figure(log):
    figures = log_figures(log)
    found = list(figures.get("power_mw", []))
    found += [value / 1000 for value in figures.get("power_uw", [])]
    if len(found) > 1:
        raise DatasheetError(f"{log}: {len(found)} power figures, not one")
    return found[0] if found else None


def figure_run(log, figure):
    """Name of the run that a command bench says a figure comes from."""
    for line in Path(log).read_text(errors="replace").splitlines():
        found = re.match(rf"#\s*{figure} from run (\w+)", line)
        if found:
            return found.group(1)
    return None


def power_rows(run, library, counts):
    rows, total = [], 0.0
    for cell in library:
        bench = POWER_BENCH.get(cell)
        instances = counts.get(cell, 0)
        if bench is None:
            rows.append([cell, str(instances), "", "passive, no supply current"])
            continue
        log = bench_log(run, bench)
        if log is None:
            rows.append([cell, str(instances), "", f"{bench} bench not in this run"])
            continue
        power = power_figure(log)
        if power is None:
            rows.append([cell, str(instances), "", f"{bench} bench prints no power"])
            continue
        rows.append([cell, str(instances), f"{power * instances:.3f}", f"{bench} bench, tt"])
        total += power * instances
    return rows, total


def read_noise_budget(run):
    """Jitter by source, or None when the run has no noise bench."""
    folder = Path(run) / "spec" / "noise"
    if not folder.is_dir():
        return None
    path = folder / "tt" / "noise_budget.csv"
    if not path.is_file():
        raise DatasheetError(f"{path}: the noise bench left no budget")
    rows = []
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["source", "jitter_ps", "share_pct"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        for line, fields in enumerate(reader, 2):
            if len(fields) != 3 or not fields[0].strip():
                raise DatasheetError(f"{path}:{line}: garbled line")
            try:
                rows.append((fields[0].strip(), float(fields[1]), float(fields[2])))
            except ValueError:
                raise DatasheetError(f"{path}:{line}: garbled number") from None
    if not rows:
        raise DatasheetError(f"{path}: no sources")
    return rows


def flow_area(run):
    folder = Path(run) / "spec" / "flow"
    if not folder.is_dir():
        return None
    for log in sorted(folder.glob("*/*.log")):
        values = log_figures(log).get("area_um2")
        if values:
            return values[-1]
    raise DatasheetError(f"{folder}: the flow bench printed no area_um2")


def drawn_area(vco_run, cell="vco"):
    report = read_report(Path(vco_run) / "report.json")
    key = f"{cell}.area_um2"
    if key not in report.get("figures", {}):
        raise DatasheetError(f"{vco_run}: no {key} in the drawn oscillator's report")
    return float(report["figures"][key])


def area_rows(root, library, vco_area):
    """Estimated area of every block, the drawn oscillator as drawn."""
    parents = ["scint", "cuplin"]
    cells = area.load(Path(root) / "analog", list(library) + parents)
    counts = area.instance_counts(cells, "cuplin")
    rows, total = [], 0.0
    for cell in list(library) + parents:
        instances = 1 if cell in parents else counts.get(cell, 0)
        totals = area.flatten(cells, cell) if cell not in parents else area.own_area(cells[cell])
        devices = totals["mos"] + totals["resistor"]
        capacitors = totals["moscap"] + totals["mim"]
        if cell == "vco":
            placed, basis = vco_area, "drawn layout"
        else:
            placed, basis = area.estimate(totals), "estimate"
        label = f"{cell} (own devices)" if cell in parents else cell
        rows.append([label, str(instances), f"{devices * instances:.0f}",
                     f"{capacitors * instances:.0f}", f"{placed * instances:.0f}", basis])
        total += placed * instances
    estimate_vco = area.estimate(area.flatten(cells, "vco"))
    return rows, total, counts, estimate_vco


# ----------------------------------------------------------------------------
# reStructuredText
# ----------------------------------------------------------------------------

def table(header, rows, widths=None):
    """A list-table, long cells wrapped under their bullet."""
    lines = [".. list-table::", "   :header-rows: 1"]
    if widths:
        lines.append("   :widths: " + " ".join(str(width) for width in widths))
    lines.append("")
    for row in [header] + rows:
        for index, cell in enumerate(row):
            marker = "   * -" if index == 0 else "     -"
            wrapped = wrap(str(cell), 80) or [""]
            lines.append(f"{marker} {wrapped[0]}".rstrip())
            lines += [f"       {more}" for more in wrapped[1:]]
    return lines + [""]


def section(number_, title):
    heading = f"{number_}. {title}"
    return [heading, "-" * len(heading), ""]


RISKY_START = re.compile(r"^([-*+=|>]|\d+[.)](\s|$)|#\.)")


def wrap(text, width):
    """Wrapped lines, none starting with what reStructuredText reads as markup."""
    lines = textwrap.wrap(text, width, break_on_hyphens=False)
    index = 1
    while index < len(lines):
        if RISKY_START.match(lines[index]):
            head, _, last = lines[index - 1].rpartition(" ")
            if not head:
                raise DatasheetError(f"cannot wrap {text!r} safely")
            lines[index - 1] = head
            lines[index] = f"{last} {lines[index]}"
        index += 1
    return lines


def paragraph(text):
    return wrap(text, 90) + [""]


def figure_block(doc, name, alt):
    return [f".. image:: {name}", f"   :alt: {alt}", ""] if (doc / name).is_file() else None


def generate(run, out, commit=None, vco_run=None, root=None):
    run, out = Path(run), Path(out)
    if not run.is_dir():
        raise DatasheetError(f"{run}: no such run folder")
    found_root = project_root(run)
    if found_root is None and commit is None:
        raise DatasheetError(f"{run}: not inside a git project, so its commit must be given")
    root = Path(root) if root else found_root or Path.cwd()
    commit = commit or run_commit(root)
    vco_run = Path(vco_run) if vco_run else run.parent / "vco"
    try:
        run_name = str(run.resolve().relative_to(root.resolve()))
    except ValueError:
        run_name = str(run)

    report = read_report(run / "report.json")
    name = report.get("name", "cuplin")
    config = read_config(root, name)
    specs = config["all_specs"]
    library = config["library"]["cells"]
    values = read_values(run / "spec" / "values.csv", specs)
    pending = read_pending(root / "signoff" / "pending")
    statuses = row_statuses(report, specs, values, pending, name)
    sources = {spec["name"]: row_source(spec, config, root) for spec in specs}

    analog_ports = spice_ports(root / "analog" / "cuplin.spice", "cuplin")
    analog_pins = pin_rows([(port, "", "") for port in analog_ports], ANALOG_PINS,
                           "analog/cuplin.spice")
    logic_pins = pin_rows(sv_ports(root / "logic" / "cuplin_ctrl.sv", "cuplin_ctrl"),
                          LOGIC_PINS, "logic/cuplin_ctrl.sv")

    noise = read_noise_budget(run)
    vco_area = drawn_area(vco_run)
    areas, area_total, counts, estimate_vco = area_rows(root, library, vco_area)
    logic_area = flow_area(run)
    powers, power_sum = power_rows(run, library, counts)
    loop_log = bench_log(run, "loop")
    if loop_log is None:
        raise DatasheetError(f"{run}: no loop bench at tt")
    loop_power = power_figure(loop_log)
    if loop_power is None:
        raise DatasheetError(f"{loop_log}: no power_mw")
    loop_run = figure_run(loop_log, "power_mw") or "unnamed"

    doc = out.parent
    lines = [
        ".. " + "=" * 76,
        ".. datasheet.rst    Cuplin datasheet, generated",
        ".. " + "=" * 76,
        f".. Written by {GENERATOR} from the sign-off run {run_name} of commit {commit[:7]}.",
        ".. Edit the generator, not this file.",
        "",
        "Cuplin datasheet",
        "================",
        "",
    ]

    # ---- Description ---------------------------------------------------------
    lines += section(1, "Description")
    lines += paragraph(
        "Cuplin is an integer-N transmit-clock PLL for the serializer of a serial-link "
        "transceiver, on SKY130 at 1.8 V ±5% from -40 to 125 C. It multiplies a 50 MHz "
        "reference by N = 16 to 20 and gives 0.8 to 1.0 GHz in 50 MHz steps into a 20 fF "
        "serializer input.")
    lines += paragraph(
        "The oscillator is a three-stage differential ring with split tuning. A charge-pump "
        "fine loop drives its fine tail through a passive third-order filter and holds V_ctrl "
        "near V_ref = VDD/2. A switched-capacitor integrator, clocked at the reference, "
        "integrates V_ctrl - V_ref onto the coarse control V_C, which reaches the coarse tail, "
        "about 20 times stronger, through an RC low-pass. Three extra 2Cs sampling capacitors "
        "are switched in by the XOR of UP and DN and by copies of it delayed 2.5, 5 and 10 ns, "
        "so a large phase error raises the integrator gain to 3, 5 or 7 Cs and relock is fast, "
        "while the locked loop keeps 1 Cs. A 4-bit MIM band places V_C near V_ref.")
    lines += paragraph(
        "The control logic (``cuplin_ctrl``) runs at the reference rate. It sequences "
        "start-up, searches and stores a band for every divide ratio, reruns the search when "
        "V_C leaves the window that the comparators watch, and detects lock and loss of lock. "
        "The oscillator is drawn and every bench simulates its extracted netlist. The other "
        "blocks are simulated as schematics with estimated wire loads.")

    # ---- Pins ----------------------------------------------------------------
    lines += section(2, "Pins")
    lines += paragraph("The pins of the analog top level ``cuplin`` are listed in the table "
                       "below. Every logic-level pin swings between vss and vdd.")
    lines += table(["Pin", "Direction", "Domain", "Function"], analog_pins, [14, 10, 10, 66])
    lines += paragraph("The pins of the control logic ``cuplin_ctrl`` are listed in the table "
                       "below. The domain is the clock on which a pin is sampled or driven.")
    lines += table(["Pin", "Direction", "Domain", "Function"], logic_pins, [18, 10, 10, 62])

    # ---- Electrical characteristics -------------------------------------------
    lines += section(3, "Electrical characteristics")
    lines += paragraph(
        "The table below gives every row of the sign-off configuration at the three corners. "
        "A cell with several values (one for each divide ratio, lock point or run) shows the "
        "worst against a one-sided limit and the span against a two-sided one, and a value "
        "outside its limit is printed in bold. A blank cell is a corner at which the row is "
        "not judged. The source names what was simulated: the "
        "real-number model with parameters from the block benches, the transistor blocks with "
        "the extracted oscillator, a schematic block bench, the logic bench or the noise "
        "budget.")
    rows = electrical_rows(specs, values, statuses, sources)
    lines += table(["Row", "Limit", "Unit", "tt", "ss", "ff", "Status", "Source"], rows,
                   [20, 11, 7, 10, 10, 10, 14, 18])
    lines += paragraph("Each row is defined in the table below.")
    lines += table(["Row", "Definition"],
                   [[f"``{spec['name']}``", spec.get("about", "")] for spec in specs], [22, 78])

    # ---- Jitter ----------------------------------------------------------------
    lines += jitter_section(noise)

    # ---- Power -----------------------------------------------------------------
    lines += section(5, "Power")
    lines += paragraph(
        "The supply power by block at tt is given in the table below. Each block figure is "
        "printed by that block's bench in the same sign-off run and is multiplied by the number "
        "of instances in the loop. The ring is measured alone on the band nearest 1 GHz, and "
        "the delay cell gives its static power. The whole loop is measured in lock at 1.0 GHz.")
    power_table = powers + [
        ["sum of the blocks", "", f"{power_sum:.3f}", ""],
        ["whole loop", "1", f"{loop_power:.3f}", f"loop bench, run {loop_run}, tt, N = 20"],
        ["unaccounted", "", f"{loop_power - power_sum:.3f}",
         "blocks with no figure, switching of the loads and wires"],
    ]
    lines += table(["Block", "Instances", "Power (mW)", "Figure from"], power_table,
                   [22, 12, 14, 52])
    lines += paragraph("The logic is on the digital supply and is not included.")

    # ---- Area ------------------------------------------------------------------
    lines += section(6, "Area")
    lines += paragraph(
        f"The oscillator's area is that of its drawn layout ({vco_area:.0f} µm²). Every other "
        f"block is an estimate from its netlist. Transistor gate areas (W·L·m, with W the total "
        f"width of all fingers) and resistor bodies are multiplied by a layout factor of "
        f"{area.LAYOUT_FACTOR:g}, and capacitor plates (MIM W·L, and MOS capacitors at their gate "
        f"area) are counted as drawn. The same estimate gives {estimate_vco:.0f} µm² for the "
        f"oscillator.")
    lines += paragraph("The area by block is given in the table below.")
    area_table = areas + [["analog total", "", "", "", f"{area_total:.0f}", "estimate"]]
    lines += table(["Block", "Instances", "Devices (µm²)", "Capacitors (µm²)",
                    "Area (µm²)", "Basis"], area_table, [20, 12, 16, 18, 16, 18])
    if logic_area is None:
        lines += paragraph("The logic's area is not given, because this run has no flow bench.")
    else:
        lines += paragraph(f"The routed logic occupies {logic_area:.0f} µm² (flow bench).")

    # ---- Plots -----------------------------------------------------------------
    lines += section(7, "Plots")
    tuning = figure_block(doc, "tuning_curves.png", "Tuning curves of every band")
    if tuning is None:
        raise DatasheetError(f"{doc / 'tuning_curves.png'}: no tuning plot; run plot_tuning.py")
    lines += paragraph(
        "The tuning curves of every band, frequency against V_C at V_ctrl = V_ref at each "
        "corner from the model bench's band measurement on the extracted oscillator, are shown "
        "below. The dashed lines are the window thresholds either side of V_ref (solid), and "
        "the shaded span is the output range.")
    lines += tuning
    plots = [
        ("lock_transient_tt.png", "Lock transient at tt",
         "The lock transient at tt of the whole transistor loop beside the settling run, "
         "from the same start, is shown below."),
        ("phase_noise.png", "Phase noise by source",
         "The phase noise by source at tt is shown below."),
        ("vco_layout.png", "Oscillator layout", "The drawn oscillator is shown below."),
    ]
    for name_, alt, text in plots:
        block = figure_block(doc, name_, alt)
        if block is None:
            lines += paragraph(f"No plot of {alt[0].lower() + alt[1:]} is available yet.")
        else:
            lines += paragraph(text) + block

    # ---- Conditions ------------------------------------------------------------
    lines += section(8, "Conditions and notes")
    corner_rows = []
    for corner in config["all_corners"]:
        passives = (f"{corner['res']} R, {corner['cap']} C" if "res" in corner else "typical")
        corner_rows.append([corner["name"], corner["process"], f"{corner['vdd']:.2f}",
                            str(corner["temp"]), passives])
    lines += paragraph("The corners are given in the table below.")
    lines += table(["Corner", "Process", "VDD (V)", "Temperature (C)", "Resistors, capacitors"],
                   corner_rows, [14, 14, 14, 22, 36])
    options = config.get("spice", {}).get("options", "")
    chgtol = re.search(r"chgtol=(\S+)", options)
    lines += paragraph(
        f"Every simulation runs with {options}"
        + (f", so the charge tolerance is {chgtol.group(1)} C." if chgtol else ".")
        + f" The figures come from the sign-off run ``{run_name}`` of commit {commit[:7]}, "
        f"with the drawn oscillator's run in ``{vco_run.name}`` beside it.")
    if pending:
        lines += paragraph("The entries of the sign-off pending list (``signoff/pending``) "
                           "are named below. Each has its reason in that list, and no release "
                           "is cut while one stands.")
        specs_by_name = {spec["name"]: spec for spec in specs}
        lines += table(["Entry", "In this run"],
                       [[f"``{key}``", pending_state(key, name, specs_by_name, values)]
                        for key in pending], [40, 60])
    return "\n".join(lines).rstrip() + "\n"


def jitter_section(noise):
    lines = section(4, "Jitter budget by source")
    if noise is None:
        return lines + paragraph(
            "This run has no noise bench, so no jitter figure is given. The jitter is to be "
            "estimated from simulated sensitivities and device noise, because ngspice has no "
            "periodic noise analysis and its devices are silent in transient.")
    lines += paragraph(
        "The integrated jitter from 10 kHz to 25 MHz at 1.0 GHz, typical corner, is an "
        "estimate from the impulse sensitivity function of the extracted ring and the "
        "devices' noise from ``.noise``. Its share by source is given in the table below.")
    return lines + table(["Source", "Jitter (ps rms)", "Share (%)"],
                         [[source, f"{jitter:.3g}", f"{share:.3g}"]
                          for source, jitter, share in noise], [50, 25, 25])


def pending_state(key, config_name, specs, values):
    """What the run shows for one entry of the pending list."""
    prefix = f"{config_name}:spec:"
    if key.startswith(prefix):
        row = key[len(prefix):]
        if row not in specs:
            return "no such row in the configuration"
        own = [record for record in values if record[0] == row]
        if not own:
            return "row not measured"
        places = []
        for _, corner, condition, value, _ in own:
            if outside(specs[row], value):
                place = corner
                if condition and condition != "samples":
                    place += f" at {condition}"
                if place not in places:
                    places.append(place)
        if not places:
            return "row met"
        return "row missed at " + (places[0] if len(places) == 1 else
                                   ", ".join(places[:-1]) + " and " + places[-1])
    if ":faults:" in key:
        return "planted fault not yet caught"
    return "part or record not finished"


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a sign-off run, e.g. build/signoff/cuplin")
    parser.add_argument("out", help="datasheet to write, e.g. doc/datasheet.rst")
    parser.add_argument("--commit", default=None)
    parser.add_argument("--vco-run", default=None)
    parser.add_argument("--root", default=None)
    args = parser.parse_args()
    text = generate(args.run, args.out, args.commit or None, args.vco_run, args.root)
    Path(args.out).write_text(text)


if __name__ == "__main__":
    try:
        main()
    except (DatasheetError, area.NetlistError) as error:
        sys.exit(f"datasheet.py: {error}")
