#!/usr/bin/env python3
# ============================================================================
# linear_check.py    Loop bandwidth and peaking from block benches
# ============================================================================

import argparse
import re
import subprocess
import sys

import linear

BENCHES = ("bias", "cp", "lf", "vco", "scsw")
DIVIDES = (16, 17, 18, 19, 20)
SPREAD = (0.8, 1.33)
FREF = 50e6
SCSW_INPUT_V = 0.02


def bench_figures(config, bench, corner):
    """Run one block bench and read its 'bench corner: name=value, ...' line."""
    result = subprocess.run(["signoff", "sim", config, bench, "--corner", corner],
                            capture_output=True, text=True, timeout=1800)
    prefix = f"{bench} {corner}: "
    lines = [line for line in result.stdout.splitlines() if line.startswith(prefix)]
    if result.returncode != 0 or len(lines) != 1:
        raise SystemExit(f"bench {bench} at {corner} gave no figures:\n{result.stdout}{result.stderr}")
    figures = {}
    for item in lines[0][len(prefix):].split(", "):
        match = re.fullmatch(r"([a-z0-9_]+)=([-+0-9.eE]+)", item.strip())
        if not match:
            raise SystemExit(f"bench {bench}: cannot read '{item}'")
        figures[match.group(1)] = float(match.group(2))
    return figures


def loop_values(figures):
    bias, pump, filt, vco, scsw = (figures[name] for name in BENCHES)
    icp = 0.5 * (pump["icp_up_ua_0p9"] + pump["icp_dn_ua_0p9"]) * 1e-6 * bias["icp_ua"] / 50
    cs_over_c3 = scsw["step_mv_p1"] * 1e-3 / SCSW_INPUT_V
    c3 = 80e-12
    return dict(icp=icp, kof=vco["kof_mhz_per_v"] * 1e6, koc=vco["koc_mhz_per_v"] * 1e6,
                r2=filt["r2_kohm"] * 1e3, c2=filt["c2_pf"] * 1e-12, c1=filt["c1_pf"] * 1e-12,
                r4=filt["r4_kohm"] * 1e3, c4=filt["c4_pf"] * 1e-12 + 25e-15,
                cs=cs_over_c3 * c3, c3=c3, fref=FREF, rvc=filt["rvc_kohm"] * 1e3,
                cvc=filt["cvc_pf"] * 1e-12, divide=18)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--config", default="signoff/cuplin.toml")
    parser.add_argument("--corner", default="tt")
    options = parser.parse_args()

    figures = {bench: bench_figures(options.config, bench, options.corner) for bench in BENCHES}
    values = loop_values(figures)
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
