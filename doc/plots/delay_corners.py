"""Search delay over corners."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet_data import plot_arguments, corner_values, read_values, run_main, save_png, shown  # noqa: E402

SCRIPT = "doc/plots/delay_corners.py"
DELAY_LIMIT_NS = 6.0
DELAY_STRETCH_NS = 4.0
LOOP_LIMIT_NS = 6.5


def main():
    arguments = plot_arguments("Plot the search delay and the macro loop at each corner.", "values",
                               "values.csv of the macro's sign-off run", "delay_corners.png")

    # Read the delay and loop at each corner
    rows = read_values(arguments.values)
    delay = corner_values(rows, "search_delay_worst")
    loop = corner_values(rows, "macro_loop")
    print(f"delay_corners: {len(delay)} corners from {shown(arguments.values)}")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Draw delay and loop side by side
    corners = list(delay)
    figure, axes = plt.subplots(figsize=(6.4, 3.6))
    positions = range(len(corners))
    width = 0.38
    bars = axes.bar([p - width / 2 for p in positions], [delay[c] for c in corners], width,
                    label="search delay, sen to match_n", color="#3b6ea5")
    loops = axes.bar([p + width / 2 for p in positions], [loop.get(c, float("nan")) for c in corners], width,
                     label="macro loop, sen to done_n rising", color="#9bb8d3")
    axes.bar_label(bars, fmt="%.2f", fontsize=7)
    axes.bar_label(loops, fmt="%.2f", fontsize=7)

    # Mark the limits
    axes.axhline(DELAY_STRETCH_NS, color="0.4", linestyle=":", linewidth=1, label="delay stretch limit, 4 ns")
    if "ss_cold" in corners:
        slow = corners.index("ss_cold")
        axes.hlines(DELAY_LIMIT_NS, slow - 0.45, slow + 0.05, color="#b22222", linewidth=1.5,
                    label="delay limit at ss_cold, 6 ns")
    axes.axhline(LOOP_LIMIT_NS, color="#b22222", linestyle="--", linewidth=1, label="loop limit (own row), 6.5 ns")

    axes.set_xticks(list(positions), corners)
    axes.set_ylabel("ns")
    axes.set_ylim(0, 8.5)
    axes.set_title(f"Search delay at each corner: extracted array, schematic periphery ({arguments.run})", fontsize=8)
    axes.legend(fontsize=7, loc="upper right", ncol=2)
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # Write the PNG
    size = save_png(figure, arguments.out, SCRIPT, f"{shown(arguments.values)} of the {arguments.run}")
    print(f"delay_corners: wrote {shown(arguments.out)} ({size // 1000} kB)")


if __name__ == "__main__":
    run_main("delay_corners", main)
