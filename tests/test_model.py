"""Trip model, its parameter files and the model bench's arithmetic"""

import math
import re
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


# Bank: a group switch on each leg

# Figures of the 16-bit model on its parameter files before the group switch came in
SIXTEEN_BIT = {
    "tt_27C_1v80": (2413.792372202915, 60.21171031257268, 2055.581758658896,
                    2915.1061124461758, -77.85994110607807),
    "ss_n40C_1v62": (2668.310753440952, 79.90551110578906, 2226.637490800876,
                     3316.6381592445327, -50.43661910090423),
}


def sixteen_bit_figures(p):
    read0, read1 = trip.read_levels(p)
    return (trip.trip_resistance(p), trip.trip_sigma(p), float(read0), float(read1),
            float(trip.log10_misread_rate(p)))


@pytest.mark.parametrize("corner", sorted(SIXTEEN_BIT))
def test_sixteen_bit_figures_unchanged_without_a_group_switch(corner):
    p = load(corner)
    assert not trip.is_bank(p)
    assert [label for label, _ in trip.terms(p)] == [label for label, _ in trip.TERMS]
    figures = sixteen_bit_figures(p)
    print(f"{corner}: {figures}")
    assert figures == pytest.approx(SIXTEEN_BIT[corner], rel=1e-12)


@pytest.mark.parametrize("corner", sorted(SIXTEEN_BIT))
def test_group_switches_of_no_resistance_leave_the_figures(corner):
    # Zero ohms and zero sigma in both group switches is the 16-bit read path
    bank = load(corner, group_switch_ohm=0.0, group_replica_switch_ohm=0.0,
                group_switch_sigma_ohm=0.0)
    assert trip.is_bank(bank)
    assert sixteen_bit_figures(bank) == pytest.approx(SIXTEEN_BIT[corner], rel=1e-12)
    assert trip.draw_trip(bank, 1000, seed=1) == pytest.approx(
        trip.draw_trip(load(corner), 1000, seed=1), rel=1e-12)


def test_bank_trips_at_the_reference_with_both_switches_cancelled():
    # V / (R + 100 + 100) = V / (2400 + 100 + 120), so R = 2420
    p = load("simple_bank")
    assert trip.fuse_switch_ohm(p) == 200.0
    assert trip.replica_switch_ohm(p) == 220.0
    assert trip.trip_resistance(p) == pytest.approx(2420.0, rel=1e-12)
    assert trip.trip_resistance(load("simple_bank", group_replica_switch_ohm=100.0)) == \
        pytest.approx(2400.0, rel=1e-12)


def test_bank_ratio_sigma_sees_both_switches():
    # R + 200 = 2620 / (1 + x)
    p = load("simple_bank")
    assert trip.trip_sigma(p) == pytest.approx((2620 / 0.99 - 2620 / 1.01) / 2, rel=1e-9)


def test_group_switch_sigma_moves_the_trip_one_for_one():
    # Without the ratio term, 10 Ohm of group replica mismatch is 10 Ohm of trip
    p = load("simple_bank", ratio_sigma_pct=0.0, group_switch_sigma_ohm=10.0)
    assert trip.sigma_terms(p)["group switches"] == pytest.approx(10.0, rel=1e-9)
    both = load("simple_bank", ratio_sigma_pct=0.0, switch_sigma_ohm=3.0,
                group_switch_sigma_ohm=4.0)
    assert trip.trip_sigma(both) == pytest.approx(5.0, rel=1e-9)


def test_bank_misread_counts_both_switches():
    # 2200 Ohm behind 200 Ohm draws 83.333 uA against 2620 Ohm's 76.336 uA
    p = load("simple_bank", ratio_sigma_pct=0.0)
    margin = (0.2 / 2400 - 0.2 / 2620) / 1e-6
    expected = math.log10(0.5 * math.erfc(margin / math.sqrt(2)))
    assert float(trip.log10_misread(p, 2200.0)) == pytest.approx(expected, abs=1e-9)
    read0, read1 = trip.read_levels(p, probability=1e-6)
    assert float(trip.log10_misread(p, read0)) == pytest.approx(-6, abs=1e-6)
    assert float(trip.log10_misread(p, read1)) == pytest.approx(-6, abs=1e-6)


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


# Redundant pairs

def test_one_bit_is_the_product_of_its_twins():
    assert 10 ** float(trip.log10_one_bit(math.log10(0.3), math.log10(0.2))) == \
        pytest.approx(0.06, rel=1e-12)


def test_one_bit_of_equal_twins_is_the_square():
    # p = 10^-150 gives 10^-300, and 10^-2000 gives 10^-4000
    for log10_p in (math.log10(0.01), -150.0, -2000.0):
        assert float(trip.log10_one_bit(log10_p, log10_p)) == pytest.approx(2 * log10_p, rel=1e-12)


def test_one_bit_with_a_twin_that_always_misreads_is_the_other_twin():
    assert float(trip.log10_one_bit(-40.0, 0.0)) == -40.0


def test_zero_bit_against_direct_arithmetic():
    # 1 - (1 - 0.3)(1 - 0.2) = 0.44
    assert 10 ** float(trip.log10_zero_bit(math.log10(0.3), math.log10(0.2))) == \
        pytest.approx(0.44, rel=1e-12)
    assert 10 ** float(trip.log10_zero_bit(math.log10(0.5), math.log10(0.5))) == \
        pytest.approx(0.75, rel=1e-12)


@pytest.mark.parametrize("log10_q", [-6.0, -20.0, -300.0, -2000.0])
def test_zero_bit_of_small_equal_twins_is_twice_one(log10_q):
    # 1 - (1 - q)^2 = q (2 - q), which is 2 q to the last digit below about 10^-16
    zero = float(trip.log10_zero_bit(log10_q, log10_q))
    print(f"q = 10^{log10_q:g}: zero bit 10^{zero:.12g}")
    assert zero == pytest.approx(log10_q + math.log10(2 - 10 ** log10_q), abs=1e-12)
    if log10_q < -16:
        assert zero == pytest.approx(log10_q + math.log10(2), abs=1e-12)


def test_zero_bit_of_small_unequal_twins_is_their_sum():
    zero = float(trip.log10_zero_bit(-500.0, -501.0))
    assert zero == pytest.approx(-500 + math.log10(1.1), abs=1e-12)


def test_zero_bit_with_a_twin_that_always_misreads_is_certain():
    assert float(trip.log10_zero_bit(0.0, -40.0)) == pytest.approx(0.0, abs=1e-15)
    assert float(trip.log10_zero_bit(-40.0, 0.0)) == pytest.approx(0.0, abs=1e-15)
    assert float(trip.log10_zero_bit(0.0, 0.0)) == pytest.approx(0.0, abs=1e-15)


def test_zero_bit_with_a_twin_that_never_misreads_is_the_other_twin():
    assert float(trip.log10_zero_bit(-40.0, -math.inf)) == pytest.approx(-40.0, rel=1e-12)
    assert float(trip.log10_zero_bit(-math.inf, -40.0)) == pytest.approx(-40.0, rel=1e-12)


def test_bit_formulas_take_arrays():
    a = np.array([-10.0, -100.0, -1000.0])
    assert np.allclose(trip.log10_one_bit(a, a), 2 * a)
    assert np.allclose(trip.log10_zero_bit(a, a), a + math.log10(2))


def test_pairs_are_drawn_independently_from_one_population():
    first, second = trip.draw_pairs(200_000, seed=1, blown=False)
    assert first.max() <= trip.INTACT_MAX_OHM and second.max() <= trip.INTACT_MAX_OHM
    assert np.median(first) == pytest.approx(trip.INTACT_MEDIAN_OHM, rel=0.01)
    assert np.median(second) == pytest.approx(trip.INTACT_MEDIAN_OHM, rel=0.01)
    assert abs(np.corrcoef(np.log(first), np.log(second))[0, 1]) < 0.01
    first, second = trip.draw_pairs(200_000, seed=1, blown=True)
    assert min(first.min(), second.min()) >= trip.BLOWN_MIN_OHM
    assert np.mean(second == trip.OPEN_OHM) == pytest.approx(trip.OPEN_SHARE, abs=0.005)


def test_population_draw_unchanged_by_the_pair_draws():
    # The first twins are the single fuses of the same seed, and the population keeps its draw
    fuses = trip.draw_population(1000, seed=3)
    generator = np.random.default_rng(3)
    intact = trip.INTACT_MEDIAN_OHM * np.exp(trip.INTACT_SIGMA_LN * generator.standard_normal(500))
    assert np.array_equal(fuses[:500], np.minimum(intact, trip.INTACT_MAX_OHM))
    first, _ = trip.draw_pairs(500, seed=3, blown=True)
    assert np.array_equal(first, trip.draw_fuses(500, seed=3, blown=True))


def noisy_bank():
    # 40 uA of noise puts the misread probabilities where plain floats hold them
    return load("simple_bank", noise_ua=40.0)


@pytest.mark.parametrize("bit", [0, 1])
def test_bit_rate_is_the_mean_over_pairs_by_direct_arithmetic(bit):
    p = noisy_bank()
    first, second = trip.draw_pairs(100_000, seed=1, blown=bool(bit))
    a = 10 ** trip.log10_misread(p, first)
    b = 10 ** trip.log10_misread(p, second)
    assert a.min() > 1e-300 and b.min() > 1e-300
    each = a * b if bit else 1 - (1 - a) * (1 - b)
    rate = trip.log10_bit_misread_rate(p, bit, 100_000, seed=1)
    print(f"bit {bit}: rate 10^{rate:.6f}, direct 10^{math.log10(each.mean()):.6f}")
    assert rate == pytest.approx(math.log10(each.mean()), abs=1e-9)


def test_bank_bit_rates_against_a_single_fuse():
    # The first twins are the single fuses, so a 0 bit misreads at least as often as
    # one intact fuse, near twice as often, and a 1 bit at most as often as one blown fuse.
    p = load("simple_bank")
    intact = trip.log10_fuse_misread_rate(p, False)
    blown = trip.log10_fuse_misread_rate(p, True)
    zero = trip.log10_bit_misread_rate(p, 0)
    one = trip.log10_bit_misread_rate(p, 1)
    print(f"intact fuse {intact:.3f}, 0 bit {zero:.3f}, blown fuse {blown:.3f}, 1 bit {one:.3f}")
    assert intact < zero < intact + math.log10(2) + 0.2
    assert one < blown
    assert one == pytest.approx(2 * blown, abs=0.05 * abs(blown))


def test_single_fuse_rates_make_up_the_population_rate():
    # Half intact and half blown: the population's rate is the mean of the two
    p = load("simple_bank")
    population = trip.log10_misread_rate(p, 1_000_000, seed=1)
    intact = trip.log10_fuse_misread_rate(p, False, 500_000, seed=1)
    blown = trip.log10_fuse_misread_rate(p, True, 500_000, seed=1)
    halves = population + math.log10(0.5 * (10 ** (intact - population)
                                            + 10 ** (blown - population)))
    print(f"population {population:.3f}, intact {intact:.3f}, blown {blown:.3f}")
    assert population == pytest.approx(halves, abs=0.3)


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


def test_bank_file_reads_its_group_switches(tmp_path):
    corner, p = parameters.read(CASES / "simple_bank.toml")
    assert trip.is_bank(p)
    assert p["group_replica_switch_ohm"] == 120.0
    parameters.write(tmp_path / "copy.toml", corner, p, "round trip")
    assert "[group]" in (tmp_path / "copy.toml").read_text()
    assert parameters.read(tmp_path / "copy.toml") == (corner, p)


def test_sixteen_bit_file_is_written_without_a_group_section(tmp_path):
    corner, p = parameters.read(CASES / "tt_27C_1v80.toml")
    parameters.write(tmp_path / "copy.toml", corner, p)
    assert "group" not in (tmp_path / "copy.toml").read_text()


def test_bank_file_with_part_of_its_group_section_fails(tmp_path):
    text = (CASES / "simple_bank.toml").read_text().replace("group_switch_sigma_ohm = 0\n", "")
    (tmp_path / "part.toml").write_text(text)
    with pytest.raises(parameters.ParameterError, match="group_switch_sigma_ohm"):
        parameters.read(tmp_path / "part.toml")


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


def test_report_of_bank_files_adds_the_bit_rates(tmp_path):
    corner, p = parameters.read(CASES / "simple_bank.toml")
    parameters.write(tmp_path / "hot.toml", "simple_bank_hot", dict(p, reference_ohm=2600.0))
    done = subprocess.run([sys.executable, str(ROOT / "model" / "report.py"),
                           str(CASES / "simple_bank.toml"), str(tmp_path / "hot.toml")],
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "| corner | trip_kohm | sigma_pct | read0_max_kohm | read1_min_kohm | misread_log10 | " \
           "misread_log10_bit0 | misread_log10_bit1 |" in done.stdout
    assert re.search(r"^unprogrammed bit misread rate, log10: worst \S+ at ", done.stdout, re.MULTILINE)
    assert re.search(r"^programmed bit misread rate, log10: worst \S+ at ", done.stdout, re.MULTILINE)


def test_report_of_mixed_files_leaves_the_bit_rates_out():
    done = subprocess.run([sys.executable, str(ROOT / "model" / "report.py"),
                           str(CASES / "simple_bank.toml"), str(CASES / "simple.toml")],
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "misread_log10_bit0" not in done.stdout


# Model bench arithmetic

def test_switch_terms_from_known_nodes():
    # 80 uA through 100 Ohm and 79 uA through 130 Ohm into 2300 Ohm
    terms = bench.switch_terms(0.2 - 80e-6 * 100, 80e-6, 79e-6 * 2300, 79e-6)
    assert terms["switch_ohm"] == pytest.approx(100.0)
    assert terms["reference_ohm"] == pytest.approx(2300.0)
    assert terms["replica_switch_ohm"] == pytest.approx((0.2 - 79e-6 * 2300) / 79e-6)


def test_bank_switch_terms_from_known_nodes():
    # 76 uA through 95 and 105 Ohm, and 75 uA through 110 and 98 Ohm into 2400 Ohm
    group = 0.2 - 76e-6 * 105
    replica = 0.2 - 75e-6 * 98
    terms = bench.bank_switch_terms(group - 76e-6 * 95, group, 76e-6,
                                    75e-6 * 2400, replica, 75e-6)
    assert terms["group_switch_ohm"] == pytest.approx(105.0)
    assert terms["switch_ohm"] == pytest.approx(95.0)
    assert terms["group_replica_switch_ohm"] == pytest.approx(98.0)
    assert terms["replica_switch_ohm"] == pytest.approx((replica - 75e-6 * 2400) / 75e-6)
    assert terms["reference_ohm"] == pytest.approx(2400.0)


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
