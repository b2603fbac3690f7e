# Model records and noise floor tests

import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abbacap import decode, encode  # noqa: E402
from model import records  # noqa: E402

CASES = ROOT / "tests" / "cases"
PARAMETERS = CASES / "model_parameters_tt.json"


def sine(amplitude, count=100_000):
    return amplitude * np.sin(2 * np.pi * records.CYCLES_PER_CONVERSION * np.arange(count))


# quantisers
@pytest.mark.parametrize("volts, bits, full_scale, expected_pf", [
    (0.001, 8, 0.6, 0.5 * 1.2 / 256 * 2),
    (-0.001, 8, 0.6, -0.5 * 1.2 / 256 * 2),
    (0.0, 10, 0.6, 0.5 * 1.2 / 1024 * 2),
    (0.7, 8, 0.6, 127.5 * 1.2 / 256 * 2),
    (-0.7, 8, 0.6, -127.5 * 1.2 / 256 * 2),
    (0.05, 10, 0.5, (math.floor(0.05 / (1.0 / 1024)) + 0.5) * 1.2 / 1024 * 2),
])
def test_uniform_quantiser_known_levels(volts, bits, full_scale, expected_pf):
    assert records.uniform_pf(volts, bits, full_scale) == pytest.approx(expected_pf)


def test_floating_point_reading_is_the_decoder():
    words = [encode(0, 0, 0, 42), encode(0, 1, 2, 95), encode(0, 0, 1, 64)]
    values = records.floating_point_pf(np.array(words))
    assert values == pytest.approx([decode(word).picofarads for word in words])


@pytest.mark.parametrize("word", [0x1a3, 0x090, 0x42a, 2048, -1])
def test_floating_point_garbled_or_coarse_word_fails(word):
    with pytest.raises(ValueError):
        records.floating_point_pf(np.array([0x02a, word]))


# noise floor
def test_floor_of_an_ideal_quantiser_is_step_over_root_12():
    step = 0.00234
    x = sine(100 * step)
    y = (np.floor(x / step) + 0.5) * step
    gain, floors = records.noise_floors([x], [y])
    print(f"gain {gain:.5f}, floor {floors[0]:.4f} fF against {step / math.sqrt(12) * 1e3:.4f}")
    assert gain == pytest.approx(1.0, abs=1e-3)
    assert floors[0] == pytest.approx(step / math.sqrt(12) * 1e3, rel=0.03)


def test_floor_is_referred_to_the_input_through_the_gain():
    generator = np.random.default_rng(5)
    x = sine(0.5)
    y = 0.6 * x + generator.normal(0.0, 0.001, x.size) + 0.02
    gain, floors = records.noise_floors([x], [y])
    assert gain == pytest.approx(0.6, abs=1e-3)
    assert floors[0] == pytest.approx(0.001 / 0.6 * 1e3, rel=0.02)


def test_one_gain_for_all_records_and_floors_in_record_order():
    generator = np.random.default_rng(6)
    small, large = sine(0.01), sine(1.0)
    quiet = 0.95 * small + generator.normal(0.0, 0.0004, small.size)
    loud = 0.95 * large + generator.normal(0.0, 0.0016, large.size)
    for order in ((0, 1), (1, 0)):
        inputs = [(small, large)[index] for index in order]
        readings = [(quiet, loud)[index] for index in order]
        gain, floors = records.noise_floors(inputs, readings)
        by_record = dict(zip(order, floors))
        assert gain == pytest.approx(0.95, abs=1e-3)
        assert by_record[0] == pytest.approx(0.4 / 0.95, rel=0.03)
        assert by_record[1] == pytest.approx(1.6 / 0.95, rel=0.03)


def test_reversed_sign_fails():
    x = sine(0.5, 1000)
    with pytest.raises(ValueError, match="sign"):
        records.noise_floors([x], [-x])


@pytest.mark.parametrize("inputs, readings", [
    ([], []),
    ([np.zeros(10)], [np.zeros(10)]),
    ([np.arange(10.0)], [np.arange(9.0)]),
    ([np.arange(10.0)], []),
])
def test_unusable_records_fail(inputs, readings):
    with pytest.raises(ValueError):
        records.noise_floors(inputs, readings)


# record files
def write_records(path, lines, header="index input_pf sampled_v code"):
    path.write_text(header + "\n" + "\n".join(lines) + "\n")
    return path


def test_reads_records(tmp_path):
    path = write_records(tmp_path / "point.txt", ["0 1.0e-01 4.9e-02 42", "1 -1.0e-01 -4.9e-02 554"])
    input_pf, sampled_v, codes = records.read_records(path, 2)
    assert input_pf == pytest.approx([0.1, -0.1])
    assert sampled_v == pytest.approx([0.049, -0.049])
    assert list(codes) == [42, 554]


@pytest.mark.parametrize("lines, header, count", [
    (["0 0.1 0.049 42"], "index input_pf sampled_v code", 2),
    (["0 0.1 0.049 42", "1 -0.1 nan 554"], "index input_pf sampled_v code", 2),
    (["0 0.1 0.049 42", "1 -0.1 abc 554"], "index input_pf sampled_v code", 2),
    (["0 0.1 0.049 42", "2 -0.1 -0.049 554"], "index input_pf sampled_v code", 2),
    (["0 0.1 0.049 42", "1 -0.1 -0.049 554"], "time dcap code", 2),
])
def test_garbled_or_short_records_fail(tmp_path, lines, header, count):
    path = write_records(tmp_path / "point.txt", lines, header)
    with pytest.raises(ValueError):
        records.read_records(path, count)


def test_missing_records_fail(tmp_path):
    with pytest.raises(ValueError, match="cannot read"):
        records.read_records(tmp_path / "none.txt", 10)


# parameters
def test_reads_the_case_parameters():
    parameters = records.read_parameters(PARAMETERS)
    assert parameters["NOISE_V"] == pytest.approx(0.22e-3)
    assert "_about" not in parameters


@pytest.mark.parametrize("change", [
    {"NOISE_V": None},
    {"STEP_FULL_V": "4.4 mV"},
    {"TAU_NS": True},
    {"NOISE_GAIN": 1.0},
])
def test_bad_parameters_fail(tmp_path, change):
    parameters = json.loads(PARAMETERS.read_text())
    for name, value in change.items():
        if value is None:
            del parameters[name]
        else:
            parameters[name] = value
    path = tmp_path / "model_parameters.json"
    path.write_text(json.dumps(parameters))
    with pytest.raises(ValueError):
        records.read_parameters(path)


def test_unreadable_parameters_fail(tmp_path):
    path = tmp_path / "model_parameters.json"
    path.write_text("{NOISE_V: 1")
    with pytest.raises(ValueError, match="cannot read"):
        records.read_parameters(path)
    with pytest.raises(ValueError, match="cannot read"):
        records.read_parameters(tmp_path / "none.json")


def test_parameters_come_from_the_run_folder(tmp_path):
    folder = tmp_path / "run" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text(PARAMETERS.read_text())
    path, source = records.find_parameters(run_folder=tmp_path / "run")
    assert path == folder / "model_parameters.json"
    assert source == "the model bench at tt of the run in run"
    _, source = records.find_parameters(run_folder=tmp_path / "run", run_name="signoff run of a test")
    assert source == "the model bench at tt of signoff run of a test"


def test_captions_name_no_folder_outside_the_project(tmp_path):
    print("naming a parameter file outside the project and one inside it")
    outside = tmp_path / "elsewhere" / "model_parameters.json"
    _, source = records.find_parameters(parameters_path=outside)
    assert source == "parameter file model_parameters.json"
    assert str(tmp_path) not in source
    _, source = records.find_parameters(parameters_path=PARAMETERS)
    assert source == "parameter file tests/cases/model_parameters_tt.json"


def test_last_run_is_named_by_its_command(tmp_path, monkeypatch):
    print("finding parameters in the last whole run")
    folder = tmp_path / "build" / "signoff" / "abbacap" / "spec" / "model" / "tt"
    folder.mkdir(parents=True)
    (folder / "model_parameters.json").write_text(PARAMETERS.read_text())
    monkeypatch.setattr(records, "ROOT", tmp_path)
    path, source = records.find_parameters()
    assert path == folder / "model_parameters.json"
    assert source == "the model bench at tt of signoff run signoff/abbacap.toml"


def test_run_folder_without_model_bench_fails(tmp_path):
    with pytest.raises(FileNotFoundError, match="no model bench"):
        records.find_parameters(run_folder=tmp_path)


def test_no_run_and_no_model_bench_fails(tmp_path):
    config = tmp_path / "abbacap.toml"
    config.write_text('[[bench]]\nname = "settle"\ndeck = "benches/settle.sp"\n')
    with pytest.raises(FileNotFoundError, match="give a parameter file"):
        records.find_parameters(config=config, last_runs={})


# curve file
def test_curve_round_trip_and_garbled_curve(tmp_path):
    path = tmp_path / "noise_floor.csv"
    floors = {"floating_point": [0.8, 2.1], "uniform_10": [0.8, 0.79], "uniform_8": [2.7, 2.6]}
    gains = {name: 0.98 for name in records.QUANTISERS}
    records.write_curve(path, [0.01, 1.0], floors, gains, "written by a test")
    caption, amplitudes, found = records.read_curve(path)
    assert caption == "written by a test"
    assert list(amplitudes) == [0.01, 1.0]
    assert list(found["floating_point"]) == [0.8, 2.1]

    path.write_text(path.read_text().replace("2.1", "two"))
    with pytest.raises(ValueError, match="not a number"):
        records.read_curve(path)
    with pytest.raises(ValueError, match="cannot read"):
        records.read_curve(tmp_path / "none.csv")


# the model in Icarus
def test_words_pair_with_their_inputs(tmp_path):
    parameters = records.read_parameters(PARAMETERS)
    parameters["NOISE_V"] = 0.0
    path, _ = records.run_point(parameters, 0, 0.9, 300, tmp_path)
    input_pf, sampled_v, codes = records.read_records(path, 300)
    readings = records.quantised(parameters, sampled_v, codes)

    # every word within one step of its own segment of the gain-corrected input
    gain, _ = records.noise_floors([input_pf], [readings["floating_point"]])
    steps = np.array([decode(int(code)).step_picofarads for code in codes])
    errors = (readings["floating_point"] - gain * input_pf) / steps
    print(f"gain {gain:.4f}, worst error {np.max(np.abs(errors - errors.mean())):.2f} steps")
    assert np.max(np.abs(errors - errors.mean())) < 1.0
    # the decoder reads the DAC's steps as nominal ones
    loop = 422 * 3.6 / 24.6
    closed_loop = loop / (1 + loop)
    assert gain == pytest.approx(0.6 / (128 * parameters["STEP_FULL_V"]) * closed_loop, rel=0.01)
    assert sampled_v == pytest.approx(1.8 * input_pf / 3.6 * closed_loop + parameters["OUTPUT_OFFSET_V"],
                                      abs=1e-4)
