"""Co-simulation check tests."""
import os
import subprocess
import sys
from pathlib import Path

SCRIPT = Path(__file__).resolve().parent.parent / "benches" / "cosim_check.py"
END = "Total elapsed time (seconds) = 1.0\n"


def run_check(directory):
    """Run the check on one run folder and return its exit code and output."""
    result = subprocess.run([sys.executable, str(SCRIPT)], capture_output=True, text=True,
                            env={**os.environ, "SIGNOFF_DIR": str(directory)})
    return result.returncode, result.stdout


def test_counts_each_message(tmp_path):
    # Plant two step-backs and an impossible delay among ordinary lines
    (tmp_path / "run.log").write_text(
        "Circuit: * run at tt\n"
        "Instance: aprogram   Message: XSPICE time is behind vtime:\nXSPICE 5e-08\nCosim  5e-08\n"
        "Instance: aprogram   Message: WARNING: output scheduled with impossible delay (-1e-12) at 1e-07.\n"
        "Instance: aprogram   Message: XSPICE time is behind vtime:\n" + END)
    code, output = run_check(tmp_path)
    assert code == 0
    assert output.strip() == "cosim_faults = 3"


def test_clean_log_gives_zero(tmp_path):
    (tmp_path / "run.log").write_text("Circuit: * run at tt\nReducing trtol to 1 for xspice 'A' devices\n" + END)
    code, output = run_check(tmp_path)
    assert code == 0
    assert output.strip() == "cosim_faults = 0"


def test_missing_log_fails(tmp_path):
    code, output = run_check(tmp_path)
    assert code != 0
    assert "cosim_faults" not in output


def test_unfinished_log_fails(tmp_path):
    # Cut the log before the end of the run
    (tmp_path / "run.log").write_text("Circuit: * run at tt\n")
    code, output = run_check(tmp_path)
    assert code != 0
    assert "cosim_faults" not in output
