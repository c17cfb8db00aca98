"""Ground current plot"""

import math

import matplotlib.ticker

from runs import (
    NO_LOAD_AT, ROOT, RunError, command_line, dress, figure, in_corner_order, load_axis, load_positions,
    parameter, plot_page, read_arguments, save)

OUTPUT = ROOT / "doc" / "datasheet_ground_current.png"
CONFIG = "datasheet/curves.toml"
BENCH = "ground_current_curve"
LOADS = [0.0, 1e-6, 1e-5, 1e-4, 1e-3, 1e-2, 5e-2]
LIMIT_UA = 2.0
SENSE_RATIO = 1e-3
CORNERS = {"tt": "-", "slow": "--", "fast": ":"}


def corner_runs(runs, corner):
    """The runs of one corner in load order, exactly one at each load of the sweep."""
    chosen = sorted((run for run in runs if run["corner"] == corner), key=lambda run: parameter(run, "iload"))
    loads = [parameter(run, "iload") for run in chosen]
    if len(loads) != len(LOADS) or not all(math.isclose(load, expected, rel_tol=1e-9, abs_tol=1e-15)
                                           for load, expected in zip(loads, LOADS)):
        raise RunError(f"{BENCH}: {corner} was run at loads {loads}, expected {LOADS}")
    return chosen


def main(arguments):
    runs = read_arguments(arguments, __file__, CONFIG, BENCH)
    runs = in_corner_order(runs, CORNERS)
    if not any(run["corner"] == "tt" for run in runs):
        raise RunError(f"{BENCH}: no runs at tt, which the no-load limit applies to")
    page, axes = plot_page()

    # one curve for each corner
    for corner, style in CORNERS.items():
        if not any(run["corner"] == corner for run in runs):
            continue
        chosen = corner_runs(runs, corner)
        currents = []
        for run in chosen:
            current = figure(run, "ignd_ua")
            output = figure(run, "vout_v")
            if current <= 0:
                raise RunError(f"{run['path']}: ignd_ua = {current:g}, not positive")
            if abs(output - 1.8) > 0.054:
                raise RunError(f"{run['path']}: vout_v = {output:g}, outside 1.8 V plus or minus 3 %")
            currents.append(current)
        print(f"plot_ground_current: {chosen[0]['conditions']}, {currents[0]:.3f} uA at no load, "
              f"{currents[-1]:.1f} uA at {LOADS[-1] * 1e3:g} mA")
        positions = load_positions(LOADS)
        axes.loglog(positions, currents, linestyle=style, marker="o", markersize=3, color="tab:blue",
                    linewidth=1, label=f"{chosen[0]['conditions']}: {currents[0]:.2f} uA no load, "
                                       f"{currents[-1]:.0f} uA at 50 mA")

    # share of the two sense devices, load/1000 each
    sense = [2 * SENSE_RATIO * load * 1e6 for load in LOADS[1:]]
    axes.loglog(LOADS[1:], sense, color="grey", linewidth=1, linestyle="-.",
                label="two sense devices at load/1000 each")

    # no-load limit at tt, 3.6 V, 27 C
    axes.plot([NO_LOAD_AT / 1.6, NO_LOAD_AT * 1.6], [LIMIT_UA, LIMIT_UA], color="red", linewidth=2)
    axes.annotate(f"{LIMIT_UA:g} uA limit, no load, tt", (NO_LOAD_AT * 1.6, LIMIT_UA), xytext=(4, 2),
                  textcoords="offset points", fontsize=7, color="red")

    load_axis(axes)
    axes.set_ylim(0.3, 500)
    axes.yaxis.set_major_formatter(matplotlib.ticker.FuncFormatter(lambda value, _: f"{value:g}"))
    dress(axes, None, "Ground current (uA)",
          "Ground current (supply minus load) after settling, 1 uF, 100 mOhm", "upper left", which="both")
    save(page, OUTPUT, runs, __file__)


if __name__ == "__main__":
    command_line(main, __file__)
