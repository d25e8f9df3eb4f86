#!/usr/bin/env python3
"""gm/ID table of nfet_01v8 and pfet_01v8"""

import argparse
import os
import subprocess
import sys

import numpy as np

LENGTHS = [0.15, 0.25, 0.5, 1.0, 2.0]
GMID_POINTS = [5, 8, 10, 12, 15, 18, 20]
WIDTH = 5.0
VDS = 0.9
VDD = 1.8


def sweep(header, device, length, workdir):
    """Sweep Vgs at fixed Vds and return vgs, id, gm, gds as arrays."""
    polarity = 1.0 if device == "nfet" else -1.0
    inner = f"m.xm1.msky130_fd_pr__{device}_01v8"
    diffusion = WIDTH * 0.29
    perimeter = 2 * (WIDTH + 0.29)
    out = os.path.join(workdir, f"{device}_{length}.dat")
    if device == "nfet":
        bias = f"Vd d 0 {VDS}\nVg g 0 0\nXM1 d g 0 0"
    else:
        bias = f"Vs s 0 {VDD}\nVd d 0 {VDD - VDS}\nVg g 0 {VDD}\nXM1 d g s s"
    deck = f"""gm/ID sweep {device} L={length}
.include {header}
{bias} sky130_fd_pr__{device}_01v8 w={WIDTH} l={length} ad={diffusion:.4f} as={diffusion:.4f} pd={perimeter:.4f} ps={perimeter:.4f}
.save @{inner}[id] @{inner}[gm] @{inner}[gds]
.control
set num_threads=1
set wr_singlescale
"""
    if device == "nfet":
        deck += "dc Vg 0 1.8 0.005\n"
    else:
        deck += "dc Vg 1.8 0 -0.005\n"
    deck += f"wrdata {out} @{inner}[id] @{inner}[gm] @{inner}[gds]\n.endc\n.end\n"
    path = os.path.join(workdir, f"{device}_{length}.sp")
    with open(path, "w") as handle:
        handle.write(deck)
    result = subprocess.run(["ngspice", "-b", path], capture_output=True, text=True)
    if result.returncode != 0 or not os.path.exists(out):
        sys.exit(f"gmid_sweep: ngspice failed on {path}\n{result.stdout[-2000:]}")
    data = np.loadtxt(out)
    vgs = data[:, 0] if device == "nfet" else VDD - data[:, 0]
    drain_current = np.abs(data[:, 1]) * polarity * polarity
    return vgs, drain_current, np.abs(data[:, 2]), np.abs(data[:, 3])


def tabulate(vgs, drain_current, gm, gds):
    """Interpolate ID/W, gm/gds and Vgs at each gm/ID point."""
    valid = drain_current > 1e-12
    gmid = gm[valid] / drain_current[valid]
    density = drain_current[valid] / WIDTH * 1e6
    gain = gm[valid] / gds[valid]
    gate = vgs[valid]

    # Keep the part above the subthreshold peak, where gm/ID falls monotonically
    peak = int(np.argmax(gmid))
    gmid, density, gain, gate = gmid[peak:], density[peak:], gain[peak:], gate[peak:]
    order = np.argsort(gmid)
    rows = []
    for target in GMID_POINTS:
        if target < gmid.min() or target > gmid.max():
            rows.append(None)
            continue
        rows.append(tuple(np.interp(target, gmid[order], values[order])
                          for values in (density, gain, gate)))
    return rows


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--header", default=os.environ.get("SIGNOFF_HEADER"),
                        help="corner header (default: the one that signoff sim gives)")
    parser.add_argument("--workdir", default=os.environ.get("SIGNOFF_DIR"),
                        help="folder for the decks (default: the run folder of signoff sim)")
    parser.add_argument("--out", default="build/gmid/table.md")
    args = parser.parse_args()
    if not args.header or not os.path.isfile(args.header):
        sys.exit("gmid_sweep: no corner header, run it through `make gmid` or give --header")
    if not args.workdir:
        sys.exit("gmid_sweep: no folder for the decks, run it through `make gmid` or give --workdir")
    header = os.path.abspath(args.header)
    workdir = os.path.abspath(args.workdir)
    os.makedirs(workdir, exist_ok=True)
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)

    # Sweep each device and length
    corner = os.environ.get("SIGNOFF_CORNER", header)
    lines = [
        "# gm/ID table, nfet_01v8 and pfet_01v8",
        "",
        f"W = {WIDTH} um, |Vds| = {VDS} V, source at the body. Corner: {corner}.",
        "Each cell gives ID/W in uA/um, gm/gds and |Vgs| in V.",
        "",
    ]
    filled = 0
    for device in ["nfet", "pfet"]:
        lines.append(f"## {device}_01v8")
        lines.append("")
        lines.append("| L (um) | " + " | ".join(f"gm/ID {g}" for g in GMID_POINTS) + " |")
        lines.append("|---" * (len(GMID_POINTS) + 1) + "|")
        for length in LENGTHS:
            print(f"gmid_sweep: {device} L {length} um", flush=True)
            rows = tabulate(*sweep(header, device, length, workdir))
            filled += sum(row is not None for row in rows)
            cells = ["-" if row is None else f"{row[0]:.3g} / {row[1]:.0f} / {row[2]:.2f}"
                     for row in rows]
            lines.append(f"| {length} | " + " | ".join(cells) + " |")
        lines.append("")

    with open(args.out, "w") as handle:
        handle.write("\n".join(lines))
    print(f"gmid_sweep: wrote {args.out}")
    print(f"tabulated_points = {filled}")


if __name__ == "__main__":
    main()
