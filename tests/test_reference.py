"""NOR reference generator tests."""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "reference"))
import make_reference  # noqa: E402
import measure  # noqa: E402

# Build a small extraction with every net that the generator reads
COLUMNS = "".join(f"C{name}{i} {name}{i} vss {value}f\n"
                  for name, value in (("sl", 16.0), ("slb", 16.0), ("bl", 8.0), ("blb", 8.0)) for i in range(2))
NETLIST = COLUMNS + "Cs0 xword0_seg0 vss 0.5f\nCs1 xword1_seg3 vss 0.7f\n"


def test_keys_follow_the_energy_program():
    # Repeat the program's LCG: seed 7, one stored word a search
    assert make_reference.energy_keys() == [12, 14, 4, 2, 3, 5, 2, 14, 1, 1, 13, 3]


def test_pitch_is_set_by_the_compare_strip():
    width, height, parts = make_reference.cell_pitch()
    assert width == pytest.approx(2.40) and height == pytest.approx(5.24)
    assert parts["strip"] >= parts["storage"] >= parts["columns"]


def test_wire_scales_by_length():
    wires = make_reference.wire_per_pitch(NETLIST)
    width, height, _ = make_reference.cell_pitch()
    assert wires["sl"] == pytest.approx(16.0 / 16 * height / 5.93, abs=1e-4)
    assert wires["ml"] == pytest.approx(0.6 * width / 4.0, abs=1e-4)
    assert wires["precharge"] == pytest.approx(wires["sl"], abs=1e-4)


def test_missing_net_fails():
    with pytest.raises(measure.MeasureError, match="seg"):
        make_reference.wire_per_pitch(COLUMNS)


def test_driver_keeps_the_minimum_width():
    # Scale cb_driver to a tenth of its load; its input stage stays at the minimum
    widths = make_reference.driver_widths(35.5)
    assert widths["output"] == (1.0, 0.5)
    assert widths["input"] == (0.42, 0.42)
