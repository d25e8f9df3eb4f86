"""Bench measurements on stand-ins"""

import functools
import math
import subprocess
from pathlib import Path

import pytest
from scipy.optimize import brentq

from printed import figures

ROOT = Path(__file__).resolve().parents[1]
CASES = Path("tests") / "cases" / "measure"
BUILD = Path("build") / "mt_measure"

# The kit inverters of the rig delay en, sense and strobe by up to this much.
DRIVE_NS = 0.15


@functools.lru_cache(maxsize=None)
def simulate(config, bench, corners, at=None):
    """Run one bench on the stand-ins of a configuration, and return its logs and figures by corner."""
    out = BUILD / "_".join([config, bench, *corners] + ([at.replace("=", "_").replace(" ", "_")] if at else []))
    command = ["signoff", "sim", str(CASES / f"{config}.toml"), bench, "--corner", ",".join(corners),
               "--samples", "0", "-j", "1", "--out", str(out)]
    for setting in (at or "").split():
        command += ["--at", setting]
    print(f"simulating {bench} on the {config} stand-ins at {', '.join(corners)}", flush=True)
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=900)
    print(done.stdout + done.stderr, flush=True)

    runs = {}
    for corner in corners:
        logs = [log for log in (ROOT / out / "spec" / bench).glob("*/run.log")
                if log.parent.name == corner or log.parent.name.startswith(corner + "_")]
        assert len(logs) == 1, f"expected one run of {bench} at {corner}, found {len(logs)}"
        text = logs[0].read_text()
        runs[corner] = (text, figures(text))
    return done.returncode, runs



def figure(config, bench, corner, name, at=None, corners=None):
    """The one value of name from a clean run."""
    returncode, runs = simulate(config, bench, corners or (corner,), at)
    assert returncode == 0, f"signoff sim of {bench} failed"
    values = runs[corner][1].get(name, [])
    assert len(values) == 1, f"{bench} printed {name} {len(values)} times at {corner}"
    print(f"{bench} {corner}: {name} = {values[0]}", flush=True)
    return values[0]


# Trip bench
# The stand-in trips at 2.7 kOhm, off the grid of 10 halvings of 1.5 to 4 kOhm. Its leg
# currents never balance, so the search bisects that bracket without an estimate.
TRIP_STEP_KOHM = 2.5 / 2 ** 10


def trip_figure(name):
    return figure("read_path", "trip", "tt_27C_1v80", name, at="passes=2")


def test_trip_kohm_bisects_to_the_stand_in_trip():
    assert trip_figure("trip_kohm") == pytest.approx(2.7, abs=TRIP_STEP_KOHM / 2 + 1e-4)


# At tt_balanced the stand-in's leg currents balance at its trip, and at tt_balance_off
# 5 % above it. The search bisects 2.5 % of the estimate to 1/8 of that.
def test_trip_kohm_from_the_estimate_of_balanced_legs():
    trip = figure("read_path", "trip", "tt_balanced", "trip_kohm")
    assert trip == pytest.approx(2.7, abs=0.025 * 2.7 / 8 / 2 + 1e-4)
    assert figure("read_path", "trip", "tt_balanced", "widened_steps") == 0
    assert figure("read_path", "trip", "tt_balanced", "trip_reads") <= 8


def test_trip_kohm_widens_past_an_estimate_5_pct_off():
    trip = figure("read_path", "trip", "tt_balance_off", "trip_kohm")
    assert trip == pytest.approx(2.7, abs=0.025 * 2.835 / 8 / 2 + 1e-4)
    assert figure("read_path", "trip", "tt_balance_off", "widened_steps") >= 1


def test_repeat_error_pct_is_zero_for_a_repeatable_trip():
    # A netlist cannot tell the two passes apart, so only a zero error is known.
    assert trip_figure("trip_repeat_kohm") == pytest.approx(trip_figure("trip_kohm"), abs=1e-9)
    assert trip_figure("repeat_error_pct") == pytest.approx(0, abs=1e-9)


# Bit read bench
# The strobe rises at 140.1 ns and en at 20 ns. Then q rises in 2 ns or qb in 1 ns.
def test_read_ns_follows_q_for_a_blown_fuse():
    read = figure("read_path", "bitread", "tt_27C_1v80", "read_ns", at="rfuse=5000")
    expected = 140.1 - 20 + 2 * math.log(2)
    assert expected <= read <= expected + DRIVE_NS


def test_read_ns_follows_qb_for_an_intact_fuse():
    read = figure("read_path", "bitread", "tt_27C_1v80", "read_ns", at="rfuse=1000")
    expected = 140.1 - 20 + 1 * math.log(2)
    assert expected <= read <= expected + DRIVE_NS


def test_settled_pct_of_a_30_ns_settling():
    # Sense rises at 50.1 ns, and the latch input currents are read at 140 ns and 1.139 us.
    settled = figure("read_path", "bitread", "tt_27C_1v80", "settled_pct",
                     at="rfuse=5000 settled_run=1")
    latest = 100 * (1 - math.exp(-(140 - 50.1) / 30))
    earliest = 100 * (1 - math.exp(-(140 - 50.1 - DRIVE_NS) / 30))
    assert earliest <= settled <= latest


# Supply current bench
# The stand-in draws 3 uA, 100 uA more with en high and 300 uA more with sense high.
def test_read_ua_with_en_and_sense_high():
    assert figure("read_path", "idd", "tt_27C_1v80", "read_ua") == pytest.approx(403, rel=1e-4)


def test_off_ua_after_power_down():
    assert figure("read_path", "idd", "tt_27C_1v80", "off_ua") == pytest.approx(3, rel=1e-4)


# Read current limit bench
# Sense stays high from 50 to 350 ns, and the stand-in's bit line holds 0.2 V after 10 ns.
def short_figure(name):
    return figure("read_path", "short", "tt_27C_1v80", name, at="rfuse=1000")


def test_read_ua_of_the_short_bench_with_sense_high():
    assert short_figure("read_ua") == pytest.approx(403, rel=1e-4)


def test_fuse_ua_is_the_fuse_current():
    assert short_figure("fuse_ua") == pytest.approx(200, rel=1e-3)


def test_ripple_pct_of_a_settled_fuse_current():
    assert short_figure("ripple_pct") == pytest.approx(0, abs=1e-3)


def test_early_pct_while_the_outputs_wait_for_the_strobe():
    assert short_figure("early_pct") == pytest.approx(0, abs=1e-3)


# Latch decision bench
# With track set the stand-in's hold currents balance at rtrip. Above it q rises in
# 2 ns and below it qb in 1 ns, so the slower side is q.
def test_balance_kohm_is_the_stand_in_trip():
    balance = figure("read_path", "decide", "tt_tracking", "balance_kohm")
    assert balance == pytest.approx(2.7, rel=1e-3)


def test_decide_ns_is_the_slower_output():
    decide = figure("read_path", "decide", "tt_tracking", "decide_ns")
    expected = 0.1 + 2 * math.log(2)
    assert expected <= decide <= expected + DRIVE_NS


# Fuse voltage
def overshoot_peak(overshoot):
    return (0.2 + 4 * overshoot) ** 2 / (16 * overshoot)


def test_fuse_v_max_of_open_first_is_the_overshoot():
    peak = figure("read_path", "open_first", "tt_27C_1v80", "fuse_v_max")
    assert peak == pytest.approx(overshoot_peak(0.15), abs=1e-4)


# The stand-in's fuse 0 or fuse 2 falls to -0.3 V or -0.1 V once en falls at the end of the run.
DIP_CORNERS = ("tt_dip2_deep", "tt_dip0_deep", "tt_dip0_shallow")


@pytest.mark.parametrize("corner, expected", [("tt_dip0_deep", 0.3), ("tt_dip0_shallow", overshoot_peak(0.15))])
def test_fuse_v_max_of_open_first_is_the_larger_of_either_sign(corner, expected):
    peak = figure("read_path", "open_first", corner, "fuse_v_max", corners=DIP_CORNERS[1:])
    assert peak == pytest.approx(expected, abs=1e-4)


def test_open_first_gives_no_figure_when_the_fuse_reads_wrong():
    """An undecided first fuse leaves both outputs low, so the bench must print no voltage."""
    returncode, runs = simulate("read_path", "open_first", ("tt_undecided0",))
    text, printed = runs["tt_undecided0"]
    assert "did not read 1" in text
    assert "fuse_v_max" not in printed


# Macro benches
def test_macro_read_ns_matches_the_read_path():
    macro = figure("read_path", "macro_read", "tt_27C_1v80", "read_ns", at="rfuse=5000")
    path = figure("read_path", "bitread", "tt_27C_1v80", "read_ns", at="rfuse=5000")
    assert macro == pytest.approx(path, abs=0.05)


def test_macro_fuse_voltages_are_the_overshoots():
    """Fuse 0 overshoots most; fuse 2, read after the short on fuse 1, overshoots less."""
    first = figure("read_path", "macro_fuse", "tt_27C_1v80", "open_first_v")
    after = figure("read_path", "macro_fuse", "tt_27C_1v80", "after_short_v")
    assert first == pytest.approx(overshoot_peak(0.15), abs=1e-4)
    assert after == pytest.approx(overshoot_peak(0.1), abs=1e-4)


@pytest.mark.parametrize("corner, first_v, after_v", [
    ("tt_dip2_deep", overshoot_peak(0.15), 0.3),
    ("tt_dip0_deep", 0.3, overshoot_peak(0.1))])
def test_macro_fuse_voltages_take_a_dip_in_power_down(corner, first_v, after_v):
    first = figure("read_path", "macro_fuse", corner, "open_first_v", corners=DIP_CORNERS[:2])
    after = figure("read_path", "macro_fuse", corner, "after_short_v", corners=DIP_CORNERS[:2])
    assert first == pytest.approx(first_v, abs=1e-4)
    assert after == pytest.approx(after_v, abs=1e-4)


def test_macro_fuse_gives_no_figure_when_a_read_is_wrong():
    returncode, runs = simulate("read_path", "macro_fuse", ("tt_undecided0",))
    text, printed = runs["tt_undecided0"]
    assert "right" in text
    assert "open_first_v" not in printed and "after_short_v" not in printed


# Readout bench
# Fuse 3 overshoots most in the first case and fuse 12 in the second.
READOUT_CORNERS = ("tt_trip500_peak3", "tt_trip7000_peak12")


def readout_figure(corner, name):
    return figure("read_path", "readout", corner, name, corners=READOUT_CORNERS)


def test_bit_errors_for_intact_fuses_read_as_blown():
    # At a 500 Ohm trip the three 1 kOhm fuses read 1.
    assert readout_figure("tt_trip500_peak3", "bit_errors") == 3


def test_bit_errors_for_blown_fuses_read_as_intact():
    # At a 7 kOhm trip the two 5 kOhm fuses read 0.
    assert readout_figure("tt_trip7000_peak12", "bit_errors") == 2


@pytest.mark.parametrize("corner", READOUT_CORNERS)
def test_fuse_v_max_of_readout_is_the_highest_fuse(corner):
    assert readout_figure(corner, "fuse_v_max") == pytest.approx(overshoot_peak(0.15), abs=1e-4)


@pytest.mark.parametrize("corner, expected", [("tt_dip2_deep", 0.3), ("tt_dip0_shallow", overshoot_peak(0.15))])
def test_fuse_v_max_of_readout_is_the_larger_of_either_sign(corner, expected):
    peak = figure("read_path", "readout", corner, "fuse_v_max", corners=DIP_CORNERS[::2])
    assert peak == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("corner", READOUT_CORNERS)
def test_read_error_end_is_low_when_every_bit_decides(corner):
    assert readout_figure(corner, "read_error_end") == 0


def test_read_error_end_is_high_after_an_undecided_bit():
    # Both outputs of the stand-in stay low at fuse 9, which still reads 0 as it should.
    assert figure("read_path", "readout", "tt_undecided9", "read_error_end") == 1
    assert figure("read_path", "readout", "tt_undecided9", "bit_errors") == 0


# Bank read bench
# The stand-in holds fuse 17 at 0.25 V while en is high, and fuse 113 falls to -0.3 V or -0.1 V
# in the power-down after the bench's reset at 1.77 us.
BANK_CORNERS = ("tt_dip_deep", "tt_dip_shallow")


@pytest.mark.parametrize("corner, expected", [("tt_dip_deep", 0.3), ("tt_dip_shallow", 0.25)])
def test_fuse_v_max_of_the_bank_read_is_the_larger_of_either_sign(corner, expected):
    peak = figure("bank_path", "bank_read", corner, "fuse_v_max", corners=BANK_CORNERS)
    assert peak == pytest.approx(expected, abs=1e-4)


# At tt_abort each stand-in has a node with no solution after 1 us or 1.5 us.
@pytest.mark.parametrize("config, bench", [("read_path", "readout"), ("bank_path", "bank_read")])
def test_no_figure_when_the_transient_stops_short(config, bench):
    returncode, runs = simulate(config, bench, ("tt_abort",))
    text, printed = runs["tt_abort"]
    assert "the transient stopped at" in text
    assert "bit_errors" not in printed and "fuse_v_max" not in printed


# read_error bench
# The stand-in's outputs stay low while ibias carries under 5 uA.
ERROR_CORNERS = ("tt_27C_1v80", "tt_trip500_peak3")


def read_error_figure(corner, name):
    return figure("read_path", "read_error", corner, name, corners=ERROR_CORNERS)


@pytest.mark.parametrize("corner", ERROR_CORNERS)
def test_read_error_starved_is_high_without_bias(corner):
    assert read_error_figure(corner, "read_error_starved") == 1


@pytest.mark.parametrize("corner", ERROR_CORNERS)
def test_read_error_normal_is_low_with_bias(corner):
    assert read_error_figure(corner, "read_error_normal") == 0


@pytest.mark.parametrize("corner, errors", [("tt_27C_1v80", 0), ("tt_trip500_peak3", 3)])
def test_bit_errors_normal_counts_the_second_read(corner, errors):
    # At a 500 Ohm trip the three 1 kOhm fuses read 1.
    assert read_error_figure(corner, "bit_errors_normal") == errors


# Loop benches
# The loop gain also crosses 0 dB rising near 100 Hz, where the margin would be 269 deg.
def loop_gain(omega):
    s = 1j * omega
    return 100 * s * 16e-6 / (1 + s * 16e-6) / (1 + s * 160e-9) / (1 + s * 800e-12)


def expected_phase_margin():
    crossing = brentq(lambda omega: abs(loop_gain(omega)) - 1, 2 * math.pi * 1e5, 2 * math.pi * 1e10)
    gain = loop_gain(crossing)
    return 180 + math.degrees(math.atan2(gain.imag, gain.real))


@pytest.mark.parametrize("bench", ["loop", "loop_schematic"])
def test_pm_deg_at_the_falling_crossing(bench):
    margin = figure("loop", bench, "tt_27C_1v80", "pm_deg")
    assert margin == pytest.approx(expected_phase_margin(), abs=0.1)


@pytest.mark.parametrize("bench", ["loop", "loop_schematic"])
def test_pm_deg_is_not_printed_without_a_crossing(bench):
    # A loop gain of 0.5 at most never reaches 0 dB.
    _, runs = simulate("loop", bench, ("tt_gain_half",))
    log, printed = runs["tt_gain_half"]
    assert "No. of Data Rows" in log
    assert "pm_deg" not in printed


# Drawn-cell benches
def test_gain_db_at_the_first_point():
    gain = figure("cells", "cell_ota", "tt_27C_1v80", "gain_db")
    expected = 20 * math.log10(2000 / abs(1 + 2j * math.pi * 1 * 16e-6))
    assert gain == pytest.approx(expected, abs=0.01)


def test_offset_mv_is_bl_above_sref():
    assert figure("cells", "cell_clamp_pair", "tt_27C_1v80", "offset_mv") == pytest.approx(1.5, abs=1e-3)


def test_ratio_error_pct_of_fuse_over_reference():
    ratio = figure("cells", "cell_mirror", "tt_27C_1v80", "ratio_error_pct")
    assert ratio == pytest.approx(100 * (0.2575 / 0.25 - 1), abs=1e-3)


def test_r_kohm_leaves_out_the_switch():
    assert figure("cells", "cell_ref_res", "tt_27C_1v80", "r_kohm") == pytest.approx(2.4, abs=1e-4)


# The latch bench halves -6 to 6.2 uA 10 times around 95 uA.
LATCH_UA_STEP = 12.2 / 2 ** 10


def test_latch_offset_ua_is_the_fuse_less_the_reference_current():
    # The stand-in's q rises once the reference input exceeds the fuse input by 0.6 uA.
    offset = figure("cells", "cell_latch", "tt_27C_1v80", "latch_offset_ua")
    assert offset == pytest.approx(-0.6, abs=LATCH_UA_STEP / 2 + 1e-4)


# Trip split benches
# The latch bench halves -3 to 3.1 uA 10 times around 24 uA.
LATCH_CORNERS = ("tt_27C_1v80", "tt_offset_negative")
LATCH_STEP_PCT = 100 * 6.1e-6 / 2 ** 10 / 24e-6


@pytest.mark.parametrize("corner, offset_ua", [("tt_27C_1v80", 0.6), ("tt_offset_negative", -0.9)])
def test_latch_offset_pct_of_the_stand_in(corner, offset_ua):
    offset = figure("split", "split_latch", corner, "latch_offset_pct", corners=LATCH_CORNERS)
    assert offset == pytest.approx(100 * offset_ua / 24, abs=LATCH_STEP_PCT / 2 + 1e-4)


def test_bleed_error_pct_of_fuse_over_reference_leak():
    # bl leaks 10 uA and sref 7 uA, against 0.2 V across 2.5 kOhm.
    error = figure("split", "split_bleed", "tt_27C_1v80", "bleed_error_pct")
    assert error == pytest.approx(100 * (10 - 7) / 80, abs=1e-4)
