"""Merge parallel transistor fingers"""

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

# MIM units are left apart. The kit scales each unit's mismatch by its own
# area, and a single instance with m would share one draw among them.
MOS_MODEL = re.compile(r"sg13_(lv|hv)_[np]mos", re.I)
ELEMENT_LETTERS = "CDLMQRX"
AREAS = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}
SCALES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6,
          "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18, "": 1.0}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpfa]?)[a-z]*", re.I)

# the kit computes all four junction values from w and ng below this as
GIVEN_AREA = 1e-50


class NetlistError(Exception):
    pass


def number(text):
    found = NUMBER.fullmatch(text.strip())
    if not found:
        raise NetlistError(f"cannot read the number '{text}'")
    return float(found[1]) * SCALES[found[2].lower()]


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    parameters: list
    line: str

    def value(self, key, default=0.0):
        for name, text in self.parameters:
            if name == key:
                return number(text)
        return default

    def has(self, key):
        return any(name == key for name, _ in self.parameters)


@dataclass
class Result:
    lines: list
    transistors_before: int = 0
    transistors_after: int = 0
    dummies: int = 0
    capacitors: int = 0
    others: int = 0
    shorted_others: int = 0


def logical_lines(text):
    """Join continuation lines, keeping the physical lines for pass-through."""
    joined = []
    for raw in text.splitlines():
        if raw.startswith("+"):
            if not joined:
                raise NetlistError("the file begins with a continuation line")
            joined[-1][0] += " " + raw[1:].strip()
            joined[-1][1].append(raw)
        else:
            joined.append([raw.strip(), [raw]])
    return [tuple(pair) for pair in joined]


def words_of(line):
    return re.sub(r"\s*=\s*", "=", line).split()


def read_transistor(line):
    words = words_of(line)
    nodes = [word for word in words[1:] if "=" not in word]
    parameters = [tuple(word.split("=", 1)) for word in words[1:] if "=" in word]
    parameters = [(name.lower(), text) for name, text in parameters]
    if len(nodes) != 5:
        raise NetlistError(f"a transistor needs four nodes and a model: '{line[:80]}'")
    transistor = Transistor(words[0], *nodes, parameters, line)
    for key in ("w", "l"):
        if not transistor.has(key):
            raise NetlistError(f"{transistor.name} has no {key}")
    for name, text in parameters:
        if name in (*AREAS, "w", "l", "m"):
            number(text)
    return transistor


def model_of(line):
    plain = [word for word in words_of(line)[1:] if "=" not in word]
    return plain[-1] if plain else ""


def grouping_key(subcircuit, transistor):
    """Fingers merge when they are the same device between the same nets."""
    others = tuple(sorted((name, text.lower()) for name, text in transistor.parameters
                          if name not in (*AREAS, "w", "l", "m")))
    sizes = tuple(float(f"{transistor.value(key):.9g}") for key in ("w", "l"))
    given = transistor.value("as") > GIVEN_AREA
    ends = tuple(sorted((transistor.drain, transistor.source)))
    return (subcircuit, transistor.model.lower(), transistor.gate, transistor.bulk, ends, sizes, others, given)


def oriented_areas(transistor, reference):
    """Areas of a finger as seen from the first finger's drain."""
    areas = {key: transistor.value(key) for key in AREAS}
    if transistor.drain != reference.drain and transistor.drain != transistor.source:
        areas = {key: areas[SWAPPED[key]] for key in AREAS}
    return areas


def is_shorted(transistor):
    """A dummy with all four terminals on one net carries no current and no charge."""
    return len({transistor.drain, transistor.gate, transistor.source, transistor.bulk}) == 1


def is_shorted_element(logical):
    """Any other instance, a MIM or resistor dummy, with every terminal on one net."""
    nodes = [word for word in words_of(logical)[1:] if "=" not in word][:-1]
    return len(nodes) >= 2 and len(set(nodes)) == 1


def merged_line(members):
    """One instance with m fingers, whose mean junction values times m give the sums."""
    first = members[0]
    counts = [member.value("m", 1.0) for member in members]
    total = sum(counts)
    if len(members) == 1:
        return first.line
    replaced = {}
    if first.value("as") > GIVEN_AREA:
        for key in AREAS:
            weighted = sum(count * oriented_areas(member, first)[key]
                           for count, member in zip(counts, members))
            replaced[key] = f"{weighted / total:.9g}"
    parameters = [(name, replaced.pop(name, text)) for name, text in first.parameters if name != "m"]
    parameters += list(replaced.items())
    parameters.append(("m", f"{total:g}"))
    nodes = [first.drain, first.gate, first.source, first.bulk]
    return " ".join([first.name, *nodes, first.model, *(f"{name}={text}" for name, text in parameters)])


def merge(text):
    """Merge the parallel fingers of every kit MOS, drop shorted dummies of every kind, and pass every other line through."""
    lines = logical_lines(text)
    if not any(logical for logical, _ in lines):
        raise NetlistError("the netlist is empty")

    # collect groups, and each transistor line's group (None for a shorted dummy)
    groups, group_of, subcircuit, depth = {}, {}, None, 0
    for index, (logical, _) in enumerate(lines):
        lower = logical.lower()
        if lower.startswith(".subckt"):
            words = logical.split()
            if len(words) < 2:
                raise NetlistError(f"a .subckt line without a name: '{logical}'")
            subcircuit, depth = words[1], depth + 1
        elif lower.startswith(".ends"):
            depth -= 1
        elif logical and logical[0].upper() == "X" and MOS_MODEL.fullmatch(model_of(logical)):
            if depth == 0:
                raise NetlistError(f"a transistor outside any .subckt: '{logical[:80]}'")
            transistor = read_transistor(logical)
            if is_shorted(transistor):
                group_of[index] = None
                continue
            key = grouping_key(subcircuit, transistor)
            group_of[index] = key
            groups.setdefault(key, []).append((index, transistor))
        elif logical and not logical.startswith(("*", ".")) and logical[0].upper() not in ELEMENT_LETTERS:
            raise NetlistError(f"unknown line form: '{logical[:80]}'")
    if depth != 0:
        raise NetlistError("the .subckt and .ends lines do not pair up")
    if not any(logical.lower().startswith(".subckt") for logical, _ in lines):
        raise NetlistError("the netlist holds no .subckt")

    # write merged instances at their first finger
    result = Result([])
    for index, (logical, physical) in enumerate(lines):
        if index in group_of:
            result.transistors_before += 1
            key = group_of[index]
            if key is None:
                result.dummies += 1
            elif groups[key][0][0] == index:
                result.lines.append(merged_line([transistor for _, transistor in groups[key]]))
                result.transistors_after += 1
            continue
        if logical and logical[0].upper() == "C":
            result.capacitors += 1
        elif logical and logical[0].upper() == "X" and is_shorted_element(logical):
            result.shorted_others += 1
            continue
        elif logical and logical[0].upper() in ELEMENT_LETTERS:
            result.others += 1
        result.lines.extend(physical)
    return result


def main(argv):
    parser = argparse.ArgumentParser(description="Merge the parallel fingers of extracted netlists.")
    parser.add_argument("netlists", nargs="+", help="flat netlists written by signoff extract")
    parser.add_argument("--to", default="build/merged", help="output folder")
    args = parser.parse_args(argv)

    target = Path(args.to)
    target.mkdir(parents=True, exist_ok=True)
    for source in map(Path, args.netlists):
        output = target / source.name

        # remove the old output first, so that a failed merge leaves nothing to simulate
        output.unlink(missing_ok=True)
        try:
            result = merge(source.read_text())
        except (OSError, UnicodeDecodeError, NetlistError) as error:
            print(f"merge_fingers: {source}: {error}", file=sys.stderr)
            return 1
        header = [f"* generated by layout/merge_fingers.py from {source}",
                  "* parallel MOS fingers merged into one instance with m, shorted dummies of every kind dropped"]
        output.write_text("\n".join([*header, *result.lines, ""]))
        print(f"{source.stem}: {result.transistors_before} transistors, {result.dummies} shorted dummies dropped, "
              f"the rest merged into {result.transistors_after}; {result.shorted_others} other shorted dummies "
              f"dropped; {result.capacitors} capacitors and {result.others} other elements kept; wrote {output}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
