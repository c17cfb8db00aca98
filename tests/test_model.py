"""Tests of the output error and noise model"""

import math
import os
import subprocess
import sys

import numpy
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), ".."))
from model import noise, spice  # noqa: E402
from model import output_error as equations  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
ROOT = os.path.join(os.path.dirname(__file__), "..")


# drive that the buffer and pass need
def test_drive_needed_inverts_an_exponential_pass():
    drive = numpy.linspace(0.5, 2.0, 301)
    current = 1e-6 * numpy.exp(-(drive - 1.0) / 0.05)
    level = equations.drive_needed(drive, current, 1e-7)
    assert level == pytest.approx(1.0 + 0.05 * math.log(10), abs=2e-4)


def test_drive_needed_refuses_a_target_outside_the_sweep():
    drive = numpy.linspace(0.5, 2.0, 31)
    current = 1e-6 * numpy.exp(-(drive - 1.0) / 0.05)
    with pytest.raises(equations.ModelError):
        equations.drive_needed(drive, current, 1.0)


def test_drive_needed_refuses_a_current_rising_with_drive():
    drive = numpy.linspace(0.5, 2.0, 31)
    with pytest.raises(equations.ModelError):
        equations.drive_needed(drive, 1e-6 * numpy.exp(drive), 1e-5)


# amplifier's input error and gain
def linear_amplifier(offset=1e-3, gain=500.0, centre=2.0):
    output = numpy.array([centre - 0.01, centre, centre + 0.01])
    return (output - centre) / gain + offset, output


def test_input_error_reads_offset_and_slope():
    error, output = linear_amplifier()
    assert equations.input_error(error, output, 2.005) == pytest.approx(1e-3 + 0.005 / 500, abs=1e-9)


def test_input_error_keeps_its_sign():
    error, output = linear_amplifier(offset=-2e-3)
    assert equations.input_error(error, output, 2.0) == pytest.approx(-2e-3, abs=1e-9)


def test_gain_is_output_over_input():
    error, output = linear_amplifier(gain=500.0)
    assert 20 * math.log10(equations.gain(error, output, 2.0)) == pytest.approx(53.98, abs=0.01)


def test_input_error_refuses_a_level_outside_the_curve():
    error, output = linear_amplifier()
    with pytest.raises(equations.ModelError):
        equations.input_error(error, output, 2.5)


# output and worst difference
def test_output_voltage_from_reference_error_and_ratio():
    assert equations.output_voltage(1.2, 1e-3, 2.0 / 3.0) == pytest.approx(1.8015, abs=1e-9)
    assert equations.output_voltage(1.2, -1e-3, 2.0 / 3.0) == pytest.approx(1.7985, abs=1e-9)


def test_output_voltage_refuses_a_ratio_above_one():
    with pytest.raises(equations.ModelError):
        equations.output_voltage(1.2, 0.0, 1.5)


def test_largest_difference_in_both_orders():
    model = {(3.0, 0.0): 1.800, (5.0, 0.05): 1.790}
    circuit = {(3.0, 0.0): 1.801, (5.0, 0.05): 1.795}
    assert equations.largest_difference(model, circuit) == pytest.approx(5e-3, abs=1e-12)
    assert equations.largest_difference(circuit, model) == pytest.approx(5e-3, abs=1e-12)
    swapped = {(3.0, 0.0): 1.795, (5.0, 0.05): 1.801}
    assert equations.largest_difference({(3.0, 0.0): 1.790, (5.0, 0.05): 1.800}, swapped) == pytest.approx(5e-3, abs=1e-12)


def test_largest_difference_refuses_missing_points():
    with pytest.raises(equations.ModelError):
        equations.largest_difference({(3.0, 0.0): 1.8}, {(3.6, 0.0): 1.8})


# noise
def test_integrate_flat_density():
    frequency = numpy.logspace(1, 5, 81)
    assert noise.integrate(frequency, numpy.full(81, 1e-6)) == pytest.approx(1e-6 * math.sqrt(1e5 - 10), rel=1e-9)


def test_integrate_refuses_a_short_span():
    frequency = numpy.logspace(1, 4, 61)
    with pytest.raises(equations.ModelError):
        noise.integrate(frequency, numpy.full(61, 1e-6))


def test_integrate_refuses_a_negative_density():
    frequency = numpy.logspace(1, 5, 81)
    density = numpy.full(81, 1e-6)
    density[40] = -1e-6
    with pytest.raises(equations.ModelError):
        noise.integrate(frequency, density)


def test_thermal_density_of_a_divider_unit():
    # 4kTR of 1.2 MOhm at 27 C is 141 nV/rtHz; the transfer of a current across it is R
    density = noise.thermal_density(27.0, 1.2e6, numpy.array([1.2e6 + 0j]))
    assert density[0] == pytest.approx(1.4103e-7, rel=1e-3)


def test_resistor_search_names_nodes_as_ngspice_does():
    with open(os.path.join(CASES, "model_netlist.spice")) as handle:
        library = noise.subcircuits(handle.read())
    units = noise.resistors(library, "krest_idle", ["vin", "vout", "vref", "0"])
    ends = {unit["name"]: unit["ends"] for unit in units}
    assert ends == {
        "xdut.xdivider.xr1": ("vout", "xdut.xdivider.inner"),
        "xdut.xdivider.xr2": ("xdut.xdivider.inner", "xdut.fb"),
        "xdut.xbias.x7": ("xdut.xbias.net_a", "xdut.xbias.degen"),
    }
    assert {unit["parameters"] for unit in units} == {"w=0.69 l=414", "l=25.875"}


def test_resistor_search_refuses_a_wrong_port_count():
    with open(os.path.join(CASES, "model_netlist.spice")) as handle:
        library = noise.subcircuits(handle.read())
    with pytest.raises(equations.ModelError):
        noise.resistors(library, "krest_idle", ["vin", "vout"])


def test_netlist_starting_with_a_continuation_fails():
    with pytest.raises(equations.ModelError):
        noise.subcircuits("+ w=1 l=2\n")


# reading ngspice output
def test_table_reads_columns():
    data = spice.table(os.path.join(CASES, "model_table_good.dat"), 3)
    assert data.shape == (3, 3)
    assert data[1, 2] == pytest.approx(1.195)


def test_table_refuses_a_garbled_row():
    with pytest.raises(spice.SimulationError):
        spice.table(os.path.join(CASES, "model_table_garbled.dat"), 3)


def test_table_refuses_a_missing_file():
    with pytest.raises(spice.SimulationError):
        spice.table(os.path.join(CASES, "model_table_absent.dat"), 3)


def test_printed_refuses_a_missing_or_repeated_value():
    log = "divider_ratio = 6.667e-01\nvout_0 = 1.8\nvout_0 = 1.9\n"
    assert spice.printed(log, ["divider_ratio"])["divider_ratio"] == pytest.approx(0.6667)
    with pytest.raises(spice.SimulationError):
        spice.printed(log, ["divider_current_ua"])
    with pytest.raises(spice.SimulationError):
        spice.printed(log, ["vout_0"])


def test_command_fails_without_its_environment():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, "-m", "model", "dc"], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing environment" in result.stderr
