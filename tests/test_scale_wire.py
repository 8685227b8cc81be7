"""Extracted wire scaling tests."""
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import scale_wire  # noqa: E402

SCRIPT = Path(scale_wire.__file__)
NETLIST = """* The cells of bench search
* pulkey_array, extracted by Magic
.subckt pulkey_array vdd vss a b
Cw0 a b 4.04e-18
Cw1 a vss 2.5f
xm0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pulkey_array

* sky130_fd_sc_hd__inv_1
.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
c9 A VGND 1e-15
.ends sky130_fd_sc_hd__inv_1
"""


def scale_extracted_text(factor):
    return scale_wire.scale_extracted(NETLIST, factor)


def test_scales_only_the_extracted_cell():
    text, count, before, after = scale_extracted_text(1.5)
    assert count == 2
    assert before == pytest.approx(2.50404e-15)
    assert after == pytest.approx(1.5 * 2.50404e-15)
    lines = text.splitlines()
    assert "Cw0 a b 6.06e-18" in lines
    assert "Cw1 a vss 3.75e-15" in lines
    # Leave the kit cell's capacitor and every other line as they were
    assert "c9 A VGND 1e-15" in lines
    assert "xm0 a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15" in lines


def test_netlist_without_extraction_fails():
    with pytest.raises(scale_wire.ScaleError):
        scale_wire.scale_extracted(NETLIST.replace("extracted by Magic", "schematic"), 1.2)


def test_unreadable_value_fails():
    with pytest.raises(scale_wire.ScaleError):
        scale_wire.scale_extracted(NETLIST.replace("4.04e-18", "{cwire}"), 1.2)


def test_extraction_without_capacitors_fails():
    bare = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("Cw"))
    with pytest.raises(scale_wire.ScaleError):
        scale_wire.scale_extracted(bare, 1.2)


def test_copies_a_run_folder(tmp_path):
    run = tmp_path / "run"
    run.mkdir()
    (run / "run.sp").write_text("* deck\n.include cells.spice\n.end\n")
    (run / "cells.spice").write_text(NETLIST)
    (run / "cosim1").write_text("program")
    (run / "run.log").write_text("old log")
    (run / "post.log.cmd").write_text("old command")
    out = tmp_path / "scaled"
    result = subprocess.run([sys.executable, str(SCRIPT), str(run), "1.2", str(out)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "2 capacitors, 2.5 fF to 3.0 fF" in result.stdout
    assert (out / "run.sp").read_text() == (run / "run.sp").read_text()
    assert (out / "cosim1").is_file()
    assert not (out / "run.log").exists()
    assert not (out / "post.log.cmd").exists()
    assert "Cw1 a vss 3e-15" in (out / "cells.spice").read_text()


def test_missing_run_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path), "1.2", str(tmp_path / "out")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
