#!/usr/bin/env python3
"""Extracted wire scaling.

Copies the folder of one bench run of `signoff sim` (its run.sp, its cells.spice and the
co-simulation program beside them) into a new folder, with every capacitor of the cell
that Magic extracted scaled by one factor. The sign-off leaves extracted wire at its
nominal value at every corner (the design review, G7), so this copy lets you rerun the
deck by hand at the kit's high-capacitance corner:

    python3 benches/scale_wire.py RUN_FOLDER FACTOR OUT_FOLDER
    cd OUT_FOLDER && SPICE_USERINIT_DIR=<the run's spice folder> ngspice -b run.sp >run.log 2>&1

A netlist with no extracted cell, an extracted cell with no capacitor, or a value that
cannot be read fails.
"""
import re
import shutil
import sys
from pathlib import Path

MARKER = re.compile(r"^\*\s*(\S+), extracted by Magic\s*$")
SUFFIXES = {"": 1.0, "a": 1e-18, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
VALUE = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([afpnum]?)$", re.IGNORECASE)


class ScaleError(Exception):
    pass


def farads(text):
    """Read one SPICE capacitance value, plain or with a scale suffix."""
    match = VALUE.match(text)
    if not match:
        raise ScaleError(f"cannot read capacitance {text!r}")
    return float(match.group(1)) * SUFFIXES[match.group(2).lower()]


def scale_extracted(netlist, factor):
    """Scale every capacitor inside each extracted cell; return the text, the count and the totals in F."""
    lines = netlist.splitlines(keepends=True)
    count, before, after = 0, 0.0, 0.0
    cells = 0
    inside = False
    armed = False
    for k, line in enumerate(lines):
        words = line.split()
        # Find the cell that follows the extraction marker
        if MARKER.match(line.strip()):
            armed = True
            continue
        if armed and words[:1] and words[0].lower() == ".subckt":
            inside, armed = True, False
            cells += 1
            continue
        if inside and words[:1] and words[0].lower() == ".ends":
            inside = False
            continue
        # Scale each capacitor element
        if inside and words and words[0][0] in "Cc":
            if len(words) < 4:
                raise ScaleError(f"line {k + 1}: capacitor without a value: {line.strip()}")
            value = farads(words[3])
            scaled = value * factor
            words[3] = f"{scaled:.6g}"
            lines[k] = " ".join(words) + "\n"
            count += 1
            before += value
            after += scaled
    if cells == 0:
        raise ScaleError("no cell marked 'extracted by Magic'")
    if inside:
        raise ScaleError("an extracted cell has no .ends")
    if count == 0:
        raise ScaleError("the extracted cells hold no capacitor")
    return "".join(lines), count, before, after


def copy_run(run, factor, out):
    """Copy a run folder's deck and programs, writing its cells.spice with scaled wire."""
    run, out = Path(run), Path(out)
    for name in ("run.sp", "cells.spice"):
        if not (run / name).is_file():
            raise ScaleError(f"{run / name} is missing")
    out.mkdir(parents=True, exist_ok=True)
    # Copy everything but the run's logs
    for item in run.iterdir():
        if item.is_file() and ".log" not in item.name and item.name != "cells.spice":
            shutil.copy2(item, out / item.name)
    text, count, before, after = scale_extracted((run / "cells.spice").read_text(), factor)
    (out / "cells.spice").write_text(text)
    return count, before, after


def main(argv):
    if len(argv) != 4:
        print("usage: scale_wire.py RUN_FOLDER FACTOR OUT_FOLDER", file=sys.stderr)
        return 2
    run, factor, out = argv[1], float(argv[2]), argv[3]
    print(f"scale_wire: copy {run} to {out}, extracted capacitors times {factor:g}")
    try:
        count, before, after = copy_run(run, factor, out)
    except ScaleError as error:
        print(f"scale_wire: {error}", file=sys.stderr)
        return 1
    print(f"scale_wire: {count} capacitors, {before * 1e15:.1f} fF to {after * 1e15:.1f} fF")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
