# abbacap command line tests

import io
import os
import shutil
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abbacap import cli, decode, encode, picofarads_to_volts, quantise, stagger_volts  # noqa: E402


def run(capsys, *argv, stdin=None, monkeypatch=None):
    if stdin is not None:
        monkeypatch.setattr(sys, "stdin", io.StringIO(stdin))
    status = cli.main(list(argv))
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    return status, captured.out, captured.err


def trim_words(range_bit, offset_volts, gain):
    """Words of an ideal quantiser at the staggered trim points."""
    points = {0: 0.2, 1: 0.8}
    centre = picofarads_to_volts(points[range_bit], range_bit)
    words = {}
    for side in (-1, 1):
        words[side] = [quantise(gain * (side * centre + offset) + offset_volts, range_bit)
                       for offset in stagger_volts()]
    return words


# decoding
def test_decode_prints_fields_and_capacitance(capsys):
    status, out, _ = run(capsys, "decode", "0x15f", "0b10000000000", "213")
    assert status == 0
    assert "0x15f   fine    0   2   95   0.447656   0.89531" in out
    assert "0x400 coarse" in out
    assert "0x0d5   fine    0   1   85   0.200391   0.40078" in out


def test_decode_garbled_words_fail(capsys):
    status, out, _ = run(capsys, "decode", "0x15f", "0x1a3", "0x090", "banana", "4096")
    assert status == 1
    assert out.count("garbled") == 4
    assert "0x15f   fine" in out


def test_decode_reads_standard_input(capsys, monkeypatch):
    status, out, _ = run(capsys, "decode", stdin="0x02a\n0x22a 0x15f\n", monkeypatch=monkeypatch)
    assert status == 0
    assert "0.09961" in out and "-0.09961" in out and "0.89531" in out


# trim fitted from words
def fitted(out):
    fields = out.split()
    return float(fields[fields.index("gain") + 1].rstrip(",")), float(fields[fields.index("offset") + 1])


@pytest.mark.parametrize("range_name, range_bit", [("fine", 0), ("coarse", 1), ("1", 1)])
@pytest.mark.parametrize("gain, offset_volts", [(1.05, 0.004), (0.93, -0.006)])
def test_fit_finds_known_gain_and_offset(capsys, range_name, range_bit, gain, offset_volts):
    words = trim_words(range_bit, offset_volts, gain)
    status, out, _ = run(capsys, "fit", "--range", range_name,
                         "--words-at-minus", ",".join(hex(word) for word in words[-1]),
                         "--words-at-plus", *[hex(word) for word in words[1]])
    assert status == 0
    fitted_gain, fitted_offset_ff = fitted(out)
    feedback_pf = {0: 3.6, 1: 14.4}[range_bit]
    offset_ff = offset_volts * feedback_pf / 1.8 * 1e3
    finest_ff = 0.6 / 512 * feedback_pf / 1.8 * 1e3
    assert fitted_gain == pytest.approx(gain, abs=0.01)
    assert fitted_offset_ff == pytest.approx(offset_ff, abs=finest_ff / 4)
    assert "abbacap trim --range" in out


@pytest.mark.parametrize("placement", ["before", "after dashes"])
def test_trim_fits_then_applies_to_words(capsys, placement):
    words = trim_words(0, 0.002, 1.0)
    targets = [quantise(picofarads_to_volts(value, 0) + 0.002) for value in (0.5, -0.5)]
    minus = ["--words-at-minus", *[hex(w) for w in words[-1]]]
    plus = ["--words-at-plus", ",".join(hex(w) for w in words[1])]
    if placement == "before":
        argv = ["trim", "--range", "fine", *[hex(w) for w in targets], *minus, *plus]
    else:
        argv = ["trim", "--range", "fine", *minus, *plus, "--", *[hex(w) for w in targets]]
    status, out, _ = run(capsys, *argv)
    assert status == 0
    lines = {line.split()[0]: line.split() for line in out.splitlines()[2:]}
    assert float(lines[f"0x{targets[0]:03x}"][2]) == pytest.approx(0.5, abs=0.006)
    assert float(lines[f"0x{targets[1]:03x}"][2]) == pytest.approx(-0.5, abs=0.006)


def test_words_run_on_into_the_trim_words_fail(capsys):
    words = trim_words(0, 0.0, 1.0)
    status, _, err = run(capsys, "trim", "--range", "fine",
                         "--words-at-minus", *[hex(w) for w in words[-1]],
                         "--words-at-plus", *[hex(w) for w in words[1]], "0x15f")
    assert status == 2
    assert "spread" in err


def test_fit_swapped_sides_fail(capsys):
    words = trim_words(0, 0.0, 1.0)
    status, _, err = run(capsys, "fit", "--range", "fine",
                         "--words-at-minus", *[hex(w) for w in words[1]],
                         "--words-at-plus", *[hex(w) for w in words[-1]])
    assert status == 2
    assert "swapped" in err


def test_fit_words_of_the_other_range_fail(capsys):
    words = trim_words(1, 0.0, 1.0)
    status, _, err = run(capsys, "fit", "--range", "fine",
                         "--words-at-minus", *[hex(w) for w in words[-1]],
                         "--words-at-plus", *[hex(w) for w in words[1]])
    assert status == 2
    assert "not range 0" in err


@pytest.mark.parametrize("arguments", [
    ["--range", "fine", "0x02a"],
    ["--range", "fine", "--words-at-minus", "0x259", "--", "0x02a"],
    ["--range", "fine", "--offset-ff", "2", "0x02a"],
    ["--range", "fine", "--gain", "-1", "0x02a"],
    ["--range", "fine", "--gain", "1", "--words-at-plus", "0x05a", "--", "0x02a"],
    ["--range", "fine", "--words-at-minus", "0x259,0x1a3", "--words-at-plus", "0x05a", "--", "0x02a"],
    ["--range", "fine", "--gain", "1"],
])
def test_trim_incomplete_or_garbled_fails(capsys, arguments):
    status, _, err = run(capsys, "trim", *arguments)
    assert status == 2
    assert err.startswith("abbacap trim:")


def test_trim_unknown_range_fails(capsys):
    with pytest.raises(SystemExit) as stop:
        cli.main(["trim", "--range", "medium", "--gain", "1", "0x02a"])
    assert stop.value.code == 2


# trim given as gain and offset
def test_given_trim_from_standard_input(capsys, monkeypatch):
    word = encode(0, 0, 0, 42)
    status, out, _ = run(capsys, "trim", "--range", "0", "--gain", "0.5", "--offset-ff", "10", "-",
                         stdin=f"{word:#x} 0x6a0\n", monkeypatch=monkeypatch)
    assert status == 1
    expected = (decode(word).picofarads - 0.010) / 0.5
    assert f"{expected:11.5f}" in out
    assert "rejected: word 0x6a0 is range 1" in out


# installed package
def test_module_entry_runs():
    result = subprocess.run([sys.executable, "-m", "abbacap", "decode", "0x15f"], cwd=ROOT,
                            capture_output=True, text=True, check=False)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "0.89531" in result.stdout


def test_project_installs_the_decoder_alone():
    project = tomllib.loads((ROOT / "pyproject.toml").read_text())
    assert project["project"]["scripts"]["abbacap"] == "abbacap.cli:main"
    assert project["tool"]["setuptools"]["packages"] == ["abbacap"]


def test_pip_install_gives_the_command(tmp_path):
    source = tmp_path / "source"
    source.mkdir()
    for name in ("pyproject.toml", "README.md"):
        shutil.copy(ROOT / name, source)
    shutil.copytree(ROOT / "abbacap", source / "abbacap",
                    ignore=shutil.ignore_patterns("__pycache__"))
    target = tmp_path / "target"
    print("installing the package with pip")
    subprocess.run([sys.executable, "-m", "pip", "install", "--quiet", "--disable-pip-version-check",
                    "--no-deps", "--target", str(target), str(source)], check=True)

    assert (target / "abbacap" / "cli.py").exists()
    assert not (target / "benches").exists()
    environment = dict(os.environ, PYTHONPATH=str(target))
    result = subprocess.run([str(target / "bin" / "abbacap"), "decode", "0x22a"], cwd=tmp_path,
                            env=environment, capture_output=True, text=True, check=False)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    assert "-0.09961" in result.stdout
