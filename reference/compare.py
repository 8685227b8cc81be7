"""NOR reference comparison.

The command benches `energy` and `reference_search` of the sign-off. With
`energy` it runs Pulkey's energy deck on the extracted array and the NOR
reference's energy deck on the same words and keys, side by side, and prints
every figure of Pulkey's deck, its co-simulation faults, the reference's
energy and split, and their ratio. With `search` it runs the reference's
search deck and prints its delay and wrong flags. It reads the corner's models
from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST, and works in
$SIGNOFF_DIR. Pulkey's extracted array in that netlist must give the wire that
reference/nor_macro.spice was written with.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "reference"))
import characterise  # noqa: E402
import cosim_check  # noqa: E402
import make_reference  # noqa: E402
import measure  # noqa: E402

PULKEY_ENERGY = ROOT / "benches/energy.sp"
# Leave out the schematic levels that the extracted array of the netlist replaces
REPLACED = ("pulkey_word", "pulkey_replica", "pulkey_array")
SPLIT = ["search_lines_pj", "precharge_pj", "matchlines_pj", "sense_pj"]
# Match a measure's line: its name, then its first number
MEASUREMENTS = "Measurements for Transient Analysis"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")


def say(text):
    print(f"compare: {text}", flush=True)


def assembled(deck, header, netlist):
    """A deck with the corner's models and the cells in front, and its own includes by absolute path."""
    text = deck.read_text().splitlines()
    lines = [text[0], f'.include "{header}"', f'.include "{netlist}"', f'.include "{characterise.stdcells()}"']
    for line in text[1:]:
        words = line.split()
        if words[:1] == [".include"]:
            if Path(words[1]).stem in REPLACED:
                continue
            line = f'.include "{(deck.parent / words[1]).resolve()}"'
        lines.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(lines) + "\n"


def start(name, deck, folder, header, netlist):
    """Write one deck and start ngspice on it in the background."""
    (folder / f"{name}.sp").write_text(assembled(deck, header, netlist))
    say(f"start {name}.sp, log {name}.log")
    with open(folder / f"{name}.log", "w") as log:
        return subprocess.Popen(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish(name, process, folder):
    """Wait for one run to end and return its log; a crash, an error line or a short run fails."""
    code = process.wait()
    text = (folder / f"{name}.log").read_text(errors="replace")
    if code != 0:
        raise measure.MeasureError(f"{name}.log: exit {code}")
    for line in text.splitlines():
        if characterise.ERROR_LINE.search(line):
            raise measure.MeasureError(f"{name}.log: {line.strip()}")
    if "Total elapsed time" not in text:
        raise measure.MeasureError(f"{name}.log: the run did not reach its end")
    say(f"{name} done")
    return text


def simulate(name, deck, folder, header, netlist):
    """Run one deck to its end and return its log."""
    return finish(name, start(name, deck, folder, header, netlist), folder)


def printed(text):
    """The figures of an ngspice log in order, each name once, with its first number.

    Reads the program's own lines and the transient's measurements, up to the run's statistics.
    """
    if MEASUREMENTS not in text:
        raise measure.MeasureError("the log has no measurements")
    figures = {}
    for line in text.splitlines():
        if line.startswith("Total "):
            break
        match = FIGURE.match(line)
        if match and match.group(1) not in figures:
            figures[match.group(1)] = float(match.group(2))
    return figures


def check_wire(netlist):
    """Fail unless the generated reference files match the wire of the extracted array in the netlist."""
    for name, text in make_reference.outputs(netlist.read_text()).items():
        if (ROOT / "reference" / name).read_text() != text:
            raise measure.MeasureError(f"reference/{name} differs from what the extracted array gives; "
                                       "rerun reference/make_reference.py")
    width, height, _ = make_reference.cell_pitch()
    say(f"reference cell {width} x {height} um; generated files agree with the extracted array")


def energy(folder, header, netlist):
    """Pulkey's energy deck and the reference's on the same words and keys, run side by side."""
    # Start both runs, then wait for each; the reference's is the shorter
    # Each ngspice run keeps one thread, so the bench takes two cores for the reference's few minutes.
    runs = {"pulkey_energy": start("pulkey_energy", PULKEY_ENERGY, folder, header, netlist),
            "reference_energy": start("reference_energy", ROOT / "reference/energy.sp", folder, header, netlist)}
    try:
        reference_log = finish("reference_energy", runs["reference_energy"], folder)
        pulkey_log = finish("pulkey_energy", runs["pulkey_energy"], folder)
    finally:
        for process in runs.values():
            if process.poll() is None:
                process.kill()
    # Print every figure of Pulkey's deck under its own name, as the deck itself prints it
    pulkey = printed(pulkey_log)
    measure.read_figures(pulkey_log, ["energy_pj"])
    for name, value in pulkey.items():
        print(f"{name} = {value:.6g}")
    print(f"cosim_faults = {cosim_check.count_faults(pulkey_log)}")
    # Print the reference's energy, split and flags, and the ratio
    reference = measure.read_figures(reference_log, ["energy_pj", "errors", "match_line_min_v", *SPLIT])
    print(f"reference_energy_pj = {reference['energy_pj']:.4f}")
    for name in SPLIT:
        print(f"reference_{name} = {reference[name]:.4f}")
    print(f"reference_match_line_min_v = {reference['match_line_min_v']:.4f}")
    print(f"reference_errors = {reference['errors']:.0f}")
    print(f"ratio = {pulkey['energy_pj'] / reference['energy_pj']:.4f}")


def search(folder, header, netlist):
    """The reference's search delay and wrong flags."""
    names = ["delay_ns", "delay_match_ns", "delay_first_bit_ns", "delay_last_bit_ns", "precharge_min_v", "errors"]
    figures = measure.read_figures(simulate("reference_search", ROOT / "reference/search.sp", folder, header, netlist),
                                   names)
    for name in names[1:-1]:
        print(f"reference_{name} = {figures[name]:.4f}")
    print(f"reference_delay_ns = {figures['delay_ns']:.4f}")
    print(f"reference_errors = {figures['errors']:.0f}")


def main():
    if len(sys.argv) != 2 or sys.argv[1] not in ("energy", "search"):
        print("usage: compare.py energy|search", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/reference/run")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    header = Path(os.environ["SIGNOFF_HEADER"]).resolve()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).resolve()
    say(f"{sys.argv[1]} at {os.environ.get('SIGNOFF_CORNER', 'an unnamed corner')}")
    check_wire(netlist)
    if sys.argv[1] == "energy":
        energy(folder, header, netlist)
    else:
        search(folder, header, netlist)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, KeyError, OSError) as error:
        print(f"compare: {error}", file=sys.stderr)
        sys.exit(1)
