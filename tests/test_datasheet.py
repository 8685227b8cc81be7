"""Datasheet script tests."""
import subprocess
import sys
from pathlib import Path

import pytest

PLOTS = Path(__file__).resolve().parent.parent / "doc" / "plots"
sys.path.insert(0, str(PLOTS))
import results_table  # noqa: E402
import sheet_data  # noqa: E402

HEADER = "row,where,value,unit,netlist\n"


def write(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path


def test_values_are_read_in_order(tmp_path):
    # Give two corners in file order
    path = write(tmp_path, "values.csv", HEADER + "search_delay_worst,ss_cold,4.0263,ns,schematic\n"
                 "search_delay_worst,tt,2.56276,ns,schematic\n")
    rows = sheet_data.read_values(path)
    assert [row["where"] for row in rows] == ["ss_cold", "tt"]
    assert sheet_data.corner_values(rows, "search_delay_worst") == {"tt": 2.56276, "ss_cold": 4.0263}


def test_missing_values_fail(tmp_path):
    with pytest.raises(sheet_data.SheetError, match="no file"):
        sheet_data.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("line", ["search_delay,ss_cold,four,ns,schematic",
                                  "search_delay,ss_cold,4.0",
                                  "search_delay,,4.0,ns,schematic"])
def test_garbled_line_fails(tmp_path, line):
    path = write(tmp_path, "values.csv", HEADER + "pattern_errors,tt,0.0,,schematic\n" + line + "\n")
    with pytest.raises(sheet_data.SheetError, match=":3:"):
        sheet_data.read_values(path)


def test_wrong_header_fails(tmp_path):
    path = write(tmp_path, "values.csv", "row,value\npattern_errors,0.0\n")
    with pytest.raises(sheet_data.SheetError, match="header"):
        sheet_data.read_values(path)


def test_worst_follows_the_limit():
    # Take the greatest under a maximum and the least under a minimum, whatever the order
    for values in ({"tt": 2.5, "ss_cold": 4.0}, {"ss_cold": 4.0, "tt": 2.5}):
        assert results_table.worst_of({"max": 6}, values) == ("ss_cold", 4.0)
        assert results_table.worst_of({"min": 0}, values) == ("tt", 2.5)


def test_status_of_rows():
    # Judge a maximum and a minimum on both sides, a pending miss, and a stretch row
    assert results_table.status_of({"max": 6}, {"ss_cold": 4.03}, "pulkey:spec:a", {}) == "met"
    assert results_table.status_of({"max": 3}, {"tt": 4.25}, "pulkey:spec:a", {}) == "missed"
    assert results_table.status_of({"min": 0}, {"tt": -1.79}, "pulkey:spec:a", {"pulkey:spec:a": "why"}) == \
        "missed, pending"
    assert results_table.status_of({"min": 0.3}, {"tt": 0.57, "ff_hot": 0.44}, "pulkey:spec:a", {}) == "met"
    assert results_table.status_of({"max": 4, "stretch": True}, {"tt": 2.6, "ss_cold": 4.03}, "x", {}) == \
        "stretch, missed"
    assert results_table.status_of({"max": 15}, {}, "pulkey:spec:a", {"pulkey:spec:a": "why"}) == \
        "not measured, pending"


def test_spread_names_both_ends():
    spec = {"figure": "search.delay_ns", "unit": "ns", "max": 4}
    values = {"tt": 2.56276, "ss_cold": 4.0263, "ff_hot": 1.92867, "sf_cold": 3.60303, "fs_hot": 2.30247}
    assert results_table.describe(spec, values) == ("1.93 ns (ff_hot) to 4.03 ns (ss_cold)", "every corner")


def test_measures_and_waves(tmp_path):
    # Read measures as ngspice prints them, and a two-vector wrdata file
    log = write(tmp_path, "run.log", "energy_pj           =  4.25076e+00\n"
                "pu_replica          =  7.832213e-01 at=  6.928017e-08\nNo. of Data Rows : 4686\n")
    assert sheet_data.read_measures(log) == {"energy_pj": 4.25076, "pu_replica": 0.7832213}
    with pytest.raises(sheet_data.SheetError, match="timer_pj"):
        sheet_data.require(sheet_data.read_measures(log), ["energy_pj", "timer_pj"], log)
    wave = write(tmp_path, "wave.txt", " 0.0 1.0 0.0 0.0\n 1e-9 1.5 1e-9 1.8\n")
    time, (first, second) = sheet_data.read_wave(wave, 2)
    assert time == (0.0, 1e-9) and first == (1.0, 1.5) and second == (0.0, 1.8)
    write(tmp_path, "short.txt", " 0.0 1.0 0.0\n")
    with pytest.raises(sheet_data.SheetError, match="3 numbers"):
        sheet_data.read_wave(tmp_path / "short.txt", 2)


def test_script_exits_non_zero_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, str(PLOTS / "results_table.py"), str(tmp_path / "values.csv"),
                             str(tmp_path / "array.csv"), "--run", "test run", "--out", str(tmp_path / "t.rst")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert "error: no file" in result.stderr
    assert not (tmp_path / "t.rst").exists()
