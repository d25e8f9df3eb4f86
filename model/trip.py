"""Trip resistance and misread model"""

import math

import numpy as np
from scipy.special import log_ndtr, ndtri

MICRO = 1e-6

# Fuse population
# Intact fuses are log-normal around 150 Ohm and never above 1 kOhm; blown fuses are
# log-uniform from 5 kOhm to 1 MOhm, and a fifth of them are open.
INTACT_MEDIAN_OHM = 150.0
INTACT_SIGMA_LN = 0.6
INTACT_MAX_OHM = 1000.0
BLOWN_MIN_OHM = 5000.0
BLOWN_MAX_OHM = 1e6
OPEN_SHARE = 0.2
OPEN_OHM = 1e12

# Misread probability that sets the guaranteed read levels
GUARD_PROBABILITY = 1e-9

# Mismatch terms: name, sigma entry, and the nominal entry that it moves
TERMS = [
    ("mirror ratio", "ratio_sigma_pct"),
    ("clamp pair offset", "clamp_offset_sigma_mv"),
    ("bleeds", "bleed_sigma_ua"),
    ("keep-alive sinks", "keepalive_sigma_ua"),
    ("latch offset", "latch_offset_sigma_ua"),
    ("reference resistor", "reference_sigma_pct"),
    ("switches", "switch_sigma_ohm"),
]

# The bank's group switches, in series with the fuse switch and its replica
GROUP_TERMS = [
    ("group switches", "group_switch_sigma_ohm"),
]

# Terms drawn from the same devices: the two sigma entries and their correlation
# The mirror's threshold mismatch moves both the slope and the intercept of its two-point
# fit, so its ratio and keep-alive terms are strongly correlated.
CORRELATED = [
    ("ratio_sigma_pct", "keepalive_sigma_ua", "mirror_correlation"),
]


def is_bank(p):
    """True for the bank's parameters, which hold a group switch on each leg."""
    return "group_switch_ohm" in p


def terms(p):
    """Mismatch terms of the parameters: the group switches' only in the bank."""
    return TERMS + GROUP_TERMS if is_bank(p) else TERMS


def fuse_switch_ohm(p):
    """Switch resistance in series with the fuse, the group switch included in the bank."""
    return p["switch_ohm"] + p.get("group_switch_ohm", 0.0)


def replica_switch_ohm(p):
    """Switch resistance in series with the reference resistor, both replicas in the bank."""
    return p["replica_switch_ohm"] + p.get("group_replica_switch_ohm", 0.0)


def trip_resistance(p, ratio=0.0, clamp_mv=0.0, bleed_ua=0.0, keepalive_ua=0.0,
                    latch_ua=0.0, reference=0.0, switch_ohm=0.0, group_switch_ohm=0.0):
    """Fuse resistance at which the two latch inputs carry equal current.

    The keyword arguments are mismatch deviations (scalars or arrays): a relative change
    of k_r / k_f and of R_ref, a drop of V_r against V_bl, extra current on the reference
    side's bleed and keep-alive sink, extra latch offset, and extra resistance of the
    replica switch and of the group replica switch.

        k_f (V_bl / (R_trip + R_sw + R_gsw) + I_bf + I_kf)
            = k_r (V_r / (R_ref + R_swr + R_gswr) + I_br + I_kr) + I_os

    R_gsw and R_gswr are the bank's group switch and group replica switch. The 16-bit
    macro has neither, and its parameters leave them out.
    """
    k_f = p["fuse_ratio"]
    k_r = p["reference_ratio"] * (1.0 + ratio)
    v_bl = p["bitline_v"]
    v_r = p["replica_v"] - clamp_mv * 1e-3
    r_ref = p["reference_ohm"] * (1.0 + reference)
    r_swr = p["replica_switch_ohm"] + switch_ohm
    if is_bank(p):
        r_swr = r_swr + p["group_replica_switch_ohm"] + group_switch_ohm
    r_sw = fuse_switch_ohm(p)
    i_bf = p["fuse_bleed_ua"] * MICRO
    i_kf = p["fuse_keepalive_ua"] * MICRO
    i_br = (p["reference_bleed_ua"] + bleed_ua) * MICRO
    i_kr = (p["reference_keepalive_ua"] + keepalive_ua) * MICRO
    i_os = (p["latch_offset_ua"] + latch_ua) * MICRO

    reference_input = k_r * (v_r / (r_ref + r_swr) + i_br + i_kr) + i_os
    fuse_current = reference_input / k_f - i_bf - i_kf
    return v_bl / fuse_current - r_sw


def _deviation(name, sigma):
    """Keyword argument of trip_resistance for one mismatch term at the given sigma."""
    return {
        "ratio_sigma_pct": {"ratio": sigma / 100.0},
        "clamp_offset_sigma_mv": {"clamp_mv": sigma},
        "bleed_sigma_ua": {"bleed_ua": sigma},
        "keepalive_sigma_ua": {"keepalive_ua": sigma},
        "latch_offset_sigma_ua": {"latch_ua": sigma},
        "reference_sigma_pct": {"reference": sigma / 100.0},
        "switch_sigma_ohm": {"switch_ohm": sigma},
        "group_switch_sigma_ohm": {"group_switch_ohm": sigma},
    }[name]


def signed_terms(p):
    """One sigma of trip resistance from each mismatch term in Ohm, signed, by central difference."""
    signed = {}
    for _, name in terms(p):
        sigma = p[name]
        if sigma == 0.0:
            signed[name] = 0.0
            continue
        high = trip_resistance(p, **_deviation(name, sigma))
        low = trip_resistance(p, **_deviation(name, -sigma))
        signed[name] = (high - low) / 2.0
    return signed


def sigma_terms(p):
    """One sigma of trip resistance from each mismatch term, in Ohm, by label."""
    signed = signed_terms(p)
    return {label: abs(signed[name]) for label, name in terms(p)}


def joint_terms(p):
    """One sigma of trip resistance from each correlated pair of terms together, in Ohm."""
    signed = signed_terms(p)
    labels = {name: label for label, name in terms(p)}
    joint = {}
    for first, second, correlation in CORRELATED:
        variance = (signed[first] ** 2 + signed[second] ** 2
                    + 2 * p[correlation] * signed[first] * signed[second])
        joint[f"{labels[first]} with {labels[second]}"] = math.sqrt(max(variance, 0.0))
    return joint


def trip_sigma(p):
    """One sigma of trip resistance in Ohm, the terms independent except the correlated pairs."""
    signed = signed_terms(p)
    variance = sum(value ** 2 for value in signed.values())
    for first, second, correlation in CORRELATED:
        variance += 2 * p[correlation] * signed[first] * signed[second]
    return math.sqrt(max(variance, 0.0))


def draw_trip(p, count, seed):
    """Trip resistance of count dice, every term drawn from its own normal distribution.

    The second term of a correlated pair mixes in the first term's draw.
    """
    generator = np.random.default_rng(seed)
    normals = {name: generator.standard_normal(count) for _, name in terms(p)}
    for first, second, correlation in CORRELATED:
        rho = p[correlation]
        normals[second] = rho * normals[first] + math.sqrt(1.0 - rho ** 2) * normals[second]
    deviations = {}
    for _, name in terms(p):
        (key, scale), = _deviation(name, p[name]).items()
        deviations[key] = normals[name] * scale
    return trip_resistance(p, **deviations)


def fuse_current(p, r_fuse):
    """Fuse leg current in A for a fuse of r_fuse Ohm."""
    return p["bitline_v"] / (np.asarray(r_fuse, dtype=float) + fuse_switch_ohm(p))


def current_sigma(p):
    """One sigma of the decision, referred to the fuse current, in A: mismatch and noise."""
    trip = trip_resistance(p)
    slope = p["bitline_v"] / (trip + fuse_switch_ohm(p)) ** 2
    mismatch = slope * trip_sigma(p)
    return math.hypot(mismatch, p["noise_ua"] * MICRO)


def log10_misread(p, r_fuse, noise_only=False):
    """log10 of the probability that a fuse of r_fuse Ohm reads the wrong way.

    A fuse below the trip must read 0 and one above it must read 1; the decision is
    a normal variable in fuse current around the nominal trip current.
    """
    trip_current = fuse_current(p, trip_resistance(p))
    if noise_only:
        sigma = p["noise_ua"] * MICRO
    else:
        sigma = current_sigma(p)
    margin = np.abs(fuse_current(p, r_fuse) - trip_current) / sigma
    return log_ndtr(-margin) / math.log(10.0)


def read_levels(p, probability=GUARD_PROBABILITY):
    """Largest fuse that reads 0 and smallest that reads 1, each with the given misread probability."""
    z = -float(ndtri(probability))
    trip_current = fuse_current(p, trip_resistance(p))
    sigma = current_sigma(p)
    read0 = p["bitline_v"] / (trip_current + z * sigma) - fuse_switch_ohm(p)
    low_current = trip_current - z * sigma
    read1 = math.inf if low_current <= 0 else p["bitline_v"] / low_current - fuse_switch_ohm(p)
    return read0, read1


def _intact(generator, count):
    r_intact = INTACT_MEDIAN_OHM * np.exp(INTACT_SIGMA_LN * generator.standard_normal(count))
    return np.minimum(r_intact, INTACT_MAX_OHM)


def _blown(generator, count):
    r_blown = np.exp(generator.uniform(math.log(BLOWN_MIN_OHM), math.log(BLOWN_MAX_OHM), count))
    r_blown[generator.uniform(size=count) < OPEN_SHARE] = OPEN_OHM
    return r_blown


def draw_population(count, seed):
    """Fuse resistances of a bank population, half intact and half blown."""
    generator = np.random.default_rng(seed)
    intact = count // 2
    blown = count - intact
    r_intact = _intact(generator, intact)
    r_blown = _blown(generator, blown)
    return np.concatenate([r_intact, r_blown])


def draw_fuses(count, seed, blown):
    """Fuse resistances of count fuses, all blown or all intact."""
    generator = np.random.default_rng(seed)
    return _blown(generator, count) if blown else _intact(generator, count)


def draw_pairs(count, seed, blown):
    """Twin resistances of count redundant pairs, both blown or both intact.

    The twins of a pair are drawn independently of each other.
    """
    generator = np.random.default_rng(seed)
    draw = _blown if blown else _intact
    return draw(generator, count), draw(generator, count)


def _log10_mean(log10_each):
    """log10 of the mean of probabilities given as log10, without underflow."""
    natural = log10_each * math.log(10.0)
    peak = natural.max()
    return (peak + math.log(np.mean(np.exp(natural - peak)))) / math.log(10.0)


def log10_misread_rate(p, count=1_000_000, seed=1):
    """log10 of the mean misread probability over a drawn fuse population."""
    return _log10_mean(log10_misread(p, draw_population(count, seed)))


def log10_fuse_misread_rate(p, blown, count=1_000_000, seed=1):
    """log10 of the mean misread probability of a single fuse, blown or intact."""
    return _log10_mean(log10_misread(p, draw_fuses(count, seed, blown)))


# Redundant pairs
# A bit reads 1 if either twin reads 1. The twins' decisions are taken as independent.
# That holds for noise and the switches, but the mismatch of the rest of the read path
# is common to both twins of a die.

def log10_one_bit(log10_p_a, log10_p_b):
    """log10 of the misread probability of a programmed bit, p_a p_b.

    Both twins are blown, and the bit misreads only if both read 0; p_a and p_b are
    the twins' own misread probabilities, given as log10.
    """
    return np.asarray(log10_p_a, dtype=float) + np.asarray(log10_p_b, dtype=float)


def log10_zero_bit(log10_q_a, log10_q_b):
    """log10 of the misread probability of an unprogrammed bit, 1 - (1 - q_a)(1 - q_b).

    Both twins are intact, and the bit misreads if either reads 1; q_a and q_b are the
    twins' own misread probabilities, given as log10. The sum is taken as
    q_a + (1 - q_a) q_b in natural logs, so that it keeps its precision where q is tiny.
    """
    ln_a = np.asarray(log10_q_a, dtype=float) * math.log(10.0)
    ln_b = np.asarray(log10_q_b, dtype=float) * math.log(10.0)
    with np.errstate(divide="ignore"):
        ln_rest = np.log1p(-np.exp(ln_a))
    return np.logaddexp(ln_a, ln_b + ln_rest) / math.log(10.0)


def log10_bit_misread_rate(p, bit, count=1_000_000, seed=1):
    """log10 of the mean misread probability of a bit of value bit over drawn twin pairs."""
    first, second = draw_pairs(count, seed, blown=bool(bit))
    log10_first = log10_misread(p, first)
    log10_second = log10_misread(p, second)
    if bit:
        return _log10_mean(log10_one_bit(log10_first, log10_second))
    return _log10_mean(log10_zero_bit(log10_first, log10_second))
