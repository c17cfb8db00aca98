"""Line step plot"""

from runs import ROOT, command_line, figures, pick, plot_page, read_arguments, read_wave, save

OUTPUT = ROOT / "doc" / "datasheet_line_step.png"
CONFIG = "datasheet/curves.toml"
BENCH = "line_step"


def main(arguments):
    runs = read_arguments(arguments, __file__, CONFIG, BENCH)
    page, (supply_axes, output_axes) = plot_page(2, 1, sharex=True, gridspec_kw={"height_ratios": [1, 3]})

    # one trace for each load
    for load, label, colour in ((0.0, "no load", "tab:blue"), (0.01, "10 mA", "tab:orange")):
        run = pick(runs, "iload", load)
        time, supply, output = read_wave(run, "line_step.dat", ["time", "v(vin)", "v(vout)"])
        overshoot, undershoot = figures(run, "line_overshoot_mv", "line_undershoot_mv")
        print(f"plot_line_step: {label}, {overshoot:.1f} mV over, {undershoot:.1f} mV under")
        microseconds = [moment * 1e6 for moment in time]
        if load == 0.0:
            supply_axes.plot(microseconds, supply, color="black", linewidth=1)
        output_axes.plot(microseconds, output, color=colour, linewidth=1,
                         label=f"{label}: {overshoot:.1f} mV over at the rise, {undershoot:.1f} mV under at the fall")

    supply_axes.set_ylabel("vin (V)")
    supply_axes.set_ylim(2.5, 5.5)
    supply_axes.grid(True, alpha=0.3)
    output_axes.set_ylabel("vout (V)")
    output_axes.set_xlabel("Time (us)")
    output_axes.grid(True, alpha=0.3)
    output_axes.legend(fontsize=7, loc="center right")
    supply_axes.set_title("Line step 3.0 V to 5.0 V and back, 1 us edges, 1 uF, 10 mOhm ESR, tt", fontsize=9)
    save(page, OUTPUT, runs, __file__)


if __name__ == "__main__":
    command_line(main, __file__)
