"""Bench measurements on short runs"""

import csv
import importlib.util
import shutil
import subprocess
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]

# Read subcircuits as the wire-load comparison does
_spec = importlib.util.spec_from_file_location("wire_loads", ROOT / "scripts" / "wire_loads.py")
wire_loads = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(wire_loads)
BUILD = ROOT / "build" / "tests"
CONFIG = "signoff/culfuse.toml"
CORNER = "tt_27C_1v80"


def simulate(bench, folder, **settings):
    """Run one bench through signoff sim and return its rows from values.csv."""
    signoff = shutil.which("signoff")
    if signoff is None:
        pytest.fail("signoff is not on PATH")
    command = [signoff, "sim", CONFIG, bench, "--corner", CORNER, "--samples", "0",
               "--out", str(BUILD / folder)]
    for name, value in settings.items():
        command += ["--at", f"{name}={value}"]

    print("running " + " ".join(command[1:]), flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(done.stdout + done.stderr, flush=True)
    if done.returncode != 0:
        pytest.fail(f"signoff sim {bench} exited with {done.returncode}")

    # Collect the rows of this corner
    values = BUILD / folder / "spec" / "values.csv"
    if not values.is_file():
        pytest.fail(f"signoff sim {bench} left no {values}")
    rows = {}
    with values.open(newline="") as handle:
        for record in csv.DictReader(handle):
            if record["where"].split()[0] == CORNER:
                rows.setdefault(record["row"], []).append(record["value"])
    return rows


def read_ns(rows, label):
    """Take the single read_time figure of a run, in ns."""
    figures = rows.get("read_time", [])
    if len(figures) != 1:
        pytest.fail(f"{label} run gave {len(figures)} read_time figures, expected one")
    try:
        return float(figures[0])
    except ValueError:
        pytest.fail(f"{label} run gave an unreadable read_time figure {figures[0]!r}")


def test_read_time_follows_the_strobe():
    """Moving the strobe 10 ns later must move read_ns 10 ns later."""
    # Run both reads at once, each on one thread
    with ThreadPoolExecutor(max_workers=2) as pool:
        early_run = pool.submit(simulate, "bitread", "bitread_early", rfuse=5000)
        late_run = pool.submit(simulate, "bitread", "bitread_late", rfuse=5000, strobe_shift="10n")
        early = read_ns(early_run.result(), "early")
        late = read_ns(late_run.result(), "late")
    print(f"read_ns {early} early, {late} late", flush=True)
    assert late - early == pytest.approx(10, abs=0.5)


def check_bench_copy(macro_file, macro_name, wired_file, wired_name):
    """A benches' copy holds exactly the blocks of its macro, nets and all."""
    ports, macro = wire_loads.subckt(ROOT / macro_file, macro_name)
    wired_ports, wired = wire_loads.subckt(ROOT / wired_file, wired_name)
    assert wired_ports == ports
    print(f"{len(macro)} blocks in {macro_name}, {len(wired)} lines in {wired_name}", flush=True)
    assert macro and all(line[0].lower().startswith("x") for line in macro)

    # Join each latch input ammeter's two nets back into one
    joined = {}
    for line in wired:
        if line[0].lower().startswith("v") and line[3] == "0":
            joined[line[2]] = line[1]
    wired_blocks = [[joined.get(net, net) for net in line]
                    for line in wired if line[0].lower().startswith("x")]
    assert wired_blocks == macro

    # Allow nothing else but the ammeters and wire-load capacitors
    others = [line for line in wired
              if not line[0].lower().startswith(("x", "cw_")) and line[1] not in joined.values()]
    assert others == []


def test_bench_copy_has_the_macro_blocks():
    """The benches' copy of the macro holds exactly its blocks, nets and all."""
    check_bench_copy("cells/culfuse.spice", "culfuse", "benches/culfuse_wired.spice", "culfuse_wired")


def test_bank_copy_has_the_bank_blocks():
    """The benches' copy of the bank holds exactly its blocks, nets and all."""
    check_bench_copy("cells/culfuse64.spice", "culfuse64",
                     "benches/culfuse64_wired.spice", "culfuse64_wired")
