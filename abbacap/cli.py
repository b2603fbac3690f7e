"""abbacap command line"""

import argparse
import sys

from .decoder import GarbledWord, decode, finest_step, volts_to_picofarads
from .trim import TRIM_PF, Trim, fit_trim

RANGES = {"fine": 0, "coarse": 1, "0": 0, "1": 1}
RANGE_NAMES = {0: "fine", 1: "coarse"}

# The staggered conversions of one trim point span 3/4 of a finest step plus noise.
TRIM_SPREAD_STEPS = 3.0


def parse_word(text):
    try:
        return int(text, 0)
    except ValueError:
        raise GarbledWord(f"{text!r} is not a number") from None


def parse_range(text):
    if text.lower() not in RANGES:
        raise argparse.ArgumentTypeError(f"range {text!r} is not fine, coarse, 0 or 1")
    return RANGES[text.lower()]


def word_list(text):
    return [part for part in text.replace(",", " ").split() if part]


def expand_input(texts):
    """Replace a lone '-' with the words on standard input."""
    words = []
    for text in texts:
        words.extend(sys.stdin.read().split() if text == "-" else [text])
    return words


def print_decoded(texts):
    status = 0
    print(f"{'word':>6} {'range':>6} {'sign':>4} {'exp':>3} {'mant':>4} "
          f"{'volts':>10} {'pF':>9} {'step fF':>8}")
    for text in texts:
        try:
            decoded = decode(parse_word(text))
        except GarbledWord as error:
            print(f"{text:>6} garbled: {error}")
            status = 1
            continue
        print(f"0x{decoded.word:03x} {RANGE_NAMES[decoded.range_bit]:>6} {decoded.sign:4d} "
              f"{decoded.exponent:3d} {decoded.mantissa:4d} {decoded.volts:10.6f} "
              f"{decoded.picofarads:9.5f} {decoded.step_picofarads * 1e3:8.3f}")
    return status


def fitted_trim(range_bit, minus_texts, plus_texts, point_pf):
    if not minus_texts or not plus_texts:
        raise ValueError("give the conversions at both trim points "
                         "(--words-at-minus and --words-at-plus), or --gain and --offset-ff")
    sides = {}
    for name, texts in (("minus", minus_texts), ("plus", plus_texts)):
        words = [parse_word(part) for text in texts for part in word_list(text)]
        for word in words:
            if decode(word).range_bit != range_bit:
                raise ValueError(f"trim word 0x{word:03x} is not range {range_bit}")
        values = [decode(word).picofarads for word in words]
        # catch words to trim that ran on into a list of trim words
        step_pf = volts_to_picofarads(finest_step(), range_bit)
        spread = (max(values) - min(values)) / step_pf
        if spread > TRIM_SPREAD_STEPS:
            raise ValueError(f"the words at {name} spread over {spread:.1f} finest steps; "
                             f"put the words to trim before the options or after --")
        sides[name] = words
    trim = fit_trim(range_bit, sides["minus"], sides["plus"], point_pf)
    if trim.gain <= 0:
        raise ValueError(f"the trim words give a gain of {trim.gain:.4f}; are minus and plus swapped?")
    return trim


def given_trim(range_bit, gain, offset_ff):
    if gain <= 0:
        raise ValueError(f"gain {gain} must be positive")
    return Trim(range_bit, gain, offset_ff / 1e3)


def build_trim(arguments):
    given = getattr(arguments, "gain", None) is not None
    if given and (arguments.words_at_minus or arguments.words_at_plus):
        raise ValueError("give either --gain and --offset-ff or the trim words, not both")
    if given:
        return given_trim(arguments.range, arguments.gain, arguments.offset_ff)
    if getattr(arguments, "offset_ff", 0.0) != 0.0:
        raise ValueError("--offset-ff needs --gain")
    return fitted_trim(arguments.range, arguments.words_at_minus, arguments.words_at_plus,
                       arguments.point_pf)


def describe(trim, arguments):
    if getattr(arguments, "gain", None) is not None:
        source = "given"
    else:
        point = TRIM_PF[trim.range_bit] if arguments.point_pf is None else arguments.point_pf
        source = f"fitted at ±{point:g} pF"
    return (f"trim {RANGE_NAMES[trim.range_bit]}: gain {trim.gain:.6f}, "
            f"offset {trim.offset_pf * 1e3:+.3f} fF ({source})")


def print_trimmed(trim, texts):
    status = 0
    print(f"{'word':>6} {'decoded pF':>11} {'trimmed pF':>11} {'step fF':>8}")
    for text in texts:
        try:
            word = parse_word(text)
            decoded = decode(word)
            trimmed = trim.apply_word(word)
        except ValueError as error:
            print(f"{text:>6} rejected: {error}")
            status = 1
            continue
        print(f"0x{word:03x} {decoded.picofarads:11.5f} {trimmed:11.5f} "
              f"{decoded.step_picofarads / trim.gain * 1e3:8.3f}")
    return status


def add_trim_words(command):
    command.add_argument("--range", type=parse_range, required=True, help="fine (0) or coarse (1)")
    command.add_argument("--words-at-minus", nargs="+", action="extend", default=[],
                         metavar="WORD", help="conversions at the negative trim point")
    command.add_argument("--words-at-plus", nargs="+", action="extend", default=[],
                         metavar="WORD", help="conversions at the positive trim point")
    command.add_argument("--point-pf", type=float, default=None,
                         help="trim point in pF (default 0.2 fine, 0.8 coarse)")


def parser():
    top = argparse.ArgumentParser(
        prog="abbacap",
        description="Decode abbacap words to capacitance and apply a range's two-point trim. "
                    "Words are decimal, 0x or 0b.")
    commands = top.add_subparsers(dest="command", required=True)

    decode_parser = commands.add_parser("decode", help="decode words; none or '-' reads standard input")
    decode_parser.add_argument("words", nargs="*", metavar="WORD")

    fit_parser = commands.add_parser("fit", help="fit a range's gain and offset from its trim conversions")
    add_trim_words(fit_parser)

    trim_parser = commands.add_parser(
        "trim", help="trim words with a given or a fitted gain and offset")
    add_trim_words(trim_parser)
    trim_parser.add_argument("--gain", type=float, default=None,
                             help="a known gain, in place of the trim words")
    trim_parser.add_argument("--offset-ff", type=float, default=0.0,
                             help="a known offset in fF, with --gain")
    trim_parser.add_argument("words", nargs="*", metavar="WORD",
                             help="words to trim, '-' for standard input")
    return top


def main(argv=None) -> int:
    arguments = parser().parse_args(argv)

    if arguments.command == "decode":
        return print_decoded(expand_input(arguments.words or ["-"]))

    try:
        trim = build_trim(arguments)
    except ValueError as error:
        print(f"abbacap {arguments.command}: {error}", file=sys.stderr)
        return 2
    print(describe(trim, arguments))

    if arguments.command == "fit":
        print(f"apply it with: abbacap trim --range {RANGE_NAMES[trim.range_bit]} "
              f"--gain {trim.gain:.6f} --offset-ff {trim.offset_pf * 1e3:.3f} WORD...")
        return 0
    texts = expand_input(arguments.words)
    if not texts:
        print("abbacap trim: no words to trim", file=sys.stderr)
        return 2
    return print_trimmed(trim, texts)


if __name__ == "__main__":
    sys.exit(main())
