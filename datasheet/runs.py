"""Runs behind the datasheet plots"""

import csv
import io
import math
import pathlib
import re
import subprocess
import sys
import tomllib

import PIL.Image
import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import matplotlib.ticker  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
TITLE = re.compile(r"^\* run at (\w+), (\S+) V, (\S+) C(, .*)?$")
PARAMETER = re.compile(r"^\.param (\w+)=(\S+)$")
TEMPERATURE = re.compile(r"^\.temp (\S+)$")
EXTRACTED = re.compile(r"^\* krest_(\w+), extracted by ")
FOLDER = re.compile(r"^([a-z0-9]+)((?:_[A-Za-z]\w*?_[-+.0-9eE]+)*)$")
SWEEP = re.compile(r"_([A-Za-z]\w*?)_([-+.0-9eE]+)(?=_[A-Za-z]|$)")
VALUES = ["row", "where", "value", "unit", "netlist"]
CORNERS = ["tt", "slow", "fast"]
PAGE_INCHES = (6.4, 4.0)
DPI = 100
LARGEST_BYTES = 80_000
FOOTER_CHARACTERS = 135
# a log axis of load current has no place for zero
NO_LOAD_AT = 1e-7


class RunError(Exception):
    pass


def bench(config, name):
    """The bench's entry in a signoff configuration."""
    path = ROOT / config
    if not path.is_file():
        raise RunError(f"{config}: missing")
    try:
        entries = tomllib.loads(path.read_text()).get("bench", [])
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{config}: {error}")
    found = [entry for entry in entries if entry.get("name") == name]
    if len(found) != 1:
        raise RunError(f"{config}: {len(found)} benches named {name}, expected 1")
    return found[0]


def read_runs(folder, config, name):
    """Every run of a bench that one signoff sim left in a folder."""
    folder = pathlib.Path(folder)
    entry = bench(config, name)
    spec = folder / "spec"
    if not (spec / "values.csv").is_file():
        raise RunError(f"{spec / 'values.csv'}: missing, so the signoff run did not finish")
    path = spec / name
    if not path.is_dir():
        raise RunError(f"{path}: missing")
    source = {"config": config, "bench": name, "entry": entry, "folder": folder}
    runs = [read_run(run_path, source) for run_path in sorted(path.iterdir()) if run_path.is_dir()]
    if not runs:
        raise RunError(f"{path}: no runs")
    source["command"] = command(runs)
    return runs


def read_arguments(arguments, script, config, name):
    """The runs named on a plot script's command line."""
    program = pathlib.Path(script).name
    if len(arguments) != 1:
        raise RunError(f"usage: {program} RUN_FOLDER")
    runs = read_runs(arguments[0], config, name)
    print(f"{pathlib.Path(script).stem}: {len(runs)} runs in {arguments[0]}")
    return runs


def read_run(path, source):
    """Corner, sweep, conditions, parameters and figures of one run."""
    corner, sweep = folder_name(path)
    entry = source["entry"]
    # a command bench gets a header without a title of conditions, and its own log
    if "command" in entry:
        deck, logs = path / "header.spice", ["command.log"]
    else:
        deck, logs = path / "run.sp", ["run.log"] + (["post.log"] if "post" in entry else [])
    if not deck.is_file():
        raise RunError(f"{deck}: missing")
    lines = deck.read_text().splitlines()
    parameters = {}
    temperature = None
    for line in lines[1:]:
        if line.startswith(".include cells.spice"):
            break
        found = PARAMETER.match(line)
        if found:
            try:
                parameters[found.group(1)] = float(found.group(2))
            except ValueError:
                raise RunError(f"{deck}: not a number: {line.strip()}")
        found = TEMPERATURE.match(line)
        if found:
            temperature = found.group(1)
    if "command" in entry:
        if "vdd" not in parameters or temperature is None:
            raise RunError(f"{deck}: no supply or temperature in the header")
        supply, title = parameters["vdd"], None
    else:
        match = TITLE.match(lines[0]) if lines else None
        if not match:
            raise RunError(f"{deck}:1: no supply or temperature in the title")
        supply, temperature, title = match.group(2), match.group(3), lines[0][len("* run at "):]
    try:
        supply, temperature = float(supply), float(temperature)
    except ValueError:
        raise RunError(f"{deck}: supply {supply} or temperature {temperature} is not a number")
    conditions = f"{corner}, {supply:.1f} V, {temperature:g} C"
    return {"corner": corner, "sweep": sweep, "conditions": conditions, "title": title or conditions,
            "vdd": supply, "temp": temperature, "parameters": parameters,
            "figures": read_figures([path / log for log in logs]), "logs": logs, "path": path,
            "source": source}


def folder_name(path):
    """Corner and swept values in a run folder's name, such as tt_esr_0.01_iload_1e-05."""
    match = FOLDER.match(path.name)
    if not match:
        raise RunError(f"{path}: no corner in the folder's name")
    sweep = {}
    for name, text in SWEEP.findall(match.group(2)):
        try:
            sweep[name] = float(text)
        except ValueError:
            raise RunError(f"{path}: {name} = {text} in the folder's name, not a number")
    return match.group(1), sweep


def read_figures(logs):
    """Every figure that the logs print as name = value."""
    figures = {}
    for log in logs:
        if not log.is_file():
            raise RunError(f"{log}: missing")
        for number, line in enumerate(log.read_text().splitlines(), 1):
            found = FIGURE.match(line)
            if not found:
                continue
            name, text = found.groups()
            try:
                value = float(text)
            except ValueError:
                raise RunError(f"{log}:{number}: not a number: {line.strip()}")
            if not math.isfinite(value):
                raise RunError(f"{log}:{number}: not finite: {line.strip()}")
            if name in figures and not math.isclose(figures[name], value, rel_tol=1e-6):
                raise RunError(f"{log}:{number}: {name} printed twice with different values")
            figures[name] = value
    return figures


def figure(run, name):
    if name not in run["figures"]:
        raise RunError(f"{run['path']}: no {name} in {' or '.join(run['logs'])}")
    return run["figures"][name]


def parameter(run, name):
    if name not in run["parameters"]:
        raise RunError(f"{run['path']}: no parameter {name} in its deck")
    return run["parameters"][name]


def pick(runs, name, value):
    """The one run at a parameter's value."""
    chosen = [run for run in runs if math.isclose(parameter(run, name), value, rel_tol=1e-9, abs_tol=1e-15)]
    if len(chosen) != 1:
        raise RunError(f"{runs[0]['source']['bench']}: {len(chosen)} runs at {name} = {value:g}, expected 1")
    return chosen[0]


def figures(run, *names):
    """Several figures of one run, in the order named."""
    return [figure(run, name) for name in names]


def in_corner_order(runs, corners):
    """Runs in the order of the corners that a plot styles, failing on a corner it does not."""
    unknown = sorted({run["corner"] for run in runs} - set(corners))
    if unknown:
        raise RunError(f"{runs[0]['source']['bench']}: no line style for corner {', '.join(unknown)}")
    return sorted(runs, key=lambda run: list(corners).index(run["corner"]))


def row_value(runs, row, where):
    """A row's value in the run folder's values.csv, at one corner."""
    path = runs[0]["source"]["folder"] / "spec" / "values.csv"
    with open(path, newline="") as handle:
        lines = list(csv.reader(handle))
    if not lines or lines[0] != VALUES:
        raise RunError(f"{path}:1: columns {lines[0] if lines else []}, expected {VALUES}")
    found = {}
    for number, fields in enumerate(lines[1:], 2):
        if not fields:
            continue
        if len(fields) != len(VALUES):
            raise RunError(f"{path}:{number}: expected {len(VALUES)} columns, got {len(fields)}")
        try:
            number_value = float(fields[2])
        except ValueError:
            raise RunError(f"{path}:{number}: not a number: {','.join(fields)}")
        if not math.isfinite(number_value):
            raise RunError(f"{path}:{number}: not finite: {','.join(fields)}")
        found[(fields[0], fields[1])] = number_value
    if (row, where) not in found:
        raise RunError(f"{path}: no row {row} at {where}")
    return found[(row, where)]


def read_columns(path, columns):
    """Columns of a table headed by their names, every value a finite number."""
    if not path.is_file():
        raise RunError(f"{path}: missing")
    with open(path) as handle:
        names = handle.readline().split()
        if names != columns:
            raise RunError(f"{path}:1: columns {names}, expected {columns}")
        data = [[] for _ in columns]
        for number, line in enumerate(handle, 2):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != len(columns):
                raise RunError(f"{path}:{number}: expected {len(columns)} columns, got {len(fields)}")
            try:
                values = [float(field) for field in fields]
            except ValueError:
                raise RunError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in values):
                raise RunError(f"{path}:{number}: not finite: {line.strip()}")
            for column, value in zip(data, values):
                column.append(value)
    return data


def read_wave(run, file_name, columns):
    """Columns of a wrdata file of a run, on a rising first column."""
    path = run["path"] / file_name
    data = read_columns(path, columns)
    if len(data[0]) < 2:
        raise RunError(f"{path}: fewer than two points")
    if any(later <= earlier for earlier, later in zip(data[0], data[0][1:])):
        raise RunError(f"{path}: {columns[0]} does not rise")
    return data


def number(value):
    """A value as one types it on a command line: 0, 0.01, 1e-5, 1e9."""
    text = f"{value:.6g}"
    mantissa, _, exponent = text.partition("e")
    return f"{mantissa}e{int(exponent)}" if exponent else text


def command(runs):
    """The signoff sim command that makes these runs and no others."""
    source = runs[0]["source"]
    corners = sorted({run["corner"] for run in runs},
                     key=lambda corner: (CORNERS.index(corner) if corner in CORNERS else len(CORNERS), corner))
    names = list(dict.fromkeys(name for run in runs for name in run["sweep"]))
    words = ["signoff sim", source["config"], source["bench"], "--corner", ",".join(corners)]
    grid = len(corners)
    for name in names:
        if any(name not in run["sweep"] for run in runs):
            raise RunError(f"{source['folder']}: {name} is swept in some runs only")
        values = sorted({run["sweep"][name] for run in runs})
        words += ["--at", f"{name}={','.join(number(value) for value in values)}"]
        grid *= len(values)
    if grid != len(runs):
        raise RunError(f"{source['folder']}: {len(runs)} runs, but the corners and sweeps make {grid}")
    return " ".join(words)


def git(*arguments):
    result = subprocess.run(["git", "-C", str(ROOT), *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise RunError(f"git {arguments[0]}: {result.stderr.strip()}")
    return result.stdout.strip()


def sources(line):
    """Files in the tree that a command line runs: scripts and python3 -m modules."""
    words = line.split()
    paths = [word for word in words if word.endswith(".py")]
    if "-m" in words[:-1]:
        module = words[words.index("-m") + 1].replace(".", "/")
        paths.append(module if (ROOT / module).is_dir() else module + ".py")
    return paths


def uncommitted(source, script):
    """The parts behind a plot that git status shows modified or untracked."""
    entry = source["entry"]
    parts = [("configuration", [source["config"]])]
    if "deck" in entry:
        parts.append(("deck", [entry["deck"]]))
    if "post" in entry:
        parts.append(("post-processor", sources(entry["post"])))
    if "command" in entry:
        parts.append(("command", sources(entry["command"])))
    module = pathlib.Path(__file__).resolve()
    parts.append(("plot script", [str(pathlib.Path(script).resolve().relative_to(ROOT)),
                                  str(module.relative_to(ROOT))]))
    changed = [part for part, paths in parts if paths and git("status", "--porcelain", "--", *paths)]
    if len(changed) > 1:
        return ", ".join(changed[:-1]) + " and " + changed[-1]
    return "".join(changed)


def footer(runs, script):
    """The command, extracted blocks and commit behind a plot."""
    cells = runs[0]["path"] / "cells.spice"
    if not cells.is_file():
        raise RunError(f"{cells}: missing")
    blocks = sorted(found.group(1) for found in map(EXTRACTED.match, cells.read_text().splitlines()) if found)
    netlist = "extracted " + ", ".join(blocks) if blocks else "schematics"
    changed = uncommitted(runs[0]["source"], script)
    state = f" with the {changed} uncommitted" if changed else ""
    # runs from several commands name each of them
    made = " and ".join(dict.fromkeys(run["source"]["command"] for run in runs))
    built = f"{netlist}; commit {git('rev-parse', '--short', 'HEAD')}{state}"
    if len(made) + len(built) + 2 <= FOOTER_CHARACTERS:
        return f"{made}; {built}"
    # long commands break before an option, never inside one
    lines = [""]
    for piece in re.split(r" (?=--)", made):
        if lines[-1] and len(lines[-1]) + 1 + len(piece) > FOOTER_CHARACTERS:
            lines.append("")
        lines[-1] = f"{lines[-1]} {piece}".strip()
    return "\n".join(lines + [built])


def plot_page(rows=1, columns=1, **keywords):
    """A datasheet plot's figure and axes."""
    return plt.subplots(rows, columns, figsize=PAGE_INCHES, dpi=DPI, **keywords)


def load_positions(loads):
    """Places of loads on a log axis, no load at 100 nA."""
    return [NO_LOAD_AT if load == 0.0 else load for load in loads]


def load_axis(axes):
    """A log axis of load current from no load to 100 mA."""
    axes.set_xlim(NO_LOAD_AT / 2, 0.1)
    axes.xaxis.set_major_formatter(matplotlib.ticker.EngFormatter(unit="A"))
    axes.set_xlabel("Load current (no load is plotted at 100 nA)")


def dress(axes, xlabel, ylabel, title, legend, title_size=9, which="major", **keywords):
    """Labels, title, grid and legend in the datasheet's style; no x label keeps the axis's own."""
    if xlabel:
        axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.set_title(title, fontsize=title_size)
    axes.grid(True, which=which, alpha=0.3)
    axes.legend(fontsize=7, loc=legend, **keywords)


def save(figure_page, output, runs, script):
    """Footer, layout and a small PNG."""
    text = footer(runs, script)
    figure_page.text(0.01, 0.01, text, fontsize=6, color="grey")
    figure_page.tight_layout(rect=(0, 0.01 + 0.02 * (text.count("\n") + 1), 1, 1))
    # a palette of 256 colours holds lines and text on white, at half the size of full colour
    picture = io.BytesIO()
    figure_page.savefig(picture, dpi=DPI)
    plt.close(figure_page)
    picture.seek(0)
    output.parent.mkdir(parents=True, exist_ok=True)
    with PIL.Image.open(picture) as image:
        image.convert("RGB").quantize(256, dither=PIL.Image.Dither.NONE).save(output, optimize=True)
    size = output.stat().st_size
    if size > LARGEST_BYTES:
        raise RunError(f"{output}: {size / 1e3:.0f} kB, more than {LARGEST_BYTES / 1e3:.0f} kB")
    shown = output.relative_to(ROOT) if output.is_relative_to(ROOT) else output
    print(f"{pathlib.Path(script).stem}: wrote {shown} ({size / 1e3:.0f} kB)")


def command_line(main, script):
    """A plot script's exit: a message and status 1 for a run that cannot be plotted."""
    try:
        main(sys.argv[1:])
    except RunError as error:
        print(f"{pathlib.Path(script).stem}: {error}", file=sys.stderr)
        sys.exit(1)
    sys.exit(0)
