"""Datasheet curves from bench outputs"""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from abbacap.decoder import decode, picofarads_to_volts, quantise  # noqa: E402
from benches.measure.sweep import conversions, evaluate, read_wrdata  # noqa: E402

RANGES = {"fine": 0, "coarse": 1}

# settle.sp: the measured conversion's stator edge, and where the bench reads the
# error (250 ns after it) and the final value (1.5 us later)
STATOR_EDGE_S = 4.625e-6
EARLY_S = 4.875e-6
LATE_S = 6.375e-6
SETTLE_RUNS = [(range_name, sign) for range_name in ("fine", "coarse") for sign in ("plus", "minus")]

LOOPS = ["reset_fine", "reset_coarse", "fine", "coarse"]
LOOP_LABELS = {
    "reset_fine": "reset, fine range",
    "reset_coarse": "reset, coarse range",
    "fine": "fine range",
    "coarse": "coarse range",
}


# transfer error
def transfer_errors(words_path, range_name, vdd):
    """Signed trimmed error of each judged point, in steps of its own segment."""
    if range_name not in RANGES:
        raise ValueError(f"unknown range {range_name!r}")
    waves = read_wrdata(words_path)
    result = evaluate(conversions(waves, vdd), RANGES[range_name])
    points = []
    for point in sorted(result.points, key=lambda point: point.picofarads):
        if point.trimmed_pf is None:
            raise ValueError(f"{words_path}: the point at {point.picofarads:+.3f} pF is {point.problem}")
        step = decode(point.word).step_picofarads
        points.append((point.picofarads, (point.trimmed_pf - point.picofarads) / step))
    return points


def step_positions(inputs_pf, range_name):
    """Where each input sits in its own segment, in nominal steps from zero."""
    if range_name not in RANGES:
        raise ValueError(f"unknown range {range_name!r}")
    positions = []
    for picofarads in inputs_pf:
        word = quantise(picofarads_to_volts(picofarads, RANGES[range_name]), RANGES[range_name])
        positions.append(abs(picofarads) / decode(word).step_picofarads)
    return positions


def worst(points):
    """The point furthest from zero error, as (input, error)."""
    if not points:
        raise ValueError("no points")
    return max(points, key=lambda point: abs(point[1]))


# settling
def settle_waveform(path):
    waves = read_wrdata(path)
    if "vdiff" not in waves:
        raise ValueError(f"{path}: no vdiff column")
    time, vdiff = waves["time"], waves["vdiff"]
    if time[0] > STATOR_EDGE_S or time[-1] < LATE_S:
        raise ValueError(f"{path}: the waveform does not span {STATOR_EDGE_S * 1e6:.3f} to {LATE_S * 1e6:.3f} us")
    return time, vdiff


def settling_error_mv(time, vdiff):
    """abs(Vdiff 250 ns after the stator edge minus Vdiff 1.5 us later), in mV."""
    early = np.interp(EARLY_S, time, vdiff)
    late = np.interp(LATE_S, time, vdiff)
    return abs(early - late) * 1e3


# loop gain
def read_loop_gain(path):
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if header != ["frequency", "mag", "phase"]:
        raise ValueError(f"{path}: no loop-gain header (frequency, mag, phase)")
    try:
        table = np.array(rows, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if table.ndim != 2 or table.shape[0] < 2 or table.shape[1] != 3:
        raise ValueError(f"{path}: rows do not match the header")
    return table[:, 0], table[:, 1], table[:, 2]


def phase_margin(frequency, magnitude, phase_deg):
    """Crossover frequency and phase margin at the first fall of the loop gain through 1."""
    for index in range(1, len(magnitude)):
        if magnitude[index] < 1.0:
            if magnitude[index - 1] < 1.0:
                raise ValueError("the loop gain is below 1 at the lowest frequency")
            above, below = math.log(magnitude[index - 1]), math.log(magnitude[index])
            fraction = above / (above - below)
            crossing = phase_deg[index - 1] + fraction * (phase_deg[index] - phase_deg[index - 1])
            crossover = frequency[index - 1] * (frequency[index] / frequency[index - 1]) ** fraction
            return float(crossover), float(180.0 + crossing)
    raise ValueError("the loop gain never falls through 1")


def lowest_margin(margins):
    """The configuration with the least phase margin, as (name, margin)."""
    if not margins:
        raise ValueError("no margins")
    return min(margins.items(), key=lambda item: item[1])


# figures
def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    return plt


def _figure(rows, columns, size, **options):
    return _pyplot().subplots(rows, columns, figsize=size, dpi=100, **options)


def _label(axis, xlabel=None, ylabel=None, which="major", legend=True):
    if xlabel:
        axis.set_xlabel(xlabel)
    if ylabel:
        axis.set_ylabel(ylabel)
    axis.grid(True, which=which, linewidth=0.3)
    if legend:
        axis.legend(fontsize=7)


def _save(figure, png_path, caption, bottom=0.06):
    """Put the caption under the plots, write the PNG and free the figure."""
    figure.text(0.01, 0.01, caption, fontsize=5.5, color="dimgrey", wrap=True)
    figure.tight_layout(rect=(0, bottom, 1, 1))
    figure.savefig(png_path)
    _pyplot().close(figure)


def plot_transfer(errors, png_path, caption, limit_steps=None):
    """errors: {range_name: {corner: [(input_pf, error_steps), ...]}}"""
    figure, axes = _figure(1, 2, (7.2, 3.4), sharey=True)
    markers = ["o", "s", "^", "v", "D", "x"]
    for axis, range_name in zip(axes, ("fine", "coarse")):
        for index, (corner, points) in enumerate(sorted(errors.get(range_name, {}).items())):
            inputs, values = zip(*points)
            axis.plot(inputs, values, markers[index % len(markers)] + "-", markersize=4,
                      linewidth=0.6, label=corner)
        if limit_steps is not None:
            axis.axhline(limit_steps, color="red", linewidth=0.8)
            axis.axhline(-limit_steps, color="red", linewidth=0.8)
        axis.axhline(0.0, color="grey", linewidth=0.4)
        axis.set_title(f"{range_name} range", fontsize=9)
        _label(axis, "input (pF)")
    axes[0].set_ylabel("error after trim (steps of own segment)")
    _save(figure, png_path, caption)


def plot_settling(waveforms, png_path, caption, limit_mv=None):
    """waveforms: {(range_name, sign): (time, vdiff)}"""
    figure, (left, right) = _figure(1, 2, (7.2, 3.4))
    for (range_name, sign), (time, vdiff) in sorted(waveforms.items()):
        after = (time >= STATOR_EDGE_S - 50e-9) & (time <= LATE_S)
        since = (time[after] - STATOR_EDGE_S) * 1e9
        label = f"{range_name}, {'+' if sign == 'plus' else '-'}FS"
        left.plot(since, vdiff[after], linewidth=0.9, label=label)
        final = np.interp(LATE_S, time, vdiff)
        error = np.abs(vdiff[after] - final) * 1e3
        right.semilogy(since, np.maximum(error, 1e-4), linewidth=0.9, label=label)
    _label(left, "time after the stator edge (ns)", "differential output (V)")
    if limit_mv is not None:
        right.axhline(limit_mv, color="red", linewidth=0.8)
    right.axvline((EARLY_S - STATOR_EDGE_S) * 1e9, color="grey", linewidth=0.8)
    right.set_xlim(0, 600)
    right.set_ylim(1e-3, 1e3)
    _label(right, "time after the stator edge (ns)", "distance from the final value (mV)", "both", legend=False)
    _save(figure, png_path, caption)


def plot_power_rate(rates_hz, power_uw, png_path, caption, crossover_hz):
    """Power against output rate on log axes, with the rate where free running takes over."""
    figure, axes = _figure(1, 1, (6.4, 3.8))
    axes.loglog(rates_hz, power_uw, linewidth=1.0, label="sleep between words, then free running")
    axes.axvline(crossover_hz, color="grey", linewidth=0.8, linestyle="--")
    axes.text(crossover_hz * 0.9, min(power_uw) * 1.5, f"{crossover_hz / 1e3:.0f} kHz", color="grey",
              fontsize=7, horizontalalignment="right")
    _label(axes, "output rate (words/s)", "power (µW)", "both")
    _save(figure, png_path, caption, bottom=0.07)


def plot_loop_gain(loops, png_path, caption, limit_deg=None):
    """loops: {name: (frequency, magnitude, phase_deg)}"""
    figure, (upper, lower) = _figure(2, 1, (6.4, 4.8), sharex=True)
    for name in LOOPS:
        if name not in loops:
            continue
        frequency, magnitude, phase = loops[name]
        crossover, margin = phase_margin(frequency, magnitude, phase)
        label = f"{LOOP_LABELS[name]}: {crossover / 1e6:.1f} MHz, {margin:.1f} deg"
        line, = upper.semilogx(frequency, 20 * np.log10(magnitude), linewidth=0.9, label=label)
        lower.semilogx(frequency, phase, linewidth=0.9, color=line.get_color())
        upper.plot([crossover], [0.0], "o", markersize=3, color=line.get_color())
    upper.axhline(0.0, color="grey", linewidth=0.6)
    _label(upper, ylabel="loop gain (dB)", which="both")
    if limit_deg is not None:
        lower.axhline(-180.0 + limit_deg, color="red", linewidth=0.8)
    _label(lower, "frequency (Hz)", "phase (deg)", "both", legend=False)
    _save(figure, png_path, caption, bottom=0.05)
