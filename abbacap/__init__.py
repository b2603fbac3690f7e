"""abbacap decoder and trim"""

from .decoder import (
    CHARGE_VOLTS,
    FEEDBACK_PF,
    VREF,
    Decoded,
    GarbledWord,
    decode,
    encode,
    finest_step,
    picofarads_to_volts,
    quantise,
    segment_reference,
    segment_step,
    split,
    volts_to_picofarads,
)
from .trim import STAGGER, TRIM_PF, Trim, fit_trim, mean_picofarads, stagger_volts, trim_inputs
