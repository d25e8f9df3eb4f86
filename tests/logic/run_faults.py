#!/usr/bin/env python3
"""Sequencer fault runner."""

import argparse
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
FAULTS = ROOT / "tests" / "faults"
FIGURE = re.compile(r"^(failures|unknown_outputs) = (\d+)$")
EXPECTED = re.compile(r"^Expected figure: (failures|unknown_outputs)$", re.MULTILINE)


def run_fault(patch, build):
    text = patch.read_text()
    if not text.startswith("Deliberate test bug"):
        return False, "the patch does not begin with its deliberate test bug line"
    expected = EXPECTED.search(text)
    if not expected:
        return False, "the patch names no expected figure"
    figure = expected.group(1)

    # Apply the patch to a copy of the sources
    copy = build / patch.stem
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(ROOT / "rtl", copy / "rtl")
    applied = subprocess.run(["patch", "-p1", "-s", "-d", str(copy), "-i", str(patch)],
                             capture_output=True, text=True)
    if applied.returncode != 0:
        return False, "the patch does not apply: " + (applied.stdout + applied.stderr).strip()

    # Run the logic bench on the copy
    bench = subprocess.run([sys.executable, str(ROOT / "tests" / "logic" / "run.py"),
                            "--rtl", str(copy / "rtl" / "culfuse_seq.sv"),
                            "--build", str(copy / "logic")],
                           capture_output=True, text=True)
    (copy / "bench.log").write_text(bench.stdout + bench.stderr)
    figures = {}
    for line in bench.stdout.splitlines()[-2:]:
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = int(match.group(2))
    if bench.returncode != 0 or len(figures) != 2:
        return False, f"the bench did not run to its figures (exit {bench.returncode})"
    summary = ", ".join(f"{name} = {value}" for name, value in figures.items())
    if figures[figure] == 0:
        return False, f"not caught, {summary}"
    return True, f"caught, {summary}"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "faults",
                        help="folder for patched copies")
    args = parser.parse_args()

    patches = sorted(FAULTS.glob("seq_*.patch"))
    if not patches:
        print("error: no sequencer fault patches found")
        sys.exit(2)
    args.build.mkdir(parents=True, exist_ok=True)

    caught = 0
    for patch in patches:
        print(f"fault {patch.name}: running", flush=True)
        ok, message = run_fault(patch, args.build.resolve())
        print(f"fault {patch.name}: {message}", flush=True)
        caught += ok

    print(f"{caught} passed, {len(patches) - caught} failed")
    sys.exit(0 if caught == len(patches) else 1)


if __name__ == "__main__":
    main()
