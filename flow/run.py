#!/usr/bin/env python3
"""Sequencer flow runner."""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
LIBRARY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
SLOW_LIB = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST_LIB = "sky130_fd_sc_hd__ff_n40C_1v95.lib"

# Configuration and work folder of each design
DESIGNS = {
    "culfuse_seq": ("config.mk", ROOT / "build" / "flow"),
    "culfuse64_seq": ("config64.mk", ROOT / "build" / "flow" / "culfuse64_seq"),
}


class Design:
    def __init__(self, name):
        config, work = DESIGNS[name]
        self.name = name
        self.config = FLOW / config
        self.work = work
        self.results = self.stage_folder("results")
        self.reports = self.stage_folder("reports")
        self.logs = self.stage_folder("logs")

    def stage_folder(self, kind):
        return self.work / kind / "sky130hd" / self.name / "base"


def fail(message):
    print(f"error: {message}", flush=True)
    sys.exit(2)


def environment(design):
    for name in ("FLOW_HOME", "PDK_ROOT"):
        if not os.environ.get(name):
            fail(f"{name} is not set")
    env = dict(os.environ)
    env.update({
        "PROJECT_ROOT": str(ROOT),
        "NUM_CORES": "2",
        "TMPDIR": "/tmp",
        "FLOW_RESULTS": str(design.results),
        "FLOW_SDC": str(FLOW / "constraint.sdc"),
        "SLOW_LIB": str(Path(env["PDK_ROOT"]) / LIBRARY / SLOW_LIB),
        "FAST_LIB": str(Path(env["PDK_ROOT"]) / LIBRARY / FAST_LIB),
    })
    return env


def clear_work(design):
    # Start from an empty work folder so that no stale stage is reused
    # The bank's work folder sits inside the 16-bit one and is left in place, since a
    # 16-bit run would otherwise delete the bank's results, even while its flow runs.
    nested = {work for _, work in DESIGNS.values() if work.parent == design.work}
    if design.work.exists():
        for entry in design.work.iterdir():
            if entry in nested:
                continue
            if entry.is_dir() and not entry.is_symlink():
                shutil.rmtree(entry)
            else:
                entry.unlink()
    design.work.mkdir(parents=True, exist_ok=True)


def run_flow(env, design):
    clear_work(design)
    log_path = design.work / "flow.log"
    command = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={design.config}",
               f"WORK_HOME={design.work}", "finish"]
    print(f"running the flow, log in {log_path}", flush=True)
    with open(log_path, "w") as log, subprocess.Popen(command, env=env, stdout=subprocess.PIPE,
                                                      stderr=subprocess.STDOUT, text=True) as make:
        for line in make.stdout:
            log.write(line)
            if line.startswith("Running "):
                print(f"  {line.strip()}", flush=True)
        make.wait()
    if make.returncode != 0:
        fail(f"the flow failed with exit {make.returncode}, see {log_path}")
    for name in ("6_final.odb", "6_final.spef"):
        if not (design.results / name).is_file():
            fail(f"the flow wrote no {name}")


def route_drc_count(design):
    report = design.reports / "5_route_drc.rpt"
    if not report.is_file():
        fail(f"{report} not found")
    report_text = report.read_text()
    log = (design.logs / "5_2_route.log").read_text()
    return drc_markers(report_text, log)


def drc_markers(report, log):
    """Violation markers of the routing DRC report, checked against the router's log."""
    markers = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))

    # Cross-check the router's own closing count
    counts = re.findall(r"Number of violations = (\d+)", log)
    if not counts:
        fail("no violation count in the detailed routing log")
    if int(counts[-1]) != markers:
        fail(f"the routing log counts {counts[-1]} violations and its report {markers}")
    return markers


def read_corner(env, design, corner, liberty):
    # Time one corner per session, so that no clock latency mixes corners
    print(f"timing the routed block at the {corner} corner", flush=True)
    corner_env = dict(env, FLOW_LIBERTY=liberty)
    report = subprocess.run(["openroad", "-no_init", "-exit", str(FLOW / "report.tcl")],
                            env=corner_env, capture_output=True, text=True)
    log_path = design.work / f"report_{corner}.log"
    log_path.write_text(report.stdout + report.stderr)
    if report.returncode != 0:
        fail(f"openroad failed with exit {report.returncode}, see {log_path}")
    figures = corner_figures(report.stdout, corner, log_path)
    print(f"  {corner}: setup slack {figures['setup_slack']:.3f} ns, "
          f"hold slack {figures['hold_slack']:.3f} ns", flush=True)
    return figures


def corner_figures(text, corner, log_path):
    """Figures that report.tcl printed at one corner."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^figure (\w+) (-?[\d.]+)$", line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    for name in ("setup_slack", "hold_slack", "period", "antenna_nets"):
        if name not in figures:
            fail(f"no {name} figure from openroad at the {corner} corner, see {log_path}")
    return figures


def derate_pct():
    # Take the derate from the constraints that the flow timed
    return sdc_derate_pct((FLOW / "constraint.sdc").read_text())


def sdc_derate_pct(text):
    """Smallest early or late derate of cells and nets in the SDC, in percent."""
    # Anchor the value at the line end, so that a garbled value is not read as its leading digits
    late = re.findall(r"^set_timing_derate -late -\w+ ([\d.]+)\s*$", text, re.MULTILINE)
    early = re.findall(r"^set_timing_derate -early -\w+ ([\d.]+)\s*$", text, re.MULTILINE)
    if len(late) != 2 or len(early) != 2:
        fail("the SDC does not derate cells and nets early and late")
    return min(min(float(value) - 1 for value in late), min(1 - float(value) for value in early)) * 100


def summary(drc, corners):
    """Printed figures of the routed block, the slacks the worst of its corners."""
    antenna = int(corners["slow"]["antenna_nets"])
    periods = {figures["period"] for figures in corners.values()}
    if len(periods) != 1:
        fail("the corners were timed at different clock periods")
    return [
        f"violations = {drc + antenna}",
        f"setup_slack_ns = {min(figures['setup_slack'] for figures in corners.values()):.3f}",
        f"hold_slack_ns = {min(figures['hold_slack'] for figures in corners.values()):.3f}",
        f"period_ns = {periods.pop():g}",
    ]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--design", choices=sorted(DESIGNS), default="culfuse_seq",
                        help="sequencer to route (default: culfuse_seq)")
    args = parser.parse_args()
    design = Design(args.design)

    env = environment(design)
    run_flow(env, design)
    drc = route_drc_count(design)
    print(f"  detailed routing: {drc} DRC violations", flush=True)
    corners = {"slow": read_corner(env, design, "slow", env["SLOW_LIB"]),
               "fast": read_corner(env, design, "fast", env["FAST_LIB"])}
    antenna = int(corners["slow"]["antenna_nets"])
    print(f"  antenna check: {antenna} nets in violation", flush=True)
    for line in summary(drc, corners):
        print(line)
    print(f"derate_pct = {derate_pct():g}")


if __name__ == "__main__":
    main()
