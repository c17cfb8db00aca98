"""DC output error of Kresta-idle from its blocks' figures"""

# The regulator settles where the amplifier's output equals the drive that
# the buffer and pass need for the load, so at each line and load point
#
#     Vg   = G(vin, iload + I_div)     drive that the buffer and pass need
#     e    = E(vin, Vg)                amplifier's input error at that output
#     vout = (vref + e) / beta         divider ratio beta
#
# G comes from the buffer and pass with amp_out swept and vout held, E from
# the amplifier held at Vg by a servo on fb, beta and I_div from the divider
# alone. Near no load E is the offset plus (Vg - Vg0) / A, with A the gain.

import numpy


class ModelError(ValueError):
    """Block figures that the model cannot use"""


def monotonic_part(x, y, rising):
    """Longest run of samples over which y moves strictly one way with x"""
    x = numpy.asarray(x, dtype=float)
    y = numpy.asarray(y, dtype=float)
    if x.shape != y.shape or x.size < 3:
        raise ModelError("curve needs at least three samples of equal length")
    steps = numpy.diff(y) > 0 if rising else numpy.diff(y) < 0
    best_start, best_length, start = 0, 0, 0
    for index, good in enumerate(numpy.append(steps, False)):
        if not good:
            if index - start > best_length:
                best_start, best_length = start, index - start
            start = index + 1
    if best_length < 2:
        raise ModelError("curve is not monotonic anywhere")
    return x[best_start:best_start + best_length + 1], y[best_start:best_start + best_length + 1]


def drive_needed(drive, pass_current, target):
    """Amplifier output at which the pass carries target, from a sweep of amp_out"""
    if target <= 0:
        raise ModelError(f"pass current target must be positive, got {target}")
    drive, current = monotonic_part(drive, pass_current, rising=False)
    if numpy.any(current <= 0):
        keep = current > 0
        drive, current = drive[keep], current[keep]
    if not current[-1] <= target <= current[0]:
        raise ModelError(f"pass current {target:.4g} A lies outside the swept {current[-1]:.4g} to {current[0]:.4g} A")
    # the pass current is near exponential in weak inversion, so interpolate its logarithm
    return float(numpy.interp(numpy.log(target), numpy.log(current[::-1]), drive[::-1]))


def input_error(feedback_error, amplifier_output, level):
    """Amplifier input error fb - vref at which its output sits at level"""
    feedback_error, amplifier_output = monotonic_part(feedback_error, amplifier_output, rising=True)
    if not amplifier_output[0] <= level <= amplifier_output[-1]:
        raise ModelError(f"amplifier output {level:.4g} V lies outside its swept {amplifier_output[0]:.4g} to {amplifier_output[-1]:.4g} V")
    return float(numpy.interp(level, amplifier_output, feedback_error))


def gain(feedback_error, amplifier_output, level):
    """Amplifier gain, output over input, at output level"""
    feedback_error, amplifier_output = monotonic_part(feedback_error, amplifier_output, rising=True)
    slope = numpy.gradient(amplifier_output, feedback_error)
    return float(numpy.interp(level, amplifier_output, slope))


def output_voltage(reference, error, ratio):
    """Regulated output from the reference, the amplifier's input error and the divider ratio"""
    if not 0 < ratio < 1:
        raise ModelError(f"divider ratio must lie between 0 and 1, got {ratio}")
    return (reference + error) / ratio


def largest_difference(model, circuit):
    """Largest absolute difference between two sets of output voltages, keyed by point"""
    if set(model) != set(circuit) or not model:
        raise ModelError("model and circuit must give the same, non-empty set of points")
    return max(abs(model[point] - circuit[point]) for point in model)
