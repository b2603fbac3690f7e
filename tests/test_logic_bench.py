"""Logic bench driver tests"""

import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

from abbacap.decoder import VREF
from benches.logic import run

ROOT = Path(__file__).resolve().parents[1]
FINEST = VREF / 512


def test_figures_read_once_each():
    print("reading two figures from a bench log")
    text = "  conversion 3: ok\nfailures = 4\nunknown_outputs = 0\n"
    assert run.read_figures(text, ("failures", "unknown_outputs")) == {"failures": 4, "unknown_outputs": 0}


def test_prefixed_echo_is_not_a_figure():
    print("ignoring a figure echoed with a bench prefix")
    with pytest.raises(ValueError, match="printed 0 times"):
        run.read_figures("logic_tb: failures = 0\n", ("failures",))


def test_missing_figure_fails():
    print("refusing a log without unknown_outputs")
    with pytest.raises(ValueError, match="unknown_outputs printed 0 times"):
        run.read_figures("failures = 0\n", ("failures", "unknown_outputs"))


def test_repeated_figure_fails():
    print("refusing a figure printed twice")
    with pytest.raises(ValueError, match="printed 2 times"):
        run.read_figures("failures = 0\nfailures = 3\n", ("failures",))


@pytest.mark.parametrize("value", ["x", "-1", "1.5", ""])
def test_garbled_figure_fails(value):
    print(f"refusing failures = {value!r}")
    with pytest.raises(ValueError):
        run.read_figures(f"failures = {value}\n", ("failures",))


def test_clearance_from_thresholds():
    print("measuring the distance to the nearest threshold")
    assert run.clearance(3.25 * FINEST) == pytest.approx(0.25 * FINEST)
    assert run.clearance(-3.75 * FINEST) == pytest.approx(0.25 * FINEST)
    assert run.clearance(VREF / 2) == pytest.approx(0.0, abs=1e-15)


@pytest.mark.parametrize("volts, word", [
    (VREF / 2 + 0.25 * FINEST, 0x140),
    (VREF / 2 - 0.25 * FINEST, 0x0FF),
    (VREF / 4 + 0.25 * FINEST, 0x0C0),
    (VREF / 4 - 0.25 * FINEST, 0x07F),
    (-(VREF / 4 - 0.25 * FINEST), 0x27F),
    (FINEST + 0.25 * FINEST, 0x001),
    (FINEST - 0.25 * FINEST, 0x000),
    (VREF + 0.25 * FINEST, 0x17F),
])
def test_edge_cases_have_known_words(volts, word):
    print(f"{volts:.5f} V must convert to 0x{word:03x} in both ranges")
    cases = {(round(case[0], 12), case[1]): case[2] for case in run.conversion_cases()}
    assert cases[(round(volts, 12), 0)] == word
    assert cases[(round(volts, 12), 1)] == word | 0x400


def test_cases_change_range_and_keep_clear():
    print("checking range changes and threshold clearance")
    cases = run.conversion_cases()
    changes = sum(1 for before, after in zip(cases, cases[1:]) if before[1] != after[1])
    assert changes >= len(cases) // 4
    assert {case[3] for case in cases} == set(run.RANGE_LEADS_NS)
    assert all(case[0] == 0.0 or run.clearance(case[0]) >= run.CLEARANCE_VOLTS for case in cases)


def test_case_file_in_picofarads(tmp_path):
    print("writing 0.3 V fine and coarse as picofarads")
    path = tmp_path / "cases.txt"
    run.write_cases([(0.3, 0, 0x100, 1.0), (-0.3, 1, 0x740, 2.0)], path)
    lines = path.read_text().split("\n")
    assert lines[0] == "2"
    fine, coarse = lines[1].split(), lines[2].split()
    # 0.3 V is 0.6 pF on 3.6 pF and 2.4 pF on 14.4 pF
    assert float(fine[0]) == pytest.approx(0.6)
    assert float(coarse[0]) == pytest.approx(-2.4)
    assert (fine[1], fine[2], coarse[1], coarse[2]) == ("0", "100", "1", "740")


def test_compile_failure_stops_the_driver(tmp_path):
    print("stopping on a bench that does not compile")
    with pytest.raises(SystemExit, match="iverilog failed"):
        run.run_bench("no_such_tb", tmp_path, tmp_path / "cases.txt")


def test_whole_bench_prints_zero_figures(tmp_path):
    print("running both benches on the RTL")
    result = subprocess.run([sys.executable, "-m", "benches.logic.run"], capture_output=True, text=True,
                            cwd=ROOT, env=os.environ | {"SIGNOFF_DIR": str(tmp_path)}, timeout=120)
    print(result.stdout[-2000:] + result.stderr)
    assert result.returncode == 0
    assert re.findall(r"^(\w+) = (\d+)$", result.stdout, re.MULTILINE) == [
        ("failures", "0"), ("unknown_outputs", "0")]
