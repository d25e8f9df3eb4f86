"""Readers of the sequencer bench output and the flow reports"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


def load(name, path):
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


logic = load("logic_run", ROOT / "tests" / "logic" / "run.py")
flow = load("flow_run", ROOT / "flow" / "run.py")


def case(folder, name):
    print(f"reading {folder}/{name}", flush=True)
    return (CASES / folder / name).read_text()


def refused(capsys, call, *args):
    """The reader must stop with exit 2 and say why."""
    with pytest.raises(SystemExit) as stop:
        call(*args)
    assert stop.value.code == 2
    assert "error:" in capsys.readouterr().out


# sequencer bench
def test_result_line_gives_failures_checks_and_unknown_outputs():
    lines = case("logic", "result_failures.log").splitlines()
    assert logic.read_result(lines, "first cut") == (3, 42023, 2)


@pytest.mark.parametrize("name", ["result_missing.log", "result_garbled.log", "result_no_checks.log"])
def test_result_line_missing_garbled_or_empty_fails(capsys, name):
    refused(capsys, logic.read_result, case("logic", name).splitlines(), "first cut")


@pytest.mark.parametrize("results", [[(1, 3), (2, 0), (0, 1)], [(0, 1), (2, 0), (1, 3)]])
def test_failures_are_summed_and_unknown_outputs_the_worst_setting(results):
    assert logic.totals(results) == (3, 3)


# flow reports
def test_violations_count_the_report_markers():
    report = case("flow", "route_drc_3.rpt")
    assert flow.drc_markers(report, case("flow", "route_3.log")) == 3


@pytest.mark.parametrize("log", ["route_2.log", "route_no_count.log"])
def test_violations_against_another_or_no_router_count_fail(capsys, log):
    refused(capsys, flow.drc_markers, case("flow", "route_drc_3.rpt"), case("flow", log))


def test_empty_report_against_a_nonzero_router_count_fails(capsys):
    refused(capsys, flow.drc_markers, "", case("flow", "route_3.log"))


def test_corner_figures_are_read():
    figures = flow.corner_figures(case("flow", "report_slow.log"), "slow", "report_slow.log")
    assert figures == {"setup_slack": 4.889, "hold_slack": 0.383, "period": 10.0, "antenna_nets": 1}


@pytest.mark.parametrize("name", ["report_garbled.log", "report_no_antenna.log"])
def test_corner_figures_garbled_or_missing_fail(capsys, name):
    refused(capsys, flow.corner_figures, case("flow", name), "fast", name)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_slacks_are_the_worst_corner_in_both_orders(order):
    # Setup is worst at the slow corner, hold at the fast one and below zero.
    read = {corner: flow.corner_figures(case("flow", f"report_{corner}.log"), corner, corner)
            for corner in order}
    assert flow.summary(3, read) == ["violations = 4", "setup_slack_ns = 4.889",
                                     "hold_slack_ns = -0.042", "period_ns = 10"]


def test_corners_at_different_periods_fail(capsys):
    read = {"slow": flow.corner_figures(case("flow", "report_slow.log"), "slow", "slow"),
            "fast": flow.corner_figures(case("flow", "report_other_period.log"), "fast", "fast")}
    refused(capsys, flow.summary, 0, read)


@pytest.mark.parametrize("name, expected", [("derate_late_smaller.sdc", 3.0),
                                            ("derate_early_smaller.sdc", 2.0)])
def test_derate_pct_is_the_smallest_margin(name, expected):
    assert flow.sdc_derate_pct(case("flow", name)) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("name", ["derate_missing.sdc", "derate_garbled.sdc"])
def test_derate_missing_or_garbled_fails(capsys, name):
    refused(capsys, flow.sdc_derate_pct, case("flow", name))
