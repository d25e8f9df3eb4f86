#!/usr/bin/env python3
"""Wire loads of the macro against their estimates"""

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UNITS = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9}


def logical_lines(path):
    """Lines of a SPICE file with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return [line.split() for line in lines]


def farads(text):
    """A capacitance written as 9.7e-15 or 40f."""
    match = re.fullmatch(r"([-+0-9.eE]+)([fpan]?)", text.lower())
    if not match:
        raise ValueError(f"unreadable capacitance {text!r}")
    return float(match.group(1)) * UNITS.get(match.group(2), 1.0)


def subckt(path, name):
    """Ports and body lines of one subcircuit."""
    words = logical_lines(path)
    start = [i for i, line in enumerate(words) if line[0].lower() == ".subckt" and line[1] == name]
    if not start:
        raise ValueError(f"{path} has no subcircuit {name}")
    end = next(i for i in range(start[0], len(words)) if words[i][0].lower() == ".ends")
    return words[start[0]][2:], words[start[0] + 1:end]


def net_capacitance(path, name):
    """Total capacitance on each net of an extracted subcircuit, coupling included."""
    ports, body = subckt(path, name)
    total = defaultdict(float)
    for line in body:
        if line[0].lower().startswith("c") and len(line) >= 4:
            value = farads(line[3])
            total[line[1]] += value
            total[line[2]] += value
    return ports, total


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--extracted", default=str(ROOT / "build" / "extracted"),
                        help="folder of signoff extract's netlists")
    args = parser.parse_args()
    extracted = Path(args.extracted)

    # Estimates from the benches' copy of the macro
    _, wired = subckt(ROOT / "benches" / "culfuse_wired.spice", "culfuse_wired")
    estimates = {line[1]: farads(line[3]) for line in wired if line[0].lower().startswith("cw_")}

    # Capacitance of each net in the macro and in its blocks alone
    print(f"reading {extracted / 'culfuse.spice'}", flush=True)
    _, macro = net_capacitance(extracted / "culfuse.spice", "culfuse")
    _, instances = subckt(ROOT / "cells" / "culfuse.spice", "culfuse")
    blocks = defaultdict(float)
    for line in instances:
        cell = line[-1]
        print(f"reading {extracted / (cell + '.spice')}", flush=True)
        ports, caps = net_capacitance(extracted / f"{cell}.spice", cell)
        for port, net in zip(ports, line[1:-1]):
            blocks[net] += caps.get(port, 0.0)

    # Table of the estimated nets
    print("| Net | Estimate (fF) | Macro (fF) | Blocks alone (fF) | Wiring (fF) |")
    print("|---|---|---|---|---|")
    short = []
    for net, estimate in estimates.items():
        wiring = macro.get(net, 0.0) - blocks[net]
        print(f"| {net} | {estimate * 1e15:.1f} | {macro.get(net, 0.0) * 1e15:.1f} | "
              f"{blocks[net] * 1e15:.1f} | {wiring * 1e15:.1f} |")
        if net not in macro:
            short.append(f"{net} is not a net of the extracted macro")
        elif wiring > estimate:
            short.append(f"{net}: estimate {estimate * 1e15:.1f} fF, wiring {wiring * 1e15:.1f} fF")
    for line in short:
        print("short: " + line)
    sys.exit(1 if short else 0)


if __name__ == "__main__":
    main()
