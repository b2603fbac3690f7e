"""abbacap word decoding"""

from dataclasses import dataclass
import numbers

VREF = 0.6
CHARGE_VOLTS = 1.8
FEEDBACK_PF = {0: 3.6, 1: 14.4}
MANTISSA_STEPS = 128
WORD_MAX = 2047


class GarbledWord(ValueError):
    """A word that the converter cannot produce."""


@dataclass(frozen=True)
class Decoded:
    word: int
    range_bit: int
    sign: int
    exponent: int
    mantissa: int
    volts: float
    picofarads: float
    step_volts: float
    step_picofarads: float


def segment_reference(exponent: int) -> float:
    return VREF / 2 ** (2 - exponent)


def segment_step(exponent: int) -> float:
    return segment_reference(exponent) / MANTISSA_STEPS


def finest_step() -> float:
    return segment_step(0)


def volts_to_picofarads(volts: float, range_bit: int) -> float:
    return volts * FEEDBACK_PF[range_bit] / CHARGE_VOLTS


def picofarads_to_volts(picofarads: float, range_bit: int) -> float:
    return picofarads * CHARGE_VOLTS / FEEDBACK_PF[range_bit]


def split(word) -> tuple[int, int, int, int]:
    # reject anything the SAR cannot produce
    if isinstance(word, bool) or not isinstance(word, numbers.Integral):
        raise GarbledWord(f"word {word!r} is not an integer")
    word = int(word)
    if not 0 <= word <= WORD_MAX:
        raise GarbledWord(f"word {word} is outside 0..{WORD_MAX}")

    range_bit = (word >> 10) & 1
    sign = (word >> 9) & 1
    exponent = (word >> 7) & 3
    mantissa = word & 0x7F

    if exponent == 3:
        raise GarbledWord(f"word 0x{word:03x} has exponent 3")
    # The mantissa is resolved in full after the exponent, so a wrong exponent
    # decision near a segment edge leaves a mantissa just below 64. Only values far
    # below that are rejected.
    if exponent > 0 and mantissa < 32:
        raise GarbledWord(f"word 0x{word:03x} has exponent {exponent} with mantissa {mantissa}")
    return range_bit, sign, exponent, mantissa


def decode(word) -> Decoded:
    range_bit, sign, exponent, mantissa = split(word)
    step = segment_step(exponent)
    volts = (-1) ** sign * (mantissa + 0.5) * step
    return Decoded(
        word=int(word),
        range_bit=range_bit,
        sign=sign,
        exponent=exponent,
        mantissa=mantissa,
        volts=volts,
        picofarads=volts_to_picofarads(volts, range_bit),
        step_volts=step,
        step_picofarads=volts_to_picofarads(step, range_bit),
    )


def encode(range_bit: int, sign: int, exponent: int, mantissa: int) -> int:
    word = (range_bit << 10) | (sign << 9) | (exponent << 7) | mantissa
    split(word)
    return word


def quantise(volts: float, range_bit: int = 0) -> int:
    """Word that an ideal comparator and DAC give for a differential input."""

    # sign with every bit off
    negative = not volts > 0.0

    def keeps_sign(residue: float) -> bool:
        return residue <= 0.0 if negative else residue > 0.0

    def residue(bits: int, pair_volts: float) -> float:
        dac = bits * pair_volts / MANTISSA_STEPS
        return volts + dac if negative else volts - dac

    # exponent from the MSB against the full and the half pair
    if keeps_sign(residue(64, segment_reference(2))):
        exponent = 2
    elif keeps_sign(residue(64, segment_reference(1))):
        exponent = 1
    else:
        exponent = 0

    # mantissa MSB first against the pair of the exponent
    pair = segment_reference(exponent)
    bits = 0
    for bit in range(6, -1, -1):
        trial = bits | (1 << bit)
        if keeps_sign(residue(trial, pair)):
            bits = trial
    return encode(range_bit, int(negative), exponent, bits)
