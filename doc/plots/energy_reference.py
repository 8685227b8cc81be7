"""Search energy against the NOR reference."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet_data import (plot_arguments, SheetError, corner_values, read_measures, read_values, require,  # noqa: E402
                        run_main, save_png, shown)

SCRIPT = "doc/plots/energy_reference.py"

# Name the parts that each deck prints
# Pulkey's energy deck takes its search lines and array as remainders (see energy_split.py);
# the reference feeds each part from a supply of its own.
PULKEY = [
    ("search_lines_pj", "search lines"),
    ("timer_pj", "timer column and buffer"),
    ("timer_buffer_pj", None),
    ("cb_driver_pj", "cb or precharge line\nwith its driver"),
    ("array_pj", "array: segments\nor matchlines"),
    ("sense_pj", "sense"),
]
REFERENCE = [
    ("search_lines_pj", "search lines"),
    (None, "timer column and buffer"),
    ("precharge_pj", "cb or precharge line\nwith its driver"),
    ("matchlines_pj", "array: segments\nor matchlines"),
    ("sense_pj", "sense"),
]


def split(measures, parts, log):
    """Energy of each label, adding parts that share one; a part with no name is zero."""
    names = [name for name, _ in parts if name]
    values = dict(zip(names, require(measures, names, log)))
    energies = {}
    label = None
    for name, part_label in parts:
        label = part_label or label
        energies[label] = energies.get(label, 0.0) + (values[name] if name else 0.0)
    return energies


def main():
    arguments = plot_arguments("Plot Pulkey's search energy at tt beside the NOR reference's, by part.", "values",
                               "values.csv of the macro's sign-off run; its energy/tt logs are read",
                               "energy_reference.png")

    # Read both splits from the energy bench's logs
    folder = Path(arguments.values).parent / "energy" / "tt"
    pulkey_log, reference_log = folder / "pulkey_energy.log", folder / "reference_energy.log"
    pulkey_measures, reference_measures = read_measures(pulkey_log), read_measures(reference_log)
    pulkey = split(pulkey_measures, PULKEY, pulkey_log)
    reference = split(reference_measures, REFERENCE, reference_log)
    totals = {"Pulkey": require(pulkey_measures, ["energy_pj"], pulkey_log)[0],
              "NOR reference": require(reference_measures, ["energy_pj"], reference_log)[0]}
    print(f"energy_reference: Pulkey {totals['Pulkey']:.3f} pJ, NOR reference {totals['NOR reference']:.3f} pJ, "
          f"from {shown(folder)}")

    # Check each split against its total, and the ratio against the values
    for name, parts in (("Pulkey", pulkey), ("NOR reference", reference)):
        if abs(sum(parts.values()) - totals[name]) > 0.005 * totals[name]:
            raise SheetError(f"{folder}: {name}'s parts add up to {sum(parts.values()):.3f} pJ, not {totals[name]:.3f} pJ")
    signed = corner_values(read_values(arguments.values), "energy_ratio_nor").get("tt")
    ratio = totals["Pulkey"] / totals["NOR reference"]
    if signed is None or abs(signed - ratio) > 1e-3 * ratio:
        raise SheetError(f"{arguments.values} gives energy_ratio_nor {signed} at tt, the logs {ratio:.4f}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw the two designs' bars side by side for each part, then the totals
    labels = list(pulkey) + ["total"]
    rows = range(len(labels))
    height = 0.38
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for offset, name, parts, colour in ((-height / 2, "Pulkey", pulkey, "#3b6ea5"),
                                        (height / 2, "NOR reference", reference, "#c07a2c")):
        energies = [parts[label] for label in labels[:-1]] + [totals[name]]
        bars = axes.barh([row + offset for row in rows], energies, height=height, color=colour,
                         label=f"{name}, {totals[name]:.2f} pJ")
        axes.bar_label(bars, fmt="%.2f", fontsize=6, padding=2)
    axes.set_yticks(list(rows), labels, fontsize=7)
    axes.invert_yaxis()
    axes.set_xlabel("energy per search (pJ)")
    axes.set_xlim(0, 1.2 * max(totals.values()))
    axes.set_title(f"Search energy at tt, Pulkey over the NOR reference {ratio:.2f} ({arguments.run})", fontsize=8)
    axes.legend(fontsize=7, loc="upper right")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # Write the PNG
    size = save_png(figure, arguments.out, SCRIPT, f"{shown(folder)} of the {arguments.run}")
    print(f"energy_reference: wrote {shown(arguments.out)} ({size // 1000} kB)")


if __name__ == "__main__":
    run_main("energy_reference", main)
