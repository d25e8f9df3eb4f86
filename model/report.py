#!/usr/bin/env python3
"""Trip model report over corners"""

import argparse
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import parameters, trip  # noqa: E402

# figure: (label, unit, True where the highest value is the worst)
FIGURES = {
    "trip_kohm": ("trip resistance", "kOhm", None),
    "sigma_pct": ("trip sigma", "%", True),
    "read0_max_kohm": ("largest fuse read as 0", "kOhm", False),
    "read1_min_kohm": ("smallest fuse read as 1", "kOhm", True),
    "misread_log10": ("population misread rate, log10", "", True),
}

# Redundant bits of the bank, reported when every file is the bank's
BANK_FIGURES = {
    "misread_log10_bit0": ("unprogrammed bit misread rate, log10", "", True),
    "misread_log10_bit1": ("programmed bit misread rate, log10", "", True),
}


def predict(p):
    """Model figures of one corner."""
    trip_ohm = trip.trip_resistance(p)
    read0, read1 = trip.read_levels(p)
    figures = {
        "trip_kohm": trip_ohm / 1e3,
        "sigma_pct": 100 * trip.trip_sigma(p) / trip_ohm,
        "read0_max_kohm": read0 / 1e3,
        "read1_min_kohm": read1 / 1e3,
        "misread_log10": trip.log10_misread_rate(p),
    }
    if trip.is_bank(p):
        figures["misread_log10_bit0"] = trip.log10_bit_misread_rate(p, 0)
        figures["misread_log10_bit1"] = trip.log10_bit_misread_rate(p, 1)
    return figures


def worst(results, figure):
    """Corner and value of the worst case of one figure; the trip's worst is either end.

    results maps corner to figures. Ties go to the first corner by name, so the answer
    does not depend on the order in which the corners are given.
    """
    if not results:
        raise ValueError("no corner given")
    highest_worst = {**FIGURES, **BANK_FIGURES}[figure][2]
    ordered = sorted(results.items())
    if highest_worst is None:
        low = min(ordered, key=lambda item: item[1][figure])
        high = max(ordered, key=lambda item: item[1][figure])
        return (low[0], low[1][figure]), (high[0], high[1][figure])
    pick = max if highest_worst else min
    corner, figures = pick(ordered, key=lambda item: item[1][figure])
    return corner, figures[figure]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("files", nargs="+", type=Path, help="parameter files, one a corner")
    args = parser.parse_args()

    results = {}
    for path in args.files:
        try:
            corner, p = parameters.read(path)
        except parameters.ParameterError as error:
            print(f"error: {error}")
            sys.exit(1)
        if corner in results:
            print(f"error: {path} repeats corner {corner}")
            sys.exit(1)
        print(f"reading {path} ({corner})", flush=True)
        results[corner] = predict(p)

    # Print each corner, then the worst cases
    known = dict(FIGURES)
    if all(BANK_FIGURES.keys() <= figures.keys() for figures in results.values()):
        known.update(BANK_FIGURES)
    names = list(known)
    print("| corner | " + " | ".join(names) + " |")
    print("|---" * (len(names) + 1) + "|")
    for corner, figures in sorted(results.items()):
        print(f"| {corner} | " + " | ".join(f"{figures[name]:.4g}" for name in names) + " |")
    for name in names:
        label = known[name][0]
        if known[name][2] is None:
            (low_corner, low), (high_corner, high) = worst(results, name)
            print(f"{label}: lowest {low:.4g} at {low_corner}, highest {high:.4g} at {high_corner}")
        else:
            corner, value = worst(results, name)
            print(f"{label}: worst {value:.4g} at {corner}")


if __name__ == "__main__":
    main()
