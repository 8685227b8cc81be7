"""Model measurements.

Reads the waveforms that ngspice writes with wrdata, finds the edges and
charges that the model's parameters are made of, reads wire capacitance from an
extracted netlist, and compares the model with the transistors. Every function
raises MeasureError on a missing or garbled input rather than guess a value.
"""
import math
import re
from pathlib import Path

import numpy as np
from scipy.integrate import trapezoid


class MeasureError(Exception):
    """An input that cannot give a figure."""


def read_waveforms(path):
    """Read a wrdata file written with wr_singlescale and wr_vecnames into a dict of arrays.

    The first column is time; each other column is named by its vector.
    """
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"no waveform file {path}")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise MeasureError(f"{path}: fewer than two samples")
    names = lines[0]
    if names[0] != "time":
        raise MeasureError(f"{path}: first column is {names[0]!r}, not time")
    # Parse every sample row, refusing a short row or a word that is no number
    try:
        rows = [[float(word) for word in row] for row in lines[1:]]
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    if any(len(row) != len(names) for row in rows):
        raise MeasureError(f"{path}: a row does not have {len(names)} columns")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not rise")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def require_end(waves, stop):
    """Fail on a run whose waveforms stop before the end of its transient."""
    if waves["time"][-1] < stop * (1 - 1e-6):
        raise MeasureError(f"the run stopped at {waves['time'][-1]:g} s, before {stop:g} s")


def crossing(time, value, level, edge, after=0.0):
    """The first time after `after` at which `value` crosses `level` on a rising or falling edge.

    Interpolates linearly between samples.
    """
    if edge not in ("rise", "fall"):
        raise MeasureError(f"edge {edge!r} is neither rise nor fall")
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    # Find sample pairs that straddle the level in the right direction
    if edge == "rise":
        steps = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        steps = np.nonzero(above[:-1] & ~above[1:])[0]
    steps = steps[time[steps + 1] > after]
    for step in steps:
        t0, t1 = time[step], time[step + 1]
        v0, v1 = value[step], value[step + 1]
        when = t0 + (level - v0) * (t1 - t0) / (v1 - v0)
        if when > after:
            return float(when)
    raise MeasureError(f"no {edge} through {level:g} after {after:g}")


def charge(time, current, start, stop):
    """The charge that a supply's current carries between two times, by the trapezoid rule."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not time[0] <= start < stop <= time[-1]:
        raise MeasureError(f"window {start:g} to {stop:g} is outside {time[0]:g} to {time[-1]:g}")
    # Add the window's ends to the samples
    inside = (time > start) & (time < stop)
    points = np.concatenate(([start], time[inside], [stop]))
    return float(trapezoid(np.interp(points, time, current), points))


_CAPACITOR = re.compile(r"^C\S*\s+(\S+)\s+(\S+)\s+(\S+)", re.I)
_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


def spice_number(word, unit=""):
    """A number as ngspice writes it, with an optional scale suffix and unit, such as 2.5f, 70n or 1.5fF."""
    match = re.fullmatch(rf"([-+0-9.eE]+)([fpnum]?){unit}?", word, re.I)
    if not match:
        raise MeasureError(f"{word!r} is not a number")
    try:
        value = float(match.group(1))
    except ValueError:
        raise MeasureError(f"{word!r} is not a number") from None
    return value * _SUFFIX.get(match.group(2).lower(), 1.0)


def transient_stop(deck):
    """The stop time of a deck's one .tran line, in seconds."""
    lines = [line.split() for line in deck.splitlines() if line.lower().startswith(".tran ")]
    if len(lines) != 1 or len(lines[0]) < 3:
        raise MeasureError(f"{len(lines)} .tran lines, not one with a stop time")
    return spice_number(lines[0][2], "s")


def wire_loads(netlist):
    """The total capacitance of the extracted capacitors on each net, in fF.

    A coupling capacitor to another net counts in full on both, as if the other
    net were still.
    """
    loads = {}
    for line in netlist.splitlines():
        match = _CAPACITOR.match(line)
        if match:
            value = spice_number(match.group(3), "F") * 1e15
            for net in (match.group(1), match.group(2)):
                loads[net] = loads.get(net, 0.0) + value
    return loads


def wire_load_ff(loads, net):
    """One net's wire load; a net with no capacitor fails, as its name is wrong or nothing was extracted."""
    if net not in loads:
        raise MeasureError(f"no extracted capacitor on net {net}")
    return loads[net]


def mean_wire_load_ff(loads, pattern):
    """The mean wire load of the nets whose whole name matches a pattern, such as xword0_xcell\\d+_x."""
    values = [value for net, value in loads.items() if re.fullmatch(pattern, net)]
    if not values:
        raise MeasureError(f"no extracted net matches {pattern}")
    return sum(values) / len(values)


def subckt(netlist, name):
    """The lines of one subcircuit, from its .subckt line to its .ends, with continuation lines joined."""
    lines = []
    for line in netlist.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = [index for index, line in enumerate(lines) if line.lower().split()[:2] == [".subckt", name.lower()]]
    if len(start) != 1:
        raise MeasureError(f"{len(start)} definitions of subcircuit {name}")
    for stop in range(start[0], len(lines)):
        if lines[stop].lower().startswith(".ends"):
            return lines[start[0]:stop + 1]
    raise MeasureError(f"subcircuit {name} has no .ends")


def error_pct(model, transistor):
    """The model's error against the transistors, in percent of the transistors' figure."""
    if not (math.isfinite(model) and math.isfinite(transistor)) or transistor <= 0:
        raise MeasureError(f"cannot compare {model!r} with {transistor!r}")
    return abs(model - transistor) / transistor * 100


def worst_error_pct(pairs):
    """The largest error over named (model, transistor) pairs, and its name."""
    if not pairs:
        raise MeasureError("nothing to compare")
    errors = {name: error_pct(model, transistor) for name, (model, transistor) in pairs.items()}
    name = max(errors, key=errors.get)
    return errors[name], name


def read_figures(text, names):
    """Read `name = number` lines; each name must appear with a finite number."""
    figures = {}
    for line in text.splitlines():
        match = re.match(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise MeasureError(f"{match.group(1)} = {match.group(2)!r} is not a number") from None
    missing = [name for name in names if name not in figures or not math.isfinite(figures[name])]
    if missing:
        raise MeasureError(f"no figure for {', '.join(missing)}")
    return figures
