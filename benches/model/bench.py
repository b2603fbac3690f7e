"""Model bench"""

import json
import math
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

from abbacap.decoder import decode
from benches.measure import model as fit
from benches.measure.figures import read_figures
from benches.measure.noise import INPUT_PARASITIC_PF, SENSOR_PF
from benches.measure.noise import from_log as noise_from_log
from benches.measure.sweep import conversions, read_wrdata

ROOT = Path(__file__).resolve().parents[2]
DECKS = ROOT / "benches" / "model"

# amplifier run: the warm-up and five conversions, each with its edge at 625 ns and
# its sampling instant at 1.5 us
AMPLIFIER_STARTS_S = (0.0, 4.0e-6, 5.6e-6, 7.2e-6, 8.8e-6, 10.4e-6)
EDGE_S = 625e-9
SAMPLE_S = 1.5e-6
AMPLIFIER_POINTS = ((0, -0.9), (0, 0.9), (0, -0.9), (0, 0.0), (1, 3.6), (1, -3.6))

# DAC run: residue 950 ns into each 1 us sample, pairs from the widest
DAC_READ_S = tuple(sample * 1e-6 + 0.95e-6 for sample in range(6))
DAC_NOMINAL_V = (-0.443, -0.2215, -0.11075)
DAC_DELTA_V = 2e-3

# converter run: the warm-up and the nine fine points
CONVERSIONS = 10

ERROR = re.compile(r"^\s*(Error|ERROR|Fatal|FATAL)\b|^\s*error:|[Tt]imestep too small|simulation\(s\) aborted|"
                   r"no such vector|Unable to open|cannot open")
WORD = re.compile(r"^word (\d+) (\S+) ([0-9a-f]{3})$", re.MULTILINE)
SAMPLE = re.compile(r"^sample (\d+) (\S+)$", re.MULTILINE)
MODEL_SOURCES = ("model/abbacap_model.sv", "model/abbacap_frontend.sv", "rtl/abbacap_ctrl.sv",
                 "benches/model/model_bench.sv")


class BenchFailure(Exception):
    """A simulation that failed or gave no result."""


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def local_copy(path, folder):
    """Copy an included file into the run folder with the project's root written in."""
    text = path.read_text()

    # Link each cosimulation file into the folder, because ngspice lowers the case
    # of a path in sim_args and Icarus then finds no file.
    def link(match):
        target = Path(match[1].replace("$ROOT", str(ROOT)))
        if not target.is_file():
            raise BenchFailure(f"{target} is missing (make rtl builds it)")
        place = folder / target.name
        place.unlink(missing_ok=True)
        place.symlink_to(target)
        return f'sim_args=["./{target.name}"]'

    text = re.sub(r'sim_args=\["([^"]+)"\]', link, text).replace("$ROOT", str(ROOT))
    copy = folder / path.name
    copy.write_text(text)
    return copy


def prepare(source, folder, header, netlist, cells):
    """The deck with the corner's models and cells, and none of the cells' own schematics."""
    lines = source.read_text().replace("$ROOT", str(ROOT)).split("\n")
    body = [lines[0], f'.include "{header}"', f'.include "{netlist}"']
    for line in lines[1:]:
        match = re.match(r"\s*\.include\s+['\"]?([^'\"\s]+)", line, re.IGNORECASE)
        if match:
            path = Path(match[1])
            if not path.is_file():
                raise BenchFailure(f"{source.name} includes {path}, which is missing")
            if path.parent == ROOT / "analog" and path.stem.lower() in cells:
                continue
            if "$ROOT" in path.read_text():
                line = f'.include "{local_copy(path, folder)}"'
        body.append(line)
    return "\n".join(body)


def simulate(name, source, context, outputs=()):
    """Run one deck in ngspice and return its log, or fail on any error."""
    folder = context["folder"]
    for output in outputs:
        (folder / output).unlink(missing_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(prepare(source, folder, context["header"], context["netlist"], context["cells"]))
    log = folder / f"{name}.log"
    messages = folder / f"{name}.messages.log"
    print(f"running {name} at {context['corner']}", flush=True)
    before = children_cpu()

    # Keep ngspice's notes out of the output log. Written to one file, the two
    # streams interleave mid-line, which once split a figure's line at slow_cold.
    with open(log, "w") as handle, open(messages, "w") as notes:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=handle, stderr=notes)
    text = log.read_text(errors="replace") + "\n" + messages.read_text(errors="replace")
    problems = [line.strip() for line in text.split("\n") if ERROR.search(line)]
    if done.returncode or problems:
        reason = problems[0] if problems else f"exit code {done.returncode}"
        raise BenchFailure(f"{name} failed: {reason[:160]} (see {log})")
    for output in outputs:
        if not (folder / output).is_file():
            raise BenchFailure(f"{name} wrote no {output} (see {log})")
    print(f"  {name} took {children_cpu() - before:.1f} s of CPU", flush=True)
    return log


def ota_gain(context):
    log = simulate("ota_gain", ROOT / "benches" / "ota_gain.sp", context)
    gain_db = read_figures(log, ("ota_dc_gain_db",))["ota_dc_gain_db"]
    print(f"  OTA gain {gain_db:.2f} dB")
    return 10 ** (gain_db / 20)


def noise(context):
    log = simulate("noise", ROOT / "benches" / "noise.sp", context)
    terms, input_ff = noise_from_log(log, context["temperature"])
    volts = fit.noise_volts(terms)
    print(f"  noise {1e6 * volts:.1f} uV rms at the comparator input ({input_ff:.3f} fF)")
    return volts


def comparator(context):
    simulate("comparator", DECKS / "comparator.sp", context, ["comparator_decisions.txt"])
    waves = read_wrdata(context["folder"] / "comparator_decisions.txt")
    offset = fit.comparator_offset_v(fit.strobe_decisions(waves, context["vdd"]))
    print(f"  comparator offset {1e6 * offset:.1f} uV")
    return offset


def dac_steps(context):
    simulate("dac_steps", DECKS / "dac_steps.sp", context, ["dac_residues.txt"])
    waves = read_wrdata(context["folder"] / "dac_residues.txt")
    waves["residue"] = waves["topp"] - waves["topn"]
    residues = [fit.sample(waves, "residue", time) for time in DAC_READ_S]
    steps = fit.pair_steps_v(residues, DAC_NOMINAL_V, DAC_DELTA_V)
    print("  pair steps " + ", ".join(f"{1e6 * step:.2f}" for step in steps) + " uV")
    return steps


def amplifier(context):
    simulate("amplifier", DECKS / "amplifier.sp", context, ["amplifier_outputs.txt"])
    waves = read_wrdata(context["folder"] / "amplifier_outputs.txt")
    waves["vdiff"] = waves["outp"] - waves["outn"]
    vdd = context["vdd"]

    # check each conversion's range and dC, then read its output at the sampling instant
    outputs = []
    for index, (range_bit, picofarads) in enumerate(AMPLIFIER_POINTS):
        read = AMPLIFIER_STARTS_S[index] + SAMPLE_S
        if abs(fit.sample(waves, "dcap", read) - picofarads) > 1e-6 or \
                (fit.sample(waves, "rng", read) > vdd / 2) != bool(range_bit):
            raise BenchFailure(f"amplifier conversion {index} is not range {range_bit} at {picofarads} pF")
        outputs.append(fit.sample(waves, "vdiff", read))
    fine = fit.gain_and_offset(outputs[1], outputs[2], AMPLIFIER_POINTS[1][1])
    coarse = fit.gain_and_offset(outputs[4], outputs[5], AMPLIFIER_POINTS[4][1])

    # Take the offset at 0 pF, where the finest steps lie. The mean of the two
    # full-scale outputs also holds the amplifier's even-order error (0.25 mV at tt).
    offset = outputs[3]

    # The fine range has the smaller feedback factor, so it settles slowest and its
    # time constant stands for both ranges. The slower sign is kept.
    taus = [fit.fit_tau_ns(waves["time"], waves["vdiff"], AMPLIFIER_STARTS_S[index] + EDGE_S,
                           AMPLIFIER_STARTS_S[index] + SAMPLE_S) for index in (1, 2)]
    print(f"  fine {fine[0]:.5f} V/pF, offset {1e3 * offset:+.4f} mV at 0 pF and {1e3 * fine[1]:+.4f} mV "
          f"from full scale, tau {taus[0]:.2f} and {taus[1]:.2f} ns")
    print(f"  coarse {coarse[0]:.5f} V/pF, offset {1e3 * coarse[1]:+.4f} mV from full scale")
    return fine[0], coarse[0], offset, max(taus)


def converter(context):
    simulate("converter", DECKS / "converter.sp", context, ["converter_words.txt"])
    waves = read_wrdata(context["folder"] / "converter_words.txt")
    found = conversions(waves, context["vdd"])
    if len(found) != CONVERSIONS:
        raise BenchFailure(f"the converter gave {len(found)} words, expected {CONVERSIONS}")
    for name in ("smp", "topp", "topn"):
        waves[name] = waves.pop(f"xabbacap.{name}")
    waves["con"] = waves.pop("xabbacap.xcomparator.con")
    levels = fit.sampled_levels(waves, context["vdd"], [item.time_s for item in found])
    return found, levels


def run_model(values, points, folder):
    """Convert the points with abbacap_model in Icarus and return its words and sampled voltages."""
    (folder / "model_points.txt").write_text("".join(f"{value:.7f}\n" for value in points))
    overrides = [f"-Pmodel_bench.{name}={value!r}" for name, value in values.items()]
    program = folder / "model_bench.vvp"
    program.unlink(missing_ok=True)
    log = folder / "model_run.log"
    with open(log, "w") as handle:
        built = subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", "model_bench",
                                "-o", str(program), *overrides,
                                *(str(ROOT / source) for source in MODEL_SOURCES)],
                               stdout=handle, stderr=subprocess.STDOUT)
        if built.returncode:
            raise BenchFailure(f"iverilog failed (see {log})")
        ran = subprocess.run(["vvp", "-n", str(program), "+points=model_points.txt"], cwd=folder,
                             stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    words = WORD.findall(text)
    if ran.returncode or "FAILED" in text or len(words) != len(points):
        raise BenchFailure(f"the model gave {len(words)} of {len(points)} words (see {log})")
    if [int(index) for index, _, _ in words] != list(range(len(points))):
        raise BenchFailure(f"the model's words are out of order (see {log})")
    samples = SAMPLE.findall(text)
    if [int(index) for index, _ in samples[:len(points)]] != list(range(len(points))):
        raise BenchFailure(f"the model gave {len(samples)} sampled voltages for {len(points)} points (see {log})")
    return [int(word, 16) for _, _, word in words], [float(volts) for _, volts in samples[:len(points)]]


def describe(word):
    fields = decode(word)
    return f"0x{word:03x} (sign {fields.sign} exponent {fields.exponent} mantissa {fields.mantissa:3d})"


def read_context():
    """The corner's files and figures, which signoff sim gives the bench."""
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchFailure(f"{', '.join(missing)} not set; signoff sim runs this bench")
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    return {
        "folder": Path(os.environ["SIGNOFF_DIR"]).resolve(),
        "header": Path(os.environ["SIGNOFF_HEADER"]).resolve(),
        "netlist": netlist.resolve(),
        "cells": {name.lower() for name in re.findall(r"(?im)^\.subckt\s+(\S+)", netlist.read_text())},
        "corner": os.environ["SIGNOFF_CORNER"],
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
    }


def fit_main():
    """The settling time constant alone, from the amplifier run."""
    context = read_context()
    tau_ns = amplifier(context)[3]
    print(f"bench took {children_cpu():.0f} s of CPU at {context['corner']}")
    print(f"tau_ns = {tau_ns:.4f}")


def main():
    context = read_context()

    # block runs
    gain = ota_gain(context)
    comparator_offset = comparator(context)
    steps = dac_steps(context)
    fine_gain, coarse_gain, offset, tau_ns = amplifier(context)
    noise_v = noise(context)

    # fit the model's parameters
    # The gain chain is read at the sampling instant, so the share that the fitted
    # time constant leaves unsettled there is taken out before Cf is solved for.
    settled_share = 1 - math.exp(-(SAMPLE_S - EDGE_S) * 1e9 / tau_ns)
    input_pf = SENSOR_PF + INPUT_PARASITIC_PF
    values = fit.parameters({
        "CHARGE_VOLTS": fit.CHARGE_VOLTS,
        "INPUT_PF": input_pf,
        "FEEDBACK_FINE_PF": fit.feedback_pf(fine_gain / settled_share, gain, input_pf),
        "FEEDBACK_COARSE_PF": fit.feedback_pf(coarse_gain / settled_share, gain, input_pf),
        "OTA_GAIN": gain,
        "TAU_NS": tau_ns,
        "OUTPUT_OFFSET_V": offset,
        "NOISE_V": noise_v,
        "SEED": fit.SEED,
        "COMPARATOR_OFFSET_V": comparator_offset,
        "STEP_FULL_V": steps[0],
        "STEP_HALF_V": steps[1],
        "STEP_QUARTER_V": steps[2],
    })
    (context["folder"] / "model_parameters.json").write_text(json.dumps(values, indent=2) + "\n")

    # transistor run, then the model on the same points
    found, levels = converter(context)
    # The transient's devices are silent, so the model converts without its noise here.
    model_words, model_levels = run_model(dict(values, NOISE_V=0.0), [item.picofarads for item in found],
                                          context["folder"])
    distances = fit.disagreement([item.word for item in found[1:]], model_words[1:])

    # Compare the sampled voltages too, because a count of codes shows no margin.
    sampled = fit.sampled_differences(levels[1:], model_levels[1:], [item.word for item in found[1:]], steps)

    print("point, transistor word, model word, distance in steps of the transistor word's segment, "
          "top plates and model sampled (mV), their difference in pair steps")
    for item, model_word, distance, level, model_level, difference in zip(
            found[1:], model_words[1:], distances, levels[1:], model_levels[1:], sampled):
        print(f"  {item.picofarads:+6.3f} pF  {describe(item.word)}  {describe(model_word)}  {distance:.2f}"
              f"  {1e3 * level:+9.3f}  {1e3 * model_level:+9.3f}  {difference:.3f}")
    print(f"bench took {children_cpu():.0f} s of CPU at {context['corner']}")

    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    print(f"tau_ns = {tau_ns:.4f}")
    print(f"disagreement_steps = {max(distances):.4f}")
    print(f"sampled_difference_steps = {max(sampled):.4f}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["fit"]:
            fit_main()
        elif sys.argv[1:]:
            raise BenchFailure(f"unknown arguments {' '.join(sys.argv[1:])}; give none, or fit")
        else:
            main()
    except (BenchFailure, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
