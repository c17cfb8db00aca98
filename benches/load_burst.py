"""Output walk over a load burst"""

import bisect
import math
import os
import sys


class BurstDataError(Exception):
    pass


def _number(text, path, what):
    try:
        value = float(text)
    except ValueError:
        raise BurstDataError(f"{path}: {what} is not a number: {text}")
    if not math.isfinite(value):
        raise BurstDataError(f"{path}: {what} is not finite: {text}")
    return value


def read_schedule(path):
    """Read the burst's start, period and pulse count that the deck wrote."""
    if not os.path.exists(path):
        raise BurstDataError(f"{path}: missing")
    with open(path) as handle:
        fields = handle.read().split()
    if len(fields) != 3:
        raise BurstDataError(f"{path}: expected start, period and pulses, got {len(fields)} fields")
    start = _number(fields[0], path, "start")
    period = _number(fields[1], path, "period")
    pulses = _number(fields[2], path, "pulses")
    if period <= 0.0:
        raise BurstDataError(f"{path}: period {period} is not positive")
    if pulses < 1 or pulses != int(pulses):
        raise BurstDataError(f"{path}: pulses {fields[2]} is not a whole number of at least 1")
    if start < period:
        raise BurstDataError(f"{path}: start {start} leaves no full period of no load before the burst")
    return start, period, int(pulses)


def read_wave(path):
    """Read time and output voltage that wrdata wrote."""
    if not os.path.exists(path):
        raise BurstDataError(f"{path}: missing")
    times, levels = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) != 2:
                raise BurstDataError(f"{path}:{number}: expected 2 columns, got {len(fields)}")
            time = _number(fields[0], f"{path}:{number}", "time")
            level = _number(fields[1], f"{path}:{number}", "output")
            if times and time <= times[-1]:
                raise BurstDataError(f"{path}:{number}: time does not rise at {time}")
            times.append(time)
            levels.append(level)
    if len(times) < 2:
        raise BurstDataError(f"{path}: fewer than two points")
    return times, levels


def level_at(wave, time):
    """Output at a time inside the run, linear between points."""
    times, levels = wave
    if time < times[0] or time > times[-1]:
        raise BurstDataError(f"reading at {time:g} s lies outside the run, {times[0]:g} to {times[-1]:g} s")
    k = bisect.bisect_left(times, time)
    if times[k] == time:
        return levels[k]
    share = (time - times[k - 1]) / (times[k] - times[k - 1])
    return levels[k - 1] + share * (levels[k] - levels[k - 1])


def reading_times(start, period, pulses):
    """Where each next pulse starts, and one period after the last pulse's start."""
    return [start + k * period for k in range(1, pulses + 1)]


def distances_mv(wave, start, period, pulses):
    """Signed distance of the output at each reading from its level at the burst's start."""
    before = level_at(wave, start)
    return [(level_at(wave, time) - before) * 1e3 for time in reading_times(start, period, pulses)]


def drift_mv(wave, start, period):
    """Change of the no-load output over the period before the burst."""
    return (level_at(wave, start) - level_at(wave, start - period)) * 1e3


def walk_mv(distances):
    """The largest distance of either sign."""
    if not distances:
        raise BurstDataError("no readings")
    return max(abs(distance) for distance in distances)


def main(arguments):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    if not arguments:
        arguments = ["load_burst_vout.dat", "load_burst_schedule.dat"]
    if len(arguments) != 2:
        raise BurstDataError("give the waveform and the schedule, or neither")
    wave_name, schedule_name = arguments
    start, period, pulses = read_schedule(os.path.join(folder, schedule_name))
    wave = read_wave(os.path.join(folder, wave_name))
    print(f"load_burst: {pulses} pulses from {start * 1e3:g} ms, one every {period * 1e6:g} us, {len(wave[0])} points")
    distances = distances_mv(wave, start, period, pulses)
    for pulse, distance in enumerate(distances, 1):
        print(f"load_burst: after pulse {pulse} the output sits {distance:+.4f} mV from its level before the burst")
    print(f"before_burst_v = {level_at(wave, start):.6f}")
    print(f"before_drift_mv = {drift_mv(wave, start, period):.4f}")
    print(f"load_burst_walk_mv = {walk_mv(distances):.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main(sys.argv[1:]))
    except BurstDataError as error:
        print(f"load_burst: {error}", file=sys.stderr)
        sys.exit(1)
