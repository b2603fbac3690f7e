"""Offset measurement tests"""

import numpy as np
import pytest

from abbacap import quantise, picofarads_to_volts
from benches.measure.offset import offset_ff
from test_sweep import VDD, waves_for


def write_words(folder, picofarads, words):
    waves = waves_for(picofarads, words)
    names = ["time", "dcap", "valid"] + [f"code{bit}" for bit in range(10, -1, -1)]
    header = "time " + " ".join(f"v({name})" for name in names[1:])
    table = np.column_stack([waves[name] for name in names])
    np.savetxt(folder / "words.txt", table, header=header, comments="")


def test_known_offset(tmp_path):
    print("decoding a second word 5 mV above zero")
    word = quantise(5e-3, 0)
    write_words(tmp_path, [0.0, 0.0, 0.0], [quantise(-3e-3, 0), word, quantise(-3e-3, 0)])
    found_word, value = offset_ff(tmp_path, VDD)
    assert found_word == word
    # 5 mV is 10 fF on 3.6 pF, decoded at the middle of its finest step
    assert value == pytest.approx(10.0, abs=1.2)


def test_negative_offset_keeps_its_sign(tmp_path):
    print("decoding a second word 5 mV below zero")
    write_words(tmp_path, [0.0, 0.0], [quantise(5e-3, 0), quantise(-5e-3, 0)])
    assert offset_ff(tmp_path, VDD)[1] == pytest.approx(-10.0, abs=1.2)


def test_sensor_not_at_rest_fails(tmp_path):
    print("refusing a run whose sensor is not at rest")
    write_words(tmp_path, [0.0, 0.1], [0, quantise(picofarads_to_volts(0.1, 0), 0)])
    with pytest.raises(ValueError, match="not at rest"):
        offset_ff(tmp_path, VDD)


def test_single_conversion_fails(tmp_path):
    print("refusing a run with one conversion")
    write_words(tmp_path, [0.0], [0])
    with pytest.raises(ValueError, match="two conversions"):
        offset_ff(tmp_path, VDD)


def test_missing_file_fails(tmp_path):
    print("refusing a run folder with no words")
    with pytest.raises(OSError):
        offset_ff(tmp_path, VDD)
