"""Model parameter fit"""

import math

import numpy as np

from abbacap.decoder import decode
from model.records import PARAMETERS

from .sweep import crossings

CHARGE_VOLTS = 1.8
SEED = 1

# A conversion samples at the rising edge of its clock 6 and reports its word ten
# clocks later. The top plates are read when the comparator's connecting signal
# CON has risen to a tenth of the supply, after the sampling switches have opened
# and settled and before the comparator joins its gates to the top plates. A fixed
# delay did not serve: the plates still ring 0.5 ns after SMP falls, and CON rises
# about 1 ns after it in the schematic but some 10 ns after it once drawn.
SAMPLING_BEFORE_VALID_S = 10 * 250e-9
CONNECT_SHARE = 0.1
CONNECT_WITHIN_S = 100e-9


def _finite(name, *values):
    for value in values:
        if isinstance(value, bool) or not isinstance(value, (int, float, np.floating)) or not math.isfinite(value):
            raise ValueError(f"{name} is not a finite number: {value!r}")


def sample(waves, name, time_s):
    """Value of a waveform at one instant inside the run."""
    time = waves["time"]
    if not time[0] <= time_s <= time[-1]:
        raise ValueError(f"{time_s * 1e6:.3f} us lies outside the run ({time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us)")
    value = float(np.interp(time_s, time, waves[name]))
    _finite(f"{name} at {time_s * 1e6:.3f} us", value)
    return value


def gain_and_offset(plus_v, minus_v, picofarads):
    """Volts per pF and the output offset from outputs at +dC and -dC."""
    _finite("settled output", plus_v, minus_v)
    if picofarads <= 0:
        raise ValueError(f"the input step must be positive: {picofarads!r}")
    volts_per_pf = (plus_v - minus_v) / (2 * picofarads)
    if volts_per_pf <= 0:
        raise ValueError(f"the output falls with the input ({volts_per_pf:.4g} V/pF): sign or order swapped")
    return volts_per_pf, (plus_v + minus_v) / 2


def closed_loop_volts_per_pf(feedback_pf, ota_gain, input_pf, charge_volts=CHARGE_VOLTS):
    """The model's settled output per pF of dC, with the OTA's finite gain."""
    feedback_factor = feedback_pf / (feedback_pf + input_pf)
    return charge_volts / feedback_pf / (1 + 1 / (ota_gain * feedback_factor))


def feedback_pf(volts_per_pf, ota_gain, input_pf, charge_volts=CHARGE_VOLTS):
    """Effective Cf that makes the model's own equation give the measured gain."""
    _finite("gain chain", volts_per_pf, ota_gain, input_pf)
    if volts_per_pf <= 0 or ota_gain <= 0 or input_pf < 0:
        raise ValueError("gain, OTA gain and input capacitance must be positive")

    # invert V / dC = Vx A / (Cf (A + 1) + C_in)
    value = (charge_volts * ota_gain / volts_per_pf - input_pf) / (ota_gain + 1)
    if value <= 0:
        raise ValueError(f"no positive Cf gives {volts_per_pf:.4g} V/pF with an OTA gain of {ota_gain:.4g}")
    return value


def _settling_residual(times, values, tau_s):
    """Squared error of the best v = final - amplitude x exp(-t / tau) for one tau."""
    basis = np.column_stack([np.ones_like(times), np.exp(-times / tau_s)])
    coefficients = np.linalg.lstsq(basis, values, rcond=None)[0]
    return float(np.sum((basis @ coefficients - values) ** 2))


def fit_tau_ns(time, vdiff, edge_s, read_s, upper=0.1):
    """Time constant of the step response, fitted from where it has a share upper still to go."""
    time = np.asarray(time, dtype=float)
    vdiff = np.asarray(vdiff, dtype=float)
    if not time[0] <= edge_s < read_s <= time[-1]:
        raise ValueError("the step and its reading must lie inside the run, step first")
    start = float(np.interp(edge_s, time, vdiff))
    final = float(np.interp(read_s, time, vdiff))
    _finite("step response", start, final)
    if abs(final - start) < 1e-3:
        raise ValueError(f"no step to fit: the output moved {1e3 * (final - start):.3f} mV")

    # start the fit once slewing is over
    inside = (time > edge_s) & (time <= read_s)
    times, values = time[inside], vdiff[inside]
    if not np.all(np.isfinite(values)):
        raise ValueError("the step response holds values that are not numbers")
    below = np.flatnonzero((final - values) / (final - start) <= upper)
    if below.size == 0 or times.size - below[0] < 8:
        raise ValueError(f"the output came within {upper:.0%} of its reading too late to fit")
    times = times[below[0]:] - times[below[0]]
    values = values[below[0]:]

    # Search tau on a log grid and refine by golden section. The final value is fitted
    # too, because a slow step has not settled at the reading.
    span = times[-1]
    grid = np.geomspace(span / 1000, span * 100, 241)
    errors = [_settling_residual(times, values, tau) for tau in grid]
    best = int(np.argmin(errors))
    if best in (0, len(grid) - 1):
        raise ValueError("the step response is no exponential settling")
    low, high = math.log(grid[best - 1]), math.log(grid[best + 1])
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - ratio * (high - low), low + ratio * (high - low)
        if _settling_residual(times, values, math.exp(left)) < _settling_residual(times, values, math.exp(right)):
            high = right
        else:
            low = left
    return math.exp((low + high) / 2) * 1e9


def pair_steps_v(residues, nominal_v, delta_v, code=100):
    """Each pair's step at the comparator input, from residues without and with delta."""
    if len(residues) != 2 * len(nominal_v):
        raise ValueError(f"expected {2 * len(nominal_v)} residues, found {len(residues)}")
    _finite("residue", *residues)
    steps = []
    for pair, nominal in enumerate(nominal_v):
        without, with_delta = residues[2 * pair], residues[2 * pair + 1]
        gain = (with_delta - without) / delta_v
        if not 0.5 < gain < 1.5:
            raise ValueError(f"pair {pair}: residue gain {gain:.3f} is far from 1")

        # input that the code balances, then one unit of it
        balanced = nominal - without / gain
        steps.append(-balanced / code)
    if not all(step > 0 for step in steps):
        raise ValueError(f"a pair step is not positive: {steps}")
    return steps


def strobe_decisions(waves, vdd, settle_s=100e-9):
    """Input difference at each strobe edge and the decision held after it."""
    time = waves["time"]
    high = waves["strobe"] > vdd / 2
    rising = np.flatnonzero(~high[:-1] & high[1:]) + 1
    found = []
    for index in rising:
        edge = time[index]
        if edge + settle_s > time[-1]:
            continue
        difference = float(np.interp(edge, time, waves["inp"] - waves["inn"]))
        decision = float(np.interp(edge + settle_s, time, waves["compare"])) > vdd / 2
        found.append((difference, decision))
    if len(found) < 2:
        raise ValueError(f"found {len(found)} strobes, too few to find the offset")
    return found


def comparator_offset_v(decisions):
    """Offset that the model adds to the residue, from a rising and a falling input ramp."""
    thresholds = {True: [], False: []}
    for (before_v, before), (after_v, after) in zip(decisions, decisions[1:]):
        if before != after:
            thresholds[after].append((before_v + after_v) / 2)
    if len(thresholds[True]) != 1 or len(thresholds[False]) != 1:
        raise ValueError(f"expected one flip each way, found {len(thresholds[True])} up and "
                         f"{len(thresholds[False])} down")

    # The decision is high above the threshold, so the model's offset is its negative.
    return -(thresholds[True][0] + thresholds[False][0]) / 2


def noise_volts(terms):
    """RSS of the noise terms, all at the comparator input."""
    if not terms:
        raise ValueError("no noise terms")
    _finite("noise term", *terms.values())
    return math.sqrt(sum(value ** 2 for value in terms.values()))


def disagreement(transistor_words, model_words):
    """Each point's distance between the words, in steps of the transistor word's segment."""
    transistor_words, model_words = list(transistor_words), list(model_words)
    if not transistor_words or len(transistor_words) != len(model_words):
        raise ValueError(f"{len(transistor_words)} transistor words against {len(model_words)} model words")
    distances = []

    # Count in steps of the transistor word's segment, the word that the model must match.
    for transistor, model in zip(transistor_words, model_words):
        expected, found = decode(transistor), decode(model)
        if expected.range_bit != found.range_bit:
            raise ValueError(f"word 0x{model:03x} is range {found.range_bit}, "
                             f"word 0x{transistor:03x} range {expected.range_bit}")
        distances.append(abs(found.volts - expected.volts) / expected.step_volts)
    return distances


def parameters(values):
    """All model parameters in order, each a finite number, SEED an integer."""
    missing = [name for name in PARAMETERS if name not in values]
    extra = [name for name in values if name not in PARAMETERS]
    if missing or extra:
        raise ValueError(f"model parameters missing {missing}, unknown {extra}")
    ordered = {}
    for name in PARAMETERS:
        _finite(name, values[name])
        ordered[name] = int(values[name]) if name == "SEED" else float(values[name])
    return ordered


def sampled_levels(waves, vdd, valid_edges):
    """Top-plate difference between the sampling edge and the comparator's connection, each reported conversion."""
    missing = [name for name in ("time", "smp", "con", "topp", "topn") if name not in waves]
    if missing:
        raise ValueError(f"waveforms lack {', '.join(missing)}")
    time = waves["time"]
    sampling = crossings(time, waves["smp"], vdd / 2, rising=False)
    connecting = crossings(time, waves["con"], CONNECT_SHARE * vdd, rising=True)
    if not sampling.size:
        raise ValueError("SMP never falls in the waveforms")

    # take the sampling edge ten clocks before each VALID, then the next rise of CON
    levels = []
    for valid in valid_edges:
        expected = valid - SAMPLING_BEFORE_VALID_S
        edge = sampling[np.argmin(np.abs(sampling - expected))]
        if abs(edge - expected) > 50e-9:
            raise ValueError(f"no sampling edge near {expected * 1e6:.3f} us")
        later = connecting[(connecting > edge) & (connecting < edge + CONNECT_WITHIN_S)]
        if not later.size:
            raise ValueError(f"CON does not rise within {CONNECT_WITHIN_S * 1e9:.0f} ns of the sampling edge "
                             f"at {edge * 1e6:.3f} us")
        levels.append(sample(waves, "topp", later[0]) - sample(waves, "topn", later[0]))
    return levels


def sampled_differences(transistor_v, model_v, words, pair_steps):
    """Each point's sampled-voltage difference in pair steps of the transistor word's segment.

    pair_steps holds the measured steps of the (T8, T0), (T6, T2) and (T5, T3) pairs,
    which serve exponents 2, 1 and 0.
    """
    transistor_v, model_v, words = list(transistor_v), list(model_v), list(words)
    if not words or not len(transistor_v) == len(model_v) == len(words):
        raise ValueError(f"{len(transistor_v)} transistor levels, {len(model_v)} model levels and "
                         f"{len(words)} words")
    if len(pair_steps) != 3:
        raise ValueError(f"expected three pair steps, got {len(pair_steps)}")
    _finite("sampled level", *transistor_v, *model_v)
    _finite("pair step", *pair_steps)
    if min(pair_steps) <= 0:
        raise ValueError(f"a pair step is not positive: {pair_steps}")
    return [abs(model - transistor) / pair_steps[2 - decode(word).exponent]
            for transistor, model, word in zip(transistor_v, model_v, words)]

