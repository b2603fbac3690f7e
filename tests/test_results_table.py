"""Results table generator"""

import importlib.util
import shutil
from pathlib import Path

import pytest

HERE = Path(__file__).parent
SPEC = importlib.util.spec_from_file_location("results_table", HERE.parent / "doc" / "results_table.py")
results_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(results_table)

LIMITS = HERE / "cases" / "limits_small.toml"
VALUES = HERE / "cases" / "values_small.csv"


def rows():
    corners, specs = results_table.read_limits(LIMITS)
    text = results_table.table(corners, specs, results_table.read_values(VALUES))
    return {line.split(" | ")[0].lstrip("| "): line for line in text.splitlines()[2:]}


def test_marks_a_miss_of_a_maximum_only_where_it_misses():
    line = rows()["Settling error, fine"]
    assert "| 0.03 |" in line
    assert "| **0.62** |" in line


def test_marks_a_miss_of_a_minimum():
    line = rows()["Phase margin, reset"]
    assert "| 85.1 |" in line
    assert "| **41.2** |" in line
    assert "at least 55 deg" in line


def test_stretch_row_is_printed_but_not_marked():
    line = rows()["Noise (stretch)"]
    assert "0.445" in line and "**" not in line


def test_row_without_values_says_not_run():
    assert rows()["Power"].endswith("| at most 0.8 mW | not run |")


def test_names_the_netlist():
    assert rows()["Phase margin, reset"].endswith("| extracted |")


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\npm_reset,tt,eighty,deg,extracted\n")
    with pytest.raises(ValueError, match="no number"):
        results_table.read_values(bad)


def test_missing_column_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value\npm_reset,tt,80\n")
    with pytest.raises(ValueError, match="no column netlist"):
        results_table.read_values(bad)


@pytest.mark.parametrize("line", [
    "pm_reset,warm,80,deg,extracted",
    'offset_fine,"warm, 3sigma of 30 samples",12,fF,extracted',
])
def test_unknown_corner_fails(tmp_path, line):
    bad = tmp_path / "values.csv"
    bad.write_text(f"row,where,value,unit,netlist\n{line}\n")
    corners, specs = results_table.read_limits(LIMITS)
    with pytest.raises(ValueError, match="unknown place"):
        results_table.table(corners, specs, results_table.read_values(bad))


def test_writes_between_markers_and_keeps_the_rest(tmp_path):
    document = tmp_path / "README.md"
    document.write_text(f"head\n{results_table.BEGIN}\nold\n{results_table.END}\ntail\n")
    results_table.write_between_markers(document, "new")
    assert document.read_text() == f"head\n{results_table.BEGIN}\nnew\n{results_table.END}\ntail\n"


def test_document_without_markers_fails(tmp_path):
    document = tmp_path / "README.md"
    document.write_text("no table here\n")
    with pytest.raises(ValueError, match="markers"):
        results_table.write_between_markers(document, "new")


def test_reads_conversion_cpu_from_post_logs(tmp_path):
    folder = tmp_path / "spec" / "sweep_fine" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("function_errors = 0\nconversion_cpu_s = 7.25\n")
    assert results_table.conversion_cpu(tmp_path, ["tt", "slow_cold"]) == {("sweep_fine", "tt"): 7.25}


def test_statistic_place_goes_under_its_corner_with_both_values():
    line = rows()["Offset, 3 sigma"]
    assert "| **-41.5** / 12.5 (3sigma of 30 samples) |" in line
    assert line.endswith("| -40 to 40 fF | extracted |")


def test_statistic_miss_is_marked_in_either_order(tmp_path):
    corners, specs = results_table.read_limits(LIMITS)
    for first, second in (("12.5", "-41.5"), ("-41.5", "12.5")):
        values = tmp_path / "values.csv"
        values.write_text("row,where,value,unit,netlist\n"
                          f'offset_fine,"tt, 3sigma of 30 samples",{first},fF,extracted\n'
                          f'offset_fine,"tt, 3sigma of 30 samples",{second},fF,extracted\n')
        text = results_table.table(corners, specs, results_table.read_values(values))
        assert "**-41.5** / 12.5" in text
