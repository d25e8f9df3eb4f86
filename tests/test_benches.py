"""Bench measurements on short runs"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import spice_deck  # noqa: E402

BUILD = Path(__file__).resolve().parents[1] / "build" / "tests"


def test_read_time_follows_the_strobe():
    """Moving the strobe 10 ns later must move read_ns 10 ns later."""
    early = spice_deck.run("bitread", "tt_27C_1v80", BUILD / "bitread_early",
                           params={"rfuse": 5000})
    late = spice_deck.run("bitread", "tt_27C_1v80", BUILD / "bitread_late",
                          params={"rfuse": 5000, "strobe_shift": "10n"})
    print(early, late)
    assert late["read_ns"] - early["read_ns"] == pytest.approx(10, abs=0.5)
