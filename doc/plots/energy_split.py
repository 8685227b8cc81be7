"""Search energy by block."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet_data import (plot_arguments, SheetError, corner_values, read_measures, read_values, require,  # noqa: E402
                        run_main, save_png, shown)

SCRIPT = "doc/plots/energy_split.py"
ENERGY_LIMIT_PJ = 3.0

# Name the blocks that the energy bench prints
# The bench takes the search lines and the array as remainders: the search lines are the
# VDDP header's charge less the timer column and its buffer, and the array is what is left
# of the always-on supply once the header, cb driver and sense are taken out.
BLOCKS = [
    ("search_lines_pj", "search lines\n(rest of VDDP)"),
    ("timer_pj", "timer column"),
    ("timer_buffer_pj", "timer buffer"),
    ("cb_driver_pj", "cb driver"),
    ("sense_pj", "match and done sense"),
    ("array_pj", "array and replica\n(rest of VDD)"),
]


def main():
    arguments = plot_arguments("Plot the search energy at tt by block.", "values",
                               "values.csv of the macro's sign-off run; its energy/tt/pulkey_energy.log is read", "energy_split.png")

    # Read the split from the log of the energy bench's Pulkey deck
    log = Path(arguments.values).parent / "energy" / "tt" / "pulkey_energy.log"
    measures = read_measures(log)
    names = [name for name, _ in BLOCKS]
    parts = dict(zip(names, require(measures, names + ["energy_pj"], log)))
    total = measures["energy_pj"]
    print(f"energy_split: {len(parts)} blocks, {total:.3f} pJ in all, from {shown(log)}")

    # Check the split against the total and the values
    if abs(sum(parts.values()) - total) > 0.005 * total:
        raise SheetError(f"{log}: blocks add up to {sum(parts.values()):.3f} pJ, not {total:.3f} pJ")
    signed = corner_values(read_values(arguments.values), "search_energy").get("tt")
    if signed is None or abs(signed - total) > 1e-3 * total:
        raise SheetError(f"{arguments.values} gives search_energy {signed} at tt, the log {total:.4f} pJ")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw one bar a block and the total
    labels = [label for _, label in BLOCKS] + ["total"]
    energies = [parts[name] for name in names] + [total]
    colours = ["#3b6ea5"] * len(BLOCKS) + ["#5a5a5a"]
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    bars = axes.barh(range(len(labels)), energies, color=colours)
    axes.bar_label(bars, fmt="%.2f pJ", fontsize=7, padding=2)
    axes.axvline(ENERGY_LIMIT_PJ, color="#b22222", linestyle="--", linewidth=1, label="limit on the total, 3 pJ")
    axes.set_yticks(range(len(labels)), labels, fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel("energy per search (pJ)")
    axes.set_xlim(0, 5.2)
    axes.set_title(f"Search energy at tt by block: extracted array, schematic periphery ({arguments.run})",
                   fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # Write the PNG
    size = save_png(figure, arguments.out, SCRIPT, f"{shown(log)} of the {arguments.run}")
    print(f"energy_split: wrote {shown(arguments.out)} ({size // 1000} kB)")


if __name__ == "__main__":
    run_main("energy_split", main)
