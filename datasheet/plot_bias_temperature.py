"""Bias current against temperature plot"""

from runs import ROOT, RunError, command_line, dress, figure, plot_page, read_arguments, save

OUTPUT = ROOT / "doc" / "datasheet_bias_temperature.png"
CONFIG = "datasheet/curves.toml"
BENCH = "bias_temperature"
TEMPERATURES = [0.0, 27.0, 70.0]
REFERENCE_C = 27.0
# temperature coefficient of the res_xhigh_po body in the kit, which ngspice drops
TC1_PER_K = -1.47e-3


def corrected(current, temperature):
    """Core current with the resistor's tc1 restored, as the beta multiplier's current goes as 1/R."""
    return current / (1 + TC1_PER_K * (temperature - REFERENCE_C))


def main(arguments):
    runs = read_arguments(arguments, __file__, CONFIG, BENCH)
    corners = sorted({run["corner"] for run in runs})
    if corners != ["tt"]:
        raise RunError(f"{BENCH}: runs at {', '.join(corners)}, expected tt alone")
    runs.sort(key=lambda run: run["temp"])
    temperatures = [run["temp"] for run in runs]
    if temperatures != TEMPERATURES:
        raise RunError(f"{BENCH}: runs at {temperatures} C, expected {TEMPERATURES} C")

    # simulated and corrected core current
    simulated = []
    for run in runs:
        current = figure(run, "core_na")
        if current <= 0:
            raise RunError(f"{run['path']}: core_na = {current:g}, not positive")
        simulated.append(current)
    restored = [corrected(current, temperature) for current, temperature in zip(simulated, temperatures)]
    reference = simulated[temperatures.index(REFERENCE_C)]
    for temperature, current, current_restored in zip(temperatures, simulated, restored):
        print(f"plot_bias_temperature: {temperature:g} C, {current:.2f} nA simulated, "
              f"{current_restored:.2f} nA with tc1 ({(current_restored / reference - 1) * 100:+.1f} %)")

    page, axes = plot_page()
    axes.plot(temperatures, simulated, color="tab:blue", marker="o", markersize=4, linewidth=1,
              label="simulated, resistor without its tc1 (ngspice drops it)")
    axes.plot(temperatures, restored, color="tab:red", marker="s", markersize=4, linewidth=1, linestyle="--",
              label=f"corrected for tc1 = {TC1_PER_K * 1e3:.2f}e-3/K: I_sim / (1 + tc1 (T - 27 C))")
    for temperature, current, current_restored in zip(temperatures, simulated, restored):
        if temperature == REFERENCE_C:
            continue
        # the higher point's change goes above it, the lower point's below it
        for value, colour in ((current, "tab:blue"), (current_restored, "tab:red")):
            above = value >= max(current, current_restored)
            axes.annotate(f"{(value / reference - 1) * 100:+.1f} %", (temperature, value),
                          xytext=(0, 6 if above else -12), textcoords="offset points", ha="center",
                          fontsize=7, color=colour)
    axes.set_xlim(-5, 75)
    bottom = min(simulated + restored)
    top = max(simulated + restored)
    axes.set_ylim(bottom - 0.15 * (top - bottom), top + 0.2 * (top - bottom))
    dress(axes, "Temperature (C)", "Beta-multiplier core current (nA)",
          f"Bias core current 1 ms after a 100 us ramp to {runs[0]['vdd']:.1f} V, tt, "
          f"change from {reference:.1f} nA at 27 C", "upper left", title_size=8)
    save(page, OUTPUT, runs, __file__)


if __name__ == "__main__":
    command_line(main, __file__)
