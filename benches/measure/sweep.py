"""Sweep measurement"""

import math
import os
import re
import sys
from dataclasses import dataclass

import numpy as np

from abbacap.decoder import GarbledWord, decode, finest_step, volts_to_picofarads
from abbacap.trim import TRIM_PF, fit_trim

CONVERSION_S = 4e-6
SIGN_LIMIT_PF = 0.1
BITS = [f"code{bit}" for bit in range(10, -1, -1)]


@dataclass
class Conversion:
    time_s: float
    picofarads: float
    word: int


@dataclass
class Point:
    picofarads: float
    word: int
    decoded_pf: float | None
    trimmed_pf: float | None
    error_steps: float | None
    problem: str


@dataclass
class SweepResult:
    range_bit: int
    function_errors: int
    transfer_error_steps: float
    points: list


def read_wrdata(path):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    with open(path) as handle:
        header = handle.readline().split()
        rows = [line.split() for line in handle if line.strip()]
    if not header or header[0] != "time":
        raise ValueError(f"{path}: no wrdata header with a time column")
    if not rows or any(len(row) != len(header) for row in rows):
        raise ValueError(f"{path}: rows do not match the header of {len(header)} columns")
    table = np.array(rows, dtype=float)
    names = [re.sub(r"^v\((.*)\)$", r"\1", name).lower() for name in header]
    return {name: table[:, column] for column, name in enumerate(names)}


def crossings(time, wave, level, rising):
    """Times at which a waveform crosses a level, interpolated between samples."""
    above = wave > level
    index = np.flatnonzero((~above[:-1] & above[1:]) if rising else (above[:-1] & ~above[1:]))
    fraction = (level - wave[index]) / (wave[index + 1] - wave[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def conversions(waves, vdd):
    """Take each word at its VALID pulse and the sensor's dC from the middle of its conversion."""
    missing = [name for name in ["time", "dcap", "valid"] + BITS if name not in waves]
    if missing:
        raise ValueError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    high = waves["valid"] > vdd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    found = []
    for index in rising:
        edge = time[index]
        sample = edge + 125e-9
        middle = edge - CONVERSION_S / 2
        if sample > time[-1] or middle < time[0]:
            continue
        word = 0
        for name in BITS:
            level = np.interp(sample, time, waves[name])
            word = (word << 1) | int(level > vdd / 2)
        found.append(Conversion(edge, float(np.interp(middle, time, waves["dcap"])), word))
    if not found:
        raise ValueError("no VALID pulse in the waveforms")
    return found


def evaluate(found, range_bit, points_expected=9):
    """Count function errors and trim the judged points, skipping the warm-up conversion."""
    step_pf = volts_to_picofarads(finest_step(), range_bit)
    trim_pf = TRIM_PF[range_bit]
    low, high, judged = [], [], []
    errors = 0
    for conversion in found[1:]:
        is_trim = abs(abs(conversion.picofarads) - trim_pf) < 2 * step_pf
        try:
            decoded = decode(conversion.word)
            problem = "" if decoded.range_bit == range_bit else "wrong range bit"
        except GarbledWord as error:
            decoded, problem = None, f"garbled ({error})"
        if is_trim:
            if problem:
                errors += 1
            else:
                (high if conversion.picofarads > 0 else low).append(conversion.word)
        else:
            judged.append((conversion, decoded, problem))
    if len(low) != 4 or len(high) != 4:
        raise ValueError(f"expected 4 valid trim conversions a side, found {len(low)} and {len(high)}")
    trim = fit_trim(range_bit, low, high)

    points = []
    for conversion, decoded, problem in judged:
        if problem:
            errors += 1
            points.append(Point(conversion.picofarads, conversion.word, None, None, None, problem))
            continue
        if abs(conversion.picofarads) >= SIGN_LIMIT_PF - step_pf / 2:
            if (decoded.picofarads > 0) != (conversion.picofarads > 0):
                errors += 1
                problem = "wrong sign"
        points.append(Point(conversion.picofarads, conversion.word, decoded.picofarads,
                            trim.apply_word(conversion.word),
                            abs(trim.error_steps(conversion.word, conversion.picofarads)), problem))
    errors += max(0, points_expected - len(points))

    # count breaks of monotonic order among the decoded points
    ordered = sorted((point for point in points if point.decoded_pf is not None),
                     key=lambda point: point.picofarads)
    for before, after in zip(ordered, ordered[1:]):
        if after.decoded_pf < before.decoded_pf:
            errors += 1
            after.problem = (after.problem + " order break").strip()

    worst = max((point.error_steps for point in points if point.error_steps is not None),
                default=math.inf)
    return SweepResult(range_bit, errors, worst, points)


def cpu_seconds(log_path):
    """Read ngspice's analysis time from its log."""
    with open(log_path) as handle:
        times = re.findall(r"Total analysis time \(seconds\)\s*=\s*([0-9.eE+-]+)", handle.read())
    if not times:
        raise ValueError(f"{log_path}: no analysis time")
    return float(times[-1])


def table(result):
    lines = [f"range {result.range_bit}: dC, word, decoded, trimmed, error in own-segment steps"]
    for point in sorted(result.points, key=lambda point: point.picofarads):
        if point.decoded_pf is None:
            lines.append(f"  {point.picofarads:+8.4f} pF  word 0x{point.word:03x}  {point.problem}")
            continue
        fields = decode(point.word)
        lines.append(f"  {point.picofarads:+8.4f} pF  word 0x{point.word:03x} (sign {fields.sign}"
                     f" exponent {fields.exponent} mantissa {fields.mantissa:3d})"
                     f"  decoded {point.decoded_pf:+8.4f} pF  trimmed {point.trimmed_pf:+8.4f} pF"
                     f"  error {point.error_steps:5.2f} steps  {point.problem}".rstrip())
    return "\n".join(lines)


RANGES = {"fine": 0, "coarse": 1}


def run(range_name, folder, with_figures):
    if range_name not in RANGES:
        raise SystemExit(f"sweep: unknown range {range_name!r}, expected fine or coarse")
    range_bit = RANGES[range_name]
    waves = read_wrdata(os.path.join(folder, "words.txt"))
    vdd = float(os.environ.get("SIGNOFF_VDD") or np.max(waves["valid"]))
    found = conversions(waves, vdd)
    result = evaluate(found, range_bit)
    print(table(result))
    if with_figures:
        simulated = waves["time"][-1] / CONVERSION_S
        print(f"function_errors = {result.function_errors}")
        print(f"transfer_error_steps = {result.transfer_error_steps:.4f}")
        print(f"conversion_cpu_s = {cpu_seconds(os.path.join(folder, 'run.log')) / simulated:.2f}")
    return result


def main(argv):
    if len(argv) == 2 and argv[0] == "post":
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SystemExit("sweep post: SIGNOFF_DIR is not set")
        run(argv[1], folder, True)
    elif len(argv) == 3 and argv[0] == "report":
        run(argv[1], argv[2], False)
    else:
        raise SystemExit("usage: python3 -m benches.measure.sweep post fine|coarse | report fine|coarse RUN_FOLDER")


if __name__ == "__main__":
    main(sys.argv[1:])
