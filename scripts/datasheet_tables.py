#!/usr/bin/env python3
"""Datasheet tables from a sign-off run"""

import argparse
import csv
import json
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import parameters, report, trip  # noqa: E402

CONFIGS = ["signoff/culfuse.limits.toml", "signoff/culfuse.toml"]
CORE_CONFIG = "signoff/core.toml"
BANK_CONFIG = "signoff/culfuse64.toml"


# Where each bench's figures come from
SOURCES = {
    "trip": "extracted blocks",
    "bitread": "extracted blocks",
    "idd": "extracted blocks",
    "loop": "extracted blocks",
    "open_first": "extracted blocks",
    "readout": "extracted blocks",
    "read_error": "extracted blocks",
    "short": "extracted blocks",
    "decide": "extracted blocks",
    "loop_schematic": "schematic",
    "model": "model",
    "sequencer": "RTL in Icarus",
    "flow": "routed sequencer",
    "cell_ota": "extracted cell",
    "cell_clamp_pair": "extracted cell",
    "cell_mirror": "extracted cell",
    "cell_ref_res": "extracted cell",
    "cell_mux": "extracted cell",
    "cell_latch": "extracted cell",
    "macro_read": "extracted macro",
    "macro_fuse": "extracted macro",
    "cell_mux64": "mux64 schematic",
    "bank_trip": "extracted blocks, mux64 schematic",
    "bank_read": "extracted blocks, mux64 schematic",
    "bank_bitread": "extracted blocks, mux64 schematic",
    "bank_open_first": "extracted blocks, mux64 schematic",
    "bank_loop": "extracted blocks, mux64 schematic",
    "bank_short": "extracted blocks, mux64 schematic",
    "bank_idd": "extracted blocks, mux64 schematic",
    "bank_model": "model and bank's blocks",
    "bank_sequencer": "RTL in Icarus",
    "bank_flow": "routed bank sequencer",
}


class TableError(Exception):
    pass


def rows_of(configs):
    """Spec rows by name, in file order."""
    rows = {}
    for name in configs:
        with open(ROOT / name, "rb") as handle:
            for row in tomllib.load(handle).get("spec", []):
                rows[row["name"]] = row
    return rows


def corners_of(configs):
    corners = []
    for name in configs:
        with open(ROOT / name, "rb") as handle:
            corners += [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    return corners


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"at least {row['min']:g}")
    if "max" in row:
        parts.append(f"at most {row['max']:g}")
    return ", ".join(parts)


def read_values(run):
    path = run / "spec" / "values.csv"
    if not path.is_file():
        raise TableError(f"{path} is missing")
    with open(path, newline="") as handle:
        lines = list(csv.DictReader(handle))
    if not lines or set(lines[0]) != {"row", "where", "value", "unit", "netlist"}:
        raise TableError(f"{path} is not a values table")
    return lines


def cell(row, values):
    """One row's figure at one corner: the worst case, or the range where both ends bind."""
    if not values:
        return ""
    if "min" in row and "max" in row:
        low, high = min(values), max(values)
        return f"{low:.4g}" if low == high else f"{low:.4g} to {high:.4g}"
    pick = min if "min" in row else max
    return f"{pick(values):.4g}"


def spec_table(run, configs, title):
    rows = rows_of(configs)
    corners = corners_of(configs)
    lines = read_values(run)
    verdict = json.loads((run / "report.json").read_text()).get("verdict", "none")
    found = {}
    measured = set()
    for line in lines:
        corner = line["where"].split(",")[0].split()[0]
        found.setdefault((line["row"], corner), []).append(float(line["value"]))
        measured.add(line["row"])
    print(f"{title}: verdict {verdict}, {run / 'spec' / 'values.csv'}")
    print()
    print("| Row | Limit | Unit | From | " + " | ".join(corners) + " |")
    print("|---|---|---|---|" + "---|" * len(corners))
    for name, row in rows.items():
        figures = [cell(row, found.get((name, corner), [])) for corner in corners]
        about = row.get("about", name)
        if row.get("stretch") and "stretch" not in about:
            about += " (stretch)"
        bench = row["figure"].split(".")[0]
        if name not in measured:
            raise TableError(f"no figure of row {name} in the run")
        source = SOURCES[bench]
        if name == "model_agreement":
            source = "model and extracted blocks"
        print(f"| {about} | {limit_text(row)} | {row.get('unit', '')} | {source} | "
              + " | ".join(figures) + " |")
    print()


def table(first, names, rows):
    """Print a Markdown table: a label column, then one column a name."""
    print(f"| {first} | " + " | ".join(names) + " |")
    print("|---|" + "---|" * len(names))
    for label, cells in rows:
        print(f"| {label} | " + " | ".join(cells) + " |")
    print()


def model_tables(run):
    folder = run / "spec" / "model"
    files = sorted(folder.glob("*/parameters.toml"))
    if not files:
        raise TableError(f"{folder} holds no parameter file")
    results = {}
    corners = {}
    for path in files:
        corner, p = parameters.read(path)
        corners[corner] = p
        results[corner] = report.predict(p)
    names = list(corners)

    print("Model parameters, from the block runs of the model bench")
    print()
    table("Parameter", names, [
        (f"{meaning} ({key})", [f"{corners[name][key]:.4g}" for name in names])
        for section in (parameters.NOMINAL, parameters.SIGMA, parameters.NOISE)
        for key, (meaning, _, _) in section.items()])

    print("Trip spread by term, one sigma in % of the model trip")
    print()
    terms = {name: dict(trip.sigma_terms(corners[name]), **trip.joint_terms(corners[name]))
             for name in names}
    table("Term", names, [
        (label, [f"{100 * terms[name][label] / results[name]['trip_kohm'] / 1e3:.3f}"
                 for name in names])
        for label in terms[names[0]]])

    print("Model predictions")
    print()
    table("Figure", names, [
        (label + (f" ({unit})" if unit else ""), [f"{results[name][key]:.4g}" for name in names])
        for key, (label, unit, _) in report.FIGURES.items()])


def printed_figures(folder, keys, what):
    """Corner names, and the figures that a command bench printed as 'name = value' at each."""
    logs = sorted(folder.glob("*/command.log"))
    if not logs:
        raise TableError(f"{folder} holds no {what} log")
    found = {}
    for log in logs:
        printed = {}
        for line in log.read_text().splitlines():
            parts = line.split(" = ")
            if len(parts) == 2:
                printed[parts[0].strip()] = parts[1].strip()
        for key, _ in keys:
            if key not in printed:
                raise TableError(f"{log} has no {key}")
        found[log.parent.name] = printed
    return [log.parent.name for log in logs], found


def noise_table(run):
    """Noise figures that the model bench printed at each corner."""
    keys = [("noise_ua", "fuse leg current noise, rms (uA)"),
            ("noise_resistor_share_pct", "share of the output noise from ref_res (%)"),
            ("noise_misread_log10_1k", "noise alone, log10 misread at 1 kOhm"),
            ("noise_misread_log10_5k", "noise alone, log10 misread at 5 kOhm")]
    names, found = printed_figures(run / "spec" / "model", keys, "model bench")
    table("Figure", names, [(label, [f"{float(found[name][key]):.4g}" for name in names])
                            for key, label in keys])


def bank_misread_table(run):
    """Misread rates of the bank's bits and of a single fuse, from the bank model bench."""
    folder = run / "spec" / "bank_model"
    keys = [("misread_log10", "single fuse, half intact and half blown"),
            ("misread_log10_intact_fuse", "intact fuse"),
            ("misread_log10_bit0", "0 bit, either twin reads 1"),
            ("misread_log10_blown_fuse", "blown fuse"),
            ("misread_log10_bit1", "1 bit, both twins read 0")]
    names, found = printed_figures(folder, keys, "bank model bench")
    print(f"Bank misread rates, log10, {folder}")
    print()
    table("Population", names, [(label, [f"{float(found[name][key]):.2f}" for name in names])
                                for key, label in keys])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("part", choices=["spec", "core", "model", "noise", "bank", "bank-misread"])
    parser.add_argument("--run", type=Path, default=ROOT / "build" / "signoff" / "culfuse")
    parser.add_argument("--core-run", type=Path, default=ROOT / "build" / "signoff" / "core")
    parser.add_argument("--bank-run", type=Path, default=ROOT / "build" / "signoff" / "culfuse64")
    args = parser.parse_args()
    try:
        if args.part == "spec":
            spec_table(args.run, CONFIGS, "Read path")
        elif args.part == "core":
            spec_table(args.core_run, [CORE_CONFIG], "Drawn cells and macro")
        elif args.part == "bank":
            spec_table(args.bank_run, [BANK_CONFIG], "Bank")
        elif args.part == "bank-misread":
            bank_misread_table(args.bank_run)
        elif args.part == "model":
            model_tables(args.run)
        else:
            noise_table(args.run)
    except (TableError, parameters.ParameterError, OSError, KeyError, ValueError) as error:
        print(f"error: {error}")
        sys.exit(1)


if __name__ == "__main__":
    main()
