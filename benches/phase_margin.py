"""Phase margin over every unity crossing"""

import math
import os
import sys


class LoopDataError(Exception):
    pass


def read_loop(path):
    """Read frequency, real and imaginary loop gain written by wrdata."""
    if not os.path.exists(path):
        raise LoopDataError(f"{path}: missing")
    rows = []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if number == 1 and not _is_number(fields[0]):
                continue
            if len(fields) != 3:
                raise LoopDataError(f"{path}:{number}: expected 3 columns, got {len(fields)}")
            try:
                frequency, real, imaginary = (float(field) for field in fields)
            except ValueError:
                raise LoopDataError(f"{path}:{number}: not a number: {line.strip()}")
            if not all(math.isfinite(value) for value in (frequency, real, imaginary)):
                raise LoopDataError(f"{path}:{number}: not finite: {line.strip()}")
            rows.append((frequency, complex(real, imaginary)))
    if len(rows) < 2:
        raise LoopDataError(f"{path}: fewer than two points")
    for (previous, _), (current, _) in zip(rows, rows[1:]):
        if current <= previous:
            raise LoopDataError(f"{path}: frequencies do not rise at {current}")
    return rows


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def unwrapped_phase(gains):
    """Phase in degrees, unwrapped so that no step exceeds 180 degrees."""
    phases = []
    offset = 0.0
    previous = None
    for gain in gains:
        phase = math.degrees(math.atan2(gain.imag, gain.real))
        if previous is not None:
            step = phase + offset - previous
            while step > 180.0:
                offset -= 360.0
                step -= 360.0
            while step < -180.0:
                offset += 360.0
                step += 360.0
        previous = phase + offset
        phases.append(previous)
    return phases


def crossings(rows):
    """Every unity crossing of the loop gain as (frequency, margin in degrees).

    The loop gain is taken positive at low frequency, as Tian's probe gives it
    for a negative feedback loop, so the margin is 180 degrees plus the phase.
    """
    frequencies = [frequency for frequency, _ in rows]
    gains = [gain for _, gain in rows]
    if abs(gains[0]) <= 1.0:
        raise LoopDataError("loop gain is not above unity at the lowest frequency")
    if gains[0].real <= 0.0:
        raise LoopDataError("loop gain is not positive at the lowest frequency")
    phases = unwrapped_phase(gains)
    found = []
    for k in range(len(rows) - 1):
        low, high = abs(gains[k]), abs(gains[k + 1])
        if (low - 1.0) * (high - 1.0) > 0.0 or low == high:
            continue
        if low == 1.0 and k > 0:
            continue
        share = (math.log(low) - 0.0) / (math.log(low) - math.log(high))
        frequency = math.exp(math.log(frequencies[k]) + share * (math.log(frequencies[k + 1]) - math.log(frequencies[k])))
        phase = phases[k] + share * (phases[k + 1] - phases[k])
        found.append((frequency, 180.0 + phase))
    if not found:
        raise LoopDataError("loop gain never crosses unity")
    return found


def worst_margin(rows):
    """The crossing with the smallest phase margin."""
    return min(crossings(rows), key=lambda crossing: crossing[1])


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not arguments:
        arguments = ["pm_deg=loop_vout.dat", "pm_gate_deg=loop_gate.dat"]
    for argument in arguments:
        name, _, file_name = argument.partition("=")
        rows = read_loop(os.path.join(folder, file_name))
        found = crossings(rows)
        frequency, margin = min(found, key=lambda crossing: crossing[1])
        print(f"{name} = {margin:.3f}")
        print(f"{name.replace('_deg', '')}_crossings = {len(found)}")
        print(f"{name.replace('_deg', '')}_crossover_hz = {frequency:.6g}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except LoopDataError as error:
        print(f"phase_margin: {error}", file=sys.stderr)
        sys.exit(1)
