# Datasheet generator tests

import importlib.util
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
                   datasheet.CURVES_BEGIN, datasheet.CURVES_END, datasheet.NOISE_BEGIN, datasheet.NOISE_END):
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
