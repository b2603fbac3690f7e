# abbacap decoder tests

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from abbacap import (  # noqa: E402
    GarbledWord,
    TRIM_PF,
    decode,
    encode,
    finest_step,
    fit_trim,
    picofarads_to_volts,
    quantise,
    segment_reference,
    trim_inputs,
)

JUDGED_FINE_PF = (0.0, 0.1, -0.1, 0.25, -0.25, 0.5, -0.5, 0.9, -0.9)


def word_id(value):
    if isinstance(value, int) and not isinstance(value, bool):
        return f"0x{value:03x}" if value >= 0 else str(value)
    return repr(value)


# known words
@pytest.mark.parametrize("word, fields, volts, picofarads", [
    (0x000, (0, 0, 0, 0), 0.5 * 0.15 / 128, 0.5 * 0.15 / 128 * 2),
    (0x0d5, (0, 0, 1, 85), 0.200390625, 0.40078125),
    (0x17f, (0, 0, 2, 127), 0.59765625, 1.1953125),
    (0x360, (0, 1, 2, 96), -0.45234375, -0.9046875),
    (0x62a, (1, 1, 0, 42), -0.0498046875, -0.3984375),
    (0x4c0, (1, 0, 1, 64), 0.151171875, 1.209375),
])
def test_known_word(word, fields, volts, picofarads):
    decoded = decode(word)
    print(f"0x{word:03x}: {decoded.volts:.6f} V, {decoded.picofarads:.6f} pF")
    assert (decoded.range_bit, decoded.sign, decoded.exponent, decoded.mantissa) == fields
    assert decoded.volts == pytest.approx(volts, abs=1e-12)
    assert decoded.picofarads == pytest.approx(picofarads, abs=1e-12)


@pytest.mark.parametrize("word, step_volts, step_picofarads", [
    (0x000, 0.15 / 128, 0.15 / 128 * 2),
    (0x0d5, 0.3 / 128, 0.3 / 128 * 2),
    (0x17f, 0.6 / 128, 0.6 / 128 * 2),
    (0x42a, 0.15 / 128, 0.15 / 128 * 8),
])
def test_segment_step(word, step_volts, step_picofarads):
    decoded = decode(word)
    assert decoded.step_volts == pytest.approx(step_volts)
    assert decoded.step_picofarads == pytest.approx(step_picofarads)


def test_finest_step_is_vref_over_512():
    assert finest_step() == pytest.approx(0.6 / 512)


# segment edges
@pytest.mark.parametrize("sign", [1, -1])
@pytest.mark.parametrize("edge_exponent", [1, 2])
def test_segment_edge(sign, edge_exponent):
    edge = segment_reference(edge_exponent) / 2
    nudge = finest_step() / 4
    below = decode(quantise(sign * (edge - nudge)))
    above = decode(quantise(sign * (edge + nudge)))
    print(f"edge {sign * edge:+.3f} V: below 0x{below.word:03x}, above 0x{above.word:03x}")

    assert (below.exponent, below.mantissa) == (edge_exponent - 1, 127)
    assert (above.exponent, above.mantissa) == (edge_exponent, 64)
    assert below.sign == above.sign == (sign < 0)
    assert abs(below.volts) < edge < abs(above.volts)
    assert abs(below.volts - sign * (edge - nudge)) <= below.step_volts / 2
    assert abs(above.volts - sign * (edge + nudge)) <= above.step_volts / 2


@pytest.mark.parametrize("sign", [0, 1])
@pytest.mark.parametrize("edge_exponent", [1, 2])
def test_segment_edge_words(sign, edge_exponent):
    low = decode(encode(0, sign, edge_exponent - 1, 127))
    high = decode(encode(0, sign, edge_exponent, 64))
    edge = segment_reference(edge_exponent) / 2
    assert abs(low.volts) < edge < abs(high.volts)
    assert abs(high.volts) - abs(low.volts) == pytest.approx((low.step_volts + high.step_volts) / 2)


def test_quantiser_round_trip_is_within_half_step():
    for volts in np.linspace(-0.597, 0.597, 2001):
        decoded = decode(quantise(float(volts)))
        assert abs(decoded.volts - volts) <= decoded.step_volts / 2 + 1e-12


# range bit
@pytest.mark.parametrize("bits", [0x000, 0x0d5, 0x17f, 0x22a, 0x2a0, 0x37f], ids=word_id)
def test_range_bit_scales_by_four(bits):
    fine = decode(bits)
    coarse = decode(bits | 0x400)
    print(f"0x{bits:03x}: fine {fine.picofarads:.5f} pF, coarse {coarse.picofarads:.5f} pF")
    assert (fine.range_bit, coarse.range_bit) == (0, 1)
    assert coarse.volts == fine.volts
    assert coarse.picofarads == pytest.approx(4 * fine.picofarads)
    assert coarse.step_picofarads == pytest.approx(4 * fine.step_picofarads)


# garbled words
@pytest.mark.parametrize("word", [
    0x180, 0x1ff, 0x380, 0x580, 0x7ff,
    0x09f, 0x080, 0x100, 0x11f, 0x49f, 0x69f,
    -1, 2048, 4096,
    1.0, "5", None, True, False,
], ids=word_id)
def test_garbled_word(word):
    with pytest.raises(GarbledWord) as error:
        decode(word)
    print(f"{word!r}: {error.value}")
    assert isinstance(error.value, ValueError)


@pytest.mark.parametrize("word", [0x0a0, 0x120, 0x07f, np.int64(0x0d5)], ids=word_id)
def test_lowest_accepted_mantissa(word):
    decode(word)


# trim (review R1)
def quantised_point(picofarads, offset_volts, gain=1.0, range_bit=0):
    return quantise(gain * picofarads_to_volts(picofarads, range_bit) + offset_volts, range_bit)


def staggered_trim(offset_volts, gain=1.0, range_bit=0):
    inputs = trim_inputs(range_bit)
    low = [quantise(gain * volts + offset_volts, range_bit) for volts in inputs[-1]]
    high = [quantise(gain * volts + offset_volts, range_bit) for volts in inputs[1]]
    return fit_trim(range_bit, low, high)


def single_code_trim(offset_volts, gain=1.0, range_bit=0):
    point = TRIM_PF[range_bit]
    low = [quantised_point(-point, offset_volts, gain, range_bit)]
    high = [quantised_point(point, offset_volts, gain, range_bit)]
    return fit_trim(range_bit, low, high)


def worst_error(trim, points, offset_volts, gain=1.0):
    return max(abs(trim.error_steps(quantised_point(p, offset_volts, gain, trim.range_bit), p))
               for p in points)


def test_trim_inputs_are_staggered_about_the_trim_points():
    inputs = trim_inputs(0)
    step = finest_step()
    assert np.allclose(np.array(inputs[1]) - 0.1, np.array([-3, -1, 1, 3]) * step / 8)
    assert np.allclose(np.array(inputs[-1]) + 0.1, np.array([-3, -1, 1, 3]) * step / 8)
    assert np.mean(trim_inputs(1)[1]) == pytest.approx(0.1)


def test_trim_recovers_known_gain_and_offset():
    trim = staggered_trim(0.004, gain=1.05)
    assert trim.gain == pytest.approx(1.05, abs=0.01)
    assert trim.offset_pf == pytest.approx(0.008, abs=0.002)


def test_r1_fine_offset_one_millivolt():
    trim = staggered_trim(0.001)
    print(f"gain {trim.gain:.5f}, offset {trim.offset_pf * 1e3:.3f} fF")
    for point in JUDGED_FINE_PF:
        word = quantised_point(point, 0.001)
        error = trim.error_steps(word, point)
        print(f"  {point:+.2f} pF: word 0x{word:03x}, error {error:+.3f} steps")
        assert abs(error) <= 1.0


def test_r1_single_codes_are_worse():
    staggered = worst_error(staggered_trim(0.001), JUDGED_FINE_PF, 0.001)
    single = worst_error(single_code_trim(0.001), JUDGED_FINE_PF, 0.001)
    print(f"worst error: staggered {staggered:.3f} steps, single codes {single:.3f} steps")
    assert staggered < single


@pytest.mark.parametrize("range_bit, points", [
    (0, JUDGED_FINE_PF),
    (1, (0.0, 0.4, -0.4, 1.0, -1.0, 2.0, -2.0, 3.6, -3.6)),
])
def test_trim_sweep_over_offset_and_gain(range_bit, points):
    staggered_worst = single_worst = 0.0
    for offset in np.linspace(-0.02, 0.02, 41):
        for gain in np.linspace(0.9, 1.1, 11):
            staggered_worst = max(staggered_worst, worst_error(
                staggered_trim(offset, gain, range_bit), points, offset, gain))
            single_worst = max(single_worst, worst_error(
                single_code_trim(offset, gain, range_bit), points, offset, gain))
    print(f"range {range_bit}: staggered {staggered_worst:.3f}, single {single_worst:.3f} steps")
    assert staggered_worst <= 1.0
    assert single_worst > staggered_worst


def test_trim_rejects_other_range():
    trim = staggered_trim(0.0)
    with pytest.raises(ValueError):
        trim.apply_word(0x4d5)
