"""abbacap decoder command line"""

import argparse
import sys

from .decoder import GarbledWord, decode


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m abbacap")
    commands = parser.add_subparsers(dest="command", required=True)
    decode_parser = commands.add_parser("decode", help="decode words (decimal, 0x or 0b)")
    decode_parser.add_argument("words", nargs="+")
    arguments = parser.parse_args(argv)

    status = 0
    print(f"{'word':>6} {'range':>5} {'sign':>4} {'exp':>3} {'mant':>4} "
          f"{'volts':>10} {'pF':>9} {'step fF':>8}")
    for text in arguments.words:
        try:
            decoded = decode(int(text, 0))
        except (ValueError, GarbledWord) as error:
            print(f"{text:>6} garbled: {error}")
            status = 1
            continue
        print(f"0x{decoded.word:03x} {decoded.range_bit:5d} {decoded.sign:4d} "
              f"{decoded.exponent:3d} {decoded.mantissa:4d} {decoded.volts:10.6f} "
              f"{decoded.picofarads:9.5f} {decoded.step_picofarads * 1e3:8.3f}")
    return status


if __name__ == "__main__":
    sys.exit(main())
