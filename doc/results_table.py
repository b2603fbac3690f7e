"""Results table from a sign-off run"""

import csv
import re
import sys
import tomllib
from pathlib import Path

BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"


def read_limits(path):
    with open(path, "rb") as handle:
        limits = tomllib.load(handle)
    corners = [corner["name"] for corner in limits.get("corner", [])]
    if not corners:
        raise ValueError(f"{path}: no corners")
    return corners, limits.get("spec", [])


def read_values(path):
    """Read values.csv into {row: {where: [(value, netlist), ...]}}."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "netlist"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for line in reader:
            try:
                value = float(line["value"])
            except ValueError:
                raise ValueError(f"{path}: row {line['row']} has no number: {line['value']!r}") from None
            values.setdefault(line["row"], {}).setdefault(line["where"], []).append((value, line["netlist"]))
    if not values:
        raise ValueError(f"{path}: no values")
    return values


def by_corner(name, found, corners):
    """Group a row's places by corner, keeping what follows the corner's name."""
    grouped = {}
    for where, entries in found.items():
        corner, _, detail = (part.strip() for part in where.partition(","))
        if corner not in corners:
            raise ValueError(f"row {name}: unknown place {where!r}")
        grouped.setdefault(corner, []).append((detail, entries))
    return grouped


def misses(spec, value):
    return ("max" in spec and value > spec["max"]) or ("min" in spec and value < spec["min"])


def limit_text(spec):
    unit = spec.get("unit", "")
    parts = []
    if "min" in spec and "max" in spec:
        parts.append(f"{spec['min']:g} to {spec['max']:g}")
    elif "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    elif "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    return " ".join(parts + [unit]).strip()


def cell(spec, places):
    if not places:
        return ""
    texts = []
    for detail, entries in places:
        numbers = []
        for value, _ in sorted(entries):
            text = f"{value:.3g}"
            numbers.append(f"**{text}**" if misses(spec, value) and not spec.get("stretch") else text)
        texts.append(" / ".join(numbers) + (f" ({detail})" if detail else ""))
    return "; ".join(texts)


def netlist_text(spec, netlists):
    return ", ".join(netlists) or "not run"


def table(corners, specs, values, source=netlist_text, source_header="Netlist"):
    """Markdown table of every row; source(spec, netlists) names where each row's figures come from."""
    header = ["Row", *corners, "Limit", source_header]
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for spec in specs:
        found = values.get(spec["name"], {})
        grouped = by_corner(spec["name"], found, corners)
        netlists = sorted({netlist for entries in found.values() for _, netlist in entries})
        label = spec.get("about", spec["name"])
        cells = [cell(spec, grouped.get(corner)) for corner in corners]
        lines.append("| " + " | ".join([label, *cells, limit_text(spec), source(spec, netlists)]) + " |")
    return "\n".join(lines)


def conversion_cpu(run_folder, corners):
    """Read conversion_cpu_s of both sweeps from their post logs."""
    found = {}
    for bench in ("sweep_fine", "sweep_coarse"):
        for corner in corners:
            log = Path(run_folder, "spec", bench, corner, "post.log")
            if log.exists():
                seconds = re.findall(r"^conversion_cpu_s\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
                if seconds:
                    found[(bench, corner)] = float(seconds[-1])
    return found


def cpu_table(corners, found):
    lines = ["| Sweep | " + " | ".join(corners) + " |", "|" + "---|" * (len(corners) + 1)]
    for bench in ("sweep_fine", "sweep_coarse"):
        cells = [f"{found[(bench, corner)]:.1f}" if (bench, corner) in found else "" for corner in corners]
        lines.append(f"| {bench} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def write_between_markers(path, text, begin=BEGIN, end=END):
    document = Path(path).read_text()
    if document.count(begin) != 1 or document.count(end) != 1 or document.index(begin) > document.index(end):
        raise ValueError(f"{path}: no single pair of markers {begin} and {end}")
    head, rest = document.split(begin, 1)
    _, tail = rest.split(end, 1)
    Path(path).write_text(head + begin + "\n" + text + "\n" + end + tail)


def main(argv):
    if len(argv) != 4:
        raise SystemExit("usage: python3 doc/results_table.py LIMITS RUN_FOLDER RUN_NAME DOCUMENT")
    limits, run_folder, run_name, document = argv
    corners, specs = read_limits(limits)
    print(f"reading {run_folder}/spec/values.csv")
    values = read_values(Path(run_folder, "spec", "values.csv"))
    cpu = conversion_cpu(run_folder, corners)
    text = "\n".join([
        f"Written by doc/results_table.py from `{run_name}`. A figure in bold misses its limit.",
        "",
        table(corners, specs, values),
        "",
        "CPU seconds of one conversion, from the same run with the sweeps sharing the cores:",
        "",
        cpu_table(corners, cpu),
    ])
    write_between_markers(document, text)
    print(f"wrote the results table into {document}")


if __name__ == "__main__":
    main(sys.argv[1:])
