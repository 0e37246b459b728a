#!/usr/bin/env python3
# ============================================================================
# plot_tuning.py    Band tuning curves at every corner
# ============================================================================

import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ("tt", "ss", "ff")


class ParamsError(Exception):
    pass


def read_params(path):
    path = Path(path)
    if not path.is_file():
        raise ParamsError(f"{path}: no model.params")
    params = {}
    for line, raw in enumerate(path.read_text().splitlines(), 1):
        text = raw.split("#", 1)[0].strip()
        if not text:
            continue
        fields = text.split()
        if len(fields) != 2:
            raise ParamsError(f"{path}:{line}: garbled line")
        try:
            params[fields[0]] = float(fields[1])
        except ValueError:
            raise ParamsError(f"{path}:{line}: {fields[1]!r} is not a number") from None
    return params


def tuning_curves(params):
    """V_C points and each band's frequencies there, in V and MHz."""
    if "vc_points" not in params:
        raise ParamsError("no vc_points")
    points = int(params["vc_points"])
    try:
        vc = [params[f"vc_{point}"] for point in range(points)]
    except KeyError as error:
        raise ParamsError(f"no {error.args[0]}") from None
    bands = sorted({int(found.group(1)) for key in params
                    if (found := re.fullmatch(r"fband_(\d+)_\d+", key))})
    if not bands:
        raise ParamsError("no fband_ entries")
    curves = {}
    for band in bands:
        try:
            curves[band] = [params[f"fband_{band}_{point}"] / 1e6 for point in range(points)]
        except KeyError as error:
            raise ParamsError(f"no {error.args[0]}") from None
    return vc, curves


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("run", help="folder of a sign-off run")
    parser.add_argument("png")
    args = parser.parse_args()

    figure, axes = plt.subplots(1, len(CORNERS), sharey=True, figsize=(9.0, 3.0), dpi=80)
    for axis, corner in zip(axes, CORNERS):
        params = read_params(Path(args.run) / "spec" / "model" / corner / "model.params")
        vc, curves = tuning_curves(params)
        colours = plt.cm.viridis([band / max(len(curves) - 1, 1) for band in curves])
        for (band, frequency), colour in zip(curves.items(), colours):
            axis.plot(vc, frequency, color=colour, linewidth=1.0, label=str(band))

        # window thresholds and the output range
        for key in ("vc_lo_th", "vc_hi_th"):
            axis.axvline(params[key], color="grey", linestyle="--", linewidth=0.8)
        axis.axvline(params["vref"], color="black", linewidth=0.8)
        axis.axhspan(800, 1000, color="tab:orange", alpha=0.15)

        axis.set_title(corner)
        axis.set_xlabel("V_C (V)")
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("frequency (MHz)")
    handles, labels = axes[-1].get_legend_handles_labels()
    figure.legend(handles, labels, title="band", fontsize=6, title_fontsize=7,
                  loc="center right")
    figure.tight_layout(rect=(0, 0, 0.93, 1))
    figure.savefig(args.png)


if __name__ == "__main__":
    try:
        main()
    except ParamsError as error:
        sys.exit(f"plot_tuning.py: {error}")
