"""Co-simulation check.

Counts the messages of ngspice's d_cosim model that mean the analog time and
the co-simulated logic no longer agree, in the log of one bench run, and
prints the count as the figure cosim_faults. The logic cannot step back, so a
run whose solver backed up behind it has lost or shifted logic events.
A missing or empty log fails.
"""
import os
import sys
from pathlib import Path

# Name the messages that mark a lost or shifted event
MESSAGES = (
    "XSPICE time is behind vtime",
    "output scheduled with impossible delay",
    "simulated event is in the past",
    "Event queue overflow",
)


def count_faults(text):
    """Return the number of log lines that hold a co-simulation message."""
    return sum(1 for line in text.splitlines() if any(message in line for message in MESSAGES))


def main():
    # Read the run's log
    log = Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
    if not log.is_file() or log.stat().st_size == 0:
        print(f"cosim_check: no log at {log}", file=sys.stderr)
        return 1
    text = log.read_text(errors="replace")
    # Refuse a log that never reached the end of its transient
    if "Total elapsed time" not in text:
        print(f"cosim_check: {log} has no end of run", file=sys.stderr)
        return 1
    print(f"cosim_faults = {count_faults(text)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
