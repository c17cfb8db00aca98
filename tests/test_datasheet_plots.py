"""Tests of the figures that the datasheet plots compute"""

import math
import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "datasheet"))
sys.path.insert(0, str(ROOT / "tests"))
import plot_bias_temperature  # noqa: E402
import plot_dropout  # noqa: E402
import plot_ground_current  # noqa: E402
import plot_noise  # noqa: E402
import plot_regulation  # noqa: E402
from runs import RunError  # noqa: E402
from test_datasheet_runs import make_run  # noqa: E402


@pytest.fixture(autouse=True)
def plots_in_tmp(tmp_path, monkeypatch):
    for module in (plot_bias_temperature, plot_dropout, plot_ground_current, plot_noise, plot_regulation):
        monkeypatch.setattr(module, "OUTPUT", tmp_path / "plots" / f"{module.__name__}.png")


def dropout_wave(offset_v, regulated_v=1.8, points=1601):
    """Supply falling from 3.6 V to 2.0 V, output held until the supply is offset_v above it."""
    lines = ["time v(vin) v(vout)"]
    for k in range(points):
        supply = 3.6 - 1.6 * k / (points - 1)
        lines.append(f"{1.4e-3 + k * 5e-6:.9e} {supply:.9e} {min(regulated_v, supply - offset_v):.9e}")
    return "\n".join(lines) + "\n"


def dropout_folder(folder, dropout_mv, wave=None):
    for corner, title in (("slow", "* run at ss, 3.6 V, 0 C, res high, cap high"), ("tt", "* run at tt, 3.6 V, 27 C")):
        for load in (0.05, 0.01):
            make_run(folder, "dropout_curve", f"{corner}_iload_{load}_vdd_3.6", title, {"iload": load},
                     ["vout_high           =  1.800000e+00", f"dropout_mv = {dropout_mv}"],
                     {"dropout.dat": wave or dropout_wave(1.0)})


def test_crossing_known_answer():
    supply = [3.0, 2.9, 2.8, 2.7]
    output = [1.80, 1.80, 1.79, 1.70]
    # 1.78 V is one ninth of the way from 1.79 V to 1.70 V
    assert plot_dropout.crossing(supply, output, 1.78) == pytest.approx(2.8 - 0.1 / 9)
    assert plot_dropout.crossing(supply, output, 1.60) is None


def test_dropout_agrees_with_its_curve(tmp_path):
    # the output falls 20 mV below 1.8 V where the supply is 2.78 V, 1000 mV above 1.78 V
    dropout_folder(tmp_path / "run", 1000.0)
    plot_dropout.main([str(tmp_path / "run")])
    assert plot_dropout.OUTPUT.is_file()


@pytest.mark.parametrize("figure", [500.0, 2000.0, -1000.0])
def test_dropout_off_by_a_factor_or_sign_fails(tmp_path, figure):
    dropout_folder(tmp_path / "run", figure)
    with pytest.raises(RunError):
        plot_dropout.main([str(tmp_path / "run")])


def resistive_folder(folder, dropout_mv, current=0.0):
    for corner, title in (("slow", "* run at ss, 3.6 V, 0 C, res high, cap high"), ("tt", "* run at tt, 3.6 V, 27 C")):
        make_run(folder, "dropout_curve", f"{corner}_iload_{current}_rload_36_vdd_3.6", title,
                 {"iload": current, "rload": 36}, ["vout_high           =  1.800000e+00", f"dropout_mv = {dropout_mv}"],
                 {"dropout.dat": dropout_wave(1.0)})


def test_dropout_with_a_resistive_load(tmp_path, capsys):
    dropout_folder(tmp_path / "sink", 1000.0)
    resistive_folder(tmp_path / "resistor", 1000.0)
    plot_dropout.main([str(tmp_path / "sink"), str(tmp_path / "resistor")])
    shown = capsys.readouterr().out
    assert "36 Ohm, dropout 1000 mV" in shown and "50 mA, dropout 1000 mV" in shown
    assert plot_dropout.OUTPUT.is_file()


def test_dropout_load_names():
    sink = {"parameters": {"iload": 0.05}, "path": "sink"}
    resistor = {"parameters": {"iload": 0.0, "rload": 36.0}, "path": "resistor"}
    bench_part = {"parameters": {"iload": 0.01, "rload": 1e9}, "path": "bench"}
    assert [plot_dropout.load_name(run) for run in (sink, resistor, bench_part)] == ["50 mA", "36 Ohm", "10 mA"]


def test_dropout_sink_and_resistor_together_fail(tmp_path):
    resistive_folder(tmp_path / "resistor", 1000.0, current=0.05)
    with pytest.raises(RunError, match="both iload"):
        plot_dropout.main([str(tmp_path / "resistor")])


def test_dropout_without_a_folder_fails():
    with pytest.raises(RunError, match="usage"):
        plot_dropout.main([])


def test_dropout_curve_that_never_falls_fails(tmp_path):
    dropout_folder(tmp_path / "run", 1000.0, wave=dropout_wave(0.1))
    with pytest.raises(RunError, match="never falls"):
        plot_dropout.main([str(tmp_path / "run")])


def ground_folder(folder, loads, current=lambda load: 0.9 + 3.3e3 * load):
    for load in loads:
        make_run(folder, "ground_current_curve", f"tt_iload_{load}", "* run at tt, 3.6 V, 27 C", {"iload": load},
                 [f"ignd_ua = {current(load)}", "vout_v = 1.8"])


def test_ground_current_plots_every_load(tmp_path):
    ground_folder(tmp_path / "run", plot_ground_current.LOADS)
    plot_ground_current.main([str(tmp_path / "run")])


def test_ground_current_missing_load_fails(tmp_path):
    ground_folder(tmp_path / "run", plot_ground_current.LOADS[:-1])
    with pytest.raises(RunError, match="expected"):
        plot_ground_current.main([str(tmp_path / "run")])


def test_ground_current_negative_fails(tmp_path):
    ground_folder(tmp_path / "run", plot_ground_current.LOADS, current=lambda load: -0.9)
    with pytest.raises(RunError, match="not positive"):
        plot_ground_current.main([str(tmp_path / "run")])


def regulation_folder(folder, table_vout=None):
    rows = ["supply_v load_a vout_v"]
    log = []
    for load, load_name in plot_regulation.LOADS:
        for supply_name, supply in (("3v0", 3.0), ("vdd", 3.6), ("5v0", 5.0)):
            output = 1.8 - 0.05 * load + 1e-4 * (supply - 3.6)
            log.append(f"vout_{supply_name}_{load_name}_v = {output:.7e}")
            rows.append(f"{supply:g} {load:g} {output if table_vout is None else table_vout:.7f}")
    make_run(folder, "regulation_curve", "tt", "* run at tt, 3.6 V, 27 C", {}, log,
             {"regulation.dat": "\n".join(rows) + "\n"})


def test_regulation_plots_fifteen_readings(tmp_path):
    regulation_folder(tmp_path / "run")
    plot_regulation.main([str(tmp_path / "run")])


def test_regulation_table_against_log_fails(tmp_path):
    regulation_folder(tmp_path / "run", table_vout=1.79)
    with pytest.raises(RunError, match="but the log prints"):
        plot_regulation.main([str(tmp_path / "run")])


def test_bias_correction_sign_and_scale():
    # tc1 < 0, so the real resistor is lower when hot and the current higher
    assert plot_bias_temperature.corrected(40.0, 27.0) == 40.0
    assert plot_bias_temperature.corrected(40.0, 70.0) == pytest.approx(40.0 / (1 - 1.47e-3 * 43))
    assert plot_bias_temperature.corrected(40.0, 0.0) == pytest.approx(40.0 / (1 + 1.47e-3 * 27))
    assert plot_bias_temperature.corrected(40.0, 70.0) > 40.0 > plot_bias_temperature.corrected(40.0, 0.0)


def test_bias_missing_temperature_fails(tmp_path):
    for temperature in (0, 27):
        make_run(tmp_path / "run", "bias_temperature", f"tt_temp_{temperature}.0",
                 f"* run at tt, 3.6 V, {temperature} C", {"vdd": 3.6}, [f"core_na = {40 + temperature / 10}"])
    with pytest.raises(RunError, match="expected"):
        plot_bias_temperature.main([str(tmp_path / "run")])


def test_noise_rms_known_answer():
    # a flat 100 nV/rtHz over 10 Hz to 100 kHz is 100 nV times the root of 99990 Hz
    frequency = [10.0 * 10 ** (k / 20) for k in range(81)]
    assert plot_noise.rms(frequency, [1e-7] * 81) == pytest.approx(1e-7 * math.sqrt(99990))
    # power rising linearly in frequency, which trapezoids integrate exactly
    assert plot_noise.rms([10.0, 1e5], [1e-9 * math.sqrt(10), 1e-9 * math.sqrt(1e5)]) == pytest.approx(
        1e-9 * math.sqrt((1e5 ** 2 - 10 ** 2) / 2))


def noise_folder(folder, devices=150e-9, resistors=80e-9, scale=1.0, listed=None):
    """Three corners of flat densities, with the model's figures for them."""
    frequency = [10.0 * 10 ** (k / 20) for k in range(81)]
    whole = math.hypot(devices, resistors)
    table = ["frequency devices resistors total"] + [f"{f:.6e} {devices:.6e} {resistors:.6e} {whole:.6e}"
                                                      for f in frequency]
    band = math.sqrt(frequency[-1] - frequency[0]) * 1e6
    (folder / "spec").mkdir(parents=True)
    rows = ["row,where,value,unit,netlist"]
    for corner, supply, temperature in (("tt", 3.6, 27), ("slow", 3.0, 0), ("fast", 5.0, 70)):
        rows.append(f"noise,{corner},{listed or whole * band:.6g},uVrms,schematic")
        path = make_run(folder, "noise", corner, f"* {corner}", {"vdd": supply},
                        [f"vn_devices_uvrms = {devices * band * scale:.6f}",
                         f"vn_resistors_uvrms = {resistors * band * scale:.6f}",
                         f"vn_uvrms = {whole * band * scale:.6f}"],
                        {"output_density.dat": "\n".join(table) + "\n"}, deck="header.spice", log_name="command.log")
        header = path / "header.spice"
        header.write_text(header.read_text().replace(".param vdd", f".temp {temperature}\n.param vdd"))
    (folder / "spec" / "values.csv").write_text("\n".join(rows) + "\n")


def test_noise_plots_three_corners(tmp_path):
    noise_folder(tmp_path / "run")
    plot_noise.main([str(tmp_path / "run")])
    assert plot_noise.OUTPUT.is_file()


@pytest.mark.parametrize("scale", [1e3, 1e-3, 1.01])
def test_noise_figures_off_their_density_fail(tmp_path, scale):
    noise_folder(tmp_path / "run", scale=scale)
    with pytest.raises(RunError, match="integrates to"):
        plot_noise.main([str(tmp_path / "run")])


def test_noise_total_that_is_not_its_shares_fails(tmp_path):
    noise_folder(tmp_path / "run")
    path = tmp_path / "run" / "spec" / "noise" / "tt" / "output_density.dat"
    lines = path.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:3] + ["1.000000e-06"])
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RunError, match="output_density.dat:6: total"):
        plot_noise.main([str(tmp_path / "run")])


def test_noise_against_values_fails(tmp_path):
    noise_folder(tmp_path / "run", listed=999.0)
    with pytest.raises(RunError, match="values.csv holds 999"):
        plot_noise.main([str(tmp_path / "run")])
