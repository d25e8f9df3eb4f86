"""Bench measurements on short runs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spice_deck  # noqa: E402

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests"


def test_trip_bisection_repeats_within_a_sample():
    """Two bisections in one session of one mismatch sample must agree."""
    figures = spice_deck.run("trip", "tt_27C_1v80", BUILD / "trip_repeat", seed=7,
                             params={"passes": 2})
    print(figures)
    assert "trip_kohm" in figures and "trip_repeat_kohm" in figures
    assert figures["trip_repeat_kohm"] == pytest.approx(figures["trip_kohm"], abs=1e-6)


def test_read_time_follows_the_strobe():
    """Moving the strobe 10 ns later must move read_ns 10 ns later."""
    early = spice_deck.run("bitread", "tt_27C_1v80", BUILD / "bitread_early",
                           params={"rfuse": 5000})
    late = spice_deck.run("bitread", "tt_27C_1v80", BUILD / "bitread_late",
                          params={"rfuse": 5000, "strobe_shift": "10n"})
    print(early, late)
    assert late["read_ns"] - early["read_ns"] == pytest.approx(10, abs=0.5)

