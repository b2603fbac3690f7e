"""Wake measurement"""

import os
import sys
from dataclasses import dataclass

import numpy as np

from abbacap.decoder import decode
from .sweep import conversions, crossings, read_wrdata

CLOCK_S = 250e-9
SAME_POINT_PF = 0.01
PULSES = 2


@dataclass
class Comparison:
    picofarads: float
    wake_word: int
    free_word: int
    error_steps: float


@dataclass
class WakeResult:
    comparisons: list
    wake_error_steps: float
    pd_clocks: float
    valid_clocks: float
    pd_lag_ns: float


def error_steps(wake_word, free_word):
    """Distance between two words in steps of the free-running word's segment."""
    wake, free = decode(wake_word), decode(free_word)
    if wake.range_bit != free.range_bit:
        raise ValueError(f"words 0x{wake_word:03x} and 0x{free_word:03x} are on different ranges")
    return abs(wake.volts - free.volts) / free.step_volts


def measure(waves, vdd):
    """Check one word for each EN pulse and compare it with the free-running word of its point."""
    missing = [name for name in ["en", "clk", "xabbacap.pd"] if name not in waves]
    if missing:
        raise ValueError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    half = vdd / 2

    # EN: two pulses, then high to the end
    en_rises = crossings(time, waves["en"], half, True)
    en_falls = crossings(time, waves["en"], half, False)
    if len(en_rises) != PULSES + 1 or len(en_falls) != PULSES:
        raise ValueError(f"expected {PULSES + 1} EN rises and {PULSES} falls, "
                         f"found {len(en_rises)} and {len(en_falls)}")

    # exactly one word from each pulse, none before the first
    words = conversions(waves, vdd)
    bounds = [time[0], *en_rises, np.inf]
    groups = [[word for word in words if start <= word.time_s < stop]
              for start, stop in zip(bounds, bounds[1:])]
    if groups[0]:
        raise ValueError(f"{len(groups[0])} words before the first EN pulse, asleep")
    for number, group in enumerate(groups[1:PULSES + 1], start=1):
        if len(group) != 1:
            raise ValueError(f"EN pulse {number} gave {len(group)} words, expected exactly one")
    woken = [group[0] for group in groups[1:PULSES + 1]]

    # PD high before each wake and rising on the edge that delivers each pulse's word
    pd = waves["xabbacap.pd"]
    for number, edge in enumerate(en_rises, start=1):
        if np.interp(edge, time, pd) < half:
            raise ValueError(f"PD low when EN pulse {number} starts, not asleep")
    pd_falls = crossings(time, pd, half, False)
    for number, (edge, word) in enumerate(zip(en_rises, woken), start=1):
        if not np.any((pd_falls > edge) & (pd_falls < word.time_s)):
            raise ValueError(f"PD did not fall between EN pulse {number} and its word")
    pd_rises = crossings(time, pd, half, True)
    lags = []
    for number, word in enumerate(woken, start=1):
        near = pd_rises[np.abs(pd_rises - word.time_s) < CLOCK_S / 2]
        if len(near) != 1:
            raise ValueError(f"PD did not rise on the edge that delivered the word of pulse {number}")
        lags.append(near[0] - word.time_s)

    # the free-running words follow the word of the last wake
    free = groups[PULSES + 1][1:]
    comparisons = []
    for word in woken:
        same = [other for other in free if abs(other.picofarads - word.picofarads) < SAME_POINT_PF]
        if not same:
            raise ValueError(f"no free-running word at {word.picofarads:+.3f} pF")
        comparisons.append(Comparison(word.picofarads, word.word, same[-1].word,
                                      error_steps(word.word, same[-1].word)))

    # PD's fall and the first word, in clocks from the first edge that sees EN high
    clock_rises = crossings(time, waves["clk"], half, True)
    first_edge = clock_rises[clock_rises > en_rises[0]][0]
    pd_clocks = (pd_falls[pd_falls > en_rises[0]][0] - first_edge) / CLOCK_S
    valid_clocks = (woken[0].time_s - first_edge) / CLOCK_S
    return WakeResult(comparisons, max(item.error_steps for item in comparisons), pd_clocks,
                      valid_clocks, 1e9 * max(lags, key=abs))


def main(argv):
    if argv:
        raise SystemExit("usage: python3 -m benches.measure.wake (in a signoff run, SIGNOFF_DIR set)")
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise SystemExit("wake post: SIGNOFF_DIR is not set")
    waves = read_wrdata(os.path.join(folder, "words.txt"))
    vdd = float(os.environ.get("SIGNOFF_VDD") or np.max(waves["valid"]))
    result = measure(waves, vdd)
    for item in result.comparisons:
        print(f"{item.picofarads:+.3f} pF: after a wake 0x{item.wake_word:03x}, "
              f"free-running 0x{item.free_word:03x}, {item.error_steps:.3f} steps")
    print(f"wake_error_steps = {result.wake_error_steps:.4f}")
    print(f"wake_pd_clocks = {result.pd_clocks:.2f}")
    print(f"wake_valid_clocks = {result.valid_clocks:.2f}")
    print(f"pd_lag_ns = {result.pd_lag_ns:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
