"""Search delay over supply."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet_data import plot_arguments, SheetError, read_values, run_main, save_png, shown  # noqa: E402

SCRIPT = "doc/plots/delay_supply.py"
WHERE = re.compile(r"^(\w+) vdd=([0-9.]+)$")
SUPPLY_RANGE_V = (1.62, 1.98)
LOOP_LIMIT_NS = 6.5


def sweep_of(rows, name):
    """{supply: value} of one row at the one corner of a supply sweep."""
    sweep = {}
    corners = set()
    for row in rows:
        if row["row"] != name:
            continue
        match = WHERE.match(row["where"])
        if not match:
            raise SheetError(f"row {name} at {row['where']!r} is not a point of a supply sweep")
        corners.add(match.group(1))
        sweep[float(match.group(2))] = row["value"]
    if len(sweep) < 2:
        raise SheetError(f"row {name} has {len(sweep)} supply points, not a sweep")
    if len(corners) != 1:
        raise SheetError(f"row {name} mixes corners {', '.join(sorted(corners))}")
    return dict(sorted(sweep.items())), corners.pop()


def main():
    arguments = plot_arguments("Plot the search delay and the macro loop against supply.", "values",
                               "values.csv of a search sweep over vdd at one corner", "delay_supply.png")

    # Read the sweep
    rows = read_values(arguments.values)
    delay, corner = sweep_of(rows, "search_delay_worst")
    loop, _ = sweep_of(rows, "macro_loop")
    print(f"delay_supply: {len(delay)} supply points at {corner} from {shown(arguments.values)}")
    for supply, value in delay.items():
        print(f"delay_supply:   {supply:.2f} V  delay {value:.3f} ns  loop {loop.get(supply, float('nan')):.3f} ns")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw both curves against supply
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    axes.plot(list(delay), list(delay.values()), "o-", color="#3b6ea5", label="search delay, sen to match_n")
    axes.plot(list(loop), list(loop.values()), "s-", color="#9bb8d3", label="macro loop, sen to done_n rising")
    for supply, value in delay.items():
        axes.annotate(f"{value:.2f}", (supply, value), textcoords="offset points", xytext=(0, -12),
                      ha="center", fontsize=7)

    # Mark the supply range and the loop limit
    axes.axvspan(*SUPPLY_RANGE_V, color="0.93", zorder=0, label="specified supply, 1.62 to 1.98 V")
    axes.axhline(LOOP_LIMIT_NS, color="#b22222", linestyle="--", linewidth=1, label="loop limit (own row), 6.5 ns")

    axes.set_xlim(min(delay) - 0.05, max(delay) + 0.05)
    axes.set_xlabel("supply (V)")
    axes.set_ylabel("ns")
    axes.set_ylim(0, 7.5)
    axes.set_title(f"Search delay against supply at {corner}: extracted array, schematic periphery "
                   f"({arguments.run})", fontsize=8)
    axes.legend(fontsize=7, loc="lower left")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # Write the PNG
    size = save_png(figure, arguments.out, SCRIPT, f"{shown(arguments.values)} of the {arguments.run}")
    print(f"delay_supply: wrote {shown(arguments.out)} ({size // 1000} kB)")


if __name__ == "__main__":
    run_main("delay_supply", main)
