# Datasheet curve measurement tests

import importlib.util
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from abbacap import decode, encode, picofarads_to_volts, quantise, stagger_volts  # noqa: E402

SPEC = importlib.util.spec_from_file_location("curves", ROOT / "doc" / "curves.py")
curves = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(curves)

FINE_POINTS = [0.1, -0.1, 0.9, -0.9, 0.5, -0.5, 0.25, -0.25, 0.0]
VDD = 1.2


def write_words(path, inputs_pf, words):
    """A sweep's wrdata file: each conversion lasts 4 us, and its word follows with VALID."""
    names = ["time", "v(dcap)", "v(VALID)"] + [f"v(CODE{bit})" for bit in range(10, -1, -1)]
    rows = []

    def row(time, dcap, valid, word):
        bits = [VDD * ((word >> bit) & 1) for bit in range(10, -1, -1)]
        rows.append([time, dcap, valid * VDD, *bits])

    previous = 0
    for index, (dcap, word) in enumerate(zip(inputs_pf, words)):
        start = index * 4e-6
        row(start + 1e-9, dcap, 0, previous)
        row(start + 3.99e-6, dcap, 0, previous)
        row(start + 4.01e-6, dcap, 1, word)
        row(start + 4.25e-6, dcap, 1, word)
        row(start + 4.26e-6, dcap, 0, word)
        previous = word
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        for values in rows:
            handle.write(" ".join(f"{value:.9e}" for value in values) + "\n")


def fine_sweep(offset_volts=0.001, changed=None):
    """Inputs and ideal words of a fine sweep, with some words replaced."""
    inputs = [-0.9]
    centre = picofarads_to_volts(0.2, 0)
    for side in (-1, 1):
        for offset in stagger_volts():
            inputs.append((side * centre + offset) / picofarads_to_volts(1.0, 0))
    inputs += FINE_POINTS
    words = [quantise(picofarads_to_volts(value, 0) + offset_volts) for value in inputs]
    for value, word in (changed or {}).items():
        words[inputs.index(value)] = word
    return inputs, words


def mantissa_up(word, steps):
    decoded = decode(word)
    return encode(decoded.range_bit, decoded.sign, decoded.exponent, decoded.mantissa + steps)


# transfer error
def test_ideal_sweep_stays_within_half_a_step(tmp_path):
    inputs, words = fine_sweep()
    write_words(tmp_path / "words.txt", inputs, words)
    points = curves.transfer_errors(tmp_path / "words.txt", "fine", VDD)
    print(points)
    assert [place for place, _ in points] == pytest.approx(sorted(FINE_POINTS))
    assert max(abs(error) for _, error in points) <= 0.5 + 1e-9


@pytest.mark.parametrize("bad, good", [(0.5, -0.5), (-0.5, 0.5)])
def test_a_wrong_word_shows_with_its_sign_in_its_own_steps(tmp_path, bad, good):
    inputs, words = fine_sweep()
    words[inputs.index(bad)] = mantissa_up(words[inputs.index(bad)], 2)
    write_words(tmp_path / "words.txt", inputs, words)
    points = curves.transfer_errors(tmp_path / "words.txt", "fine", VDD)
    errors = {round(place, 3): error for place, error in points}
    print(errors)

    # two mantissa steps in exponent 1, reading further from zero
    assert 1.5 <= math.copysign(1, bad) * errors[bad] <= 2.5
    assert abs(errors[good]) <= 0.5
    assert curves.worst(points)[0] == pytest.approx(bad)


def test_garbled_word_in_the_sweep_fails(tmp_path):
    inputs, words = fine_sweep()
    words[inputs.index(0.25)] = 0x1a3
    write_words(tmp_path / "words.txt", inputs, words)
    with pytest.raises(ValueError, match="garbled"):
        curves.transfer_errors(tmp_path / "words.txt", "fine", VDD)


def test_missing_or_unknown_sweep_fails(tmp_path):
    with pytest.raises(OSError):
        curves.transfer_errors(tmp_path / "words.txt", "fine", VDD)
    with pytest.raises(ValueError):
        curves.transfer_errors(tmp_path / "words.txt", "medium", VDD)
    with pytest.raises(ValueError):
        curves.worst([])


# settling
def write_settle(path, tau_s, final_v, start_s=0.0, stop_s=6.4e-6):
    time = np.arange(start_s, stop_s + 0.5e-9, 1e-9)
    since = np.maximum(time - curves.STATOR_EDGE_S, 0.0)
    vdiff = final_v * (1 - np.exp(-since / tau_s))
    with open(path, "w") as handle:
        handle.write(" time vdiff\n")
        for pair in zip(time, vdiff):
            handle.write(f" {pair[0]:.10e} {pair[1]:.10e}\n")


@pytest.mark.parametrize("tau_ns, final_v", [(30.0, 0.5), (40.0, -0.45)])
def test_settling_error_of_a_known_exponential(tmp_path, tau_ns, final_v):
    write_settle(tmp_path / "settle.txt", tau_ns * 1e-9, final_v)
    time, vdiff = curves.settle_waveform(tmp_path / "settle.txt")
    expected = abs(final_v) * (math.exp(-250 / tau_ns) - math.exp(-1750 / tau_ns)) * 1e3
    found = curves.settling_error_mv(time, vdiff)
    print(f"tau {tau_ns} ns: {found:.5f} mV against {expected:.5f} mV")
    assert found == pytest.approx(expected, rel=0.01)


def test_short_or_garbled_settling_fails(tmp_path):
    write_settle(tmp_path / "short.txt", 30e-9, 0.5, stop_s=5e-6)
    with pytest.raises(ValueError, match="span"):
        curves.settle_waveform(tmp_path / "short.txt")
    (tmp_path / "other.txt").write_text(" time vout\n 0 0\n 1e-6 0.1\n")
    with pytest.raises(ValueError, match="vdiff"):
        curves.settle_waveform(tmp_path / "other.txt")
    (tmp_path / "bad.txt").write_text(" time vdiff\n 0 0\n 1e-6\n")
    with pytest.raises(ValueError):
        curves.settle_waveform(tmp_path / "bad.txt")


# loop gain
def two_pole(dc_gain, first_hz, second_hz):
    frequency = 10 ** np.arange(4, 9.3 + 1e-9, 0.05)
    response = dc_gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))
    phase = -np.degrees(np.arctan(frequency / first_hz) + np.arctan(frequency / second_hz))
    return frequency, np.abs(response), phase


def exact_margin(dc_gain, first_hz, second_hz):
    low, high = first_hz, 1e12
    for _ in range(200):
        middle = math.sqrt(low * high)
        magnitude = dc_gain / math.hypot(1, middle / first_hz) / math.hypot(1, middle / second_hz)
        low, high = (middle, high) if magnitude > 1 else (low, middle)
    return low, 180 - math.degrees(math.atan(low / first_hz) + math.atan(low / second_hz))


@pytest.mark.parametrize("second_hz", [30e6, 10e6])
def test_margin_of_a_two_pole_loop(tmp_path, second_hz):
    frequency, magnitude, phase = two_pole(1000, 1e4, second_hz)
    path = tmp_path / "loop_gain_fine.txt"
    with open(path, "w") as handle:
        handle.write(" frequency mag phase\n")
        for values in zip(frequency, magnitude, phase):
            handle.write(" ".join(f"{value:.10e}" for value in values) + "\n")
    crossover, margin = curves.phase_margin(*curves.read_loop_gain(path))
    expected_crossover, expected_margin = exact_margin(1000, 1e4, second_hz)
    print(f"{crossover / 1e6:.3f} MHz, {margin:.2f} deg against {expected_margin:.2f} deg")
    assert crossover == pytest.approx(expected_crossover, rel=0.02)
    assert margin == pytest.approx(expected_margin, abs=0.5)


def test_loop_that_never_crosses_fails():
    frequency, magnitude, phase = two_pole(1000, 1e4, 30e6)
    with pytest.raises(ValueError, match="never"):
        curves.phase_margin(frequency[:20], magnitude[:20], phase[:20])
    with pytest.raises(ValueError, match="below 1"):
        curves.phase_margin(frequency, magnitude / 1e4, phase)


def test_garbled_loop_gain_fails(tmp_path):
    path = tmp_path / "loop.txt"
    path.write_text(" frequency mag\n 1e4 10\n 1e5 1\n")
    with pytest.raises(ValueError, match="header"):
        curves.read_loop_gain(path)
    path.write_text(" frequency mag phase\n 1e4 10 -20\n 1e5 x -40\n")
    with pytest.raises(ValueError, match="not a number"):
        curves.read_loop_gain(path)


@pytest.mark.parametrize("margins", [{"reset_fine": 80.5, "reset_coarse": 85.5},
                                     {"reset_coarse": 85.5, "reset_fine": 80.5}])
def test_lowest_margin_in_either_order(margins):
    assert curves.lowest_margin(margins) == ("reset_fine", 80.5)


# plotting
def test_a_plot_is_drawn(tmp_path):
    print("drawing P(f) with matplotlib's Agg backend")
    png = tmp_path / "power_rate.png"
    rates = [1.0, 10.0, 1e3, 1e5, 2.5e5]
    curves.plot_power_rate(rates, [min(7.4e-3 * rate + 0.1, 782.0) for rate in rates], png, "a test plot", 1.06e5)
    assert png.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert png.stat().st_size > 10_000


@pytest.mark.parametrize("range_name, inputs, expected", [
    ("fine", [0.1, -0.25, 0.5, 0.9], [42.67, 106.67, 106.67, 96.0]),
    ("coarse", [0.4, -1.0, 2.0, 3.6], [42.67, 106.67, 106.67, 96.0]),
])
def test_step_positions_of_the_sweep_points(range_name, inputs, expected):
    print(f"placing the {range_name} points within their steps")
    assert curves.step_positions(inputs, range_name) == pytest.approx(expected, abs=0.01)
    with pytest.raises(ValueError):
        curves.step_positions(inputs, "medium")
