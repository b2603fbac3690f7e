"""Wake measurement tests"""

import numpy as np
import pytest

from abbacap import decode, encode, picofarads_to_volts, quantise
from abbacap.decoder import GarbledWord
from benches.measure.sweep import BITS, read_wrdata
from benches.measure.wake import measure

VDD = 1.2
STEP = 10e-9
CLOCK = 250e-9
ENABLE = [7.25e-6, 17.75e-6, 28.25e-6]


def word_at(picofarads):
    return quantise(picofarads_to_volts(picofarads, 0), 0)


def moved(word, steps):
    """The same word a number of mantissa steps further out."""
    fields = decode(word)
    return encode(fields.range_bit, fields.sign, fields.exponent, fields.mantissa + steps)


def bench_waves(first=None, second=None, free_first=None, free_second=None, extra_words=(),
                pd_stays_low=False, pd_fall_clocks=2):
    """Waveforms as the wake bench writes them: PD falls 2 clocks and a wake word comes 38 clocks
    after the first edge that sees EN high."""
    first = word_at(0.5) if first is None else first
    second = word_at(-0.1) if second is None else second
    free_first = word_at(0.5) if free_first is None else free_first
    free_second = word_at(-0.1) if free_second is None else free_second
    word_times = [start + 125e-9 + 38 * CLOCK for start in ENABLE]
    stop = word_times[2] + 8.3e-6
    time = np.arange(0, stop, STEP)

    clk = VDD * (((time - 125e-9) % CLOCK) < CLOCK / 2) * (time >= 125e-9)
    en = np.zeros(time.shape)
    en[(time >= ENABLE[0]) & (time < ENABLE[0] + 500e-9)] = VDD
    en[(time >= ENABLE[1]) & (time < ENABLE[1] + 500e-9)] = VDD
    en[time >= ENABLE[2]] = VDD

    dcap = np.full(time.shape, 0.5)
    dcap[time >= ENABLE[1] - 650e-9] = -0.1
    dcap[time >= word_times[2] + 100e-9] = 0.5
    dcap[time >= word_times[2] + 4.1e-6] = -0.1

    pd = np.full(time.shape, VDD)
    if pd_fall_clocks is not None:
        fall = 125e-9 + pd_fall_clocks * CLOCK
        for start, delivered in zip(ENABLE, word_times[:2]):
            pd[(time >= start + fall) & ((time < delivered) | pd_stays_low)] = 0
        pd[time >= ENABLE[2] + fall] = 0

    events = [(word_times[0], first), (word_times[1], second), (word_times[2], second),
              (word_times[2] + 4e-6, free_first), (word_times[2] + 8e-6, free_second),
              *extra_words]
    valid = np.zeros(time.shape)
    bits = {name: np.zeros(time.shape) for name in BITS}
    for edge, word in sorted(events):
        valid[(time >= edge) & (time < edge + CLOCK)] = VDD
        for position, name in enumerate(BITS):
            bits[name][time >= edge] = VDD * ((word >> (10 - position)) & 1)
    return {"time": time, "dcap": dcap, "en": en, "clk": clk, "xabbacap.pd": pd, "valid": valid,
            **bits}


def test_equal_words_give_no_error():
    print("wake words equal to the free-running words")
    result = measure(bench_waves(), VDD)
    assert result.wake_error_steps == 0
    assert result.pd_clocks == pytest.approx(2, abs=0.05)
    assert result.valid_clocks == pytest.approx(38, abs=0.05)
    assert abs(result.pd_lag_ns) <= STEP * 1e9


@pytest.mark.parametrize("first_steps, second_steps", [(3, 1), (1, 3)])
def test_larger_error_is_taken_in_either_order(first_steps, second_steps):
    print(f"wake words {first_steps} and {second_steps} steps out")
    waves = bench_waves(first=moved(word_at(0.5), first_steps),
                        second=moved(word_at(-0.1), second_steps))
    result = measure(waves, VDD)
    assert [item.error_steps for item in result.comparisons] == pytest.approx([first_steps, second_steps])
    assert result.wake_error_steps == pytest.approx(3)


def test_error_in_steps_of_the_point_segment():
    print("one step of the +0.5 pF segment is several of the finest")
    result = measure(bench_waves(first=moved(word_at(0.5), -2)), VDD)
    assert decode(word_at(0.5)).exponent > 0
    assert result.wake_error_steps == pytest.approx(2)


def test_wrong_sign_counts_the_whole_distance():
    print("a wake word of the wrong sign")
    wrong = word_at(-0.5)
    result = measure(bench_waves(first=wrong), VDD)
    expected = abs(decode(wrong).volts - decode(word_at(0.5)).volts) / decode(word_at(0.5)).step_volts
    assert result.wake_error_steps == pytest.approx(expected)
    assert result.wake_error_steps > 200


def test_second_word_from_a_pulse_fails():
    print("the macro converts on after the first pulse instead of sleeping")
    extra = [(ENABLE[0] + 125e-9 + 54 * CLOCK, word_at(0.5))]
    with pytest.raises(ValueError, match="pulse 2 gave 2 words"):
        measure(bench_waves(extra_words=extra), VDD)


def test_word_while_asleep_fails():
    print("a word before the first pulse")
    with pytest.raises(ValueError, match="before the first EN pulse"):
        measure(bench_waves(extra_words=[(5e-6, word_at(0.5))]), VDD)


def test_pd_that_stays_low_fails():
    print("PD does not rise with the word")
    with pytest.raises(ValueError, match="PD"):
        measure(bench_waves(pd_stays_low=True), VDD)


def test_pd_fall_is_counted_in_clocks():
    print("PD falling 3 clocks after the first edge instead of 2")
    assert measure(bench_waves(pd_fall_clocks=3), VDD).pd_clocks == pytest.approx(3, abs=0.05)


def test_pd_that_never_falls_fails():
    print("PD stays high through the wake")
    with pytest.raises(ValueError, match="PD did not fall"):
        measure(bench_waves(pd_fall_clocks=None), VDD)


def test_missing_or_garbled_input_fails(tmp_path):
    print("a garbled word, a missing column and a missing file")
    with pytest.raises(GarbledWord):
        measure(bench_waves(first=(2 << 7) | 3 << 7 | 5), VDD)
    waves = bench_waves()
    del waves["xabbacap.pd"]
    with pytest.raises(ValueError, match="lack"):
        measure(waves, VDD)
    with pytest.raises(FileNotFoundError):
        read_wrdata(tmp_path / "words.txt")
    (tmp_path / "words.txt").write_text("time v(en)\n0 1.2\n1e-9\n")
    with pytest.raises(ValueError, match="rows"):
        read_wrdata(tmp_path / "words.txt")
