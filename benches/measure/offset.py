"""Offset measurement"""

import os
import sys

import numpy as np

from abbacap.decoder import decode
from .sweep import conversions, read_wrdata


def offset_ff(folder, vdd):
    """Decode the second conversion at rest with nominal gain and no trim."""
    found = conversions(read_wrdata(os.path.join(folder, "words.txt")), vdd)
    if len(found) < 2:
        raise ValueError(f"expected two conversions, found {len(found)}")
    second = found[1]
    if abs(second.picofarads) > 1e-9:
        raise ValueError(f"the sensor is not at rest in the second conversion: {second.picofarads} pF")
    decoded = decode(second.word)
    if decoded.range_bit != 0:
        raise ValueError("the second conversion is not on the fine range")
    return decoded.word, decoded.picofarads * 1000


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    vdd = os.environ.get("SIGNOFF_VDD")
    if not folder or not vdd:
        raise SystemExit("offset post: SIGNOFF_DIR and SIGNOFF_VDD must be set")
    word, value = offset_ff(folder, float(vdd))
    print(f"second word 0x{word:03x}")
    print(f"input_ff = {value:.3f}")


if __name__ == "__main__":
    main(sys.argv[1:])
