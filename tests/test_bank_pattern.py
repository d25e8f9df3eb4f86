"""Fuse pattern of the bank's read benches"""

import importlib.util
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
_spec = importlib.util.spec_from_file_location("bank_pattern", ROOT / "scripts" / "bank_pattern.py")
bank_pattern = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bank_pattern)


def test_fuse_files_are_the_generator_output():
    ohms, _ = bank_pattern.pattern()
    assert (ROOT / "benches" / "bank" / "pattern.spice").read_text() == bank_pattern.pattern_text(ohms)
    assert (ROOT / "benches" / "bank" / "others.spice").read_text() == bank_pattern.others_text()


def test_read_deck_expects_the_pattern_bits():
    _, pairs = bank_pattern.pattern()
    shadow, first = bank_pattern.expected(pairs)
    deck = (ROOT / "benches" / "bank" / "read.sp").read_text()
    match = re.search(r"^compose expected values ([01 ]+)$", deck, re.MULTILINE)
    assert match, "read.sp has no expected values"
    assert [int(value) for value in match.group(1).split()] == shadow
    assert first == 3
    assert bank_pattern.expected(pairs, 8)[1] == 3


def test_twins_sit_in_groups_four_apart():
    addresses = set()
    for bit in range(64):
        first, second = bank_pattern.address(bit, 0), bank_pattern.address(bit, 1)
        assert (first >> 4) ^ (second >> 4) == 4
        addresses.update((first, second))
    assert addresses == set(range(128))


def test_first_16_reads_change_group_and_visit_each_twice():
    groups = [bank_pattern.address(k // 2, k % 2) >> 4 for k in range(16)]
    print(f"groups of the first 16 reads: {groups}")
    assert all(a != b for a, b in zip(groups, groups[1:]))
    assert sorted(groups) == sorted(list(range(8)) * 2)


def test_short_before_an_open_twin_in_another_group():
    _, pairs = bank_pattern.pattern()
    assert pairs[3][0] < 1 and pairs[3][1] >= 1e9
