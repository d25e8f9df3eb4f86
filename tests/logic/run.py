#!/usr/bin/env python3
"""Sequencer bench runner."""

import argparse
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "tests" / "logic"
RESULT = re.compile(r"^RESULT failures=(\d+) checks=(\d+) unknown_outputs=(\d+)$")

# Sequencer, macro model and bench of each top level
TOPS = {
    "culfuse": ("culfuse_seq.sv", "culfuse_model.sv", "tb_culfuse_seq"),
    "culfuse64": ("culfuse64_seq.sv", "culfuse64_model.sv", "tb_culfuse64_seq"),
}

# Parameter sets: the first cut, the shortest legal sequence and a slow one
SETTINGS = [
    ("first cut", {}),
    ("shortest", {"WAKE": 1, "SETTLE": 1, "FIRST_SETTLE": 1}),
    ("slow", {"WAKE": 6, "SETTLE": 17, "FIRST_SETTLE": 23}),
]


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(2)


def run_setting(name, parameters, rtl, build, top="culfuse"):
    _, model, bench = TOPS[top]
    tag = re.sub(r"\W+", "_", name)
    image = build / f"{bench}_{tag}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", bench]
    command += [f"-P{bench}.{key}={value}" for key, value in parameters.items()]
    command += [str(rtl), str(ROOT / "rtl" / model), str(BENCH / f"{bench}.sv")]

    print(f"compiling {name} {parameters or '(default parameters)'}", flush=True)
    compiled = subprocess.run(command, capture_output=True, text=True)
    if compiled.returncode != 0:
        print(compiled.stdout + compiled.stderr, end="")
        fail(f"iverilog failed for {name}")

    # Stream the bench output so that progress shows as it runs
    print(f"running {name}", flush=True)
    lines = []
    with subprocess.Popen(["vvp", "-n", str(image)], stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True) as process:
        for line in process.stdout:
            line = line.rstrip("\n")
            print(f"  {line}", flush=True)
            lines.append(line)
        process.wait()
    if process.returncode != 0:
        fail(f"vvp exited with {process.returncode} for {name}")
    failures, checks, unknown = read_result(lines, name)
    print(f"{name}: {failures} failures in {checks} checks, {unknown} outputs unknown after reset",
          flush=True)
    return failures, unknown


def read_result(lines, name):
    """Failures, checks and unknown outputs from the last RESULT line of the bench."""
    result = None
    for line in lines:
        match = RESULT.match(line.strip())
        if match:
            result = tuple(int(group) for group in match.groups())
    if result is None:
        fail(f"no RESULT line from the bench for {name}")
    failures, checks, unknown = result
    if checks == 0:
        fail(f"the bench made no checks for {name}")
    return failures, checks, unknown


def totals(results):
    """Failures summed over the settings, and the most outputs unknown in any one."""
    failures = sum(setting_failures for setting_failures, _ in results)
    unknown = max((setting_unknown for _, setting_unknown in results), default=0)
    return failures, unknown


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bank", action="store_true",
                        help="test the 64-bit bank's sequencer in place of the 16-bit one")
    parser.add_argument("--rtl", type=Path,
                        help="sequencer source to test (default: the one in rtl)")
    parser.add_argument("--build", type=Path, default=ROOT / "build" / "logic",
                        help="folder for compiled benches")
    args = parser.parse_args()
    top = "culfuse64" if args.bank else "culfuse"
    if args.rtl is None:
        args.rtl = ROOT / "rtl" / TOPS[top][0]

    if not args.rtl.is_file():
        fail(f"{args.rtl} not found")
    args.build.mkdir(parents=True, exist_ok=True)

    results = [run_setting(name, parameters, args.rtl.resolve(), args.build.resolve(), top)
               for name, parameters in SETTINGS]
    failures, unknown = totals(results)

    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    main()
