"""Running ngspice for the model"""

import os
import re
import subprocess

import numpy

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
DECKS = os.path.join(ROOT, "model", "decks")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class SimulationError(RuntimeError):
    """A block simulation that failed or gave output that cannot be read"""


def environment():
    """Header, netlist, run folder and corner that signoff hands the model"""
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_TEMP"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError("missing environment: " + " ".join(missing))
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not os.path.isfile(os.environ[name]):
            raise SimulationError(f"{name} names no file: {os.environ[name]}")
    return {
        "header": os.path.abspath(os.environ["SIGNOFF_HEADER"]),
        "netlist": os.path.abspath(os.environ["SIGNOFF_NETLIST"]),
        "folder": os.path.abspath(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "temperature": float(os.environ["SIGNOFF_TEMP"]),
        "corner": os.environ.get("SIGNOFF_CORNER", ""),
    }


def render(deck, fields):
    """Deck text from model/decks with its @name@ fields filled"""
    with open(os.path.join(DECKS, deck)) as handle:
        text = handle.read()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@\w+@", text)
    if left:
        raise SimulationError(f"{deck}: fields left unfilled: {' '.join(sorted(set(left)))}")
    return text


def run(name, text, folder):
    """Run one deck in the run folder and return its log"""
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as handle:
        handle.write(text)
    print(f"model: simulating {name}", flush=True)
    result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    with open(os.path.join(folder, name + ".log"), "w") as handle:
        handle.write(log)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited with {result.returncode}, see {name}.log")
    for line in log.splitlines():
        if re.match(r"\s*(error|fatal)\b", line, re.IGNORECASE):
            raise SimulationError(f"{name}: {line.strip()}")
    return log


def printed(log, names):
    """Values that a deck printed as 'name = number', each exactly once"""
    values = {}
    for name in names:
        found = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({NUMBER})\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise SimulationError(f"printed value {name}: found {len(found)} times")
        values[name] = float(found[0])
    return values


def table(path, columns):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames"""
    if not os.path.isfile(path):
        raise SimulationError(f"missing data file: {path}")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path}: too few rows")
    header = lines[0]
    try:
        data = numpy.array([[float(value) for value in row] for row in lines[1:]])
    except ValueError as error:
        raise SimulationError(f"{path}: unparsed row: {error}") from None
    if data.shape[1] != len(header) or not numpy.all(numpy.isfinite(data)):
        raise SimulationError(f"{path}: garbled rows")
    if data.shape[1] != columns:
        raise SimulationError(f"{path}: {data.shape[1]} columns, expected {columns}")
    return data
