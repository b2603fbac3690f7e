"""Figures from an ngspice log"""

import re


def read_figures(log_path, names):
    """Read the last value printed as 'name = number' for each name."""
    with open(log_path) as handle:
        text = handle.read()
    figures = {}
    for name in names:
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, flags=re.MULTILINE)
        if not found:
            raise ValueError(f"{log_path}: no figure {name}")
        try:
            figures[name] = float(found[-1])
        except ValueError:
            raise ValueError(f"{log_path}: figure {name} is not a number: {found[-1]!r}") from None
    return figures
