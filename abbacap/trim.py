"""abbacap two-point trim"""

from dataclasses import dataclass
from typing import Iterable

from .decoder import decode, finest_step, picofarads_to_volts

TRIM_PF = {0: 0.2, 1: 0.8}
STAGGER = (-3 / 8, -1 / 8, 1 / 8, 3 / 8)


@dataclass(frozen=True)
class Trim:
    range_bit: int
    gain: float
    offset_pf: float

    def apply(self, picofarads: float) -> float:
        return (picofarads - self.offset_pf) / self.gain

    def apply_word(self, word: int) -> float:
        decoded = decode(word)
        if decoded.range_bit != self.range_bit:
            raise ValueError(f"word 0x{word:03x} is range {decoded.range_bit}, "
                             f"trim is range {self.range_bit}")
        return self.apply(decoded.picofarads)

    def error_steps(self, word: int, true_picofarads: float) -> float:
        """Trimmed error in steps of the word's own segment."""
        return (self.apply_word(word) - true_picofarads) / decode(word).step_picofarads


def stagger_volts() -> tuple[float, ...]:
    """Input offsets of the four conversions that make one trim point."""
    return tuple(fraction * finest_step() for fraction in STAGGER)


def trim_inputs(range_bit: int) -> dict[int, tuple[float, ...]]:
    """Differential input volts of the eight trim conversions, by side (-1, +1)."""
    centre = picofarads_to_volts(TRIM_PF[range_bit], range_bit)
    return {side: tuple(side * centre + offset for offset in stagger_volts())
            for side in (-1, 1)}


def mean_picofarads(words: Iterable[int]) -> float:
    values = [decode(word).picofarads for word in words]
    if not values:
        raise ValueError("no words to average")
    return sum(values) / len(values)


def fit_trim(range_bit: int, low_words: Iterable[int], high_words: Iterable[int],
             trim_pf: float | None = None) -> Trim:
    """Gain and offset from the conversions at -trim_pf and +trim_pf."""
    point = TRIM_PF[range_bit] if trim_pf is None else trim_pf
    low_words, high_words = list(low_words), list(high_words)
    for word in low_words + high_words:
        if decode(word).range_bit != range_bit:
            raise ValueError(f"trim word 0x{word:03x} is not range {range_bit}")
    low = mean_picofarads(low_words)
    high = mean_picofarads(high_words)
    return Trim(range_bit=range_bit, gain=(high - low) / (2 * point), offset_pf=(high + low) / 2)
