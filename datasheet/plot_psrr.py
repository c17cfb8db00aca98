"""Supply rejection plot"""

import matplotlib.ticker

from runs import ROOT, RunError, command_line, dress, figure, plot_page, read_arguments, read_wave, save

OUTPUT = ROOT / "doc" / "datasheet_psrr.png"
CONFIG = "datasheet/curves.toml"
BENCH = "psrr_curve"
CORNERS = [("tt", "tab:blue"), ("slow", "tab:green"), ("fast", "tab:red")]
TARGET_DB = 40.0
TARGET_HZ = 1e3


def main(arguments):
    runs = read_arguments(arguments, __file__, CONFIG, BENCH)
    page, axes = plot_page()

    # one curve for each corner
    plotted = []
    for corner, colour in CORNERS:
        chosen = [run for run in runs if run["corner"] == corner]
        if len(chosen) != 1:
            raise RunError(f"{BENCH}: {len(chosen)} runs at corner {corner}, expected 1")
        run = chosen[0]
        plotted.append(run)
        frequency, rejection = read_wave(run, "psrr.dat", ["frequency", "psrr_db"])
        at_target = figure(run, "psrr_1khz_db")
        print(f"plot_psrr: {corner}, {at_target:.1f} dB at 1 kHz")
        axes.semilogx(frequency, rejection, color=colour, linewidth=1,
                      label=f"{corner} ({run['title']}), {at_target:.1f} dB at 1 kHz")

    axes.plot([TARGET_HZ], [TARGET_DB], marker="^", color="red", markersize=7, linestyle="none",
              label=f"stretch target, {TARGET_DB:.0f} dB at 1 kHz")
    axes.axhline(TARGET_DB, color="red", linewidth=0.6, linestyle=":")
    axes.set_xlim(10, 1e7)
    axes.xaxis.set_major_formatter(matplotlib.ticker.EngFormatter(unit="Hz"))
    dress(axes, "Frequency", "PSRR (dB)", "Supply rejection at 10 mA, 1 uF, 100 mOhm ESR", "upper right",
          which="both")
    save(page, OUTPUT, plotted, __file__)


if __name__ == "__main__":
    command_line(main, __file__)
