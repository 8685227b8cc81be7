"""Wake-up waveform."""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from sheet_data import plot_arguments, SheetError, read_measures, read_wave, require, run_main, save_png, shown  # noqa: E402

SCRIPT = "doc/plots/wakeup_wave.py"
COLUMNS = ["vddp", "hdr_weak_n", "hdr_main_n", "iso", "match_n0", "supply_current"]
# Skip the first nanosecond, where the pins settle from their initial conditions
WINDOW_NS = (1.0, 34.0)


def main():
    arguments = plot_arguments("Plot VDDP and the header enables of the wake after reset.", "wave",
                               "wakeup_wave.txt of a wake-up run; its run.log beside it is read too", "wakeup_wave.png")

    # Read the waveform and the run's measures
    time, columns = read_wave(arguments.wave, len(COLUMNS))
    wave = dict(zip(COLUMNS, columns))
    log = Path(arguments.wave).parent / "run.log"
    names = ["t_wake1", "t_main1", "t_match1", "reset_wakeup_ns", "reset_inrush_ma", "vddp_reset_v"]
    wake, main_on, match, wakeup_ns, inrush_ma, vddp_start = require(read_measures(log), names, log)
    print(f"wakeup_wave: {len(time)} points to {time[-1] * 1e9:.0f} ns from {shown(arguments.wave)}")
    print(f"wakeup_wave: weak stage on at {wake * 1e9:.2f} ns, main at {main_on * 1e9:.2f} ns, "
          f"first flag at {match * 1e9:.2f} ns: {wakeup_ns:.2f} ns, in-rush {inrush_ma:.2f} mA")
    if not time[0] <= match <= time[-1]:
        raise SheetError(f"{log}: the first flag at {match} s lies outside the waveform")

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # Pick the wake after reset
    nanoseconds = [point * 1e9 for point in time]
    shown_points = [index for index, point in enumerate(nanoseconds) if WINDOW_NS[0] <= point <= WINDOW_NS[1]]
    x = [nanoseconds[index] for index in shown_points]

    # Draw the rail and the enables
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 4.2), sharex=True, height_ratios=(3, 1.3))
    styles = [("vddp", "VDDP", "#3b6ea5", 2.0), ("hdr_weak_n", "hdr_weak_n", "#d2691e", 1.0),
              ("hdr_main_n", "hdr_main_n", "#8b0000", 1.0), ("iso", "iso", "0.5", 1.0),
              ("match_n0", "match_n0", "#2e8b57", 1.0)]
    for key, label, colour, width in styles:
        upper.plot(x, [wave[key][index] for index in shown_points], color=colour, linewidth=width, label=label)
    upper.annotate("", xy=(match * 1e9, 0.25), xytext=(wake * 1e9, 0.25),
                   arrowprops={"arrowstyle": "<->", "color": "black", "linewidth": 0.8})
    upper.text((wake + match) * 0.5e9, 0.32, f"wake-up {wakeup_ns:.1f} ns", ha="center", fontsize=7)
    upper.set_ylabel("V")
    upper.set_ylim(-0.1, 2.1)
    upper.legend(fontsize=7, loc="center", bbox_to_anchor=(0.36, 0.55))
    upper.set_title(f"Wake after reset at tt: extracted array, schematic periphery ({arguments.run})", fontsize=8)

    # Draw the supply current
    lower.plot(x, [-wave["supply_current"][index] * 1e3 for index in shown_points], color="#3b6ea5", linewidth=1)
    lower.set_ylabel("supply (mA)", fontsize=8)
    lower.set_xlabel("time (ns)")
    note = f"peak in-rush before the first search {inrush_ma:.2f} mA, VDDP {vddp_start:.2f} V at the weak enable"
    lower.text(0.01, 0.85, note, transform=lower.transAxes, fontsize=7, va="top")
    figure.tight_layout(rect=(0, 0.03, 1, 1))

    # Write the PNG
    size = save_png(figure, arguments.out, SCRIPT, f"{shown(arguments.wave)} of the {arguments.run}")
    print(f"wakeup_wave: wrote {shown(arguments.out)} ({size // 1000} kB)")


if __name__ == "__main__":
    run_main("wakeup_wave", main)
