#!/usr/bin/env python3
# ============================================================================
# plot_noise.py    Output phase noise by source
# ============================================================================

import csv
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402


def read(path):
    with open(path, newline="") as handle:
        rows = list(csv.reader(handle))
    if len(rows) < 3 or rows[0][0] != "frequency_hz" or len(rows[0]) < 2:
        raise SystemExit(f"{path}: not a phase-noise table")
    names = rows[0][1:]
    try:
        columns = [[float(field) for field in row] for row in rows[1:]]
    except ValueError as error:
        raise SystemExit(f"{path}: {error}") from None
    if any(len(row) != len(rows[0]) for row in columns):
        raise SystemExit(f"{path}: a row of the wrong length")
    frequency = [row[0] for row in columns]
    return frequency, {name: [row[k + 1] for row in columns] for k, name in enumerate(names)}


def main():
    if len(sys.argv) != 3:
        raise SystemExit("usage: plot_noise.py CSV PNG")
    frequency, curves = read(sys.argv[1])

    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    for name, level in curves.items():
        style = dict(color="black", linewidth=2.0) if name == "total" else dict(linewidth=1.2)
        axes.semilogx(frequency, level, label=name, **style)
    top = max(max(level) for level in curves.values())
    axes.set_ylim(top - 80, top + 5)
    axes.set_xlim(frequency[0], frequency[-1])
    axes.set_xlabel("Offset frequency (Hz)")
    axes.set_ylabel("L(f) (dBc/Hz)")
    axes.set_title("Output phase noise at 1.0 GHz by source, tt")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, ncol=3, loc="lower left")
    figure.tight_layout()
    figure.savefig(Path(sys.argv[2]))
    return 0


if __name__ == "__main__":
    sys.exit(main())
