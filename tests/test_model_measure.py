"""Model measurement tests."""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import measure  # noqa: E402


def write_waves(path, header, rows):
    path.write_text(" ".join(header) + "\n" + "\n".join(" ".join(f"{value:.9e}" for value in row) for row in rows) + "\n")


# Known answers

def test_crossing_of_a_ramp():
    # Rise from 0 to 1.8 V between 1 and 2 ns: half the supply at 1.5 ns
    time = np.array([0, 1e-9, 2e-9, 3e-9])
    value = np.array([0, 0, 1.8, 1.8])
    assert measure.crossing(time, value, 0.9, "rise") == pytest.approx(1.5e-9, rel=1e-9)


def test_crossing_takes_the_edge_asked_for():
    # A pulse up at 1.5 ns and down at 3.5 ns: a swapped edge would give the other time
    time = np.array([0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9])
    value = np.array([0, 0, 1.8, 1.8, 0, 0])
    assert measure.crossing(time, value, 0.9, "rise") == pytest.approx(1.5e-9)
    assert measure.crossing(time, value, 0.9, "fall") == pytest.approx(3.5e-9)


def test_crossing_after_a_time():
    # Two rising edges; the second is found after 3 ns
    time = np.arange(9) * 1e-9
    value = np.array([0, 1.8, 1.8, 0, 0, 1.8, 1.8, 0, 0])
    assert measure.crossing(time, value, 0.9, "rise", after=3e-9) == pytest.approx(4.5e-9)


def test_search_delay_from_two_edges():
    # sen rises at 1.5 ns and the flag falls at 3.75 ns: the delay is 2.25 ns, not twice nor half that
    time = np.array([0, 1e-9, 2e-9, 3e-9, 3.5e-9, 4e-9, 6e-9])
    sen = np.array([0, 0, 1.8, 1.8, 1.8, 1.8, 1.8])
    flag = np.array([1.8, 1.8, 1.8, 1.8, 1.8, 0, 0])
    delay = measure.crossing(time, flag, 0.9, "fall", 1e-9) - measure.crossing(time, sen, 0.9, "rise")
    assert delay == pytest.approx(2.25e-9)


def test_charge_of_a_square_pulse():
    # 1 mA for 2 ns inside the window is 2 pC; the window cuts a sample pair in half
    time = np.array([0, 1e-9, 1e-9 + 1e-15, 3e-9, 3e-9 + 1e-15, 5e-9])
    current = np.array([0, 0, 1e-3, 1e-3, 0, 0])
    assert measure.charge(time, current, 0, 5e-9) == pytest.approx(2e-12, rel=1e-3)
    assert measure.charge(time, current, 2e-9, 5e-9) == pytest.approx(1e-12, rel=1e-3)


def test_wire_load_of_a_net():
    netlist = "* extracted\nCw0 sl0 blb0 2.5e-15\nCw1 cb sl0 1.5f\nCw2 cb head 4e-15\nX0 a b c d nfet w=1\n"
    loads = measure.wire_loads(netlist)
    assert measure.wire_load_ff(loads, "sl0") == pytest.approx(4.0)
    assert measure.wire_load_ff(loads, "cb") == pytest.approx(5.5)


def test_mean_wire_load_of_like_nets():
    netlist = "Cw0 xword0_xcell0_x vss 1f\nCw1 xword0_xcell1_x vss 3f\nCw2 xword0_xcell1_xb vss 9f\n"
    loads = measure.wire_loads(netlist)
    assert measure.mean_wire_load_ff(loads, r"xword0_xcell\d+_x") == pytest.approx(2.0)


def test_subckt_with_continuation_lines():
    netlist = ".subckt a p q\nX1 p q\n+ m=1\n.ends\n.subckt b p\n.ends\n"
    assert measure.subckt(netlist, "a") == [".subckt a p q", "X1 p q m=1", ".ends"]


def test_transient_stop_of_a_deck():
    deck = "title\n.include a.spice\n.tran 20p 70n 0 50p uic\n.end\n"
    assert measure.transient_stop(deck) == pytest.approx(70e-9)


def test_reads_waveforms(tmp_path):
    path = tmp_path / "waves.txt"
    write_waves(path, ["time", "v(sen)", "i(vdd)"], [[0, 0, -1e-3], [1e-9, 1.8, -2e-3]])
    waves = measure.read_waveforms(path)
    assert list(waves) == ["time", "v(sen)", "i(vdd)"]
    assert waves["i(vdd)"][1] == pytest.approx(-2e-3)


# Worst picks, with unequal values in both orders

def test_worst_error_in_either_order():
    first = {"match_n0": (2.0, 2.5), "done_n": (3.0, 3.1)}
    second = {"done_n": (3.0, 3.1), "match_n0": (2.0, 2.5)}
    for pairs in (first, second):
        worst, name = measure.worst_error_pct(pairs)
        assert name == "match_n0"
        assert worst == pytest.approx(20.0)
    third = {"match_n0": (2.5, 2.5), "done_n": (4.0, 3.2)}
    fourth = dict(reversed(list(third.items())))
    for pairs in (third, fourth):
        worst, name = measure.worst_error_pct(pairs)
        assert name == "done_n"
        assert worst == pytest.approx(25.0)


def test_error_counts_a_model_above_and_below():
    assert measure.error_pct(2.2, 2.0) == pytest.approx(10.0)
    assert measure.error_pct(1.8, 2.0) == pytest.approx(10.0)


# Missing or garbled inputs fail

def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(tmp_path / "none.txt")


@pytest.mark.parametrize("text", [
    "time v(sen)\n0 0\n1e-9 nan\n",          # not finite
    "time v(sen)\n0 0\n1e-9\n",              # short row
    "time v(sen)\n0 0\n1e-9 1.8x\n",         # not a number
    "v(sen) time\n0 0\n1e-9 1.8\n",          # no time first
    "time v(sen)\n0 0\n0 1.8\n",             # time does not rise
    "time v(sen)\n0 0\n",                    # one sample
    "",                                      # empty
])
def test_garbled_waveform_file_fails(tmp_path, text):
    path = tmp_path / "waves.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        measure.read_waveforms(path)


def test_no_edge_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossing(np.array([0, 1e-9]), np.array([0, 0.5]), 0.9, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossing(np.array([0, 1e-9]), np.array([0, 1.8]), 0.9, "up")


def test_run_that_stopped_early_fails():
    waves = {"time": np.array([0, 1e-9, 6.9e-8])}
    with pytest.raises(measure.MeasureError):
        measure.require_end(waves, 7e-8)
    measure.require_end({"time": np.array([0, 7e-8])}, 7e-8)


def test_deck_without_one_transient_fails():
    with pytest.raises(measure.MeasureError):
        measure.transient_stop("title\n.end\n")
    with pytest.raises(measure.MeasureError):
        measure.transient_stop(".tran 1p 5n\n.tran 1p 6n\n")
    with pytest.raises(measure.MeasureError):
        measure.transient_stop(".tran 1p long\n")


def test_window_outside_the_run_fails():
    with pytest.raises(measure.MeasureError):
        measure.charge(np.array([0, 1e-9]), np.array([0, 1e-3]), 0, 2e-9)


def test_net_without_capacitors_fails():
    with pytest.raises(measure.MeasureError):
        measure.wire_load_ff(measure.wire_loads("Cw0 sl0 blb0 2.5e-15\n"), "head")
    with pytest.raises(measure.MeasureError):
        measure.wire_loads("Cw0 sl0 blb0 lots\n")
    with pytest.raises(measure.MeasureError):
        measure.mean_wire_load_ff(measure.wire_loads("Cw0 sl0 blb0 1f\n"), r"xword0_pu")


def test_missing_or_doubled_subckt_fails():
    with pytest.raises(measure.MeasureError):
        measure.subckt(".subckt a p\n.ends\n", "b")
    with pytest.raises(measure.MeasureError):
        measure.subckt(".subckt a p\n.ends\n.subckt a p\n.ends\n", "a")
    with pytest.raises(measure.MeasureError):
        measure.subckt(".subckt a p\nX1 p\n", "a")


def test_missing_or_garbled_figure_fails():
    with pytest.raises(measure.MeasureError):
        measure.read_figures("model_delay_ns = 2.1\n", ["model_delay_ns", "model_done_ns"])
    with pytest.raises(measure.MeasureError):
        measure.read_figures("model_delay_ns = fast\n", ["model_delay_ns"])
    with pytest.raises(measure.MeasureError):
        measure.error_pct(2.0, 0.0)
    with pytest.raises(measure.MeasureError):
        measure.worst_error_pct({})
