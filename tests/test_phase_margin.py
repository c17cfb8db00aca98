"""Tests of the phase margin measurement"""

import cmath
import math
import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import phase_margin  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")


def sweep(function, start=1e-2, stop=1e9, points_per_decade=50):
    count = int(round(math.log10(stop / start) * points_per_decade)) + 1
    frequencies = [start * 10 ** (k / points_per_decade) for k in range(count)]
    return [(frequency, function(frequency)) for frequency in frequencies]


def write_rows(path, rows):
    with open(path, "w") as handle:
        handle.write(" frequency loop_re loop_im\n")
        for frequency, gain in rows:
            handle.write(f" {frequency:.10e} {gain.real:.10e} {gain.imag:.10e}\n")


def shaped_loop(crossing_frequencies, crossing_phases):
    """Gain falling through unity at odd crossings and rising at even ones, with a set phase at each."""

    def gain(frequency):
        decades = math.log10(frequency)
        level = 2.0
        for k, crossing in enumerate(crossing_frequencies):
            if decades >= math.log10(crossing):
                level = -2.0 if k % 2 == 0 else 2.0
        # magnitude moves linearly in decades through each crossing
        magnitude = 10.0
        for k, crossing in enumerate(crossing_frequencies):
            distance = decades - math.log10(crossing)
            if abs(distance) < 0.25:
                magnitude = 10 ** ((-distance if k % 2 == 0 else distance) * 4.0)
                break
            magnitude = 10 ** (level * 0.5)
        phase = crossing_phases[0]
        for crossing, value in zip(crossing_frequencies, crossing_phases):
            if decades >= math.log10(crossing) - 0.25:
                phase = value
        if frequency < crossing_frequencies[0] / 10:
            phase = -10.0
        return magnitude * cmath.exp(1j * math.radians(phase))

    return sweep(gain)


def test_two_pole_loop_known_answer():
    gain, pole_one, pole_two = 1000.0, 10.0, 1e4
    rows = sweep(lambda f: gain / ((1 + 1j * f / pole_one) * (1 + 1j * f / pole_two)))
    frequency, margin = phase_margin.worst_margin(rows)
    # exact crossing from |T| = 1
    exact = next(
        f for f, value in sweep(lambda f: gain / ((1 + 1j * f / pole_one) * (1 + 1j * f / pole_two)), points_per_decade=20000)
        if abs(value) < 1.0
    )
    exact_margin = 180.0 - math.degrees(math.atan(exact / pole_one) + math.atan(exact / pole_two))
    assert frequency == pytest.approx(exact, rel=0.01)
    assert margin == pytest.approx(exact_margin, abs=0.3)
    assert 40.0 < margin < 70.0


def test_three_pole_loop_negative_margin():
    rows = sweep(lambda f: 1e4 / ((1 + 1j * f / 10.0) * (1 + 1j * f / 1e3) * (1 + 1j * f / 1e4)))
    frequency, margin = phase_margin.worst_margin(rows)
    assert margin < 0.0
    assert 1e3 < frequency < 1e5


def test_inverted_loop_is_refused():
    rows = sweep(lambda f: -1000.0 / (1 + 1j * f / 10.0))
    with pytest.raises(phase_margin.LoopDataError):
        phase_margin.crossings(rows)


def test_worst_of_three_crossings_in_both_orders():
    later = shaped_loop([1e2, 1e4, 1e6], [-100.0, -150.0, -120.0])
    found = phase_margin.crossings(later)
    assert len(found) == 3
    assert phase_margin.worst_margin(later)[1] == pytest.approx(30.0, abs=1.0)
    assert phase_margin.worst_margin(later)[0] == pytest.approx(1e4, rel=0.05)

    earlier = shaped_loop([1e2, 1e4, 1e6], [-170.0, -100.0, -90.0])
    assert phase_margin.worst_margin(earlier)[1] == pytest.approx(10.0, abs=1.0)
    assert phase_margin.worst_margin(earlier)[0] == pytest.approx(1e2, rel=0.05)


def test_file_round_trip(tmp_path):
    rows = sweep(lambda f: 1000.0 / ((1 + 1j * f / 10.0) * (1 + 1j * f / 1e5)))
    path = tmp_path / "loop.dat"
    write_rows(path, rows)
    read = phase_margin.read_loop(str(path))
    assert len(read) == len(rows)
    assert phase_margin.worst_margin(read)[1] == pytest.approx(phase_margin.worst_margin(rows)[1], abs=1e-6)


@pytest.mark.parametrize("name", ["loop_garbled.dat", "loop_two_columns.dat", "loop_empty.dat", "loop_absent.dat"])
def test_bad_input_fails(name):
    with pytest.raises(phase_margin.LoopDataError):
        phase_margin.read_loop(os.path.join(CASES, name))


def test_gain_below_unity_fails():
    rows = sweep(lambda f: 0.5 / (1 + 1j * f / 10.0))
    with pytest.raises(phase_margin.LoopDataError):
        phase_margin.crossings(rows)


def test_command_exits_non_zero_on_missing_data(tmp_path):
    environment = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    script = os.path.join(os.path.dirname(__file__), "..", "benches", "phase_margin.py")
    result = subprocess.run([sys.executable, script], env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "missing" in result.stderr
