"""Datasheet generator"""

import argparse
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "doc"))

import curves  # noqa: E402
import results_table  # noqa: E402
from model import records  # noqa: E402

CONFIG = "signoff/abbacap.toml"
LIMITS = "signoff/abbacap.limits.toml"
PENDING = "signoff/pending"
DOCUMENT = "doc/datasheet.md"

OPEN_BEGIN, OPEN_END = "<!-- open items: begin -->", "<!-- open items: end -->"
CURVES_BEGIN, CURVES_END = "<!-- curves: begin -->", "<!-- curves: end -->"
NOISE_BEGIN, NOISE_END = "<!-- noise floor: begin -->", "<!-- noise floor: end -->"
SLEEP_BEGIN, SLEEP_END = "<!-- sleep: begin -->", "<!-- sleep: end -->"
DRAWN_BEGIN, DRAWN_END = "<!-- drawn core: begin -->", "<!-- drawn core: end -->"
LEAKAGE = "doc/sleep_leakage.toml"

# Amplitudes of the noise-floor table, from under a step to full scale
TABLE_AMPLITUDES_PF = [0.001, 0.01, 0.1, 0.25, 0.5, 1.0]

# wake bench figures: the deck's energy of one word, and the post script's timing
# counted from the first CLK edge that sees EN high
DECK_FIGURES = ("wake_energy_nj",)
POST_FIGURES = ("wake_pd_clocks", "wake_valid_clocks", "pd_lag_ns")
SLEEP_FIGURE = "sleep.sleep_power_uw"
RUNNING_FIGURE = "power.total_mw"
FREE_RUNNING_HZ = 4e6 / 16
TABLE_RATES_HZ = [10, 100, 1e3, 1e4]

# drawn cells of each core's sign-off configuration, what each contains, and the core's picture
DRAWN_CORES = {
    "ca_core": ("Charge amplifier", "ca_core_layout.png", [
        ("ota_fc", "folded-cascode OTA with its NMOS input pair"),
        ("ca_network", "feedback and range capacitors, reset and range switches, CMFB, dummy sensor"),
        ("ca_core", "both cells, joined by a channel of tracks below them, with the core's ports"),
    ]),
    "sar_core": ("SAR", "sar_core_layout.png", [
        ("cdac", "both capacitor arrays, their bottom-plate switches and the reference selectors"),
        ("boot_switch", "bootstrapped sampling switch, placed once a side"),
        ("comparator", "preamplifier with rppd loads, StrongARM latch and output latch"),
        ("ref_ladder", "eight rppd segments, the sleep switches and the VCM capacitor"),
    ]),
}
PICTURE_CAPTIONS = {
    "ca_core": "The OTA (left, mirrored so that its trunks face the network's) and its feedback network "
               "with the dummy sensor (right), joined by the tracks below both.",
    "sar_core": "A quarter turn clockwise, the reference ladder (left), the DAC with its switch banks on the "
                "ladder's side, and the comparator between the two boot switches (right).",
}


# rows and their sources
def corner_supplies(limits_path):
    with open(limits_path, "rb") as handle:
        limits = tomllib.load(handle)
    return {corner["name"]: float(corner["vdd"]) for corner in limits.get("corner", [])}


def project_specs(config_path):
    """The project's own rows, which the configuration adds to the locked ones."""
    with open(config_path, "rb") as handle:
        return tomllib.load(handle).get("spec", [])


def extracted_cells(folder):
    cells = Path(folder, "cells")
    return sorted(entry.name for entry in cells.iterdir() if entry.is_dir()) if cells.is_dir() else []


def netlist_words(netlists, extracted, short=False):
    if not netlists:
        return "not run"
    if set(netlists) == {"schematic"} and extracted:
        if short:
            return "extracted core"
        return f"extracted core ({', '.join(extracted)}), other blocks schematic"
    return ", ".join(netlists)


def source_for(extracted):
    """Name where a row's figures come from, for the results table."""
    def source(spec, netlists):
        bench = spec.get("figure", "").split(".")[0]
        if not netlists:
            return "not run"
        if bench == "model":
            return f"model against transistors, {netlist_words(netlists, extracted, short=True)}"
        if bench == "logic":
            return "RTL and model in Icarus"
        if bench == "flow":
            return "routed control logic"
        return netlist_words(netlists, extracted, short=True)
    return source


def judged_figure(spec, found):
    """The figure furthest toward the row's limit over every corner and place."""
    values = [value for entries in found.values() for value, _ in entries]
    if not values:
        return None
    if "max" in spec and "min" in spec:
        middle = (spec["max"] + spec["min"]) / 2
        return max(values, key=lambda value: abs(value - middle))
    if "min" in spec:
        return min(values)
    return max(values)


# open items
def read_pending(path):
    items = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) < 2:
            raise ValueError(f"{path}:{number}: an entry without a reason")
        items.append((parts[0], parts[1].strip()))
    return items


def open_items(pending, specs, values):
    by_name = {spec["name"]: spec for spec in specs}
    lines = ["| Item | Best figure | Reason |", "|---|---|---|"]
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and parts[2] in by_name:
            spec = by_name[parts[2]]
            figure = judged_figure(spec, values.get(spec["name"], {}))
            best = f"{figure:.3g} {spec.get('unit', '')}".strip() if figure is not None else "not run"
            lines.append(f"| {spec.get('about', spec['name'])} | {best} | {reason} |")
        else:
            lines.append(f"| {key} | | {reason} |")
    return "\n".join(lines)


# bench data, from the run or from a run at tt made here
def bench_folder(run_folder, run_name, bench, corner, files, simulate):
    """Return the folder that holds a bench's files and a caption for it."""
    folder = Path(run_folder, "spec", bench, corner)
    if all((folder / name).exists() for name in files):
        return folder, f"{bench} at {corner} in {run_name}", Path(run_folder)

    sim_root = ROOT / "build" / "signoff" / f"abbacap.sim.{bench}"
    folder = sim_root / "spec" / bench / "tt"
    caption = f"signoff sim {CONFIG} {bench} --corner tt"
    if not all((folder / name).exists() for name in files) or not is_current(folder, bench):
        if not simulate:
            raise FileNotFoundError(f"{run_folder} has no {', '.join(files)} from {bench} at {corner}; "
                                    f"run {caption}, or give --simulate")
        print(f"{run_folder} lacks {bench} data, running {caption}", flush=True)
        subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT, check=True)
        if not all((folder / name).exists() for name in files):
            raise FileNotFoundError(f"{caption} left no {', '.join(files)} in {folder}")
    print(f"{run_folder} lacks {bench} data, using {folder.relative_to(ROOT)}")
    return folder, caption, sim_root


def is_current(folder, bench):
    """True when a run of the bench is newer than every circuit, deck and layout script."""
    log = Path(folder, "run.log")
    if not log.exists():
        return False
    sources = [ROOT / "benches" / f"{bench}.sp"]
    for pattern in ("analog/*.spice", "benches/*.inc", "rtl/*.sv", "layout/*.py"):
        sources += ROOT.glob(pattern)
    newest = max(source.stat().st_mtime for source in sources if source.exists())
    return log.stat().st_mtime > newest


def limit_of(specs, name, key):
    for spec in specs:
        if spec["name"] == name and key in spec:
            return spec[key]
    raise ValueError(f"no {key} limit for the row {name}")


def draw(plot, data, png_path, limit, source, extracted, *remarks):
    """Plot one curve with a caption naming its data, and return the caption."""
    caption = " ".join([f"Written by doc/datasheet.py from {source} ({netlist_words(['schematic'], extracted)}).",
                        *remarks])
    plot(data, png_path, caption, limit)
    return caption


def transfer_figure(run_folder, run_name, supplies, simulate, png_path, limit_steps):
    errors, sources, extracted = {}, {}, []
    for range_name in ("fine", "coarse"):
        bench = f"sweep_{range_name}"
        found = {corner: Path(run_folder, "spec", bench, corner) for corner in supplies
                 if Path(run_folder, "spec", bench, corner, "words.txt").exists()}
        root = Path(run_folder)
        where = f"in {run_name}"
        if not found:
            folder, where, root = bench_folder(run_folder, run_name, bench, "tt", ["words.txt"], simulate)
            found = {"tt": folder}
        sources.setdefault((", ".join(found), where), []).append(bench)
        extracted = extracted or extracted_cells(root)
        errors[range_name] = {}
        for corner, folder in found.items():
            points = curves.transfer_errors(folder / "words.txt", range_name, supplies[corner])
            errors[range_name][corner] = points
            place, error = curves.worst(points)
            print(f"  {bench} at {corner}: worst {error:+.3f} steps at {place:+.2f} pF")
    phrases = []
    for (corners, where), benches in sources.items():
        if where.startswith("in "):
            phrases.append(f"{' and '.join(benches)} at {corners} {where}")
        else:
            phrases.append(where)
    return draw(curves.plot_transfer, errors, png_path, limit_steps,
                f"the words of {'; '.join(phrases)}, decoded and trimmed with the abbacap package", extracted,
                "The red lines mark the limit.", shown_points(errors))


def shown_points(errors):
    """Say which inputs the transfer curve holds and where they sit within a step."""
    phrases, positions = [], []
    for range_name in ("fine", "coarse"):
        inputs = sorted({round(abs(value), 6) for points in errors.get(range_name, {}).values()
                         for value, _ in points})
        if not inputs:
            continue
        phrases.append(f"{range_name} {', '.join(f'{value:g}' if value == 0 else f'±{value:g}' for value in inputs)} pF")
        if not positions:
            positions = [f"{position:.2f}" for value, position in
                         zip(inputs, curves.step_positions(inputs, range_name)) if value]
    return (f"It shows the judged points of the sweeps only ({'; '.join(phrases)}), which sit at "
            f"{', '.join(positions)} nominal steps of their own segments, so each samples one place within "
            f"a step.")


def settling_figure(run_folder, run_name, simulate, png_path, limit_mv):
    names = [f"settle_{range_name}_{sign}.txt" for range_name, sign in curves.SETTLE_RUNS]
    folder, where, root = bench_folder(run_folder, run_name, "settle", "tt", names, simulate)
    waveforms, errors = {}, {"fine": 0.0, "coarse": 0.0}
    for (range_name, sign), name in zip(curves.SETTLE_RUNS, names):
        time, vdiff = curves.settle_waveform(folder / name)
        waveforms[(range_name, sign)] = (time, vdiff)
        errors[range_name] = max(errors[range_name], curves.settling_error_mv(time, vdiff))
    check_against_log(folder / "run.log", {"error_fine_mv": errors["fine"],
                                           "error_coarse_mv": errors["coarse"]}, relative=0.01)
    print(f"  settle at tt: {errors['fine']:.4f} mV fine, {errors['coarse']:.4f} mV coarse")
    return draw(curves.plot_settling, waveforms, png_path, limit_mv, where, extracted_cells(root),
                f"Error 250 ns after the edge: {errors['fine']:.3g} mV fine, {errors['coarse']:.3g} mV coarse.",
                "The red line marks the limit.")


def loop_gain_figure(run_folder, run_name, simulate, png_path, limit_deg):
    names = [f"loop_gain_{name}.txt" for name in curves.LOOPS]
    folder, where, root = bench_folder(run_folder, run_name, "stability", "tt", names, simulate)
    loops, margins = {}, {}
    for name, file_name in zip(curves.LOOPS, names):
        loops[name] = curves.read_loop_gain(folder / file_name)
        _, margins[name] = curves.phase_margin(*loops[name])
    reset = curves.lowest_margin({name: margins[name] for name in ("reset_fine", "reset_coarse")})[1]
    check_against_log(folder / "run.log", {"pm_reset_deg": reset, "pm_fine_deg": margins["fine"],
                                           "pm_coarse_deg": margins["coarse"]}, absolute=0.1)
    print(f"  stability at tt: reset {reset:.1f}, fine {margins['fine']:.1f}, coarse {margins['coarse']:.1f} deg")
    return draw(curves.plot_loop_gain, loops, png_path, limit_deg, where, extracted_cells(root),
                "The red line marks the phase at the limit of the margin.")


def check_against_log(log_path, figures, relative=None, absolute=None):
    """Fail when a figure read from the data disagrees with the one the bench printed."""
    from benches.measure.figures import read_figures
    printed = read_figures(log_path, list(figures))
    for name, value in figures.items():
        tolerance = absolute if absolute is not None else relative * abs(printed[name])
        if abs(value - printed[name]) > tolerance:
            raise ValueError(f"{log_path}: {name} reads {value:.5g} from the data, "
                             f"but the bench printed {printed[name]:.5g}")


def noise_floor_figure(run_folder, run_name, parameters, png_path):
    arguments = ["--reuse", "--plot", str(png_path)]
    if parameters:
        arguments += ["--parameters", str(parameters)]
    elif Path(run_folder, "spec", "model", "tt", records.PARAMETER_FILE).exists():
        arguments += ["--run", str(run_folder), "--run-name", run_name]
    if records.main(arguments) != 0:
        raise RuntimeError("the model's long records failed")
    return ROOT / "build/model/noise_floor.csv"


def noise_floor_text(csv_path):
    caption, amplitudes, floors = records.read_curve(csv_path)
    lines = ["| Amplitude (pF) | Floating point (fF) | Uniform 10 bits (fF) | Uniform 8 bits (fF) "
             "| Uniform 8 bits over floating point |", "|---|---|---|---|---|"]
    for amplitude in TABLE_AMPLITUDES_PF:
        matches = [index for index, value in enumerate(amplitudes) if abs(value - amplitude) < 1e-12]
        if not matches:
            raise ValueError(f"{csv_path}: no point at {amplitude} pF")
        index = matches[0]
        values = [floors[name][index] for name in records.QUANTISERS]
        lines.append(f"| {amplitude:g} | {values[0]:.2f} | {values[1]:.2f} | {values[2]:.2f} "
                     f"| {values[2] / values[0]:.2f} |")
    return f"{caption[0].upper()}{caption[1:]}.\n\n" + "\n".join(lines)


# sleep and wake
def whole_clocks(name, value, path):
    """A count of clocks read from crossing times, which carry a gate delay or two."""
    if not math.isfinite(value) or value < 0 or abs(value - round(value)) > 0.1:
        raise ValueError(f"{path}: {name} is not a whole number of clocks: {value}")
    return round(value)


def wake_figures(folder):
    """The wake bench's energy of one word from its deck and its timing from its post script."""
    from benches.measure.figures import read_figures
    deck, post = Path(folder, "run.log"), Path(folder, "post.log")
    figures = {**read_figures(deck, DECK_FIGURES), **read_figures(post, POST_FIGURES)}
    if not math.isfinite(figures["wake_energy_nj"]) or figures["wake_energy_nj"] <= 0:
        raise ValueError(f"{deck}: wake_energy_nj must be positive, not {figures['wake_energy_nj']}")
    for name in ("wake_pd_clocks", "wake_valid_clocks"):
        figures[name] = whole_clocks(name, figures[name], post)
    if not math.isfinite(figures["pd_lag_ns"]) or abs(figures["pd_lag_ns"]) >= 125:
        raise ValueError(f"{post}: PD rises {figures['pd_lag_ns']} ns from the delivering edge, not on it")
    return figures


def row_at_tt(run_folder, run_name, specs, figure, simulate):
    """The tt value of the row that holds a figure, from the run or from a signoff sim at tt."""
    names = [spec["name"] for spec in specs if spec.get("figure") == figure]
    if not names:
        raise ValueError(f"no row holds {figure}")
    row, bench = names[0], figure.split(".")[0]

    def value_in(path):
        entries = results_table.read_values(path).get(row, {}).get("tt") if path.exists() else None
        return max(value for value, _ in entries) if entries else None

    found = value_in(Path(run_folder, "spec", "values.csv"))
    if found is not None:
        return found, row, run_name

    # fall back on a signoff sim of the bench at tt, run here when asked
    caption = f"signoff sim {CONFIG} {bench} --corner tt"
    sim_values = ROOT / "build" / "signoff" / f"abbacap.sim.{bench}" / "spec" / "values.csv"
    if not sim_values.exists() and simulate:
        print(f"{run_folder} lacks {row} at tt, running {caption}", flush=True)
        subprocess.run(["signoff", "sim", CONFIG, bench, "--corner", "tt"], cwd=ROOT, check=True)
    found = value_in(sim_values)
    if found is None:
        raise FileNotFoundError(f"{run_folder} has no {row} at tt; run {caption}, or give --simulate")
    return found, row, caption


def output_power_uw(rates_hz, energy_nj, sleep_uw, running_uw):
    """Power at each output rate: one wake a word and sleep between, or free running where that costs less."""
    for name, value in (("wake energy", energy_nj), ("sleep power", sleep_uw), ("free-running power", running_uw)):
        if not math.isfinite(value) or value < 0:
            raise ValueError(f"{name} must be a finite positive figure, not {value}")
    if energy_nj == 0 or running_uw <= sleep_uw:
        raise ValueError("the wake energy must be positive and free running must cost more than sleep")
    return [min(energy_nj * 1e-3 * rate + sleep_uw, running_uw) for rate in rates_hz]


def crossover_hz(energy_nj, sleep_uw, running_uw):
    """The output rate above which free running costs less than waking for each word."""
    return (running_uw - sleep_uw) / (energy_nj * 1e-3)


def read_leakage(path):
    """The worst-case sleep power recorded outside CI, or None where none has been recorded."""
    if not Path(path).exists():
        return None
    with open(path, "rb") as handle:
        found = tomllib.load(handle)
    missing = [key for key in ("run", "corner", "netlist", "sleep_power_uw") if key not in found]
    if missing:
        raise ValueError(f"{path}: no {', '.join(missing)}")
    value = found["sleep_power_uw"]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
        raise ValueError(f"{path}: sleep_power_uw is not a power: {value!r}")
    return found


def rate_words(rate_hz):
    return f"{rate_hz / 1e3:.3g} kHz" if rate_hz >= 1e3 else f"{rate_hz:.3g} Hz"


def source_words(wake_source, sleep, running):
    """Name the wake bench's run and the runs of the two rows, once where they are the same."""
    if wake_source == sleep[1] == running[1]:
        return f"the wake bench and the rows {sleep[0]} and {running[0]}, all at tt of {wake_source}"
    return (f"the wake bench at tt of {wake_source}, the row {sleep[0]} at tt of {sleep[1]} "
            f"and the row {running[0]} at tt of {running[1]}")


def sleep_text(wake, sources, sleep_uw, running_uw, leakage, image):
    """The wake timing, the power against output rate and the worst sleep power, as the datasheet prints them."""
    crossing = crossover_hz(wake["wake_energy_nj"], sleep_uw, running_uw)
    powers = output_power_uw(TABLE_RATES_HZ, wake["wake_energy_nj"], sleep_uw, running_uw)
    lines = [
        f"Written by doc/datasheet.py from {sources}.",
        "",
        "| Event | Clocks |",
        "|---|---|",
        f"| PD falls | {wake['wake_pd_clocks']} |",
        f"| First VALID | {wake['wake_valid_clocks']} |",
        f"| PD rises after the edge that delivers the last word | 0 (by {wake['pd_lag_ns']:.2g} ns) |",
        "",
        f"![Power against output rate]({image})",
        "",
        "| Output rate | Power (µW) |",
        "|---|---|",
    ]
    lines += [f"| {rate_words(rate)} | {power:.3g} |" for rate, power in zip(TABLE_RATES_HZ, powers)]
    lines += [
        f"| {rate_words(crossing)} to {rate_words(FREE_RUNNING_HZ)}, free running | {running_uw:.3g} |",
        "",
        f"One word after a wake costs {wake['wake_energy_nj']:.3g} nJ, and the macro draws {sleep_uw:.3g} µW "
        f"asleep at tt. Above {rate_words(crossing)} it costs less to keep EN high and take the words "
        f"you need from the free-running stream.",
        "",
    ]
    if leakage is None:
        lines.append("The worst-case sleep power, with fast devices at 85 C and 1.32 V, has not been "
                     "recorded yet.")
    else:
        lines.append(f"The worst-case sleep power is {leakage['sleep_power_uw']:.3g} µW at {leakage['corner']}, "
                     f"from {leakage['run']} ({leakage['netlist']}), a run outside CI.")
    return "\n".join(lines)


def sleep_section(run_folder, run_name, specs, simulate, leakage_path, png_path):
    folder, wake_source, root = bench_folder(run_folder, run_name, "wake", "tt", ["run.log", "post.log"],
                                             simulate)
    if root == Path(run_folder):
        wake_source = run_name
    wake = wake_figures(folder)
    sleep_uw, *sleep = row_at_tt(run_folder, run_name, specs, SLEEP_FIGURE, simulate)
    running_mw, *running = row_at_tt(run_folder, run_name, specs, RUNNING_FIGURE, simulate)
    running_uw = running_mw * 1e3
    sources = source_words(wake_source, sleep, running)
    crossing = crossover_hz(wake["wake_energy_nj"], sleep_uw, running_uw)

    # draw P(f) from 1 Hz to free running, 20 points a decade
    rates = [10 ** (exponent / 20) for exponent in range(0, 1 + int(20 * math.log10(FREE_RUNNING_HZ)))]
    rates.append(FREE_RUNNING_HZ)
    caption = (f"Written by doc/datasheet.py from wake_energy_nj of {sources} "
               f"({netlist_words(['schematic'], extracted_cells(root))}). "
               f"P(f) = E_wake x f + P_sleep with {wake['wake_energy_nj']:.3g} nJ and {sleep_uw:.3g} µW, "
               f"and free running at {running_uw:.3g} µW from {rate_words(crossing)}.")
    curves.plot_power_rate(rates, output_power_uw(rates, wake["wake_energy_nj"], sleep_uw, running_uw),
                           png_path, caption, crossing)
    print(f"  wake energy {wake['wake_energy_nj']:.3g} nJ, sleep {sleep_uw:.3g} uW, "
          f"free running from {rate_words(crossing)}")
    return sleep_text(wake, sources, sleep_uw, running_uw, read_leakage(leakage_path), Path(png_path).name)


# drawn core
def drawn_areas(signoff_folder):
    """Each drawn cell's area as LVS reported it in its core's sign-off run."""
    found = {}
    for core, (_, _, cells) in DRAWN_CORES.items():
        path = Path(signoff_folder, core, "report.json")
        if not path.exists():
            raise FileNotFoundError(f"{path} is missing; run signoff run signoff/{core}.toml")
        try:
            report = json.loads(path.read_text())
        except json.JSONDecodeError as error:
            raise ValueError(f"{path}: not a sign-off report ({error})") from None
        figures = report.get("figures") or {}
        areas = {}
        for cell, _ in cells:
            name = f"{cell}.area_um2"
            if name not in figures:
                raise ValueError(f"{path}: no figure {name}")
            value = figures[name]
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
                    or value <= 0:
                raise ValueError(f"{path}: {name} is not an area: {value!r}")
            areas[cell] = value
        found[core] = (path, report.get("verdict", "no verdict"), areas)
    return found


def drawn_core_text(found, run_name=None):
    """The table of drawn cells and the pictures of both cores, as the datasheet prints them."""
    runs = []
    for core, (path, verdict, _) in found.items():
        try:
            where = f"{path.parent.resolve().relative_to(ROOT)}, {verdict}"
        except ValueError:
            where = verdict
        runs.append(f"`signoff run signoff/{core}.toml` ({where})")
    beside = f", beside {run_name}" if run_name else ""
    lines = [
        f"Written by doc/datasheet.py from the cell areas that LVS reports in {' and '.join(runs)}{beside}.",
        "",
        "| Core | Cell | Contents | Area (µm²) |",
        "|---|---|---|---|",
    ]
    for core, (title, _, cells) in DRAWN_CORES.items():
        areas = found[core][2]
        lines += [f"| {title} | {cell} | {contents} | {areas[cell]:,.0f} |" for cell, contents in cells]
    for core, (title, image, _) in DRAWN_CORES.items():
        lines += ["", f"**{title} core.** {PICTURE_CAPTIONS[core]} Drawn by layout/core_picture.py.", "",
                  f"![{title} core]({image})"]
    return "\n".join(lines)


def drawn_core_section(run_folder, run_name=None):
    """The drawn-core section from the core reports beside the run folder, once both pictures exist."""
    for _, image, _ in DRAWN_CORES.values():
        if not (ROOT / "doc" / image).exists():
            raise FileNotFoundError(f"doc/{image} is missing; draw it with layout/core_picture.py")
    found = drawn_areas(Path(run_folder).resolve().parent)
    for core, (path, verdict, areas) in found.items():
        print(f"  {core} ({verdict}): " + ", ".join(f"{cell} {area:,.0f} um2" for cell, area in areas.items()))
    return drawn_core_text(found, run_name)


def folder_words(run_folder):
    """Name a run folder inside the project, and leave out one elsewhere."""
    try:
        return f" ({Path(run_folder).resolve().relative_to(ROOT)})"
    except ValueError:
        return ""


def figure_block(entries):
    blocks = []
    for title, image, caption in entries:
        blocks.append(f"**{title}.** {caption}\n\n![{title}]({image})")
    return "\n\n".join(blocks)


def main(argv=None):
    options = argparse.ArgumentParser(prog="python3 doc/datasheet.py",
                                      description="Write the datasheet's table and curves from a run")
    options.add_argument("run", help="folder of a whole sign-off run (build/signoff/abbacap)")
    options.add_argument("--run-name", default=f"signoff run {CONFIG}",
                         help="how the run was made, for the captions")
    options.add_argument("--simulate", action="store_true",
                         help="run a bench at tt with signoff sim where the run lacks its data")
    options.add_argument("--parameters", help="model parameter file in place of the run's model bench")
    options.add_argument("--leakage", default=str(ROOT / LEAKAGE),
                         help="worst-case sleep power recorded outside CI (TOML)")
    arguments = options.parse_args(argv)
    run_folder, run_name = Path(arguments.run), arguments.run_name
    document = ROOT / DOCUMENT

    # results table
    print(f"reading {run_folder}/spec/values.csv")
    corners, specs = results_table.read_limits(ROOT / LIMITS)
    specs = specs + project_specs(ROOT / CONFIG)
    values = results_table.read_values(run_folder / "spec" / "values.csv")
    extracted = extracted_cells(run_folder)
    text = "\n".join([
        f"Written by doc/datasheet.py from `{run_name}`{folder_words(run_folder)}. "
        f"A figure in bold misses its limit.",
        "",
        results_table.table(corners, specs, values, source_for(extracted), "Source"),
    ])
    results_table.write_between_markers(document, text)
    pending = read_pending(ROOT / PENDING)
    results_table.write_between_markers(document, open_items(pending, specs, values), OPEN_BEGIN, OPEN_END)
    print(f"wrote the results table and {len(pending)} open items into {DOCUMENT}")

    # drawn core
    print(f"reading the drawn cells' areas beside {run_folder}")
    results_table.write_between_markers(document, drawn_core_section(run_folder, run_name), DRAWN_BEGIN, DRAWN_END)
    print(f"wrote the drawn core into {DOCUMENT}")

    # curves
    supplies = corner_supplies(ROOT / LIMITS)
    entries = []
    print("transfer error")
    caption = transfer_figure(run_folder, run_name, supplies, arguments.simulate, ROOT / "doc/transfer_error.png",
                              limit_of(specs, "transfer_fine", "max"))
    entries.append(("Transfer error after trim", "transfer_error.png", caption))
    print("settling")
    caption = settling_figure(run_folder, run_name, arguments.simulate, ROOT / "doc/settling.png",
                              limit_of(specs, "settling_fine", "max"))
    entries.append(("Settling after a full-scale step", "settling.png", caption))
    print("loop gain")
    caption = loop_gain_figure(run_folder, run_name, arguments.simulate, ROOT / "doc/loop_gain.png",
                               limit_of(specs, "pm_fine", "min"))
    entries.append(("Loop gain of the charge amplifier", "loop_gain.png", caption))
    print("noise floor")
    curve = noise_floor_figure(run_folder, run_name, arguments.parameters, ROOT / "doc/noise_floor.png")
    caption, _, _ = records.read_curve(curve)
    entries.append(("Noise floor against amplitude", "noise_floor.png",
                    f"{caption[0].upper()}{caption[1:]}."))
    results_table.write_between_markers(document, figure_block(entries), CURVES_BEGIN, CURVES_END)
    results_table.write_between_markers(document, noise_floor_text(curve), NOISE_BEGIN, NOISE_END)
    print("sleep and wake")
    text = sleep_section(run_folder, run_name, specs, arguments.simulate, arguments.leakage,
                         ROOT / "doc/power_rate.png")
    results_table.write_between_markers(document, text, SLEEP_BEGIN, SLEEP_END)
    print("wrote doc/transfer_error.png, doc/settling.png, doc/loop_gain.png, doc/noise_floor.png "
          "and doc/power_rate.png")
    print(f"wrote the curves and the noise-floor table into {DOCUMENT}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, subprocess.CalledProcessError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        sys.exit(1)
