"""Output noise plot"""

import math

import matplotlib.lines
import matplotlib.ticker

from runs import (
    ROOT, RunError, command_line, dress, figure, figures, plot_page, read_arguments, read_wave, row_value,
    save)

OUTPUT = ROOT / "doc" / "datasheet_noise.png"
CONFIG = "signoff/krest_idle.toml"
BENCH = "noise"
DENSITY = "output_density.dat"
COLUMNS = ["frequency", "devices", "resistors", "total"]
CORNERS = {"tt": "tab:blue", "slow": "tab:green", "fast": "tab:red"}
START_HZ = 10.0
STOP_HZ = 100e3
# the model prints its integrals to 6 digits from the same file
AGREEMENT = 1e-3


def rms(frequency, density):
    """RMS in V of a density in V/rtHz, by trapezoids in frequency."""
    power = sum((density[k] ** 2 + density[k - 1] ** 2) / 2 * (frequency[k] - frequency[k - 1])
                for k in range(1, len(frequency)))
    return math.sqrt(power)


def read_density(run):
    """Frequency, devices, resistors and total of one corner, checked against the model's figures."""
    path = run["path"] / DENSITY
    frequency, devices, resistors, total = read_wave(run, DENSITY, COLUMNS)
    if frequency[0] > START_HZ * 1.001 or frequency[-1] < STOP_HZ * 0.999:
        raise RunError(f"{path}: spans {frequency[0]:g} to {frequency[-1]:g} Hz, not {START_HZ:g} to {STOP_HZ:g} Hz")
    for k, (device, resistor, whole) in enumerate(zip(devices, resistors, total)):
        if min(device, resistor, whole) < 0:
            raise RunError(f"{path}:{k + 2}: negative density")
        if not math.isclose(whole ** 2, device ** 2 + resistor ** 2, rel_tol=1e-4):
            raise RunError(f"{path}:{k + 2}: total {whole:.4e} is not the root sum square of its shares")

    # the curve must integrate to the figures that the model printed
    for name, column in (("vn_uvrms", total), ("vn_devices_uvrms", devices), ("vn_resistors_uvrms", resistors)):
        printed = figure(run, name)
        integral = rms(frequency, column) * 1e6
        if not math.isclose(integral, printed, rel_tol=AGREEMENT):
            raise RunError(f"{path}: integrates to {integral:.3f} uVrms, but the log prints {name} = {printed:g}")
    listed = row_value([run], "noise", run["corner"])
    if not math.isclose(listed, figure(run, "vn_uvrms"), rel_tol=AGREEMENT):
        raise RunError(f"{run['path']}: vn_uvrms = {figure(run, 'vn_uvrms'):g}, but values.csv holds {listed:g}")
    return frequency, resistors, total


def main(arguments):
    runs = read_arguments(arguments, __file__, CONFIG, BENCH)
    page, axes = plot_page()

    # total and resistor share at each corner
    plotted = []
    for corner, colour in CORNERS.items():
        chosen = [run for run in runs if run["corner"] == corner]
        if len(chosen) != 1:
            raise RunError(f"{BENCH}: {len(chosen)} runs at corner {corner}, expected 1")
        run = chosen[0]
        plotted.append(run)
        frequency, resistors, total = read_density(run)
        whole, share = figures(run, "vn_uvrms", "vn_resistors_uvrms")
        print(f"plot_noise: {run['conditions']}, {whole:.1f} uVrms from 10 Hz to 100 kHz, resistors {share:.1f} uVrms, "
              f"{total[0] * 1e9:.0f} nV/rtHz at 10 Hz, {total[-1] * 1e9:.0f} nV/rtHz at 100 kHz")
        axes.loglog(frequency, [value * 1e9 for value in total], color=colour, linewidth=1,
                    label=f"{run['conditions']}: {whole:.0f} uVrms, resistors {share:.0f} uVrms")
        axes.loglog(frequency, [value * 1e9 for value in resistors], color=colour, linewidth=1, linestyle="--")

    # line styles
    handles, _ = axes.get_legend_handles_labels()
    handles += [matplotlib.lines.Line2D([], [], color="black", linewidth=1, label="total"),
                matplotlib.lines.Line2D([], [], color="black", linewidth=1, linestyle="--",
                                        label="res_xhigh_po share, added by the model")]
    axes.set_xlim(START_HZ, STOP_HZ)
    axes.xaxis.set_major_formatter(matplotlib.ticker.EngFormatter(unit="Hz"))
    axes.set_ylim(100, 10000)
    axes.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    axes.yaxis.set_minor_formatter(matplotlib.ticker.NullFormatter())
    dress(axes, "Frequency", "Output noise density (nV/rtHz)",
          "Output noise at 10 mA, 1 uF, 100 mOhm ESR, integrated from 10 Hz to 100 kHz\n"
          "res_xhigh_po makes no noise in ngspice, so the model adds each resistor's 4kT/R", "upper right",
          title_size=8, which="both", handles=handles)
    save(page, OUTPUT, plotted, __file__)


if __name__ == "__main__":
    command_line(main, __file__)
