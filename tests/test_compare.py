"""Energy bench reader tests."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "reference"))
import compare  # noqa: E402
import measure  # noqa: E402

# Write a log in the shape of the energy deck's
LOG = """Circuit: * run at tt, 1.8 v, 27 c
Doing analysis at TEMP = 27.000000 and TNOM = 27.000000
program: 12 searches, 0 false, 0 missed, 0 late
errors = 0
late_searches = 0

  Measurements for Transient Analysis

charge              =   -2.39078e-11 from=  3.99000e-08 to=  1.44900e-07
energy_pj           =  4.30341e+00
pu_word0            =  1.568859e+00 at=  9.612991e-08
energy_pj           =  9.0
Total elapsed time (seconds) = 865.426
Stack = 0 bytes.
"""


def test_figures_keep_their_order_and_first_number():
    figures = compare.printed(LOG)
    assert list(figures) == ["errors", "late_searches", "charge", "energy_pj", "pu_word0"]
    assert figures["charge"] == pytest.approx(-2.39078e-11)
    assert figures["pu_word0"] == pytest.approx(1.568859)


def test_first_value_of_a_name_stands():
    assert compare.printed(LOG)["energy_pj"] == pytest.approx(4.30341)


def test_statistics_are_not_figures():
    assert "Stack" not in compare.printed(LOG)


def test_log_without_measurements_fails():
    with pytest.raises(measure.MeasureError, match="no measurements"):
        compare.printed(LOG.replace("Measurements for Transient Analysis", ""))


def stored_words(path):
    """The words of a deck's '* word N: XXXX' lines, in order."""
    lines = [line.split() for line in path.read_text().splitlines() if line.startswith("* word ")]
    return [int(words[3], 16) for words in lines]


def test_both_decks_store_the_same_words():
    # Compare the reference's stored words with the energy deck's preset
    pulkey = (compare.ROOT / "benches/energy.sp").read_text()
    assert "preset_random.spice" in pulkey
    words = stored_words(compare.ROOT / "benches/preset_random.spice")
    assert len(words) == 16
    assert stored_words(compare.ROOT / "reference/energy.sp") == words
