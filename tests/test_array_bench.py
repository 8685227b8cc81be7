"""Ternary array bench tests."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import make_array_bench as bench  # noqa: E402

ONE, ZERO, EITHER, NEVER = (1, 0), (0, 1), (1, 1), (0, 0)


def entry_of(states):
    """An entry from per-bit states, bit 0 first; bits past the list are either."""
    one = zero = bench.ALL
    for i, (bit_one, bit_zero) in enumerate(states):
        one = one & ~(1 << i) | (bit_one << i)
        zero = zero & ~(1 << i) | (bit_zero << i)
    return one, zero


def test_match_table():
    # Check each stored state against a key bit of 1, of 0 and masked
    table = {ONE: (True, False, True), ZERO: (False, True, True), EITHER: (True, True, True),
             NEVER: (False, False, False)}
    for state, (on_one, on_zero, on_mask) in table.items():
        entry = entry_of([state])
        assert bench.ternary_match(entry, 1, 0) == on_one
        assert bench.ternary_match(entry, 0, 0) == on_zero
        assert bench.ternary_match(entry, 0, 1) == on_mask


def test_searches_hit_their_entries():
    # Check that exact and masked searches find their entry and single mismatches miss it
    for key, mask, what in bench.ternary_searches():
        words = what.split()
        if words[0] != "entry":
            continue
        entry = bench.ternary_entry(int(words[1]))
        wanted = what.endswith("exact") or what.endswith("masked")
        assert bench.ternary_match(entry, key, mask) == wanted, what


def test_special_entries():
    # Check the all-either, all-never and never-copy words over every search
    for key, mask, _ in bench.ternary_searches():
        assert bench.ternary_match(bench.ternary_entry(bench.ALL_EITHER), key, mask)
        assert not bench.ternary_match(bench.ternary_entry(bench.ALL_NEVER), key, mask)
        assert not bench.ternary_match(bench.ternary_entry(bench.NEVER_COPY[0]), key, mask)


def test_every_state_stored():
    # Check that the entries hold one, zero, either and never bits
    seen = set()
    for w in range(bench.WORDS):
        one, zero = bench.ternary_entry(w)
        seen |= {((one >> i) & 1, (zero >> i) & 1) for i in range(bench.BITS)}
    assert seen == {ONE, ZERO, EITHER, NEVER}
