"""NOR reference comparison.

The command benches `reference` and `reference_search` of the sign-off. With
`energy` it runs Pulkey's energy deck on the extracted array and the NOR
reference's energy deck on the same words and keys, one after the other, and
prints both energies and their ratio. With `search` it runs the reference's
search deck and prints its delay and wrong flags. It reads the corner's models
from $SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST, and works in
$SIGNOFF_DIR. Pulkey's extracted array in that netlist must give the wire that
reference/nor_macro.spice was written with.
"""
import os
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


def say(text):
    print(f"reference: {text}", flush=True)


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


def simulate(name, deck, folder, header, netlist):
    """Run one deck to its end and return its log; a crash, an error line or a short run fails."""
    (folder / f"{name}.sp").write_text(assembled(deck, header, netlist))
    say(f"start {name}.sp, log {name}.log")
    with open(folder / f"{name}.log", "w") as log:
        code = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT).returncode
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


def check_wire(netlist):
    """Fail unless the generated reference files match the wire of the extracted array in the netlist."""
    for name, text in make_reference.outputs(netlist.read_text()).items():
        if (ROOT / "reference" / name).read_text() != text:
            raise measure.MeasureError(f"reference/{name} differs from what the extracted array gives; "
                                       "rerun reference/make_reference.py")
    width, height, _ = make_reference.cell_pitch()
    say(f"reference cell {width} x {height} um; generated files agree with the extracted array")


def energy(folder, header, netlist):
    """Pulkey's energy and the reference's on the same words and keys."""
    pulkey_log = simulate("pulkey_energy", PULKEY_ENERGY, folder, header, netlist)
    faults = cosim_check.count_faults(pulkey_log)
    if faults:
        raise measure.MeasureError(f"pulkey_energy.log: {faults} d_cosim messages, so its figures do not stand")
    pulkey = measure.read_figures(pulkey_log, ["energy_pj"])
    reference = measure.read_figures(simulate("reference_energy", ROOT / "reference/energy.sp", folder, header, netlist),
                                     ["energy_pj", "errors", "match_line_min_v", *SPLIT])
    print(f"pulkey_energy_pj = {pulkey['energy_pj']:.4f}")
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
        print(f"reference: {error}", file=sys.stderr)
        sys.exit(1)
