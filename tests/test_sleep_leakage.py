"""Sleep leakage record tests"""

import sys
import tomllib
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "doc"))
import sleep_leakage  # noqa: E402

LOG = """sleep tt: a run
sleep_off_uw = {off}
sleep_on_uw = {on}
sleep_power_uw = {power}
"""


def record(tmp_path, **figures):
    log = tmp_path / "run.log"
    log.write_text(LOG.format(**figures))
    return tomllib.loads(sleep_leakage.leakage_record(log, "a test run", "ff, 85 C, 1.32 V", "schematic"))


@pytest.mark.parametrize("off, on", [(1.4, 1.464), (1.464, 1.4)])
def test_record_keeps_the_larger_in_either_order(tmp_path, off, on):
    print(f"IBIAS off {off} uW, on {on} uW")
    found = record(tmp_path, off=off, on=on, power=max(off, on))
    assert found["sleep_power_uw"] == pytest.approx(1.464)
    assert found["run"] == "a test run" and found["corner"] == "ff, 85 C, 1.32 V"


def test_power_that_is_not_the_larger_fails(tmp_path):
    print("sleep_power_uw of the smaller window")
    with pytest.raises(ValueError, match="larger"):
        record(tmp_path, off=1.4, on=1.464, power=1.4)


def test_missing_or_garbled_figure_fails(tmp_path):
    print("a log without sleep_on_uw, one with a word for a figure, one with a negative power")
    log = tmp_path / "run.log"
    log.write_text("sleep_off_uw = 1.4\nsleep_power_uw = 1.4\n")
    with pytest.raises(ValueError, match="no figure sleep_on_uw"):
        sleep_leakage.leakage_record(log, "a", "b", "c")
    with pytest.raises(ValueError, match="not a number"):
        record(tmp_path, off=1.4, on="high", power=1.4)
    with pytest.raises(ValueError, match="not a power"):
        record(tmp_path, off=-1.4, on=-2, power=-1.4)
    with pytest.raises(FileNotFoundError):
        sleep_leakage.leakage_record(tmp_path / "none.log", "a", "b", "c")
