"""Start-up plot"""

from runs import ROOT, command_line, dress, figures, pick, plot_page, read_arguments, read_wave, save

OUTPUT = ROOT / "doc" / "datasheet_startup.png"
CONFIG = "datasheet/curves.toml"
BENCH = "startup_wave"


def main(arguments):
    runs = read_arguments(arguments, __file__, CONFIG, BENCH)
    page, axes = plot_page()

    # supply of the no-load run, output at both loads
    for rload, label, colour in ((1e9, "no load", "tab:blue"), (36.0, "36 Ohm (50 mA)", "tab:orange")):
        run = pick(runs, "rload", rload)
        time, supply, output = read_wave(run, "startup.dat", ["time", "v(vin)", "v(vout)"])
        settle, overshoot = figures(run, "settle_us", "overshoot_pct")
        print(f"plot_startup: {label}, in the 5 % band after {settle:.0f} us, {overshoot:.2f} % overshoot")
        microseconds = [moment * 1e6 for moment in time]
        if rload == 1e9:
            axes.plot(microseconds, supply, color="black", linewidth=1, label="vin")
        axes.plot(microseconds, output, color=colour, linewidth=1,
                  label=f"vout, {label}, in the band from {settle:.0f} us, {overshoot:.2f} % over")

    for edge in (1.8 * 0.95, 1.8 * 1.05):
        axes.axhline(edge, color="grey", linewidth=0.8, linestyle=":")
    axes.text(1450, 1.8 * 1.05 + 0.05, "1.8 V +/- 5 %", fontsize=7, color="grey", ha="right")
    dress(axes, "Time (us)", "Voltage (V)",
          "Start-up on a 0 to 3.6 V supply ramp of 100 us, 1 uF, 100 mOhm ESR, 27 C, tt", "lower right")
    save(page, OUTPUT, runs, __file__)


if __name__ == "__main__":
    command_line(main, __file__)
