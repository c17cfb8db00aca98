"""Load step plot"""

from runs import ROOT, RunError, command_line, figures, pick, plot_page, read_arguments, read_wave, save

OUTPUT = ROOT / "doc" / "datasheet_load_step.png"
CONFIG = "datasheet/curves.toml"
BENCH = "load_step_wave"
# the step with its settling, and the release with the millisecond that follows it
WINDOWS = [(1.19e-3, 1.40e-3), (2.39e-3, 3.40e-3)]


def main(arguments):
    runs = read_arguments(arguments, __file__, CONFIG, BENCH)
    page, axes = plot_page(2, 2, sharex="col", sharey="row", gridspec_kw={"height_ratios": [3, 1]})

    # one trace for each ESR limit, in a window after each edge
    for esr, label, colour in ((0.01, "10 mOhm", "tab:blue"), (0.3, "300 mOhm", "tab:orange")):
        run = pick(runs, "esr", esr)
        time, output, current = read_wave(run, "load_step.dat", ["time", "v(vout)", "load_current"])
        undershoot, overshoot, left = figures(run, "undershoot_mv", "overshoot_mv", "release_left_mv")
        print(f"plot_load_step: {label}, {undershoot:.1f} mV under, {overshoot:.1f} mV over, {left:.1f} mV left")
        for column, (start, stop) in enumerate(WINDOWS):
            inside = [k for k, moment in enumerate(time) if start <= moment <= stop]
            if not inside:
                raise RunError(f"{run['path'] / 'load_step.dat'}: no points from {start * 1e6:g} to {stop * 1e6:g} us")
            microseconds = [time[k] * 1e6 for k in inside]
            figure_text = (f"{undershoot:.1f} mV under" if column == 0
                           else f"{overshoot:.1f} mV over, {left:.1f} mV left after 1 ms")
            axes[0][column].plot(microseconds, [output[k] for k in inside], color=colour, linewidth=1,
                                 label=f"{label} ESR, {figure_text}")
            axes[1][column].plot(microseconds, [current[k] * 1e3 for k in inside], color=colour, linewidth=1)

    axes[0][0].set_title("0 to 50 mA, 1 us edge", fontsize=9)
    axes[0][1].set_title("50 to 0 mA after 1.2 ms, 1 us edge", fontsize=9)
    axes[0][0].legend(fontsize=7, loc="upper right")
    axes[0][1].legend(fontsize=7, loc="lower right")
    axes[0][0].set_ylabel("vout (V)")
    axes[1][0].set_ylabel("Load (mA)")
    for column in range(2):
        axes[1][column].set_xlabel("Time (us)")
        for row in range(2):
            axes[row][column].grid(True, alpha=0.3)
    page.suptitle("Load step, 1 uF, 3.6 V, 27 C, tt", fontsize=9)
    save(page, OUTPUT, runs, __file__)


if __name__ == "__main__":
    command_line(main, __file__)
