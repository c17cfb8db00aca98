"""Phase margin plot"""

import math

from runs import (
    ROOT, RunError, command_line, dress, figure, load_axis, load_positions, parameter, plot_page,
    read_arguments, save)

OUTPUT = ROOT / "doc" / "datasheet_phase_margin.png"
CONFIG = "datasheet/curves.toml"
BENCH = "stability_curve"
LIMIT_DEG = 45.0


def main(arguments):
    runs = read_arguments(arguments, __file__, CONFIG, BENCH)
    page, axes = plot_page()

    # one curve for each ESR limit, over the same loads
    loads_at = {}
    for esr, label, colour in ((0.01, "10 mOhm ESR", "tab:blue"), (0.3, "300 mOhm ESR", "tab:orange")):
        chosen = sorted((run for run in runs if math.isclose(parameter(run, "esr"), esr)),
                        key=lambda run: parameter(run, "iload"))
        if not chosen:
            raise RunError(f"{BENCH}: no runs at esr = {esr:g}")
        loads = [parameter(run, "iload") for run in chosen]
        if loads[0] != 0.0:
            raise RunError(f"{BENCH}: no run at iload = 0 and esr = {esr:g}")
        if len(set(loads)) != len(loads):
            raise RunError(f"{BENCH}: repeated loads at esr = {esr:g}")
        loads_at[esr] = loads
        margins = [figure(run, "pm_deg") for run in chosen]
        worst = min(range(len(chosen)), key=lambda k: margins[k])
        print(f"plot_phase_margin: {label}, {len(chosen)} loads, least {margins[worst]:.1f} deg at {loads[worst]:g} A")
        positions = load_positions(loads)
        axes.semilogx(positions, margins, marker="o", markersize=3, color=colour, linewidth=1,
                      label=f"{label}, least {margins[worst]:.1f} deg")
    if loads_at[0.01] != loads_at[0.3]:
        raise RunError(f"{BENCH}: the two ESRs were run at different loads")

    axes.axhline(LIMIT_DEG, color="red", linewidth=1, linestyle="--", label=f"{LIMIT_DEG:.0f} deg limit")
    load_axis(axes)
    axes.set_ylim(0, 100)
    dress(axes, None, "Phase margin at vout (deg)",
          "Loop phase margin by Tian's probe at vout, 1 uF, 3.6 V, 27 C, tt", "lower right", which="both")
    save(page, OUTPUT, runs, __file__)


if __name__ == "__main__":
    command_line(main, __file__)
