"""Sweep measurement tests"""

import numpy as np
import pytest

from abbacap import decode, encode, picofarads_to_volts, quantise
from benches.measure.sweep import conversions, evaluate, read_wrdata, BITS

FINE = [-0.9, 0.1, -0.9, 0.9, -0.1, 0.5, -0.5, 0.25, -0.25, 0.0,
        0.1991211, -0.2008789, 0.199707, -0.200293, 0.200293, -0.199707, 0.2008789, -0.1991211]
VDD = 1.2
STEP = 10e-9


def waves_for(picofarads, words):
    """Waveforms as the bench writes them: dC set in each reset, the word and VALID at the next start."""
    start = 1.125e-6
    stop = start + 4e-6 * len(words) + 300e-9
    time = np.arange(0, stop, STEP)
    dcap = np.full(time.shape, picofarads[0])
    valid = np.zeros(time.shape)
    bits = {name: np.zeros(time.shape) for name in BITS}
    for n, (value, word) in enumerate(zip(picofarads, words)):
        dcap[time >= start + 4e-6 * n + 100e-9] = value
        edge = start + 4e-6 * (n + 1)
        valid[(time >= edge) & (time < edge + 250e-9)] = VDD
        for position, name in enumerate(BITS):
            level = VDD * ((word >> (10 - position)) & 1)
            bits[name][time >= edge] = level
    return dict(time=time, dcap=dcap, valid=valid, **bits)


def ideal_words(picofarads, range_bit=0, offset_v=0.0, gain=1.0):
    return [quantise(gain * picofarads_to_volts(value, range_bit) + offset_v, range_bit)
            for value in picofarads]


def test_ideal_sweep_passes():
    print("converting the fine sweep with an ideal quantiser")
    words = ideal_words(FINE, offset_v=1e-3, gain=1.05)
    result = evaluate(conversions(waves_for(FINE, words), VDD), 0)
    assert result.function_errors == 0
    assert 0 < result.transfer_error_steps < 1.0
    assert len(result.points) == 9


def test_words_taken_after_the_edge():
    print("checking that each word is read after its own VALID edge")
    words = ideal_words(FINE)
    found = conversions(waves_for(FINE, words), VDD)
    assert [item.word for item in found] == words
    assert [round(item.picofarads, 7) for item in found] == FINE


def test_wrong_sign_counts():
    print("flipping the sign of the +0.1 pF word")
    words = ideal_words(FINE)
    words[1] ^= 1 << 9
    result = evaluate(conversions(waves_for(FINE, words), VDD), 0)
    assert result.function_errors >= 1
    assert any("wrong sign" in point.problem for point in result.points)


def test_garbled_word_counts():
    print("planting an exponent of 3")
    words = ideal_words(FINE)
    words[5] = encode(0, 0, 2, 100) | (3 << 7)
    result = evaluate(conversions(waves_for(FINE, words), VDD), 0)
    assert result.function_errors == 1


def test_order_break_counts():
    print("making +0.5 pF read below +0.25 pF")
    words = ideal_words(FINE)
    words[5] = words[7] - 1
    result = evaluate(conversions(waves_for(FINE, words), VDD), 0)
    assert result.function_errors >= 1
    assert any("order break" in point.problem for point in result.points)


@pytest.mark.parametrize("order", [(3, 6), (6, 3)])
def test_worst_error_in_either_order(order):
    print(f"two wrong points, larger one at conversion {order[1]}")
    words = ideal_words(FINE)
    small, large = order
    words[small] = words[small] + 2
    words[large] = words[large] + 5
    result = evaluate(conversions(waves_for(FINE, words), VDD), 0)
    step = decode(words[large]).step_picofarads
    assert result.transfer_error_steps > 4.0
    assert result.transfer_error_steps == pytest.approx(
        max(point.error_steps for point in result.points))
    assert step > 0


def test_gain_of_two_fails_transfer():
    print("doubling the gain of the +0.9 pF point")
    words = ideal_words(FINE)
    words[3] = quantise(2 * picofarads_to_volts(0.25, 0), 0)
    result = evaluate(conversions(waves_for(FINE, words), VDD), 0)
    assert result.transfer_error_steps > 10 or result.function_errors > 0


def test_missing_column_fails():
    print("dropping the VALID column")
    waves = waves_for(FINE, ideal_words(FINE))
    del waves["valid"]
    with pytest.raises(ValueError):
        conversions(waves, VDD)


def test_missing_trim_fails():
    print("cutting the sweep before its trim conversions")
    words = ideal_words(FINE)
    with pytest.raises(ValueError):
        evaluate(conversions(waves_for(FINE[:12], words[:12]), VDD), 0)


def test_no_valid_fails():
    print("a run with no VALID pulse")
    waves = waves_for(FINE, ideal_words(FINE))
    waves["valid"][:] = 0
    with pytest.raises(ValueError):
        conversions(waves, VDD)


def test_garbled_file_fails(tmp_path):
    print("reading a truncated wrdata file")
    path = tmp_path / "words.txt"
    path.write_text("time v(dcap) v(valid)\n0 0 0\n1e-9 0\n")
    with pytest.raises(ValueError):
        read_wrdata(path)
    path.write_text("")
    with pytest.raises(ValueError):
        read_wrdata(path)
