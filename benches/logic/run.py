"""Logic bench driver"""

import os
import random
import re
import shutil
import subprocess
import sys
from pathlib import Path

from abbacap.decoder import VREF, quantise, volts_to_picofarads

ROOT = Path(__file__).resolve().parents[2]
HERE = Path(__file__).resolve().parent
FINEST_VOLTS = VREF / 512
SEED = 7

# Every decision threshold of the SAR is a multiple of the finest step, so each
# input keeps this much clearance from all of them and rounding in the model
# cannot move a decision.
CLEARANCE_VOLTS = 0.01 * FINEST_VOLTS
EDGE_OFFSET_VOLTS = 0.25 * FINEST_VOLTS

# range change before the start edge, from just after the previous start to 1 ns
RANGE_LEADS_NS = (1.0, 2.0, 125.0, 1000.0, 2250.0, 3999.0)

SOURCES = [ROOT / "rtl" / "abbacap_ctrl.sv", ROOT / "model" / "abbacap_frontend.sv",
           ROOT / "model" / "abbacap_model.sv"]
BENCHES = {
    "logic_tb": ("failures",),
    "reset_tb": ("failures", "unknown_outputs"),
}


def clearance(volts):
    """Distance from the nearest decision threshold of the SAR."""
    steps = abs(volts) / FINEST_VOLTS
    return abs(steps - round(steps)) * FINEST_VOLTS


def edge_magnitudes():
    """Each side of every segment edge and of both mantissa ends."""
    delta = EDGE_OFFSET_VOLTS
    return [
        0.5 * FINEST_VOLTS,
        FINEST_VOLTS - delta, FINEST_VOLTS + delta,
        VREF / 4 - delta, VREF / 4 + delta,
        VREF / 2 - delta, VREF / 2 + delta,
        VREF - delta, VREF + delta,
        1.08 * VREF,
    ]


def random_volts(generator, count):
    """Inputs spread over every segment, well away from any threshold."""
    found = []
    while len(found) < count:
        volts = generator.uniform(-1.05 * VREF, 1.05 * VREF)
        if clearance(volts) >= 0.1 * FINEST_VOLTS:
            found.append(volts)
    return found


def conversion_cases(seed=SEED):
    """(volts, range bit, expected word, range lead in ns) for each conversion in order."""
    generator = random.Random(seed)
    points = [(0.0, 0), (0.0, 1)]
    for magnitude in edge_magnitudes():
        for sign in (1, -1):
            for range_bit in (0, 1):
                points.append((sign * magnitude, range_bit))
    for volts in random_volts(generator, 24):
        points.append((volts, generator.randrange(2)))
    generator.shuffle(points)

    cases = []
    for index, (volts, range_bit) in enumerate(points):
        if volts != 0.0 and clearance(volts) < CLEARANCE_VOLTS:
            raise ValueError(f"input {volts} V lies on a decision threshold")
        lead = RANGE_LEADS_NS[index % len(RANGE_LEADS_NS)]
        cases.append((volts, range_bit, quantise(volts, range_bit), lead))
    return cases


def write_cases(cases, path):
    lines = [f"{len(cases)}"]
    for volts, range_bit, word, lead in cases:
        picofarads = volts_to_picofarads(volts, range_bit)
        lines.append(f"{picofarads:.17g} {range_bit} {word:03x} {lead:.3f} {volts:.9f}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_figures(text, names):
    """The bench's figures, each printed exactly once as 'name = integer'."""
    figures = {}
    for name in names:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise ValueError(f"{name} printed {len(found)} times, expected once")
        if not re.fullmatch(r"\d+", found[0]):
            raise ValueError(f"{name} = {found[0]} is not a count")
        figures[name] = int(found[0])
    return figures


def run_step(command, log, cwd):
    print(" ".join(map(str, command)), flush=True)
    result = subprocess.run(command, capture_output=True, text=True, cwd=cwd)
    Path(log).write_text(result.stdout + result.stderr)
    return result


def run_bench(top, folder, cases_path):
    """Compile and run one bench, echo its output, and return its figures."""
    image = folder / f"{top}.vvp"
    compiled = run_step(["iverilog", "-g2012", "-Wall", "-I", HERE, "-I", ROOT / "model", "-s", top, "-o", image,
                         *SOURCES, HERE / f"{top}.sv"], folder / f"{top}.compile.log", folder)
    if compiled.returncode != 0:
        sys.stdout.write(compiled.stdout + compiled.stderr)
        raise SystemExit(f"{top}: iverilog failed with exit code {compiled.returncode}")

    ran = run_step(["vvp", "-n", image, f"+cases={cases_path}"], folder / f"{top}.log", folder)

    # Prefix each line, so that only the combined figures below read as figures.
    for line in (ran.stdout + ran.stderr).splitlines():
        print(f"{top}: {line}")
    if ran.returncode != 0:
        raise SystemExit(f"{top}: vvp failed with exit code {ran.returncode}")
    try:
        return read_figures(ran.stdout, BENCHES[top])
    except ValueError as error:
        raise SystemExit(f"{top}: {error}") from None


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic").resolve()
    folder.mkdir(parents=True, exist_ok=True)
    for tool in ("iverilog", "vvp"):
        if not shutil.which(tool):
            raise SystemExit(f"{tool} is not installed")

    # write the conversions and their ideal words
    cases = conversion_cases()
    cases_path = folder / "cases.txt"
    write_cases(cases, cases_path)
    print(f"{len(cases)} conversions written to {cases_path}", flush=True)

    # run both benches
    totals = {"failures": 0, "unknown_outputs": 0}
    for top in BENCHES:
        print(f"running {top}", flush=True)
        for name, value in run_bench(top, folder, cases_path).items():
            totals[name] += value

    for name, value in totals.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
