"""Figures printed by a bench"""

import re

FIGURE = re.compile(r"^(\w+) = (\S+)$")


def figures(text):
    """Every value that a deck or bench printed as "name = value", by name."""
    printed = {}
    for line in text.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            printed.setdefault(match.group(1), []).append(float(match.group(2)))
    return printed
