"""Long records of the real-number model"""

import argparse
import csv
import json
import math
import os
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from abbacap.decoder import VREF, GarbledWord, decode, volts_to_picofarads

ROOT = Path(__file__).resolve().parents[1]
SOURCES = ["rtl/abbacap_ctrl.sv", "model/abbacap_frontend.sv", "model/abbacap_model.sv",
           "model/abbacap_records_tb.sv"]
TOP = "abbacap_records_tb"

# parameter names of abbacap_model, in its own order
PARAMETERS = ["CHARGE_VOLTS", "INPUT_PF", "FEEDBACK_FINE_PF", "FEEDBACK_COARSE_PF", "OTA_GAIN",
              "TAU_NS", "OUTPUT_OFFSET_V", "NOISE_V", "SEED", "COMPARATOR_OFFSET_V",
              "STEP_FULL_V", "STEP_HALF_V", "STEP_QUARTER_V"]
OPTIONAL = {"SEED"}
PARAMETER_FILE = "model_parameters.json"

# Amplitudes from a fifth of the finest step (2.34 fF) to the fine full scale, with
# points beside the segment edges near 0.28 and 0.57 pF.
AMPLITUDES_PF = [0.0005, 0.001, 0.002, 0.005, 0.01, 0.02, 0.05, 0.1, 0.2, 0.25, 0.3, 0.4,
                 0.5, 0.6, 0.8, 1.0]
CONVERSIONS = 100_000

# The golden ratio's fraction of a cycle a conversion, so that no two conversions of a
# record meet the sine at the same phase.
CYCLES_PER_CONVERSION = (math.sqrt(5.0) - 1.0) / 2.0

QUANTISERS = ["floating_point", "uniform_10", "uniform_8"]
LABELS = {
    "floating_point": "floating point (sign, exponent, 7-bit mantissa)",
    "uniform_10": "uniform, 10 bits",
    "uniform_8": "uniform, 8 bits (sign and 7)",
}


# parameters of the model
def read_parameters(path):
    """Read a model parameter file, which must name every physical parameter."""
    try:
        found = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise ValueError(f"{path}: cannot read model parameters ({error})") from None
    if not isinstance(found, dict):
        raise ValueError(f"{path}: not a JSON object of parameters")
    unknown = sorted(key for key in found if key not in PARAMETERS and not key.startswith("_"))
    if unknown:
        raise ValueError(f"{path}: unknown parameters {', '.join(unknown)}")
    missing = [name for name in PARAMETERS if name not in found and name not in OPTIONAL]
    if missing:
        raise ValueError(f"{path}: missing parameters {', '.join(missing)}")
    parameters = {}
    for name in PARAMETERS:
        if name not in found:
            continue
        value = found[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ValueError(f"{path}: parameter {name} is not a number: {value!r}")
        parameters[name] = value
    if parameters["STEP_FULL_V"] <= 0 or parameters["NOISE_V"] < 0:
        raise ValueError(f"{path}: STEP_FULL_V must be positive and NOISE_V not negative")
    return parameters


def model_bench_exists(config):
    with open(config, "rb") as handle:
        benches = tomllib.load(handle).get("bench", [])
    return any(bench.get("name") == "model" for bench in benches)


# the last runs, and the commands that make them
LAST_RUNS = {
    "build/signoff/abbacap": "signoff run signoff/abbacap.toml",
    "build/signoff/abbacap.sim.model": "signoff sim signoff/abbacap.toml model --corner tt",
}


def project_name(path):
    """A path inside the project as the project names it, and the file's own name elsewhere.

    Captions are committed, so they must not carry a folder of the machine that made them.
    """
    try:
        return str(Path(path).resolve().relative_to(ROOT))
    except ValueError:
        return Path(path).name


def find_parameters(parameters_path=None, run_folder=None, config=ROOT / "signoff/abbacap.toml",
                    last_runs=LAST_RUNS, run_name=None):
    """Return the tt parameter file and how it was found, naming the run rather than its folder."""
    if parameters_path:
        return Path(parameters_path), f"parameter file {project_name(parameters_path)}"
    if run_folder:
        path = Path(run_folder, "spec", "model", "tt", PARAMETER_FILE)
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing: the run {run_folder} has no model bench at tt")
        return path, f"the model bench at tt of {run_name or 'the run in ' + project_name(run_folder)}"
    for folder, command in last_runs.items():
        path = ROOT / folder / "spec" / "model" / "tt" / PARAMETER_FILE
        if path.exists():
            return path, f"the model bench at tt of {run_name or command}"
    if not model_bench_exists(config):
        raise FileNotFoundError(
            "no model bench run was found and signoff/abbacap.toml has no model bench; "
            "give a parameter file (for example PARAMETERS=tests/cases/model_parameters_tt.json)")
    print("running the model bench at tt: signoff sim signoff/abbacap.toml model --corner tt", flush=True)
    subprocess.run(["signoff", "sim", str(config), "model", "--corner", "tt"], cwd=ROOT, check=True)
    path = ROOT / "build/signoff/abbacap.sim.model/spec/model/tt" / PARAMETER_FILE
    if not path.exists():
        raise FileNotFoundError(f"the model bench ran but left no {path}")
    return path, "the model bench at tt of signoff sim signoff/abbacap.toml model --corner tt, run for these records"


# Icarus runs, one a point
def compile_point(parameters, seed, output):
    defines = [f"-P{TOP}.{name}={parameters[name]!r}" for name in PARAMETERS
               if name in parameters and name != "SEED"]
    defines.append(f"-P{TOP}.SEED={seed}")
    subprocess.run(["iverilog", "-g2012", "-I", str(ROOT / "model"), "-s", TOP, "-o", str(output), *defines,
                    *[str(ROOT / source) for source in SOURCES]], check=True)


def run_point(parameters, index, amplitude_pf, conversions, folder):
    """Run one amplitude in Icarus and return its record file and CPU seconds."""
    seed = int(parameters.get("SEED", 1)) + index
    program = folder / f"point_{index:02d}.vvp"
    records = folder / f"point_{index:02d}.txt"
    log = folder / f"point_{index:02d}.log"
    compile_point(parameters, seed, program)
    with open(log, "w") as handle:
        process = subprocess.Popen(["vvp", "-n", str(program), f"+amplitude_pf={amplitude_pf!r}",
                                    f"+cycles_per_conversion={CYCLES_PER_CONVERSION!r}",
                                    f"+conversions={conversions}", f"+records={records}"],
                                   stdout=handle, stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = log.read_text()
    if process.returncode != 0 or "$finish called" not in text:
        raise RuntimeError(f"Icarus failed at {amplitude_pf} pF, see {log}:\n{text}")
    return records, usage.ru_utime + usage.ru_stime


# records and quantisers
def read_records(path, conversions):
    """Read input pF, sampled volts and word of every conversion in a record file."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            if header != ["index", "input_pf", "sampled_v", "code"]:
                raise ValueError(f"{path}: no records header")
            table = np.loadtxt(handle, ndmin=2)
    except OSError as error:
        raise ValueError(f"{path}: cannot read records ({error})") from None
    if table.shape != (conversions, 4):
        raise ValueError(f"{path}: expected {conversions} conversions of 4 columns, found {table.shape}")
    if not np.array_equal(table[:, 0], np.arange(conversions)):
        raise ValueError(f"{path}: conversions are missing or out of order")
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: a value is not a number")
    return table[:, 1], table[:, 2], table[:, 3].astype(int)


def floating_point_pf(codes):
    """Decode fine-range words with the project's decoder."""
    lookup = np.full(2048, np.nan)
    for word in range(2048):
        try:
            decoded = decode(word)
        except GarbledWord:
            continue
        if decoded.range_bit == 0:
            lookup[word] = decoded.picofarads
    codes = np.asarray(codes)
    if np.any((codes < 0) | (codes > 2047)):
        raise ValueError("a word is outside 0..2047")
    values = lookup[codes]
    if np.any(np.isnan(values)):
        bad = int(codes[np.flatnonzero(np.isnan(values))[0]])
        raise ValueError(f"word 0x{bad:03x} is garbled or not of the fine range")
    return values


def uniform_pf(volts, bits, full_scale_v):
    """Ideal mid-rise quantiser of 2^bits levels over +-full_scale_v, read as the decoder reads the word."""
    levels = 2 ** bits
    step = 2.0 * full_scale_v / levels
    index = np.clip(np.floor(np.asarray(volts) / step), -levels // 2, levels // 2 - 1)
    # the decoder's nominal reading of the same full scale
    nominal_step = 2.0 * VREF / levels
    return volts_to_picofarads((index + 0.5) * nominal_step, 0)


def quantised(parameters, sampled_v, codes):
    """Fine-range readings of one record by each quantiser, in pF."""
    compared = sampled_v + parameters["COMPARATOR_OFFSET_V"]
    full_scale = 128 * parameters["STEP_FULL_V"]
    return {
        "floating_point": floating_point_pf(codes),
        "uniform_10": uniform_pf(compared, 10, full_scale),
        "uniform_8": uniform_pf(compared, 8, full_scale),
    }


def noise_floors(inputs, readings):
    """Rms error of each record in fF at the input, after one least-squares gain for all records.

    inputs and readings are lists of arrays in pF, one a record. Each record's mean is
    removed as its offset.
    """
    if len(inputs) != len(readings) or not inputs:
        raise ValueError("need one reading for each input record")
    for x, y in zip(inputs, readings):
        if len(x) != len(y) or len(x) < 2:
            raise ValueError("a record is empty or its reading has another length")
    centred = [(x - x.mean(), y - y.mean()) for x, y in zip(inputs, readings)]
    spread = sum(float(np.dot(x, x)) for x, _ in centred)
    if spread == 0.0:
        raise ValueError("the inputs do not move, so no gain can be fitted")
    gain = sum(float(np.dot(x, y)) for x, y in centred) / spread
    if not 0.5 < gain < 2.0:
        raise ValueError(f"fitted gain {gain:.4f} is far from 1: a sign, scale or pairing is wrong")
    floors = [float(np.sqrt(np.mean((y - gain * x) ** 2))) / gain * 1e3 for x, y in centred]
    return gain, floors


def write_curve(path, amplitudes, floors, gains, header):
    with open(path, "w", newline="") as handle:
        handle.write(f"# {header}\n")
        writer = csv.writer(handle)
        writer.writerow(["amplitude_pf", *[f"{name}_ff" for name in QUANTISERS]])
        for index, amplitude in enumerate(amplitudes):
            writer.writerow([f"{amplitude:g}", *[f"{floors[name][index]:.4f}" for name in QUANTISERS]])
        writer.writerow(["gain", *[f"{gains[name]:.5f}" for name in QUANTISERS]])


def read_curve(path):
    """Read a noise-floor CSV into its caption line, amplitudes and floors by quantiser."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: cannot read the noise floor ({error})") from None
    if not lines or not lines[0].startswith("# "):
        raise ValueError(f"{path}: no caption line")
    rows = list(csv.reader(lines[1:]))
    expected = ["amplitude_pf", *[f"{name}_ff" for name in QUANTISERS]]
    if not rows or rows[0] != expected:
        raise ValueError(f"{path}: columns are not {', '.join(expected)}")
    points = [row for row in rows[1:] if row and row[0] != "gain"]
    if not points:
        raise ValueError(f"{path}: no points")
    try:
        table = np.array(points, dtype=float)
    except ValueError:
        raise ValueError(f"{path}: a value is not a number") from None
    if table.shape[1] != len(expected):
        raise ValueError(f"{path}: a row has the wrong number of values")
    return lines[0][2:], table[:, 0], {name: table[:, column + 1] for column, name in enumerate(QUANTISERS)}


def plot_curve(csv_path, png_path, noise_ff=None):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    import matplotlib.ticker

    caption, amplitudes, floors = read_curve(csv_path)
    figure, axes = plt.subplots(figsize=(6.4, 4.0), dpi=100)
    styles = {"floating_point": "o-", "uniform_10": "s--", "uniform_8": "^:"}
    for name in QUANTISERS:
        axes.loglog(amplitudes, floors[name], styles[name], markersize=4, label=LABELS[name])
    # the signal's own rms bounds the error of a record that never changes word
    axes.loglog(amplitudes, amplitudes * 1e3 / math.sqrt(2), color="lightgrey", linewidth=0.8,
                label="signal rms")
    if noise_ff is not None:
        axes.axhline(noise_ff, color="grey", linewidth=0.8, linestyle="-.")
        axes.text(amplitudes[-1], noise_ff * 1.04, f"model noise {noise_ff:.2f} fF", color="grey",
                  fontsize=7, horizontalalignment="right", verticalalignment="bottom")
    axes.set_ylim(0.2, 5.0)
    axes.yaxis.set_major_formatter(matplotlib.ticker.ScalarFormatter())
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    axes.set_yticks([0.2, 0.5, 1.0, 2.0, 5.0])
    axes.set_xlabel("sine amplitude (pF), fine range")
    axes.set_ylabel("noise floor (fF rms at the input)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(fontsize=7, loc="upper left")
    figure.text(0.01, 0.01, caption, fontsize=5.5, color="dimgrey", wrap=True)
    figure.tight_layout(rect=(0, 0.05, 1, 1))
    figure.savefig(png_path)
    plt.close(figure)


def same_inputs(path, parameters, conversions):
    """True when a finished curve was made from these parameters and record length."""
    try:
        made = json.loads(Path(path).read_text())
    except (OSError, json.JSONDecodeError):
        return False
    return made == {"parameters": parameters, "conversions": conversions, "amplitudes_pf": AMPLITUDES_PF}


def main(argv=None):
    options = argparse.ArgumentParser(prog="python3 -m model.records",
                                      description="Noise floor of the model against input amplitude")
    options.add_argument("--parameters", help="model parameter file (JSON)")
    options.add_argument("--run", help="sign-off run folder whose model bench at tt gives the parameters")
    options.add_argument("--run-name", help="how that run was made, for the caption")
    options.add_argument("--conversions", type=int, default=CONVERSIONS)
    options.add_argument("--jobs", type=int, default=2, help="Icarus runs at a time")
    options.add_argument("--folder", default=str(ROOT / "build/model"), help="where the records and the curve go")
    options.add_argument("--plot", help="PNG of the curve")
    options.add_argument("--reuse", action="store_true",
                         help="keep a finished curve made from the same parameters")
    arguments = options.parse_args(argv)

    try:
        parameter_path, source = find_parameters(arguments.parameters, arguments.run, run_name=arguments.run_name)
        parameters = read_parameters(parameter_path)
    except (OSError, ValueError, subprocess.CalledProcessError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    print(f"model parameters from {source}")

    folder = Path(arguments.folder)
    folder.mkdir(parents=True, exist_ok=True)
    curve_path = folder / "noise_floor.csv"
    made_path = folder / "noise_floor.json"
    noise_ff = volts_to_picofarads(parameters["NOISE_V"], 0) * 1e3
    header = (f"written by model/records.py from {source}: the model, fine range, "
              f"{arguments.conversions} conversions a point of a sine at "
              f"{CYCLES_PER_CONVERSION:.6f} cycles a conversion, noise {noise_ff:.3f} fF rms")

    # Keep a finished curve of the same parameters, with its caption naming the run given now.
    if arguments.reuse and curve_path.exists() and same_inputs(made_path, parameters, arguments.conversions):
        lines = curve_path.read_text().split("\n")
        curve_path.write_text("\n".join([f"# {header}", *lines[1:]]))
        print(f"keeping {curve_path}, made from the same parameters")
    else:
        made_path.unlink(missing_ok=True)
        started = time.time()
        print(f"running {len(AMPLITUDES_PF)} points of {arguments.conversions} conversions in Icarus, "
              f"{arguments.jobs} at a time", flush=True)

        def one(item):
            index, amplitude = item
            records, cpu = run_point(parameters, index, amplitude, arguments.conversions, folder)
            print(f"  {amplitude:g} pF: {arguments.conversions} conversions, {cpu:.1f} s CPU", flush=True)
            return records, cpu

        with ThreadPoolExecutor(max_workers=max(1, arguments.jobs)) as pool:
            results = list(pool.map(one, enumerate(AMPLITUDES_PF)))

        inputs, readings = [], {name: [] for name in QUANTISERS}
        for records, _ in results:
            input_pf, sampled_v, codes = read_records(records, arguments.conversions)
            inputs.append(input_pf)
            for name, values in quantised(parameters, sampled_v, codes).items():
                readings[name].append(values)
        floors, gains = {}, {}
        for name in QUANTISERS:
            gains[name], floors[name] = noise_floors(inputs, readings[name])

        cpu = sum(seconds for _, seconds in results)
        write_curve(curve_path, AMPLITUDES_PF, floors, gains, header)
        made_path.write_text(json.dumps({"parameters": parameters, "conversions": arguments.conversions,
                                         "amplitudes_pf": AMPLITUDES_PF}, indent=1))
        print(f"{'amplitude pF':>12} " + " ".join(f"{name + ' fF':>18}" for name in QUANTISERS))
        for index, amplitude in enumerate(AMPLITUDES_PF):
            print(f"{amplitude:12g} " + " ".join(f"{floors[name][index]:18.3f}" for name in QUANTISERS))
        print(f"Icarus CPU {cpu:.0f} s over {len(AMPLITUDES_PF)} points, {time.time() - started:.0f} s elapsed")
        print(f"wrote {curve_path}")

    if arguments.plot:
        plot_curve(curve_path, arguments.plot, noise_ff)
        print(f"wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
