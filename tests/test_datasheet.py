# Datasheet generator tests

import importlib.util
import json
import math
import os
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "doc" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


datasheet = load("datasheet")
results_table = load("results_table")
from model import records  # noqa: E402

MAX_ROW = {"name": "settling_fine", "max": 0.5, "unit": "mV", "about": "Settling error, fine"}
MIN_ROW = {"name": "pm_reset", "min": 55, "unit": "deg", "about": "Phase margin, reset"}
TWO_SIDED = {"name": "offset_fine", "min": -40, "max": 40, "unit": "fF", "about": "Offset, 3 sigma"}


# figure judged at the worst corner
@pytest.mark.parametrize("spec, first, second, expected", [
    (MAX_ROW, 0.03, 0.62, 0.62),
    (MAX_ROW, 0.62, 0.03, 0.62),
    (MIN_ROW, 85.1, 41.2, 41.2),
    (MIN_ROW, 41.2, 85.1, 41.2),
    (TWO_SIDED, -41.5, 12.5, -41.5),
    (TWO_SIDED, 12.5, -41.5, -41.5),
])
def test_judged_figure_is_the_worst_in_either_order(spec, first, second, expected):
    found = {"tt": [(first, "schematic")], "slow_cold": [(second, "schematic")]}
    assert datasheet.judged_figure(spec, found) == expected


def test_judged_figure_of_a_row_not_run():
    assert datasheet.judged_figure(MAX_ROW, {}) is None


# open items
def test_open_items_give_figure_and_reason(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("abbacap:spec:settling_fine   missed at slow_cold, three attempts recorded\n"
                       "abbacap:spec:pm_reset        the bench is not built yet\n"
                       "model                        the model is not built yet\n")
    values = {"settling_fine": {"tt": [(0.03, "schematic")], "slow_cold": [(0.62, "schematic")]}}
    text = datasheet.open_items(datasheet.read_pending(pending), [MAX_ROW, MIN_ROW], values)
    print(text)
    lines = text.splitlines()
    assert lines[2] == "| Settling error, fine | 0.62 mV | missed at slow_cold, three attempts recorded |"
    assert lines[3] == "| Phase margin, reset | not run | the bench is not built yet |"
    assert lines[4] == "| model | | the model is not built yet |"


def test_pending_entry_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("abbacap:spec:power\n")
    with pytest.raises(ValueError, match="without a reason"):
        datasheet.read_pending(pending)


# sources
def test_sources_name_the_extracted_core_and_the_model():
    source = datasheet.source_for(["ca_network", "ota_fc"])
    assert source({"figure": "settle.error_fine_mv"}, ["schematic"]) == "extracted core"
    assert datasheet.netlist_words(["schematic"], ["ca_network", "ota_fc"]) == \
        "extracted core (ca_network, ota_fc), other blocks schematic"
    assert source({"figure": "model.disagreement_steps"}, ["schematic"]).startswith("model against transistors")
    assert source({"figure": "settle.error_fine_mv"}, []) == "not run"
    assert datasheet.source_for([])({"figure": "settle.error_fine_mv"}, ["schematic"]) == "schematic"


def test_results_table_takes_the_source_column():
    corners, specs = results_table.read_limits(CASES / "limits_small.toml")
    values = results_table.read_values(CASES / "values_small.csv")
    text = results_table.table(corners, specs, values, datasheet.source_for(["ota_fc"]), "Source")
    assert text.splitlines()[0].endswith("| Limit | Source |")
    assert "| at most 0.5 mV | extracted |" in text
    assert text.splitlines()[-2].endswith("| not run |")


def test_extracted_cells_of_a_run(tmp_path):
    for name in ("ota_fc", "ca_network"):
        (tmp_path / "cells" / name).mkdir(parents=True)
    assert datasheet.extracted_cells(tmp_path) == ["ca_network", "ota_fc"]
    assert datasheet.extracted_cells(tmp_path / "none") == []


# bench data
def test_bench_data_from_the_run(tmp_path):
    folder = tmp_path / "spec" / "settle" / "tt"
    folder.mkdir(parents=True)
    (folder / "settle_fine_plus.txt").write_text("")
    found, caption, root = datasheet.bench_folder(tmp_path, "a test run", "settle", "tt",
                                                  ["settle_fine_plus.txt"], simulate=False)
    assert found == folder and caption == "settle at tt in a test run" and root == tmp_path


def test_missing_bench_data_without_simulation_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="signoff sim"):
        datasheet.bench_folder(tmp_path, "a test run", "no_such_bench", "tt", ["data.txt"], simulate=False)


def test_printed_figure_must_agree(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("error_fine_mv = 0.0566283\npm_reset_deg = 80.5018\n")
    datasheet.check_against_log(log, {"error_fine_mv": 0.05663}, relative=0.01)
    datasheet.check_against_log(log, {"pm_reset_deg": 80.45}, absolute=0.1)
    with pytest.raises(ValueError, match="printed"):
        datasheet.check_against_log(log, {"error_fine_mv": 0.1133}, relative=0.01)
    with pytest.raises(ValueError, match="no figure"):
        datasheet.check_against_log(log, {"error_coarse_mv": 0.1}, relative=0.01)


# noise-floor table
def test_noise_floor_table_gives_the_ratio(tmp_path):
    path = tmp_path / "noise_floor.csv"
    amplitudes = datasheet.TABLE_AMPLITUDES_PF
    floors = {"floating_point": [0.8] * 5 + [2.0], "uniform_10": [0.8] * 6, "uniform_8": [2.6] * 6}
    records.write_curve(path, amplitudes, floors, {name: 1.0 for name in records.QUANTISERS},
                        "written by a test")
    text = datasheet.noise_floor_text(path)
    print(text)
    assert text.startswith("Written by a test.")
    assert "| 0.01 | 0.80 | 0.80 | 2.60 | 3.25 |" in text
    assert "| 1 | 2.00 | 0.80 | 2.60 | 1.30 |" in text


def test_noise_floor_table_without_its_amplitudes_fails(tmp_path):
    path = tmp_path / "noise_floor.csv"
    floors = {name: [1.0, 1.0] for name in records.QUANTISERS}
    records.write_curve(path, [0.02, 0.2], floors, {name: 1.0 for name in records.QUANTISERS}, "test")
    with pytest.raises(ValueError, match="no point"):
        datasheet.noise_floor_text(path)


# markers
def test_named_markers_are_replaced_once(tmp_path):
    document = tmp_path / "datasheet.md"
    document.write_text(f"a\n{datasheet.OPEN_BEGIN}\nold\n{datasheet.OPEN_END}\nb\n")
    results_table.write_between_markers(document, "new", datasheet.OPEN_BEGIN, datasheet.OPEN_END)
    assert document.read_text() == f"a\n{datasheet.OPEN_BEGIN}\nnew\n{datasheet.OPEN_END}\nb\n"
    document.write_text(f"{datasheet.OPEN_BEGIN}\n{datasheet.OPEN_END}\n{datasheet.OPEN_BEGIN}\n")
    with pytest.raises(ValueError, match="markers"):
        results_table.write_between_markers(document, "new", datasheet.OPEN_BEGIN, datasheet.OPEN_END)


def test_datasheet_holds_every_marker_once():
    text = (ROOT / "doc" / "datasheet.md").read_text()
    for marker in (results_table.BEGIN, results_table.END, datasheet.OPEN_BEGIN, datasheet.OPEN_END,
                   datasheet.CURVES_BEGIN, datasheet.CURVES_END, datasheet.NOISE_BEGIN, datasheet.NOISE_END,
                   datasheet.SLEEP_BEGIN, datasheet.SLEEP_END, datasheet.DRAWN_BEGIN, datasheet.DRAWN_END):
        assert text.count(marker) == 1, marker


def test_an_earlier_bench_run_counts_only_when_newer_than_the_circuit(tmp_path):
    assert not datasheet.is_current(tmp_path, "settle")
    log = tmp_path / "run.log"
    log.write_text("error_fine_mv = 0.05\n")
    os.utime(log, (0, 0))
    assert not datasheet.is_current(tmp_path, "settle")
    later = time.time() + 3600
    os.utime(log, (later, later))
    assert datasheet.is_current(tmp_path, "settle")


# sleep and wake
WAKE_RUN = CASES / "wake_run"
WAKE_SPECS = [{"name": "sleep_power", "figure": "sleep.sleep_power_uw"},
              {"name": "power", "figure": "power.total_mw"}]


def test_wake_figures_of_the_case_run():
    print("reading the wake bench's case logs")
    wake = datasheet.wake_figures(WAKE_RUN / "spec" / "wake" / "tt")
    assert wake == {"wake_energy_nj": 7.4, "wake_valid_clocks": 38, "pd_lag_ns": 0.412, "wake_pd_clocks": 2}


def wake_case(tmp_path, log, name, value):
    """The case's wake logs with one figure dropped (value None) or changed."""
    for file_name in ("run.log", "post.log"):
        text = (WAKE_RUN / "spec" / "wake" / "tt" / file_name).read_text()
        if file_name == log:
            lines = [line for line in text.splitlines() if not line.startswith(name)]
            if value is not None:
                lines.append(f"{name} = {value}")
            text = "\n".join(lines) + "\n"
        (tmp_path / file_name).write_text(text)
    return tmp_path


@pytest.mark.parametrize("log, name, value, message", [
    ("run.log", "wake_energy_nj", None, "no figure wake_energy_nj"),
    ("run.log", "wake_energy_nj", "0", "must be positive"),
    ("run.log", "wake_energy_nj", "nan", "must be positive"),
    ("post.log", "wake_valid_clocks", None, "no figure wake_valid_clocks"),
    ("post.log", "wake_valid_clocks", "35.5", "whole number"),
    ("post.log", "pd_lag_ns", None, "no figure pd_lag_ns"),
    ("post.log", "pd_lag_ns", "250.0", "not on it"),
    ("post.log", "wake_pd_clocks", None, "no figure wake_pd_clocks"),
    ("post.log", "wake_pd_clocks", "2.4", "whole number"),
])
def test_missing_or_garbled_wake_figure_fails(tmp_path, log, name, value, message):
    print(f"reading wake logs with {name} {'dropped' if value is None else 'set to ' + value}")
    with pytest.raises(ValueError, match=message):
        datasheet.wake_figures(wake_case(tmp_path, log, name, value))


def test_timing_table_of_the_case_run():
    print("writing the timing table from the case logs")
    wake = datasheet.wake_figures(WAKE_RUN / "spec" / "wake" / "tt")
    text = datasheet.sleep_text(wake, "a test run", 0.1, 782.0, None, "power_rate.png")
    assert "| PD falls | 2 |" in text
    assert "| First VALID | 38 |" in text


def test_power_against_rate_of_known_figures():
    print("7.4 nJ a word over 0.1 uW of sleep, free running at 782 uW")
    powers = datasheet.output_power_uw([10, 1e3, 1e4, 2e5], 7.4, 0.1, 782.0)
    assert powers == pytest.approx([0.174, 7.5, 74.1, 782.0])
    assert datasheet.crossover_hz(7.4, 0.1, 782.0) == pytest.approx(105_662, rel=1e-4)


@pytest.mark.parametrize("energy, sleep, running", [
    (0.0, 0.1, 782.0), (-7.4, 0.1, 782.0), (math.nan, 0.1, 782.0), (7.4, -0.1, 782.0), (7.4, 0.1, 0.05)])
def test_power_against_rate_rejects_bad_figures(energy, sleep, running):
    print(f"drawing P(f) from {energy} nJ, {sleep} uW and {running} uW")
    with pytest.raises(ValueError):
        datasheet.output_power_uw([1e3], energy, sleep, running)


def test_rows_at_tt_come_from_the_run(tmp_path, monkeypatch):
    print("reading sleep_power and power at tt from the case run")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    assert datasheet.row_at_tt(WAKE_RUN, "a test run", WAKE_SPECS, "sleep.sleep_power_uw", False) == \
        (0.1, "sleep_power", "a test run")
    assert datasheet.row_at_tt(WAKE_RUN, "a test run", WAKE_SPECS, "power.total_mw", False)[0] == 0.782


def test_a_run_without_the_sleep_row_fails(tmp_path, monkeypatch):
    print("reading sleep_power from a run that lacks it")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\npower,tt,0.782,mW,extracted\n")
    with pytest.raises(FileNotFoundError, match="no sleep_power at tt"):
        datasheet.row_at_tt(tmp_path, "a test run", WAKE_SPECS, "sleep.sleep_power_uw", False)
    with pytest.raises(ValueError, match="no row holds"):
        datasheet.row_at_tt(tmp_path, "a test run", WAKE_SPECS, "wake.power_1ks_uw", False)


def test_leakage_file_or_its_placeholder(tmp_path):
    print("reading the case leakage file, a missing one and one without its run")
    found = datasheet.read_leakage(CASES / "sleep_leakage_small.toml")
    assert found["sleep_power_uw"] == 1.25 and found["corner"] == "ff, 85 C, 1.32 V"
    assert datasheet.read_leakage(tmp_path / "none.toml") is None
    broken = tmp_path / "leakage.toml"
    broken.write_text('corner = "ff, 85 C, 1.32 V"\nnetlist = "schematic"\nsleep_power_uw = 1.25\n')
    with pytest.raises(ValueError, match="no run"):
        datasheet.read_leakage(broken)
    broken.write_text('run = "r"\ncorner = "c"\nnetlist = "n"\nsleep_power_uw = "1.25"\n')
    with pytest.raises(ValueError, match="not a power"):
        datasheet.read_leakage(broken)


def test_sleep_section_of_the_case_run(tmp_path, monkeypatch):
    print("writing the sleep section and its plot from the case run")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    png = tmp_path / "power_rate.png"
    text = datasheet.sleep_section(WAKE_RUN, "a test run", WAKE_SPECS, False,
                                   CASES / "sleep_leakage_small.toml", png)
    print(text)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert text.startswith("Written by doc/datasheet.py from the wake bench and the rows sleep_power and "
                           "power, all at tt of a test run.")
    assert "| PD falls | 2 |" in text
    assert "| First VALID | 38 |" in text
    assert "| PD rises after the edge that delivers the last word | 0 (by 0.41 ns) |" in text
    assert "| 1 kHz | 7.5 |" in text
    assert "| 10 Hz | 0.174 |" in text
    assert "| 106 kHz to 250 kHz, free running | 782 |" in text
    assert "1.25 µW at ff, 85 C, 1.32 V, from a test case (schematic)" in text
    assert "not been recorded" in datasheet.sleep_section(WAKE_RUN, "a test run", WAKE_SPECS, False,
                                                          tmp_path / "none.toml", png)


def test_sleep_section_without_a_wake_run_fails(tmp_path, monkeypatch):
    print("writing the sleep section from a run with no wake bench")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    with pytest.raises(FileNotFoundError, match="wake"):
        datasheet.sleep_section(tmp_path, "a test run", WAKE_SPECS, False, tmp_path / "none.toml",
                                tmp_path / "power_rate.png")


# transfer curve's points
def test_shown_points_name_the_inputs_and_their_place_in_a_step():
    print("naming the fine and coarse sweep points")
    fine = [(value, 0.1) for value in (-0.9, -0.5, -0.25, -0.1, 0.0, 0.1, 0.25, 0.5, 0.9)]
    coarse = [(value, 0.1) for value in (-3.6, -2.0, -1.0, -0.4, 0.0, 0.4, 1.0, 2.0, 3.6)]
    text = datasheet.shown_points({"fine": {"tt": fine, "slow_cold": fine}, "coarse": {"tt": coarse}})
    print(text)
    assert "fine 0, ±0.1, ±0.25, ±0.5, ±0.9 pF; coarse 0, ±0.4, ±1, ±2, ±3.6 pF" in text
    assert "42.67, 106.67, 106.67, 96.00 nominal steps" in text


def test_a_row_missing_from_the_run_comes_from_an_earlier_sim(tmp_path, monkeypatch):
    print("reading sleep_power from a signoff sim of the sleep bench")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    folder = tmp_path / "build" / "signoff" / "abbacap.sim.sleep" / "spec"
    folder.mkdir(parents=True)
    (folder / "values.csv").write_text("row,where,value,unit,netlist\nsleep_power,tt,0.3,uW,extracted\n")
    value, row, source = datasheet.row_at_tt(tmp_path / "run", "a test run", WAKE_SPECS, "sleep.sleep_power_uw",
                                             False)
    assert (value, row) == (0.3, "sleep_power")
    assert source == "signoff sim signoff/abbacap.toml sleep --corner tt"


# drawn core
DRAWN_RUN = CASES / "drawn_run"


def drawn_case(tmp_path, core, change):
    """The case reports with one core's report changed by a function of its parsed JSON."""
    for name in ("ca_core", "sar_core"):
        (tmp_path / name).mkdir()
        report = json.loads((DRAWN_RUN / name / "report.json").read_text())
        if name == core:
            report = change(report)
        if report is not None:
            (tmp_path / name / "report.json").write_text(json.dumps(report))
    return tmp_path


def test_drawn_core_table_of_the_case_reports():
    print("writing the drawn-core table from the case reports")
    text = datasheet.drawn_core_text(datasheet.drawn_areas(DRAWN_RUN))
    print(text)
    assert text.startswith("Written by doc/datasheet.py from the cell areas that LVS reports in "
                           "`signoff run signoff/ca_core.toml` (tests/cases/drawn_run/ca_core, PASS) and "
                           "`signoff run signoff/sar_core.toml` (tests/cases/drawn_run/sar_core, FAIL).")
    rows = [line for line in text.splitlines() if line.startswith("| ")][1:]
    assert [row.split(" | ")[1] for row in rows] == \
        ["ota_fc", "ca_network", "ca_core", "cdac", "boot_switch", "comparator", "ref_ladder"]
    assert rows[1].endswith("| 181,480 |")
    assert rows[2].endswith("| 240,788 |")
    assert rows[4].endswith("| 2,940 |")
    assert rows[6].startswith("| SAR | ref_ladder | eight rppd segments")
    assert rows[6].endswith("| 10,942 |")
    assert "![Charge amplifier core](ca_core_layout.png)" in text
    assert "![SAR core](sar_core_layout.png)" in text


@pytest.mark.parametrize("core, change, error, message", [
    ("sar_core", lambda report: None, FileNotFoundError, "sar_core/report.json is missing"),
    ("ca_core", lambda report: None, FileNotFoundError, "ca_core/report.json is missing"),
    ("sar_core", lambda report: {**report, "figures": {key: value for key, value in report["figures"].items()
                                                       if key != "ref_ladder.area_um2"}},
     ValueError, "no figure ref_ladder.area_um2"),
    ("ca_core", lambda report: {key: value for key, value in report.items() if key != "figures"},
     ValueError, "no figure ota_fc.area_um2"),
    ("ca_core", lambda report: {**report, "figures": {key: value for key, value in report["figures"].items()
                                                      if key != "ca_core.area_um2"}},
     ValueError, "no figure ca_core.area_um2"),
    ("sar_core", lambda report: {**report, "figures": {**report["figures"], "cdac.area_um2": "52749.93"}},
     ValueError, "not an area"),
    ("sar_core", lambda report: {**report, "figures": {**report["figures"], "cdac.area_um2": -1.0}},
     ValueError, "not an area"),
])
def test_missing_or_garbled_drawn_report_fails(tmp_path, core, change, error, message):
    print(f"reading drawn-cell areas with {core}'s report changed")
    with pytest.raises(error, match=message):
        datasheet.drawn_areas(drawn_case(tmp_path, core, change))


def test_truncated_drawn_report_fails(tmp_path):
    print("reading a truncated report")
    folder = drawn_case(tmp_path, "sar_core", lambda report: report)
    report = folder / "sar_core" / "report.json"
    report.write_text(report.read_text()[:40])
    with pytest.raises(ValueError, match="not a sign-off report"):
        datasheet.drawn_areas(folder)


def test_drawn_core_section_reads_beside_the_run(tmp_path, monkeypatch):
    print("writing the drawn-core section for a run folder beside the case reports")
    monkeypatch.setattr(datasheet, "ROOT", tmp_path)
    (tmp_path / "doc").mkdir()
    (tmp_path / "doc" / "ca_core_layout.png").write_bytes(b"")
    with pytest.raises(FileNotFoundError, match="sar_core_layout.png"):
        datasheet.drawn_core_section(DRAWN_RUN / "abbacap")
    (tmp_path / "doc" / "sar_core_layout.png").write_bytes(b"")
    text = datasheet.drawn_core_section(DRAWN_RUN / "abbacap")
    assert "| Charge amplifier | ota_fc | folded-cascode OTA with its NMOS input pair | 36,476 |" in text
    assert "(PASS) and `signoff run signoff/sar_core.toml` (FAIL)" in text
    named = datasheet.drawn_core_section(DRAWN_RUN / "abbacap", "signoff run signoff/abbacap.toml of a case")
    assert "(FAIL), beside signoff run signoff/abbacap.toml of a case." in named
