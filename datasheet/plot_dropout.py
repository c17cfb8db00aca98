"""Dropout plot"""

import math
import pathlib

import matplotlib.lines

from runs import (
    ROOT, RunError, command_line, figure, in_corner_order, parameter, plot_page, read_runs, read_wave, save)

OUTPUT = ROOT / "doc" / "datasheet_dropout.png"
CONFIG = "datasheet/curves.toml"
BENCH = "dropout_curve"
WAVE = "dropout.dat"
COLUMNS = ["time", "v(vin)", "v(vout)"]
LOADS = {"50 mA": "tab:blue", "10 mA": "tab:orange", "36 Ohm": "tab:green"}
# a resistor below this is the load, above it only a bench part
LARGEST_LOAD_OHM = 1e6
CORNERS = {"tt": "-", "slow": "--", "fast": ":"}
DROOP_V = 0.02
LOWEST_SUPPLY_V = 3.0
AGREEMENT_MV = 2.0


def crossing(supply, output, threshold):
    """Supply where the output first falls through the threshold, by linear interpolation."""
    for k in range(1, len(output)):
        if output[k - 1] > threshold >= output[k]:
            share = (output[k - 1] - threshold) / (output[k - 1] - output[k])
            return supply[k - 1] + share * (supply[k] - supply[k - 1])
    return None


def ramp_rate(time, supply):
    """Fall rate of the supply in V/ms, between 50 mV below its start and 50 mV above its end."""
    inside = [k for k, value in enumerate(supply) if supply[-1] + 0.05 < value < supply[0] - 0.05]
    if len(inside) < 2:
        raise RunError("the supply does not ramp")
    first, last = inside[0], inside[-1]
    return (supply[first] - supply[last]) / (time[last] - time[first]) / 1e3


def load_name(run):
    """The load of a run as the plot names it: a current sink, or a resistor with no sink."""
    current = parameter(run, "iload")
    resistance = run["parameters"].get("rload", math.inf)
    if resistance < LARGEST_LOAD_OHM:
        if current != 0:
            raise RunError(f"{run['path']}: both iload = {current:g} and rload = {resistance:g}")
        return f"{resistance:g} Ohm"
    return f"{current * 1e3:g} mA"


def main(arguments):
    if not arguments:
        raise RunError(f"usage: {pathlib.Path(__file__).name} RUN_FOLDER [RUN_FOLDER ...]")
    runs = []
    for folder in arguments:
        found = read_runs(folder, CONFIG, BENCH)
        print(f"plot_dropout: {len(found)} runs in {folder}")
        runs += found
    page, (whole_axes, near_axes) = plot_page(2, 1, sharex=True, gridspec_kw={"height_ratios": [3, 2]})

    # one trace for each corner and load, named without the corner's own supply, which the ramp replaces
    known = list(LOADS)
    for run in runs:
        run["load"] = load_name(run)
        if run["load"] not in known:
            raise RunError(f"{run['path']}: no colour for a load of {run['load']}")
    ordered = in_corner_order(sorted(runs, key=lambda run: known.index(run["load"])), CORNERS)
    for run in ordered:
        run["conditions"] = f"{run['corner']}, {run['temp']:g} C"
    starts = sorted({run["vdd"] for run in ordered})
    if len(starts) != 1:
        raise RunError(f"{BENCH}: ramps start at {starts} V, expected one supply for every run")
    start = starts[0]
    rates = []
    for run in ordered:
        load = run["load"]
        colour = LOADS[load]
        time, supply, output = read_wave(run, WAVE, COLUMNS)
        rates.append(ramp_rate(time, supply))
        regulated = figure(run, "vout_high")
        dropout = figure(run, "dropout_mv")
        if not 0 < dropout < 3600:
            raise RunError(f"{run['path']}: dropout_mv = {dropout:g}, outside 0 to 3600 mV")

        # the deck's figure must agree with the curve that it wrote
        threshold = regulated - DROOP_V
        supply_at = crossing(supply, output, threshold)
        if supply_at is None:
            raise RunError(f"{run['path'] / WAVE}: vout never falls below {threshold:.4f} V")
        recomputed = (supply_at - threshold) * 1e3
        if abs(recomputed - dropout) > AGREEMENT_MV:
            raise RunError(f"{run['path']}: dropout_mv = {dropout:.1f}, but the curve gives {recomputed:.1f} mV")
        print(f"plot_dropout: {run['conditions']}, {load}, dropout {dropout:.0f} mV "
              f"at {supply_at:.3f} V (curve {recomputed:.0f} mV)")

        style = CORNERS[run["corner"]]
        whole_axes.plot(supply, output, color=colour, linestyle=style, linewidth=1)
        whole_axes.plot([supply_at], [threshold], color=colour, marker="o", markersize=4)
        near_axes.plot(supply, [(value - regulated) * 1e3 for value in output], color=colour,
                       linestyle=style, linewidth=1,
                       label=f"{run['corner']}, {load}: {dropout:.0f} mV at {supply_at:.2f} V")
        near_axes.plot([supply_at], [-DROOP_V * 1e3], color=colour, marker="o", markersize=4)

    # lowest supply of the specification and the 20 mV droop
    for axes in (whole_axes, near_axes):
        axes.axvline(LOWEST_SUPPLY_V, color="grey", linewidth=1, linestyle="-.")
        axes.grid(True, alpha=0.3)
    whole_axes.text(LOWEST_SUPPLY_V + 0.02, 0.15, "lowest supply 3.0 V", fontsize=7, color="grey")
    near_axes.axhline(-DROOP_V * 1e3, color="red", linewidth=1, linestyle="--")
    whole_axes.set_xlim(2.0, start)
    whole_axes.set_ylim(0, 2.0)
    near_axes.set_ylim(-40, 10)
    whole_axes.set_ylabel("vout (V)")
    near_axes.set_ylabel(f"vout from {start:.1f} V (mV)")
    near_axes.set_xlabel(f"vin at the regulator's pin (V), falling {max(rates):.2g} V/ms or slower")
    conditions = ", ".join(dict.fromkeys(run["conditions"] for run in ordered))
    whole_axes.set_title(f"Output against supply, dropout at 20 mV below vout at {start:.1f} V ({conditions})",
                         fontsize=8)
    handles = [matplotlib.lines.Line2D([], [], color="black", linestyle=CORNERS[corner], linewidth=1,
                                       label=next(run["conditions"] for run in ordered if run["corner"] == corner))
               for corner in dict.fromkeys(run["corner"] for run in ordered)]
    whole_axes.legend(handles=handles, fontsize=7, loc="upper left")
    near_axes.legend(fontsize=6, loc="lower right")
    save(page, OUTPUT, ordered, __file__)


if __name__ == "__main__":
    command_line(main, __file__)
