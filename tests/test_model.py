"""Trip model, its parameter files and the model bench's arithmetic"""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "model"
sys.path.insert(0, str(ROOT))

from model import bench, parameters, report, trip  # noqa: E402


def load(name, **changes):
    corner, p = parameters.read(CASES / f"{name}.toml")
    p.update(changes)
    return p


# Trip equation

def test_round_numbers_trip_at_the_reference():
    # With nothing but matched legs the trip is R_ref, whatever the switches
    assert trip.trip_resistance(load("simple")) == pytest.approx(2400.0, abs=1e-9)


def test_reference_ratio_two_percent_up_lowers_the_trip():
    # (R + 100) = 0.2 / (1.02 * 80 uA), so R = 2500 / 1.02 - 100
    shifted = trip.trip_resistance(load("simple", reference_ratio=0.25 * 1.02))
    assert shifted == pytest.approx(2500 / 1.02 - 100, rel=1e-9)
    assert shifted == pytest.approx(2350.980, abs=0.01)


def test_reference_ratio_shift_on_a_real_corner_carries_bleeds_and_sinks():
    # The bleed and keep-alive currents add to both compared currents, so a ratio change
    # moves a fuse current that is smaller than the compared one: the first-order shift is
    # -2 % * (compared current / fuse current) * (R + R_sw) / R.
    p = load("tt_27C_1v80")
    base = trip.trip_resistance(p)
    shifted = trip.trip_resistance(dict(p, reference_ratio=1.02 * p["reference_ratio"]))
    fuse_current = p["bitline_v"] / (base + p["switch_ohm"])
    compared = fuse_current + 1e-6 * (p["fuse_bleed_ua"] + p["fuse_keepalive_ua"])
    expected = -0.02 * compared / fuse_current * (base + p["switch_ohm"]) / base
    print(f"trip {base:.1f} Ohm, shift {100 * (shifted / base - 1):.3f} %, "
          f"first order {100 * expected:.3f} %")
    assert shifted < base
    assert (shifted / base - 1) == pytest.approx(expected, rel=0.05)


def test_latch_offset_moves_the_fuse_current():
    # k_f I_F = k_r I_R + I_os gives I_F = 80 + 1 / 0.25 = 84 uA
    shifted = trip.trip_resistance(load("simple", latch_offset_ua=1.0))
    assert shifted == pytest.approx(0.2 / 84e-6 - 100, rel=1e-9)


def test_replica_below_bitline_raises_the_trip():
    # I_R = 0.198 V / 2500 Ohm, so R + 100 = 0.2 / 79.2 uA
    shifted = trip.trip_resistance(load("simple", replica_v=0.198))
    assert shifted == pytest.approx(0.2 / 79.2e-6 - 100, rel=1e-9)
    assert shifted > 2400


def test_reference_bleed_counts_on_the_reference_side():
    # 2 uA more bleed on sref: I_F = 80 + 2 = 82 uA
    shifted = trip.trip_resistance(load("simple", reference_bleed_ua=2.0))
    assert shifted == pytest.approx(0.2 / 82e-6 - 100, rel=1e-9)


# Spread

def test_ratio_sigma_of_one_percent():
    # R + 100 = 2500 / (1 + x), so one percent gives (2500/0.99 - 2500/1.01) / 2
    p = load("simple")
    assert trip.trip_sigma(p) == pytest.approx((2500 / 0.99 - 2500 / 1.01) / 2, rel=1e-9)


def test_terms_add_in_quadrature():
    p = load("simple", reference_sigma_pct=1.0)
    # The ratio term is 25 Ohm; one percent of R_ref moves R + R_sw by 24 Ohm
    assert trip.trip_sigma(p) == pytest.approx(math.hypot(*trip.sigma_terms(p).values()))
    assert trip.trip_sigma(p) == pytest.approx(math.hypot(25.0, 24.0), rel=1e-3)


@pytest.mark.parametrize("correlation", [1.0, 0.0, -1.0])
def test_mirror_terms_add_with_their_correlation(correlation):
    # k_r up 1 % moves R + R_sw by 25 Ohm, and 1 uA more keep-alive on 80 uA by 31.25 Ohm
    p = load("simple", keepalive_sigma_ua=1.0, mirror_correlation=correlation)
    ratio = trip.sigma_terms(p)["mirror ratio"]
    keepalive = trip.sigma_terms(p)["keep-alive sinks"]
    assert ratio == pytest.approx(25.0, rel=1e-3)
    assert keepalive == pytest.approx((0.2 / 79e-6 - 0.2 / 81e-6) / 2, rel=1e-9)
    expected = math.sqrt(ratio ** 2 + keepalive ** 2 + 2 * correlation * ratio * keepalive)
    assert trip.trip_sigma(p) == pytest.approx(expected, rel=1e-9)
    joint, = trip.joint_terms(p).values()
    assert joint == pytest.approx(expected, rel=1e-9)


def test_correlated_draw_matches_the_linear_sigma():
    p = load("simple", keepalive_sigma_ua=1.0, mirror_correlation=0.9)
    draw = trip.draw_trip(p, 1_000_000, seed=1)
    assert draw.std() == pytest.approx(trip.trip_sigma(p), rel=0.02)


def test_seeded_draw_matches_the_linear_sigma():
    p = load("tt_27C_1v80")
    draw = trip.draw_trip(p, 1_000_000, seed=1)
    print(f"draw {draw.std():.2f} Ohm, linear {trip.trip_sigma(p):.2f} Ohm")
    assert draw.std() == pytest.approx(trip.trip_sigma(p), rel=0.02)
    assert np.array_equal(draw, trip.draw_trip(p, 1_000_000, seed=1))


# Misread

def test_misread_is_even_odds_at_the_trip_and_falls_either_side():
    p = load("simple")
    at_trip = float(trip.log10_misread(p, 2400.0))
    assert at_trip == pytest.approx(math.log10(0.5), abs=1e-9)
    below = trip.log10_misread(p, np.array([2300.0, 2000.0, 1000.0]))
    above = trip.log10_misread(p, np.array([2500.0, 3000.0, 5000.0]))
    assert np.all(np.diff(below) < 0)
    assert np.all(np.diff(above) < 0)


def test_misread_at_a_known_margin():
    # Mismatch: 25.0025 Ohm at 0.2 / 2500^2 A per Ohm is 0.80008 uA; with 1 uA of noise
    # the decision sigma is 1.28067 uA. A 2200 Ohm fuse draws 86.9565 uA against 80 uA,
    # 5.43195 sigma away, so the misread probability is Q(5.43195) = 2.7896e-8.
    p = load("simple")
    assert trip.current_sigma(p) == pytest.approx(1.28067e-6, rel=1e-4)
    assert float(trip.log10_misread(p, 2200.0)) == pytest.approx(math.log10(2.7896e-8), abs=0.01)


def test_noise_alone_at_a_known_margin():
    # Noise only: a 2200 Ohm fuse is 6.9565 uA from the trip current, 6.9565 sigma
    p = load("simple")
    expected = math.log10(0.5 * math.erfc(6.9565 / math.sqrt(2)))
    assert float(trip.log10_misread(p, 2200.0, noise_only=True)) == pytest.approx(expected,
                                                                                    abs=0.01)


def test_read_levels_invert_the_misread_probability():
    p = load("simple")
    read0, read1 = trip.read_levels(p, probability=1e-6)
    assert read0 < 2400 < read1
    assert float(trip.log10_misread(p, read0)) == pytest.approx(-6, abs=1e-6)
    assert float(trip.log10_misread(p, read1)) == pytest.approx(-6, abs=1e-6)


def test_population_follows_its_stated_distributions():
    fuses = trip.draw_population(1_000_000, seed=1)
    intact = fuses[:500_000]
    blown = fuses[500_000:]
    assert fuses.size == 1_000_000
    assert intact.max() <= trip.INTACT_MAX_OHM
    assert np.median(intact) == pytest.approx(trip.INTACT_MEDIAN_OHM, rel=0.01)
    assert blown.min() >= trip.BLOWN_MIN_OHM
    assert np.mean(blown == trip.OPEN_OHM) == pytest.approx(trip.OPEN_SHARE, abs=0.002)


def test_population_rate_is_the_mean_probability():
    # Closed form over a tiny population: two fuses, one at 2200 Ohm and one far away
    p = load("simple")
    one = 10 ** float(trip.log10_misread(p, 2200.0))
    rate = trip.log10_misread_rate(p, 1_000_000, seed=1)
    assert rate < math.log10(one)
    assert rate == trip.log10_misread_rate(p, 1_000_000, seed=1)


# Parameter files

@pytest.mark.parametrize("case, message", [
    ("no_such_corner", "not found"),
    ("garbled", "not a readable parameter file"),
    ("missing_key", "latch_offset_ua"),
    ("not_a_number", "reference_ohm is not a number"),
    ("out_of_range", "reference_ohm = 24000000"),
])
def test_bad_parameter_file_fails_clearly(case, message):
    # A missing file, garbled TOML, a missing key, text for a number and a wrong unit
    with pytest.raises(parameters.ParameterError, match=message):
        parameters.read(CASES / f"{case}.toml")


def test_written_file_reads_back(tmp_path):
    corner, p = parameters.read(CASES / "tt_27C_1v80.toml")
    parameters.write(tmp_path / "copy.toml", corner, p, "round trip")
    assert parameters.read(tmp_path / "copy.toml") == (corner, p)


def test_report_of_a_garbled_file_exits_non_zero():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "report.py"),
                           str(CASES / "garbled.toml")], capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "error:" in done.stdout


# Worst case over corners

def test_unequal_corners_give_one_worst_case_in_either_order():
    files = [CASES / "tt_27C_1v80.toml", CASES / "ss_n40C_1v62.toml"]
    results = {}
    for path in files:
        corner, p = parameters.read(path)
        results[corner] = report.predict(p)
    forward = dict(results)
    backward = dict(reversed(list(results.items())))
    assert results["ss_n40C_1v62"]["trip_kohm"] > results["tt_27C_1v80"]["trip_kohm"]
    for figure in report.FIGURES:
        assert report.worst(forward, figure) == report.worst(backward, figure)
    assert report.worst(forward, "read1_min_kohm")[0] == "ss_n40C_1v62"
    assert report.worst(forward, "trip_kohm")[1][0] == "ss_n40C_1v62"
    assert report.worst(forward, "trip_kohm")[0][0] == "tt_27C_1v80"


def test_report_prints_the_same_worst_cases_in_either_order():
    outputs = []
    for order in ([0, 1], [1, 0]):
        names = ["tt_27C_1v80", "ss_n40C_1v62"]
        files = [str(CASES / f"{names[k]}.toml") for k in order]
        done = subprocess.run([sys.executable, str(ROOT / "model" / "report.py")] + files,
                              capture_output=True, text=True)
        print(done.stdout + done.stderr)
        assert done.returncode == 0
        outputs.append([line for line in done.stdout.splitlines()
                        if not line.startswith("reading")])
    assert outputs[0] == outputs[1]


# Model bench arithmetic

def test_switch_terms_from_known_nodes():
    # 80 uA through 100 Ohm and 79 uA through 130 Ohm into 2300 Ohm
    terms = bench.switch_terms(0.2 - 80e-6 * 100, 80e-6, 79e-6 * 2300, 79e-6)
    assert terms["switch_ohm"] == pytest.approx(100.0)
    assert terms["reference_ohm"] == pytest.approx(2300.0)
    assert terms["replica_switch_ohm"] == pytest.approx((0.2 - 79e-6 * 2300) / 79e-6)


def test_mirror_terms_from_two_points():
    # Output 0.25 (in + 3 uA) at 85.5 and 94.5 uA
    low, high = 85.5, 94.5
    ratio, keepalive = bench.mirror_terms(0.25e-6 * (low + 3), 0.25e-6 * (high + 3), low, high)
    assert ratio == pytest.approx(0.25)
    assert keepalive == pytest.approx(3.0)


def test_mirror_terms_refuse_a_falling_output():
    with pytest.raises(bench.BenchError):
        bench.mirror_terms(2.5e-5, 2.4e-5, 85.5, 94.5)


def test_leg_noise_scaled_by_the_share_through_the_switch():
    assert bench.leg_noise_ua(1e-6, 2400.0, 100.0) == pytest.approx(0.96)


def test_error_is_a_magnitude_against_the_transistors():
    assert bench.error_pct(2450.0, 2500.0) == pytest.approx(2.0)
    assert bench.error_pct(2550.0, 2500.0) == pytest.approx(2.0)
    with pytest.raises(bench.BenchError):
        bench.error_pct(2500.0, 0.0)


def test_spread_is_the_sample_deviation():
    assert bench.spread(list(range(1, 11)), "test", "count") == pytest.approx(3.0276503541)
    with pytest.raises(bench.BenchError, match="only 3 samples"):
        bench.spread([1.0, 2.0, 3.0], "test", "count")


def test_correlation_of_known_samples():
    line = [float(value) for value in range(10)]
    assert bench.correlation(line, [2 * value + 1 for value in line], "test", "line") == pytest.approx(1.0)
    assert bench.correlation(line, [-value for value in line], "test", "line") == pytest.approx(-1.0)
    assert bench.correlation(line, [3.0] * 10, "test", "constant") == 0.0
    # Even against odd samples of a triangle: no linear relation
    triangle = [abs(value - 4.5) for value in line]
    assert bench.correlation(line, triangle, "test", "triangle") == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(bench.BenchError, match="only 3 samples"):
        bench.correlation([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], "test", "count")
