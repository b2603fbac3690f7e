"""Noise estimate of the fine range"""

import math
import os
import sys

from .figures import read_figures

BOLTZMANN = 1.380649e-23
EXCITATION_V = 1.8


def output_terms(ota_output_v, reset_input_v, input_over_feedback, dac_capacitance_f,
                 temperature_c, preamp_input_v):
    """Return each noise term as differential rms volts at the amplifier output."""
    values = {
        "ota_output_v": ota_output_v,
        "reset_input_v": reset_input_v,
        "input_over_feedback": input_over_feedback,
        "dac_capacitance_f": dac_capacitance_f,
        "preamp_input_v": preamp_input_v,
    }
    for name, value in values.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise ValueError(f"noise term {name} is not a finite number: {value!r}")
        if value < 0 or (value == 0 and name in ("input_over_feedback", "dac_capacitance_f")):
            raise ValueError(f"noise term {name} must be positive: {value!r}")
    kelvin = temperature_c + 273.15
    if kelvin <= 0:
        raise ValueError(f"temperature below absolute zero: {temperature_c!r}")

    # The reset noise is held on the input node and reaches the output
    # multiplied by C_in / Cf. The DAC samples kT/C on each side.
    return {
        "ota": ota_output_v,
        "reset": reset_input_v * input_over_feedback,
        "dac": math.sqrt(2 * BOLTZMANN * kelvin / dac_capacitance_f),
        "preamp": preamp_input_v,
    }


def input_rms_ff(terms, feedback_capacitance_f):
    """Add the output terms in RSS and refer them to the sensor's dC per side, in fF."""
    if feedback_capacitance_f <= 0:
        raise ValueError(f"feedback capacitance must be positive: {feedback_capacitance_f!r}")
    total = math.sqrt(sum(value ** 2 for value in terms.values()))
    return total * feedback_capacitance_f / EXCITATION_V * 1e15


CM_LIMIT_MV = 20.0
LOG_FIGURES = ("amplify_cm_error_mv", "reset_cm_error_mv", "feedback_pf", "noise_ota_output_v",
               "noise_preamp_input_v", "dac_capacitance_pf", "noise_reset_input_v")
SENSOR_PF = 20.0
INPUT_PARASITIC_PF = 1.0


def from_log(log_path, temperature_c):
    """Check the operating points, then sum the terms that the noise deck printed."""
    figures = read_figures(log_path, LOG_FIGURES)
    for name in ("amplify_cm_error_mv", "reset_cm_error_mv"):
        if not figures[name] <= CM_LIMIT_MV:
            raise ValueError(f"{name} is {figures[name]:.1f} mV, over {CM_LIMIT_MV} mV: "
                             "the OTA is not at VCM, so its noise is not the design's")
    feedback_pf = figures["feedback_pf"]
    dac_f = figures["dac_capacitance_pf"] * 1e-12
    ratio = (SENSOR_PF + INPUT_PARASITIC_PF) / feedback_pf
    terms = output_terms(figures["noise_ota_output_v"], figures["noise_reset_input_v"], ratio,
                         dac_f, temperature_c, figures["noise_preamp_input_v"])
    return terms, input_rms_ff(terms, feedback_pf * 1e-12)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR")
    temperature = os.environ.get("SIGNOFF_TEMP")
    if not folder or temperature is None:
        raise SystemExit("noise post: SIGNOFF_DIR and SIGNOFF_TEMP must be set")
    terms, total = from_log(os.path.join(folder, "run.log"), float(temperature))
    for name, value in terms.items():
        print(f"output_{name}_uv = {value * 1e6:.2f}")
    print(f"input_rms_ff = {total:.4f}")


if __name__ == "__main__":
    main(sys.argv[1:])
