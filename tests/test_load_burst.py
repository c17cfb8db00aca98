"""Tests of the load burst measurement"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import load_burst  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "load_burst.py")
START, PERIOD, PULSES = 2e-3, 200e-6, 20
LEVEL = 1.8


def burst_wave(offsets_mv, drift_mv=0.0):
    """Output of a burst with a set offset at the end of each no-load interval.

    Each pulse dips the output 80 mV and each release lifts it 30 mV, so that
    a reading taken a few microseconds off its time is far from the answer.
    Before the burst the output falls by drift_mv towards its level at the
    start, over each period.
    """
    assert len(offsets_mv) == PULSES
    points = [(0.0, 0.0), (100e-6, LEVEL + drift_mv * 1e-3 * (START - 100e-6) / PERIOD)]
    points.append((START, LEVEL))
    previous = 0.0
    for pulse, offset in enumerate(offsets_mv):
        begin = START + pulse * PERIOD
        points += [
            (begin + 1e-6, LEVEL - 0.080),
            (begin + 51e-6, LEVEL - 0.080),
            (begin + 52e-6, LEVEL + 0.030),
            (begin + 120e-6, LEVEL + offset * 1e-3),
            (begin + PERIOD, LEVEL + offset * 1e-3),
        ]
        previous = offset
    points.append((START + PULSES * PERIOD + 10e-6, LEVEL + previous * 1e-3))
    return [time for time, _ in points], [level for _, level in points]


def offsets(**placed):
    """Offsets in mV, zero except at the pulses named as after_N."""
    values = [0.0] * PULSES
    for name, value in placed.items():
        values[int(name.split("_")[1]) - 1] = value
    return values


def write_run(folder, wave, schedule="2E-03 2E-04 20\n"):
    with open(os.path.join(folder, "load_burst_vout.dat"), "w") as handle:
        for time, level in zip(*wave):
            handle.write(f" {time:.8e}  {level:.8e} \n")
    with open(os.path.join(folder, "load_burst_schedule.dat"), "w") as handle:
        handle.write(schedule)


def run_script(folder):
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    return subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)


def test_known_levels_of_both_signs():
    wave = burst_wave(offsets(after_7=5.0, after_13=-5.0))
    distances = load_burst.distances_mv(wave, START, PERIOD, PULSES)
    assert len(distances) == PULSES
    assert distances[6] == pytest.approx(5.0, abs=1e-9)
    assert distances[12] == pytest.approx(-5.0, abs=1e-9)
    assert all(distance == pytest.approx(0.0, abs=1e-9) for k, distance in enumerate(distances) if k not in (6, 12))
    assert load_burst.walk_mv(distances) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize(
    "placed, worst",
    [
        ({"after_3": 6.0, "after_15": -4.0}, 6.0),
        ({"after_3": -4.0, "after_15": 6.0}, 6.0),
        ({"after_3": -6.0, "after_15": 4.0}, 6.0),
        ({"after_3": 4.0, "after_15": -6.0}, 6.0),
        ({"after_1": 2.0, "after_20": -7.5}, 7.5),
        ({"after_1": 7.5, "after_20": -2.0}, 7.5),
    ],
)
def test_worst_of_unequal_levels_in_both_orders(placed, worst):
    distances = load_burst.distances_mv(burst_wave(offsets(**placed)), START, PERIOD, PULSES)
    for name, value in placed.items():
        assert distances[int(name.split("_")[1]) - 1] == pytest.approx(value, abs=1e-9)
    assert load_burst.walk_mv(distances) == pytest.approx(worst, abs=1e-9)


def test_drift_before_the_burst():
    wave = burst_wave(offsets(), drift_mv=0.3)
    assert load_burst.drift_mv(wave, START, PERIOD) == pytest.approx(-0.3, abs=1e-9)
    assert load_burst.walk_mv(load_burst.distances_mv(wave, START, PERIOD, PULSES)) == pytest.approx(0.0, abs=1e-9)


def test_level_between_points():
    wave = ([0.0, 1e-6, 3e-6], [1.0, 2.0, 0.0])
    assert load_burst.level_at(wave, 0.25e-6) == pytest.approx(1.25)
    assert load_burst.level_at(wave, 2e-6) == pytest.approx(1.0)
    assert load_burst.level_at(wave, 1e-6) == 2.0


def test_reading_outside_the_run_fails():
    wave = ([0.0, 1e-6], [1.0, 1.0])
    with pytest.raises(load_burst.BurstDataError):
        load_burst.level_at(wave, 2e-6)


def test_schedule_as_ngspice_writes_it():
    assert load_burst.read_schedule(os.path.join(CASES, "load_burst_schedule.dat")) == (2e-3, 200e-6, 20)


@pytest.mark.parametrize(
    "name",
    ["load_burst_schedule_garbled.dat", "load_burst_schedule_short.dat", "load_burst_schedule_absent.dat"],
)
def test_bad_schedule_fails(name):
    with pytest.raises(load_burst.BurstDataError):
        load_burst.read_schedule(os.path.join(CASES, name))


@pytest.mark.parametrize(
    "name",
    [
        "load_burst_vout_garbled.dat",
        "load_burst_vout_three_columns.dat",
        "load_burst_vout_unordered.dat",
        "load_burst_vout_empty.dat",
        "load_burst_vout_absent.dat",
    ],
)
def test_bad_wave_fails(name):
    with pytest.raises(load_burst.BurstDataError):
        load_burst.read_wave(os.path.join(CASES, name))


def test_wave_ending_before_the_last_reading_fails():
    wave = load_burst.read_wave(os.path.join(CASES, "load_burst_vout_short.dat"))
    with pytest.raises(load_burst.BurstDataError):
        load_burst.distances_mv(wave, START, PERIOD, PULSES)


def test_command_prints_the_walk(tmp_path):
    write_run(str(tmp_path), burst_wave(offsets(after_4=-5.0, after_9=5.0)))
    result = run_script(tmp_path)
    assert result.returncode == 0, result.stderr
    assert "load_burst_walk_mv = 5.0000" in result.stdout
    assert "before_drift_mv = 0.0000" in result.stdout


@pytest.mark.parametrize(
    "wave_case, schedule_case",
    [
        ("load_burst_vout_garbled.dat", "load_burst_schedule.dat"),
        ("load_burst_vout_short.dat", "load_burst_schedule.dat"),
        (None, "load_burst_schedule.dat"),
        ("load_burst_vout_empty.dat", "load_burst_schedule_garbled.dat"),
    ],
)
def test_command_exits_non_zero_on_bad_input(tmp_path, wave_case, schedule_case):
    for case, name in ((wave_case, "load_burst_vout.dat"), (schedule_case, "load_burst_schedule.dat")):
        if case is not None:
            with open(os.path.join(CASES, case)) as source, open(tmp_path / name, "w") as target:
                target.write(source.read())
    result = run_script(tmp_path)
    assert result.returncode != 0
    assert "load_burst_walk_mv" not in result.stdout
    assert result.stderr.startswith("load_burst: ")
