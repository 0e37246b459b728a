#!/usr/bin/env python3
# ============================================================================
# area.py    Block area estimate from the netlists
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

LAYOUT_FACTOR = 4.0

MOS = re.compile(r"sky130_fd_pr__[np]fet_\w+$")
RESISTOR = re.compile(r"sky130_fd_pr__res_\w+$")
MIM = re.compile(r"sky130_fd_pr__cap_mim_\w+$")


class NetlistError(Exception):
    pass


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise NetlistError(f"{where}: value {text!r} is not a number") from None


def parse(path):
    """Subcircuits of one file, each with its kit devices and its instances."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"{path}: no such netlist")

    lines = []
    for number_, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("$", 1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}:{number_}: continuation with no line")
            lines[-1] = (lines[-1][0], lines[-1][1] + " " + text[1:])
        else:
            lines.append((number_, text))

    cells, current = {}, None
    for number_, text in lines:
        where = f"{path}:{number_}"
        tokens = text.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            current = {"devices": [], "instances": []}
            cells[tokens[1]] = current
        elif keyword == ".ends":
            current = None
        elif current is None:
            continue
        elif keyword.startswith("x"):
            add_line(current, tokens, where)
    if current is not None:
        raise NetlistError(f"{path}: .subckt with no .ends")
    return cells


def add_line(cell, tokens, where):
    names = [token for token in tokens[1:] if "=" not in token]
    params = dict(token.lower().split("=", 1) for token in tokens[1:] if "=" in token)
    if not names:
        raise NetlistError(f"{where}: instance with no model or subcircuit")
    model = names[-1]

    if MOS.match(model) or RESISTOR.match(model) or MIM.match(model):
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{where}: {model} has no {key}=")
        width = number(params["w"], where)
        length = number(params["l"], where)
        multiplier = number(params.get("m", params.get("mult", "1")), where)
        if MIM.match(model):
            kind = "mim"
        elif RESISTOR.match(model):
            kind = "resistor"
        elif len(names) >= 5 and names[0] == names[2] == names[3]:
            kind = "moscap"
        else:
            kind = "mos"
        cell["devices"].append((kind, width * length * multiplier))
    elif model.startswith("sky130_fd_pr__"):
        raise NetlistError(f"{where}: no area rule for {model}")
    else:
        if "m" in params or "mult" in params:
            raise NetlistError(f"{where}: multiplier on subcircuit {model}")
        cell["instances"].append(model)


# ----------------------------------------------------------------------------
# Sums
# ----------------------------------------------------------------------------

def own_area(cell):
    """Device and MIM area of a cell's own lines, in um2."""
    totals = {"mos": 0.0, "resistor": 0.0, "moscap": 0.0, "mim": 0.0}
    for kind, area in cell["devices"]:
        totals[kind] += area
    return totals


def estimate(totals, factor=LAYOUT_FACTOR):
    """Placed area: devices times the layout factor, capacitor plates as drawn."""
    return factor * (totals["mos"] + totals["resistor"]) + totals["moscap"] + totals["mim"]


def flatten(cells, name, stack=()):
    """Device totals of a cell and everything below it."""
    if name not in cells:
        raise NetlistError(f"subcircuit {name} is not defined")
    if name in stack:
        raise NetlistError(f"subcircuit {name} contains itself")
    totals = own_area(cells[name])
    for child in cells[name]["instances"]:
        below = flatten(cells, child, stack + (name,))
        for kind in totals:
            totals[kind] += below[kind]
    return totals


def instance_counts(cells, name, counts=None):
    """How many times each subcircuit is placed under a cell."""
    counts = {} if counts is None else counts
    for child in cells[name]["instances"]:
        counts[child] = counts.get(child, 0) + 1
        instance_counts(cells, child, counts)
    return counts


def load(folder, names):
    cells = {}
    for name in names:
        cells.update(parse(Path(folder) / f"{name}.spice"))
    return cells


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", nargs="+")
    parser.add_argument("--top", required=True)
    args = parser.parse_args()

    cells = {}
    for path in args.netlist:
        cells.update(parse(path))
    totals = flatten(cells, args.top)
    for kind, area in totals.items():
        print(f"{kind}_um2 = {area:.6g}")
    print(f"estimate_um2 = {estimate(totals):.6g}")


if __name__ == "__main__":
    try:
        main()
    except NetlistError as error:
        sys.exit(f"area.py: {error}")
