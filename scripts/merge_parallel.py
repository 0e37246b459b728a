#!/usr/bin/env python3
"""Merge the parallel transistor fingers of an extracted netlist.

Magic extracts each gate finger of a multi-finger transistor as its own
device, so the drawn ring holds 171 MOSFETs where its schematic holds 76
(with nf). Fingers that share drain, gate, source, bulk, model, width and
length carry the same current each, so one device with m = count carries
their sum; the drain and source junctions are linear in area and perimeter,
so m times the mean ad, as, pd and ps gives their summed junctions. The
merge changes no node and no capacitor; the ring's frequency moves by under
1e-6 and its run takes half the time (Design failures, note 9.5).

Drain and source are swapped where needed so that every finger of a group
has the same net on the same side, with its ad/pd and as/ps swapped too.

    merge_parallel.py IN OUT
"""

import sys
from collections import OrderedDict

MOS_MODELS = ("sky130_fd_pr__nfet_", "sky130_fd_pr__pfet_")
AREAS = ("ad", "as", "pd", "ps")


class NetlistError(Exception):
    """A line that cannot be read as a device of an extracted netlist."""


def join_continuations(lines):
    """Lines with SPICE '+' continuations folded into the line above."""
    out = []
    for line in lines:
        if line.startswith("+"):
            if not out:
                raise NetlistError("continuation with no line before it")
            out[-1] = out[-1] + " " + line[1:].strip()
        else:
            out.append(line.rstrip("\n"))
    return out


def parse_mos(line):
    """(drain, gate, source, bulk, model, params) of a MOSFET line, or None."""
    fields = line.split()
    if not fields or fields[0][0] not in "xX":
        return None
    models = [f for f in fields[1:] if f.startswith(MOS_MODELS)]
    if not models:
        return None
    if len(fields) < 6 or fields[5] != models[0]:
        raise NetlistError(f"transistor without four nets and a model: {line!r}")
    params = {}
    for item in fields[6:]:
        if "=" not in item:
            raise NetlistError(f"parameter without a value: {item!r} in {line!r}")
        key, value = item.split("=", 1)
        try:
            params[key.lower()] = float(value)
        except ValueError:
            raise NetlistError(f"parameter {key} is not a number: {line!r}") from None
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise NetlistError(f"transistor without {key}: {line!r}")
    drain, gate, source, bulk, model = fields[1:6]
    return drain, gate, source, bulk, model, params


def group_key(drain, gate, source, bulk, model, params):
    """Key shared by parallel fingers, and whether drain and source swap."""
    low, high = sorted((drain, source))
    swap = drain != low
    other = tuple(sorted((k, v) for k, v in params.items()
                         if k not in AREAS and k != "m"))
    return (model, low, gate, high, bulk, other), swap


def merge(lines):
    """The netlist with parallel MOSFET fingers merged, and the counts."""
    lines = join_continuations(lines)
    if not any(l.lower().startswith(".subckt") for l in lines):
        raise NetlistError("no .subckt in the netlist")
    groups = OrderedDict()
    order = []
    fingers = 0
    for line in lines:
        mos = parse_mos(line)
        if mos is None:
            order.append(line)
            continue
        drain, gate, source, bulk, model, params = mos
        key, swap = group_key(drain, gate, source, bulk, model, params)
        if swap:
            params["ad"], params["as"] = params["as"], params["ad"]
            params["pd"], params["ps"] = params["ps"], params["pd"]
        if key not in groups:
            groups[key] = []
            order.append(key)
        groups[key].append(params)
        fingers += 1
    out = []
    index = 0
    for entry in order:
        if isinstance(entry, str):
            out.append(entry)
            continue
        model, low, gate, high, bulk, other = entry
        members = groups[entry]
        count = sum(p.get("m", 1.0) for p in members)
        mean = {k: sum(p[k] * p.get("m", 1.0) for p in members) / count for k in AREAS}
        text = [f"XM{index}", low, gate, high, bulk, model]
        text += [f"{k}={v:.6g}" for k, v in other]
        text += [f"{k}={mean[k]:.9g}" for k in AREAS]
        if count != 1:
            text.append(f"m={count:g}")
        out.append(" ".join(text))
        index += 1
    return out, fingers, index


def main(argv):
    if len(argv) != 3:
        print(__doc__.strip().splitlines()[-1].strip(), file=sys.stderr)
        return 2
    try:
        with open(argv[1]) as handle:
            lines = handle.readlines()
        out, fingers, devices = merge(lines)
    except (OSError, NetlistError) as error:
        print(f"merge_parallel: {error}", file=sys.stderr)
        return 1
    header = (f"* written by scripts/merge_parallel.py from {argv[1]}: "
              f"{fingers} transistor fingers merged into {devices} devices")
    with open(argv[2], "w") as handle:
        handle.write(header + "\n" + "\n".join(out) + "\n")
    print(header[2:])
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
