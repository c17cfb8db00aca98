"""DC output error: the model against the whole circuit"""

import math

import numpy

from model import blocks
from model import output_error as equations

REFERENCE = 1.2


def report(env):
    """Simulate the blocks and the whole circuit, and print dc_error_mv"""
    vins = blocks.supplies(env["vdd"])
    print(f"model: corner {env['corner']}, supplies {vins} V, loads {blocks.LOADS} A", flush=True)

    # divider
    ratio, divider_current = blocks.divider(env)
    print(f"model: divider ratio {ratio:.6f}, current {divider_current * 1e6:.4f} uA")

    # drive that the buffer and pass need
    curves = blocks.drive(env, vins)
    levels = {}
    for vin in vins:
        curve = curves[vin]
        for load in blocks.LOADS:
            level = equations.drive_needed(curve["drive"], curve["pass"], load + divider_current)
            sense = float(numpy.interp(level, curve["drive"], curve["sense"]))
            levels[(vin, load)] = (level, sense)

    # amplifier at each point's supply, sense current and drive level
    points = sorted(levels)
    amplifier = blocks.amplifier(env, [(vin, levels[(vin, load)][1], levels[(vin, load)][0]) for vin, load in points])
    model = {}
    errors = {}
    for point, curve in zip(points, amplifier):
        errors[point] = equations.input_error(curve["error"], curve["output"], levels[point][0])
        model[point] = equations.output_voltage(REFERENCE, errors[point], ratio)

    # offset and gain at the corner's supply and no load
    typical = (round(env["vdd"], 6), 0.0)
    offset = errors[typical]
    curve = amplifier[points.index(typical)]
    gain = equations.gain(curve["error"], curve["output"], levels[typical][0])

    # whole circuit
    circuit = {}
    for vin in vins:
        for load, vout in blocks.whole(env, vin).items():
            circuit[(vin, load)] = vout

    print("model: vin V   load A     drive V   sense uA   model V    circuit V  difference mV")
    for point in points:
        vin, load = point
        level, sense = levels[point]
        difference = (model[point] - circuit[point]) * 1e3
        print(f"model: {vin:5.2f} {load:10.3g} {level:9.4f} {sense * 1e6:10.4f} {model[point]:10.6f} {circuit[point]:10.6f} {difference:9.4f}")
    worst = equations.largest_difference(model, circuit) * 1e3
    model_error = max(abs(vout - 1.8) / 1.8 * 100 for vout in model.values())
    print(f"amp_offset_mv = {offset * 1e3:.4f}")
    print(f"amp_gain_db = {20 * math.log10(gain):.2f}")
    print(f"divider_ratio = {ratio:.6f}")
    print(f"model_error_pct = {model_error:.4f}")
    print(f"dc_error_mv = {worst:.4f}")
