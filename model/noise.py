"""Output noise of Kresta-idle"""

# res_xhigh_po makes no thermal noise in ngspice's .noise, so each unit's
# 4kT/R is carried to vout through its own transfer Z, found by injecting a
# current across it:
#
#     S(f) = S_devices(f) + sum over units of 4 k T / R * |Z(f)|^2
#     vn   = sqrt(integral of S(f) from 10 Hz to 100 kHz)

import os
import re

import numpy

from model import spice
from model.output_error import ModelError

BOLTZMANN = 1.380649e-23
RESISTOR = re.compile(r"^sky130_fd_pr__res_xhigh_po(_\w+)?$")
MEASURE_VOLTAGE = 0.1
START = 10.0
STOP = 100e3


def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped, in lower case"""
    lines = []
    for raw in text.lower().splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise ModelError("netlist starts with a continuation line")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """Ports and instance lines of every subcircuit in a netlist"""
    found = {}
    current = None
    for line in logical_lines(text):
        words = line.split()
        if words[0] == ".subckt":
            ports = [word for word in words[2:] if "=" not in word]
            current = found.setdefault(words[1], {"ports": ports, "instances": []})
        elif words[0] == ".ends":
            current = None
        elif current is not None and words[0].startswith("x"):
            current["instances"].append(words)
    return found


def resistors(library, top, connections, path="xdut"):
    """Every res_xhigh_po below a top instance, with its two terminals as ngspice names them"""
    found = []
    cell = library[top]
    if len(connections) != len(cell["ports"]):
        raise ModelError(f"{path}: {len(connections)} connections for {len(cell['ports'])} ports of {top}")
    names = dict(zip(cell["ports"], connections))

    def net(node):
        return names.get(node, f"{path}.{node}")

    for words in cell["instances"]:
        plain = [word for word in words if "=" not in word]
        instance, nodes, model = plain[0], plain[1:-1], plain[-1]
        parameters = " ".join(word for word in words if "=" in word)
        if RESISTOR.match(model):
            found.append({"name": f"{path}.{instance}", "ends": (net(nodes[0]), net(nodes[1])), "model": model, "parameters": parameters})
        elif model in library:
            found += resistors(library, model, [net(node) for node in nodes], f"{path}.{instance}")
    return found


def integrate(frequency, density):
    """RMS of a spectral density in V/rtHz over START to STOP, by trapezoids in frequency"""
    frequency = numpy.asarray(frequency, dtype=float)
    density = numpy.asarray(density, dtype=float)
    if frequency.shape != density.shape or frequency.size < 2:
        raise ModelError("density needs two or more points of equal length")
    if numpy.any(numpy.diff(frequency) <= 0) or numpy.any(density < 0) or not numpy.all(numpy.isfinite(density)):
        raise ModelError("density must be finite and non-negative on rising frequencies")
    if frequency[0] > START * 1.001 or frequency[-1] < STOP * 0.999:
        raise ModelError(f"density spans {frequency[0]:.4g} to {frequency[-1]:.4g} Hz, not {START:g} to {STOP:g} Hz")
    return float(numpy.sqrt(numpy.trapezoid(density ** 2, frequency)))


def thermal_density(temperature, resistance, transfer):
    """Output density in V/rtHz of one resistor's 4kT/R through a transfer in V/A"""
    if resistance <= 0:
        raise ModelError(f"resistance must be positive, got {resistance}")
    kelvin = temperature + 273.15
    return numpy.sqrt(4 * BOLTZMANN * kelvin / resistance) * numpy.abs(transfer)


def report(env):
    """Simulate the regulator at 10 mA and print vn_uvrms"""
    with open(env["netlist"]) as handle:
        library = subcircuits(handle.read())
    with open(os.path.join(spice.ROOT, "cells", "krest_idle.spice")) as handle:
        library.update(subcircuits(handle.read()))
    units = resistors(library, "krest_idle", ["vin", "vout", "vref", "0"])
    if not units:
        raise ModelError("no res_xhigh_po found in the regulator")
    geometries = sorted({(unit["model"], unit["parameters"]) for unit in units})
    print(f"model: {len(units)} res_xhigh_po units in {len(geometries)} geometries", flush=True)

    # deck
    injections = [f"iinject_{k} {a} {b} dc 0 ac 0" for k, unit in enumerate(units) for a, b in [unit["ends"]]]
    copies = []
    for g, (model, parameters) in enumerate(geometries):
        copies += [f"vcopy_{g} copy_{g} 0 {MEASURE_VOLTAGE}", f"xcopy_{g} copy_{g} 0 0 {model} {parameters}"]
    resistances = [f"let copy_ohm_{g} = {MEASURE_VOLTAGE} / abs(i(vcopy_{g}))\nprint copy_ohm_{g}" for g in range(len(geometries))]
    transfers = []
    for k in range(len(units)):
        transfers += [f"alter iinject_{k} acmag = 1", "ac dec 20 10 100k", f"wrdata transfer_{k}.dat v(vout)", f"alter iinject_{k} acmag = 0"]
    fields = {"header": env["header"], "netlist": env["netlist"], "root": spice.ROOT,
              "injections": "\n".join(injections), "copies": "\n".join(copies),
              "resistances": "\n".join(resistances), "transfers": "\n".join(transfers)}
    log = spice.run("noise", spice.render("noise.sp", fields), env["folder"])
    state = spice.printed(log, ["op_fb_v", "op_gate_v", "op_supply_ua"])
    print(f"model: operating point fb {state['op_fb_v']:.4f} V, gate {state['op_gate_v']:.4f} V, supply {state['op_supply_ua']:.2f} uA")
    ohms = spice.printed(log, [f"copy_ohm_{g}" for g in range(len(geometries))])

    # device noise
    devices = spice.table(os.path.join(env["folder"], "noise_density.dat"), 2)
    frequency = devices[:, 0]
    total = devices[:, 1] ** 2

    # each resistor through its transfer
    resistor_power = numpy.zeros_like(total)
    for k, unit in enumerate(units):
        data = spice.table(os.path.join(env["folder"], f"transfer_{k}.dat"), 3)
        if data.shape[0] != frequency.size or not numpy.allclose(data[:, 0], frequency, rtol=1e-6):
            raise ModelError(f"transfer_{k}.dat is not on the noise analysis's frequencies")
        resistance = ohms[f"copy_ohm_{geometries.index((unit['model'], unit['parameters']))}"]
        density = thermal_density(env["temperature"], resistance, data[:, 1] + 1j * data[:, 2])
        resistor_power += density ** 2
    total += resistor_power

    with open(os.path.join(env["folder"], "output_density.dat"), "w") as handle:
        handle.write("frequency devices resistors total\n")
        for row in zip(frequency, devices[:, 1], numpy.sqrt(resistor_power), numpy.sqrt(total)):
            handle.write(" ".join(f"{value:.6e}" for value in row) + "\n")
    devices_rms = integrate(frequency, devices[:, 1])
    resistors_rms = integrate(frequency, numpy.sqrt(resistor_power))
    print(f"model: density at 10 Hz {numpy.sqrt(total[0]) * 1e9:.1f} nV/rtHz, of which resistors {numpy.sqrt(resistor_power[0]) * 1e9:.1f}")
    print(f"vn_devices_uvrms = {devices_rms * 1e6:.3f}")
    print(f"vn_resistors_uvrms = {resistors_rms * 1e6:.3f}")
    print(f"vn_uvrms = {integrate(frequency, numpy.sqrt(total)) * 1e6:.3f}")
    print("note: vn_uvrms is the model's integral of ngspice's device noise plus the thermal noise of every res_xhigh_po")
