# ============================================================================
# test_datasheet.py    Datasheet generator and area estimate tests
# ============================================================================

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "datasheet"
PROJECT = CASES / "project"
sys.path.insert(0, str(ROOT / "scripts"))
import area  # noqa: E402
import datasheet  # noqa: E402
import plot_tuning  # noqa: E402


@pytest.fixture
def config():
    return datasheet.read_config(PROJECT, "cuplin")


def spec_named(config, name):
    return next(spec for spec in config["all_specs"] if spec["name"] == name)


# ----------------------------------------------------------------------------
# Electrical table
# ----------------------------------------------------------------------------

def test_values_land_in_their_corner_columns(config):
    specs = config["all_specs"]
    values = datasheet.read_values(CASES / "values_three_corners.csv", specs)
    statuses = {spec["name"]: "met" for spec in specs}
    sources = {spec["name"]: "schematic" for spec in specs}
    rows = {row[0]: row for row in datasheet.electrical_rows(specs, values, statuses, sources)}

    assert rows["``static_phase``"][3:6] == ["12", "20", "30"]
    assert rows["``band_high``"][3:6] == ["1100", "1200", "**900**"]
    assert rows["``band_high``"][1] == "at least 1000"


def test_worst_is_picked_in_either_order():
    upper = {"max": 150}
    lower = {"min": 1000}
    both = {"min": 1.5, "max": 3.0}
    cell = datasheet.corner_cell
    assert cell(upper, [10.0, 12.0]) == cell(upper, [12.0, 10.0]) == "12"
    assert cell(lower, [1100.0, 1050.0]) == cell(lower, [1050.0, 1100.0]) == "1050"
    assert cell(both, [2.5, 1.6]) == cell(both, [1.6, 2.5]) == "1.6 to 2.5"
    assert datasheet.corner_cell(both, [1.4, 2.0]) == "**1.4 to 2**"


def test_conditions_of_where():
    assert datasheet.split_where("ss temp=-40", "case") == ("ss", "-40 C")
    assert datasheet.split_where("tt sample 3", "case") == ("tt", "samples")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.split_where("sf", "case")


def test_missing_values_fail(config):
    with pytest.raises(datasheet.DatasheetError, match="no values.csv"):
        datasheet.read_values(CASES / "absent" / "values.csv", config["all_specs"])


@pytest.mark.parametrize("name", ["values_garbled.csv", "values_text.csv"])
def test_garbled_values_fail(config, name):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(CASES / name, config["all_specs"])


def test_statuses_from_the_report(config):
    specs = config["all_specs"]
    values = datasheet.read_values(CASES / "values_three_corners.csv", specs)
    report = datasheet.read_report(CASES / "report.json")
    pending = {"cuplin:spec:band_high": "reason"}
    statuses = datasheet.row_statuses(report, specs, values, pending, "cuplin")
    assert statuses["band_high"] == "missed, pending"
    assert statuses["bandwidth"] == "not measured"
    assert statuses["static_phase"] == "met"

    report["checks"]["spec"]["items"].pop()
    with pytest.raises(datasheet.DatasheetError, match="pfd_min_pulse"):
        datasheet.row_statuses(report, specs, values, pending, "cuplin")


# ----------------------------------------------------------------------------
# Row sources
# ----------------------------------------------------------------------------

def test_sources_from_bench_cells(config):
    def source(name):
        return datasheet.row_source(spec_named(config, name), config, PROJECT)

    assert source("static_phase") == "transistors, extracted oscillator"
    assert source("bandwidth") == "model"
    assert source("band_high") == "transistors, extracted oscillator"
    assert source("pfd_min_pulse") == "schematic"


# ----------------------------------------------------------------------------
# Pins
# ----------------------------------------------------------------------------

def test_pins_of_the_project_sources():
    analog = datasheet.spice_ports(ROOT / "analog" / "cuplin.spice", "cuplin")
    rows = datasheet.pin_rows([(port, "", "") for port in analog], datasheet.ANALOG_PINS, "cuplin")
    assert [row[0] for row in rows][-2:] == ["``fb_out``", "``perr``"]
    logic = datasheet.sv_ports(ROOT / "logic" / "cuplin_ctrl.sv", "cuplin_ctrl")
    rows = datasheet.pin_rows(logic, datasheet.LOGIC_PINS, "cuplin_ctrl")
    assert ["``band[3:0]``", "output", "clk", "Oscillator band to the analog top"] in rows


def test_pin_missing_from_the_source_fails():
    analog = datasheet.spice_ports(CASES / "cuplin_no_perr.spice", "cuplin")
    with pytest.raises(datasheet.DatasheetError, match="perr"):
        datasheet.pin_rows([(port, "", "") for port in analog], datasheet.ANALOG_PINS, "case")
    logic = datasheet.sv_ports(CASES / "ctrl_no_searching.sv", "cuplin_ctrl")
    with pytest.raises(datasheet.DatasheetError, match="searching"):
        datasheet.pin_rows(logic, datasheet.LOGIC_PINS, "case")


def test_undescribed_pin_fails():
    ports = [("vdd", "", ""), ("spare", "", "")]
    descriptions = {"vdd": datasheet.ANALOG_PINS["vdd"]}
    with pytest.raises(datasheet.DatasheetError, match="spare"):
        datasheet.pin_rows(ports, descriptions, "case")


# ----------------------------------------------------------------------------
# Area
# ----------------------------------------------------------------------------

def test_area_against_a_hand_count():
    cells = area.parse(CASES / "tiny.spice")
    leaf = area.own_area(cells["leaf"])
    assert leaf["mos"] == pytest.approx(7.0)
    assert leaf["resistor"] == pytest.approx(6.9)
    assert leaf["moscap"] == pytest.approx(100.0)
    assert leaf["mim"] == pytest.approx(50.0)

    top = area.flatten(cells, "top")
    assert top["mos"] == pytest.approx(14.0)
    assert top["mim"] == pytest.approx(106.0)
    assert area.estimate(top, factor=4) == pytest.approx(4 * (14.0 + 13.8) + 200.0 + 106.0)
    assert area.instance_counts(cells, "top") == {"leaf": 2}


@pytest.mark.parametrize("name", ["parametric.spice", "multiplier.spice", "absent.spice"])
def test_area_of_an_unreadable_netlist_fails(name):
    with pytest.raises(area.NetlistError):
        cells = area.parse(CASES / name)
        area.flatten(cells, "top")


# ----------------------------------------------------------------------------
# Jitter and power
# ----------------------------------------------------------------------------

def test_noise_budget_read():
    rows = datasheet.read_noise_budget(CASES / "run_noise")
    assert rows == [("vco", 2.5, 40.0), ("coarse path", 3.0, 60.0)]
    text = "\n".join(datasheet.jitter_section(rows))
    assert "coarse path" in text and "2.5" in text


def test_absent_noise_bench_gives_no_figures():
    assert datasheet.read_noise_budget(CASES / "run_quiet") is None
    text = "\n".join(datasheet.jitter_section(None)[3:])
    assert "no noise bench" in text
    assert not any(character.isdigit() for character in text)


def test_garbled_noise_budget_fails():
    with pytest.raises(datasheet.DatasheetError, match="garbled"):
        datasheet.read_noise_budget(CASES / "run_garbled_noise")


def test_loop_power_and_its_run():
    log = datasheet.bench_log(CASES / "run_quiet", "loop")
    assert datasheet.power_figure(log) == pytest.approx(9.25)
    assert datasheet.figure_run(log, "power_mw") == "ten_locked"
    assert datasheet.bench_log(CASES / "run_quiet", "bias") is None


# ----------------------------------------------------------------------------
# Tuning curves
# ----------------------------------------------------------------------------

def test_tuning_curves_in_mhz(tmp_path):
    path = tmp_path / "model.params"
    path.write_text("vref 0.9\nvc_points 2\nvc_0 0.8\nvc_1 1.0\n"
                    "fband_0_0 1e9\nfband_0_1 1.2e9\nfband_1_0 5e8\nfband_1_1 6e8\n")
    vc, curves = plot_tuning.tuning_curves(plot_tuning.read_params(path))
    assert vc == [0.8, 1.0]
    assert curves == {0: [1000.0, 1200.0], 1: [500.0, 600.0]}

    path.write_text("vc_points 2\nvc_0 0.8\nvc_1 1.0\nfband_0_0 1e9\n")
    with pytest.raises(plot_tuning.ParamsError):
        plot_tuning.tuning_curves(plot_tuning.read_params(path))


def test_missed_only_where_a_temperature_misses():
    spec = {"name": "band_overlap", "min": 10}
    values = [("band_overlap", "ff", "-40 C", 52.0, "%"),
              ("band_overlap", "ff", "125 C", -6.3, "%")]
    rows = datasheet.electrical_rows([spec], values, {"band_overlap": "missed, pending"},
                                     {"band_overlap": "transistors, extracted oscillator"})
    assert [row[6] for row in rows] == ["met", "missed, pending"]
    assert rows[1][5] == "**-6.3**"


def test_pending_entries_against_the_run(config):
    specs = {spec["name"]: spec for spec in config["all_specs"]}
    values = datasheet.read_values(CASES / "values_three_corners.csv", config["all_specs"])
    def state(key):
        return datasheet.pending_state(key, "cuplin", specs, values)

    assert state("cuplin:spec:band_high") == "row missed at ff"
    assert state("cuplin:spec:static_phase") == "row met"
    assert state("cuplin:spec:bandwidth") == "row not measured"
    assert state("noise") == "part or record not finished"
