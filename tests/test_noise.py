# ============================================================================
# test_noise.py    Noise bench parsing and files
# ============================================================================

import csv
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import budget  # noqa: E402
import noise  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "noise"
LOOP = dict(icp=40e-6, kof=166e6, koc=2640e6, r2=24.8e3, c2=41.7e-12, c1=1.4e-12,
            r4=60e3, c4=0.175e-12, cs=25e-15, c3=112e-12, fref=50e6,
            rvc=10e3, cvc=50e-12, divide=20)
RING = {"frequency_hz": 1e9, "white": 1e-3, "flicker": 50.0, "l_1mhz_dbc": -93.0}


# ----------------------------------------------------------------------------
# .noise output files
# ----------------------------------------------------------------------------

def test_spectrum_reads_both_columns():
    frequency, density = noise.read_spectrum(CASES / "pump.dat")
    assert len(frequency) == 11
    assert frequency[0] == pytest.approx(1e3) and frequency[-1] == pytest.approx(1e8)
    assert density[0] == pytest.approx(10e-12 * math.sqrt(101), rel=1e-8)
    assert density[-1] == pytest.approx(10e-12 * math.sqrt(1.001), rel=1e-8)


def test_spectrum_from_an_ngspice_run():
    frequency, density = noise.read_spectrum(CASES / "ota_tt.dat")
    assert len(frequency) == 101
    assert 1e-9 < density[np.searchsorted(frequency, 1e6)] < 20e-9


@pytest.mark.parametrize("name", ["garbled.dat", "short.dat", "falling.dat", "negative.dat",
                                  "three_columns.dat", "empty.dat", "missing.dat"])
def test_bad_spectrum_raises(name):
    with pytest.raises(noise.NoiseError):
        noise.read_spectrum(CASES / name)


def test_spectrum_as_density_is_squared():
    frequency, amplitude = noise.read_spectrum(CASES / "pump.dat")
    density = budget.tabulated(frequency, amplitude)
    assert density(np.array([1e8]))[0] == pytest.approx(1e-22 * 1.001, rel=1e-6)


# ----------------------------------------------------------------------------
# Logs
# ----------------------------------------------------------------------------

def test_echo_and_solver_from_log():
    text = (CASES / "sparse.log").read_text()
    assert noise.read_echo(text, "icp_both_ua") == pytest.approx(-0.167)
    noise.check_solver(text, "pump")


@pytest.mark.parametrize("name", ["klu.log", "nosolver.log"])
def test_klu_or_unknown_solver_raises(name):
    with pytest.raises(noise.NoiseError):
        noise.check_solver((CASES / name).read_text(), "pump")


def test_echo_given_twice_or_never_raises():
    text = (CASES / "twice.log").read_text()
    with pytest.raises(noise.NoiseError):
        noise.read_echo(text, "icp_both_ua")
    with pytest.raises(noise.NoiseError):
        noise.read_echo(text, "vref_v")


# ----------------------------------------------------------------------------
# Sources and results
# ----------------------------------------------------------------------------

def spectra():
    table = noise.read_spectrum(CASES / "pump.dat")
    return {"pump": table, "ota": table, "vref": table}


def values(t_reset=300e-12):
    return {"t_reset": t_reset, "fref": 50e6, "temperature": 27.0}


def test_pump_density_is_weighted_by_its_conduction_fraction():
    frequency = np.array([1e6])
    found = noise.sources(values(), LOOP, spectra(), RING)
    table = budget.tabulated(*spectra()["pump"])
    assert found["pump"][1](frequency)[0] == pytest.approx(0.015 * table(frequency)[0], rel=1e-9)
    assert found["pump"][0] == "pump" and found["ota"][0] == "coarse"
    assert list(found) == [name for name, _, _ in noise.SOURCES]


@pytest.mark.parametrize("t_reset", [0.0, 30e-9])
def test_pump_fraction_outside_a_period_raises(t_reset):
    with pytest.raises(noise.NoiseError):
        noise.sources(values(t_reset), LOOP, spectra(), RING)


@pytest.mark.parametrize("key", ["frequency_hz", "white", "flicker", "l_1mhz_dbc"])
def test_ring_result_missing_or_nan_raises(key):
    missing = {name: value for name, value in RING.items() if name != key}
    with pytest.raises(noise.NoiseError):
        noise.check_ring(missing)
    with pytest.raises(noise.NoiseError):
        noise.check_ring(dict(RING, **{key: math.nan}))


def test_figures_and_files(tmp_path, capsys):
    result = budget.budget(LOOP, noise.sources(values(), LOOP, spectra(), RING))
    noise.print_figures(result, RING)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["jitter_ps"]) == pytest.approx(result["jitter_s"] * 1e12, rel=1e-3)
    assert set(printed) == {"jitter_ps", "ring_l_1mhz_dbc"} \
        | {f"jitter_{name}_ps" for name, _, _ in noise.SOURCES} \
        | {f"share_{name}_pct" for name, _, _ in noise.SOURCES}

    noise.write_files(result, tmp_path)
    with open(tmp_path / "noise_budget.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert sum(float(row["share_pct"]) for row in rows if row["source"] != "total") \
        == pytest.approx(100, abs=0.01)
    with open(tmp_path / "phase_noise.csv") as handle:
        table = list(csv.DictReader(handle))
    assert float(table[0]["frequency_hz"]) == pytest.approx(budget.LOW_HZ)
    assert set(table[0]) == {"frequency_hz", "total"} | {name for name, _, _ in noise.SOURCES}
