"""Datasheet inputs."""
import argparse
import csv
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
HEADER = ["row", "where", "value", "unit", "netlist"]
MEASURE = re.compile(r"^([a-z_]\w*)\s*=\s*(\S+)")
CORNER_ORDER = ["tt", "ss_cold", "sf_cold", "fs_hot", "ff_hot"]
PNG_LIMIT_BYTES = 100_000


class SheetError(Exception):
    """An input that the datasheet cannot use."""


def plot_arguments(description, source, source_help, png):
    """The command line of a plot script: its input, the name of the run that made it, and the PNG to write."""
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument(source, help=source_help)
    parser.add_argument("--run", required=True, help='name of the run, e.g. "CI run of 08ccd3a"')
    parser.add_argument("--out", default=str(ROOT / "doc" / "plots" / png))
    return parser.parse_args()


def shown(path):
    """A path from the project root, or from the build folder of another clone."""
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        parts = path.parts
        return str(Path(*parts[parts.index("build"):])) if "build" in parts else str(path)


def text_of(path):
    """The whole text of an input that must exist."""
    path = Path(path)
    if not path.is_file():
        raise SheetError(f"no file {path}")
    text = path.read_text(errors="replace")
    if not text.strip():
        raise SheetError(f"{path} is empty")
    return text


def read_values(path):
    """Rows of a sign-off values.csv, as dicts with a float value."""
    lines = text_of(path).splitlines()

    # Check the header
    header = next(csv.reader(lines[:1]))
    if header != HEADER:
        raise SheetError(f"{path}:1: header {','.join(header)!r}, not {','.join(HEADER)!r}")

    # Parse each row
    rows = []
    for number, fields in enumerate(csv.reader(lines[1:]), start=2):
        if not fields:
            continue
        if len(fields) != len(HEADER) or not fields[0] or not fields[1]:
            raise SheetError(f"{path}:{number}: cannot parse {','.join(fields)!r}")
        try:
            value = float(fields[2])
        except ValueError:
            raise SheetError(f"{path}:{number}: value {fields[2]!r} is not a number") from None
        rows.append(dict(zip(HEADER, fields), value=value))
    if not rows:
        raise SheetError(f"{path} has no rows")
    return rows


def values_of(rows, name):
    """{where: value} of one row name, in file order."""
    return {row["where"]: row["value"] for row in rows if row["row"] == name}


def corner_values(rows, name):
    """{corner: value} of one row name, in the datasheet's corner order."""
    found = values_of(rows, name)
    if not found:
        raise SheetError(f"no row {name}")
    unknown = [where for where in found if where not in CORNER_ORDER]
    if unknown:
        raise SheetError(f"row {name} has values at {', '.join(unknown)}, not at plain corners")
    return {corner: found[corner] for corner in CORNER_ORDER if corner in found}


def read_measures(path):
    """{name: value} of the 'name = number' lines of an ngspice log; the last value wins."""
    measures = {}
    for line in text_of(path).splitlines():
        match = MEASURE.match(line)
        if not match:
            continue
        try:
            measures[match.group(1)] = float(match.group(2))
        except ValueError:
            continue
    return measures


def require(measures, names, path):
    """The named measures, each of which must be in the log."""
    missing = [name for name in names if name not in measures]
    if missing:
        raise SheetError(f"{path} prints no {', '.join(missing)}")
    return [measures[name] for name in names]


def read_wave(path, columns):
    """Columns of an ngspice wrdata file, which repeats the time before every vector."""
    rows = []
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        if not line.strip():
            continue
        try:
            numbers = [float(field) for field in line.split()]
        except ValueError:
            raise SheetError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if len(numbers) != 2 * columns:
            raise SheetError(f"{path}:{number}: {len(numbers)} numbers, not {2 * columns}")
        rows.append(numbers)
    table = list(zip(*rows))
    time = table[0]
    return time, [table[2 * index + 1] for index in range(columns)]


def read_config(path):
    """A sign-off configuration with its included files, tables added up."""
    path = Path(path)
    try:
        config = tomllib.loads(text_of(path))
    except tomllib.TOMLDecodeError as error:
        raise SheetError(f"{path}: {error}") from None
    included = config.pop("include", None)
    if included:
        base = read_config(ROOT / included)
        for key, value in config.items():
            if isinstance(value, list) and isinstance(base.get(key), list):
                base[key] = base[key] + value
            else:
                base[key] = value
        config = base
        config["include"] = included
    return config


def read_pending(path):
    """{key: reason} of the pending list."""
    pending = {}
    for number, line in enumerate(text_of(path).splitlines(), start=1):
        if not line.strip() or line.startswith("#"):
            continue
        parts = line.split(None, 1)
        if len(parts) != 2:
            raise SheetError(f"{path}:{number}: cannot parse {line!r}")
        pending[parts[0]] = parts[1].strip()
    return pending


def save_png(figure, path, script, source):
    """Write a figure as a small PNG that names its generator."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    note = f"Generated by {script} from {source}"
    figure.text(0.005, 0.005, note, fontsize=6, color="0.45", ha="left", va="bottom")
    figure.savefig(path, dpi=100, metadata={"Description": note, "Software": script})
    size = path.stat().st_size
    if size > PNG_LIMIT_BYTES:
        raise SheetError(f"{path} is {size // 1000} kB, over {PNG_LIMIT_BYTES // 1000} kB")
    return size


def run_main(name, main):
    """Run a script's main, turning an unusable input into exit status 1."""
    try:
        main()
    except SheetError as error:
        print(f"{name}: error: {error}", file=sys.stderr)
        sys.exit(1)
