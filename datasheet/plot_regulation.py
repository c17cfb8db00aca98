"""Regulation plot"""

import math

import matplotlib.lines

from runs import (
    ROOT, RunError, command_line, figure, in_corner_order, load_axis, load_positions, plot_page,
    read_arguments, read_columns, save)

OUTPUT = ROOT / "doc" / "datasheet_regulation.png"
CONFIG = "datasheet/curves.toml"
BENCH = "regulation_curve"
TABLE = "regulation.dat"
COLUMNS = ["supply_v", "load_a", "vout_v"]
LOADS = [(0.0, "0ma"), (1e-6, "1ua"), (1e-3, "1ma"), (1e-2, "10ma"), (5e-2, "50ma")]
SUPPLIES = [("3v0", "3.0 V", "tab:blue"), ("vdd", "corner's vdd", "tab:green"), ("5v0", "5.0 V", "tab:red")]
NOMINAL_V = 1.8
LIMIT_PCT = 3.0
CORNERS = {"tt": "-", "slow": "--", "fast": ":"}


def read_table(run):
    """The 15 readings of one run, checked against the figures of its log."""
    path = run["path"] / TABLE
    rows = list(zip(*read_columns(path, COLUMNS)))
    expected = len(LOADS) * len(SUPPLIES)
    if len(rows) != expected:
        raise RunError(f"{path}: {len(rows)} readings, expected {expected}")
    vdd = run["vdd"]
    for index, (supply, load, output) in enumerate(rows):
        (load_expected, load_name) = LOADS[index // len(SUPPLIES)]
        (supply_name, _, _) = SUPPLIES[index % len(SUPPLIES)]
        supply_expected = {"3v0": 3.0, "vdd": vdd, "5v0": 5.0}[supply_name]
        if not math.isclose(supply, supply_expected, abs_tol=1e-6):
            raise RunError(f"{path}:{index + 2}: supply {supply:g} V, expected {supply_expected:g} V")
        if not math.isclose(load, load_expected, rel_tol=1e-6, abs_tol=1e-15):
            raise RunError(f"{path}:{index + 2}: load {load:g} A, expected {load_expected:g} A")
        name = f"vout_{supply_name}_{load_name}_v"
        logged = figure(run, name)
        if abs(logged - output) > 1e-5:
            raise RunError(f"{path}:{index + 2}: vout {output:.6f} V, but the log prints {name} = {logged:.6f}")
    return rows


def main(arguments):
    runs = read_arguments(arguments, __file__, CONFIG, BENCH)
    runs = in_corner_order(runs, CORNERS)
    if len({run["corner"] for run in runs}) != len(runs):
        raise RunError(f"{BENCH}: more than one run at a corner")
    page, axes = plot_page()

    # one curve for each supply step at each corner
    positions = load_positions([load for load, _ in LOADS])
    worst = None
    for run in runs:
        rows = read_table(run)
        errors = [(output - NOMINAL_V) * 1e3 for _, _, output in rows]
        for step, (_, _, colour) in enumerate(SUPPLIES):
            curve = errors[step::len(SUPPLIES)]
            axes.semilogx(positions, curve, linestyle=CORNERS[run["corner"]], marker="o", markersize=3,
                          color=colour, linewidth=1)
        index = max(range(len(errors)), key=lambda k: abs(errors[k]))
        supply, load, _ = rows[index]
        print(f"plot_regulation: {run['conditions']}, largest error {errors[index]:+.2f} mV "
              f"at {supply:g} V and {load * 1e3:g} mA")
        if worst is None or abs(errors[index]) > abs(worst[0]):
            worst = (errors[index], run["corner"], supply, load)

    # legend of colours and line styles
    handles = [matplotlib.lines.Line2D([], [], color=colour, label=label) for _, label, colour in SUPPLIES]
    present = [run["corner"] for run in runs]
    handles += [matplotlib.lines.Line2D([], [], color="black", linestyle=style, linewidth=1,
                                        label=next(run["conditions"] for run in runs if run["corner"] == corner))
                for corner, style in CORNERS.items() if corner in present]
    axes.legend(handles=handles, fontsize=7, loc="upper right", ncol=2)

    error, corner, supply, load = worst
    percent = error / (NOMINAL_V * 1e3) * 100
    axes.set_title(f"Output error from 1.8 V over line and load, largest {percent:+.2f} % "
                   f"({corner}, {supply:.1f} V, {load * 1e3:g} mA), limit {LIMIT_PCT:g} %", fontsize=8)
    load_axis(axes)
    axes.set_ylabel("vout minus 1.8 V (mV)")
    bottom, top = axes.get_ylim()
    axes.set_ylim(min(bottom, -10), max(top, 15))
    percent_axes = axes.secondary_yaxis(
        "right", functions=(lambda mv: mv / (NOMINAL_V * 1e3) * 100, lambda pct: pct * NOMINAL_V * 10))
    percent_axes.set_ylabel("Output error (%)")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.grid(True, which="major", alpha=0.3)
    axes.text(0.02, 0.03, "Readings after a supply rise at no load and 1 uA sit a few mV high, where the guard "
              "has stopped and only the divider pulls vout down", fontsize=6, transform=axes.transAxes)
    save(page, OUTPUT, runs, __file__)


if __name__ == "__main__":
    command_line(main, __file__)
