#!/usr/bin/env python3
"""Standalone ngspice runs of the project's benches"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CELLS = ["ota", "clamp_pair", "mirror", "ref_res", "mux", "latch", "clamp_loop"]
STANDARD_CELLS = "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
FIGURE = re.compile(r"^(\w+) = (\S+)$")

# process, supply, temperature and resistor-capacitor corner
CORNERS = {
    "tt_27C_1v80": ("tt", 1.8, 27, "nom", "typical"),
    "ss_n40C_1v62": ("ss", 1.62, -40, "high", "high"),
    "ff_125C_1v98": ("ff", 1.98, 125, "low", "low"),
}


def header(corner, seed=None):
    """Model header for one corner, with mismatch drawn from seed if one is given."""
    process, vdd, temp, res, rescap = CORNERS[corner]
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise RuntimeError("PDK_ROOT is not set")
    combined = Path(pdk_root) / "sky130A" / "libs.tech" / "combined"
    files = [
        f"continuous/parameters_fet_{process}.spice",
        f"continuous/parameters_res_{res}.spice",
        f"continuous/parameters_cap_{res}.spice",
        "continuous/models_global.spice",
        "continuous/models_fet.spice",
        "continuous/models_bjt.spice",
        "continuous/models_diodes.spice",
        "continuous/models_resistors.spice",
        "continuous/models_capacitors.spice",
        f"corners/{process}.spice",
        f"corners/{process}/specialized_cells.spice",
        f"rescap/res_{rescap}__cap_{rescap}.spice",
        f"rescap/res_{rescap}__cap_{rescap}__lin.spice",
    ]
    lines = [f"* {corner}"]
    lines.append(f".param MC_MM_SWITCH={0 if seed is None else 1}")
    lines += [".param MC_PR_SWITCH=0", ".param corner_factor=1",
              ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in files:
        path = combined / name
        if not path.exists():
            raise RuntimeError(f"missing model file {path}")
        lines.append(f".include {path}")
    lines.append(f".option seed={1 if seed is None else seed}")
    lines += [f".temp {temp}", f".param vdd={vdd}"]
    return "\n".join(lines) + "\n"


def compose(bench, corner, seed=None, params=None):
    """Bench deck with its header and cells, as one standalone netlist."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    title, body = text.split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    cells = f".include {Path(os.environ['PDK_ROOT']) / STANDARD_CELLS}\n"
    cells += "".join(f".include {ROOT / 'cells' / (name + '.spice')}\n" for name in CELLS)
    tail = "".join(f".param {key}={value}\n" for key, value in (params or {}).items())

    # Parameters go after the bench, so they override its defaults.
    body = body.replace("\n.end\n", "\n" + tail + ".end\n") if tail else body
    return f"{title}\n{header(corner, seed)}{cells}{body}"


def run(bench, corner, folder, seed=None, params=None, timeout=1800):
    """Run one bench and return its printed figures."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    deck.write_text(compose(bench, corner, seed, params))
    print(f"running {bench} at {corner}" + (f", seed {seed}" if seed else ""), flush=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True,
                          text=True, timeout=timeout)
    (folder / f"{bench}.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise RuntimeError(f"ngspice failed on {deck}, see {folder / (bench + '.log')}")
    figures = {}
    for line in done.stdout.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise RuntimeError(f"unreadable figure line in {deck}: {line.strip()}")
    return figures


if __name__ == "__main__":
    name, corner = sys.argv[1], sys.argv[2]
    print(run(name, corner, ROOT / "build" / "standalone" / f"{name}_{corner}"))
