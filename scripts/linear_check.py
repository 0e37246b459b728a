#!/usr/bin/env python3
# ============================================================================
# linear_check.py    Loop bandwidth and peaking from block benches
# ============================================================================

import argparse
import re
from pathlib import Path
import subprocess
import sys

import linear

BENCHES = ("cp", "lf", "vco_tuning", "scsw")
DIVIDES = (16, 17, 18, 19, 20)
SPREAD = (0.8, 1.33)
FREF = 50e6
SCSW_INPUT_V = 0.02
INTEGRATOR = Path("analog/scint.spice")
C3_PLATES = {"vg", "vc_int"}
MIM = "sky130_fd_pr__cap_mim_m3_1"
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def bench_figures(config, bench, corner):
    """Run one block bench and read the figures that its deck printed."""
    out = Path("build/linear") / corner / bench
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner,
                             "--out", str(out)], capture_output=True, text=True)
    if result.returncode != 0 and not only_missed_rows(result.stdout + result.stderr):
        raise SystemExit(f"bench {bench} at {corner} failed:\n{result.stdout}{result.stderr}")
    log = out / "spec" / bench / corner / "run.log"
    return parse_log(log.read_text(errors="replace"), bench)


def only_missed_rows(output):
    """True where a bench ran whole and its exit status reports rows missed and nothing else.

    The block rows are judged by the sign-off run; the check needs the figures alone."""
    rows = [line for line in output.splitlines() if line.startswith("row ")]
    missed = [line for line in rows if ", missed " in line]
    return bool(missed) and all(", met " in line or ", missed " in line for line in rows) \
        and "rror" not in output and "Traceback" not in output


def parse_log(text, bench):
    """Lines 'name = number'; a name printed twice reads as None."""
    figures = {}
    for line in text.splitlines():
        match = re.fullmatch(rf"\s*([a-z][a-z0-9_]*)\s*=\s*({NUMBER})\s*", line)
        if match:
            name = match.group(1)
            figures[name] = None if name in figures else float(match.group(2))
    if not figures:
        raise ValueError(f"bench {bench} printed no figures")
    return figures


def pick(figures, bench, name):
    value = figures[bench].get(name)
    if value is None:
        raise SystemExit(f"bench {bench} printed no single value of {name}")
    return value


def mim_geometry(text, plates):
    """Width and length in um of every MIM instance across the two plates."""
    found = []
    for line in text.splitlines():
        fields = line.split("$")[0].split()
        if len(fields) < 4 or not fields[0].upper().startswith("X") or MIM not in fields:
            continue
        if set(fields[1:3]) != plates:
            continue
        sizes = dict(field.split("=", 1) for field in fields if "=" in field)
        try:
            width, length = float(sizes["w"]), float(sizes["l"])
        except (KeyError, ValueError):
            raise ValueError(f"MIM without a readable w and l: {line.strip()}") from None
        if width <= 0 or length <= 0:
            raise ValueError(f"MIM of no size: {line.strip()}")
        found.append((width, length))
    if not found:
        raise ValueError(f"no MIM across {' and '.join(sorted(plates))}")
    return found


def mim_capacitance(geometry, area_ff_per_um2, perimeter_ff_per_um):
    """Capacitance in farads from the kit's area and perimeter terms."""
    return 1e-15 * sum(area_ff_per_um2 * width * length
                       + perimeter_ff_per_um * 2 * (width + length)
                       for width, length in geometry)


def loop_values(figures, integrator_text):
    def get(bench, name):
        return pick(figures, bench, name)

    icp = 0.5 * (get("cp", "icp_up_ua_0p9") + get("cp", "icp_dn_ua_0p9")) * 1e-6
    c3 = mim_capacitance(mim_geometry(integrator_text, C3_PLATES),
                         get("lf", "mim_area_ff_per_um2"), get("lf", "mim_perimeter_ff_per_um"))
    cs_over_c3 = get("scsw", "step_mv_p1") * 1e-3 / SCSW_INPUT_V
    return dict(icp=icp, kof=get("vco_tuning", "kof_mhz_per_v") * 1e6,
                koc=get("vco_tuning", "koc_mhz_per_v") * 1e6, r2=get("lf", "r2_kohm") * 1e3,
                c2=get("lf", "c2_pf") * 1e-12, c1=get("lf", "c1_pf") * 1e-12,
                r4=get("lf", "r4_kohm") * 1e3, c4=get("lf", "c4_load_pf") * 1e-12,
                cs=cs_over_c3 * c3, c3=c3, fref=FREF, rvc=get("lf", "rvc_kohm") * 1e3,
                cvc=get("lf", "cvc_pf") * 1e-12, divide=18)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/cuplin.toml")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()

    figures = {bench: bench_figures(options.config, bench, options.corner) for bench in BENCHES}
    values = loop_values(figures, INTEGRATOR.read_text())
    print(f"# linear check at {options.corner} from benches {', '.join(BENCHES)} (schematic)")
    for key, value in values.items():
        print(f"#   {key:8s} {value:.4g}")

    for divide in DIVIDES:
        result = linear.figures(dict(values, divide=divide))
        print(f"N {divide}: fc {result['fc_hz'] / 1e6:.3f} MHz, phase margin "
              f"{result['phase_margin_deg']:.1f} deg, bandwidth {result['bandwidth_hz'] / 1e6:.3f} MHz, "
              f"peaking {result['peaking_db']:.2f} dB")
    for scale in SPREAD:
        worst = linear.worst_case(dict(values, icp=values["icp"] * scale), DIVIDES)
        print(f"loop gain x{scale}: bandwidth {worst['bandwidth_min_hz'] / 1e6:.3f} to "
              f"{worst['bandwidth_max_hz'] / 1e6:.3f} MHz, peaking up to {worst['peaking_max_db']:.2f} dB")
    print(f"coarse margin {linear.coarse_margin(values):.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
