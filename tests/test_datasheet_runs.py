"""Tests of the datasheet's run reading"""

import pathlib
import shutil
import struct
import subprocess
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "datasheet"))
import runs  # noqa: E402

CELLS = "* The cells of bench test\n* krest_bias, extracted by Magic\n* krest_pass\n"
SCRIPTS = sorted(path.name for path in (ROOT / "datasheet").glob("plot_*.py"))


def make_run(folder, bench, name, title, parameters, log, files=None, deck="run.sp", log_name="run.log"):
    """One run as signoff sim leaves it: deck, log, cells and any data files."""
    (folder / "spec").mkdir(parents=True, exist_ok=True)
    if not (folder / "spec" / "values.csv").exists():
        (folder / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    path = folder / "spec" / bench / name
    path.mkdir(parents=True)
    lines = [title] + [f".param {key}={value}" for key, value in parameters.items()] + [".include cells.spice"]
    (path / deck).write_text("\n".join(lines) + "\n")
    (path / log_name).write_text("\n".join(log) + "\n")
    (path / "cells.spice").write_text(CELLS)
    for file_name, text in (files or {}).items():
        (path / file_name).write_text(text)
    return path


def ground_folder(folder, corners=("tt",), loads=(0.0, 1e-5)):
    for corner in corners:
        for load in loads:
            make_run(folder, "ground_current_curve", f"{corner}_iload_{load}", f"* run at {corner}, 3.6 V, 27 C",
                     {"iload": load}, [f"ignd_ua = {1 + load}", "vout_v = 1.8"])
    return folder


def read(folder):
    return runs.read_runs(folder, "datasheet/curves.toml", "ground_current_curve")


def test_run_known_answer(tmp_path):
    folder = tmp_path / "run"
    make_run(folder, "dropout_curve", "slow_iload_0.05_vdd_3.6", "* run at ss, 3.6 V, 0 C, res high, cap high",
             {"MC_MM_SWITCH": 0, "iload": 0.05}, ["vout_high = 1.8", "dropout_mv = 1021.6"])
    (run,) = runs.read_runs(folder, "datasheet/curves.toml", "dropout_curve")
    assert run["corner"] == "slow"
    assert run["sweep"] == {"iload": 0.05, "vdd": 3.6}
    assert run["conditions"] == "slow, 3.6 V, 0 C"
    assert run["title"] == "ss, 3.6 V, 0 C, res high, cap high"
    assert (run["vdd"], run["temp"]) == (3.6, 0.0)
    assert runs.parameter(run, "iload") == 0.05
    assert runs.figure(run, "dropout_mv") == 1021.6


def test_figures_from_a_log():
    figures = runs.read_figures([CASES / "datasheet_runs_run.log"])
    assert figures == {"vout_v": 1.7985, "ignd_ua": 0.9483346}


def test_figures_from_run_and_post_logs(tmp_path):
    path = make_run(tmp_path / "run", "stability_curve", "tt_esr_0.01", "* run at tt, 3.6 V, 27 C", {"esr": 0.01},
                    ["op_fb_v = 1.2"], {"post.log": "pm_deg = 82.961\n"})
    (run,) = runs.read_runs(tmp_path / "run", "datasheet/curves.toml", "stability_curve")
    assert runs.figure(run, "pm_deg") == 82.961
    (path / "post.log").unlink()
    with pytest.raises(runs.RunError, match="post.log: missing"):
        runs.read_runs(tmp_path / "run", "datasheet/curves.toml", "stability_curve")


def test_command_bench_reads_its_header_and_log(tmp_path):
    make_run(tmp_path / "run", "noise", "fast", "* fast", {"vdd": 5.0}, ["model: density", "vn_uvrms = 186.932"],
             deck="header.spice", log_name="command.log")
    header = tmp_path / "run" / "spec" / "noise" / "fast" / "header.spice"
    header.write_text(header.read_text().replace(".param vdd", ".temp 70\n.param vdd"))
    (run,) = runs.read_runs(tmp_path / "run", "signoff/krest_idle.toml", "noise")
    assert run["conditions"] == "fast, 5.0 V, 70 C"
    assert runs.figure(run, "vn_uvrms") == 186.932
    assert run["source"]["command"] == "signoff sim signoff/krest_idle.toml noise --corner fast"


def test_missing_run_folder_fails(tmp_path):
    with pytest.raises(runs.RunError, match="values.csv: missing"):
        read(tmp_path / "nothing")


def test_missing_bench_and_runs_fail(tmp_path):
    (tmp_path / "run" / "spec").mkdir(parents=True)
    (tmp_path / "run" / "spec" / "values.csv").write_text("row,where,value,unit,netlist\n")
    with pytest.raises(runs.RunError, match="ground_current_curve: missing"):
        read(tmp_path / "run")
    (tmp_path / "run" / "spec" / "ground_current_curve").mkdir()
    with pytest.raises(runs.RunError, match="no runs"):
        read(tmp_path / "run")


def test_unknown_bench_fails(tmp_path):
    with pytest.raises(runs.RunError, match="0 benches named nothing"):
        runs.read_runs(ground_folder(tmp_path / "run"), "datasheet/curves.toml", "nothing")


@pytest.mark.parametrize("file_name", ["run.sp", "run.log", "cells.spice"])
def test_missing_file_of_a_run_fails(tmp_path, file_name):
    folder = ground_folder(tmp_path / "run")
    (folder / "spec" / "ground_current_curve" / "tt_iload_0.0" / file_name).unlink()
    with pytest.raises(runs.RunError, match=f"{file_name}: missing"):
        runs.footer(read(folder), ROOT / "datasheet" / "plot_ground_current.py")


@pytest.mark.parametrize("line, message", [
    ("ignd_ua = 0.9x", "not a number"),
    ("ignd_ua = nan", "not finite"),
    ("ignd_ua = 1.0\nignd_ua = 2.0", "printed twice with different values"),
])
def test_unparsed_figure_fails(tmp_path, line, message):
    folder = ground_folder(tmp_path / "run")
    (folder / "spec" / "ground_current_curve" / "tt_iload_0.0" / "run.log").write_text(line + "\n")
    with pytest.raises(runs.RunError, match=message):
        read(folder)


def test_missing_figure_and_parameter_fail(tmp_path):
    run = read(ground_folder(tmp_path / "run"))[0]
    with pytest.raises(runs.RunError, match="no vin_v in run.log"):
        runs.figure(run, "vin_v")
    with pytest.raises(runs.RunError, match="no parameter esr"):
        runs.parameter(run, "esr")


@pytest.mark.parametrize("title, name, message", [
    ("* run at tt", "tt_iload_0.0", "no supply or temperature in the title"),
    ("* run at tt, high V, 27 C", "tt_iload_0.0", "not a number"),
    ("* run at tt, 3.6 V, 27 C", "TT_iload_0.0", "no corner in the folder's name"),
])
def test_garbled_deck_or_folder_fails(tmp_path, title, name, message):
    make_run(tmp_path / "run", "ground_current_curve", name, title, {"iload": 0.0}, ["ignd_ua = 1"])
    with pytest.raises(runs.RunError, match=message):
        read(tmp_path / "run")


def test_wave_known_answer(tmp_path):
    shutil.copy(CASES / "datasheet_runs_wave.dat", tmp_path / "wave.dat")
    time, supply, output = runs.read_wave({"path": tmp_path}, "wave.dat", ["time", "v(vin)", "v(vout)"])
    assert time == [0.0, 1e-6, 2e-6]
    assert supply == [3.6, 3.5, 3.4]
    assert output == [1.8, 1.799, 1.798]


@pytest.mark.parametrize("text, message", [
    (None, "wave.dat: missing"),
    ((CASES / "datasheet_runs_wave_garbled.dat").read_text(), "wave.dat:3: expected 3 columns, got 2"),
    ("time v(vin) v(vout)\n0 3.6 1.8\n1e-6 3.5 high\n", "wave.dat:3: not a number"),
    ("time v(vin) v(vout)\n0 3.6 1.8\n1e-6 3.5 inf\n", "wave.dat:3: not finite"),
    ("time v(vout) v(vin)\n0 1.8 3.6\n1e-6 1.8 3.5\n", "wave.dat:1: columns"),
    ("time v(vin) v(vout)\n0 3.6 1.8\n", "fewer than two points"),
    ("time v(vin) v(vout)\n1e-6 3.6 1.8\n1e-6 3.5 1.8\n", "time does not rise"),
])
def test_garbled_wave_fails(tmp_path, text, message):
    if text is not None:
        (tmp_path / "wave.dat").write_text(text)
    with pytest.raises(runs.RunError, match=message):
        runs.read_wave({"path": tmp_path}, "wave.dat", ["time", "v(vin)", "v(vout)"])


def values_folder(tmp_path, case):
    folder = ground_folder(tmp_path / "run")
    shutil.copy(CASES / case, folder / "spec" / "values.csv")
    return read(folder)


def test_values_known_answer(tmp_path):
    found = values_folder(tmp_path, "datasheet_runs_values.csv")
    assert runs.row_value(found, "noise", "slow") == 193.552
    with pytest.raises(runs.RunError, match="no row noise at fast"):
        runs.row_value(found, "noise", "fast")


def test_garbled_values_fail(tmp_path):
    found = values_folder(tmp_path, "datasheet_runs_values_garbled.csv")
    with pytest.raises(runs.RunError, match="values.csv:3: expected 5 columns, got 4"):
        runs.row_value(found, "noise", "tt")


def test_number_as_typed():
    assert [runs.number(value) for value in (0.0, 0.01, 1e-05, 1e9, 36.0, 3e-6)] == ["0", "0.01", "1e-5", "1e9",
                                                                                    "36", "3e-6"]


def test_command_known_answer(tmp_path):
    folder = ground_folder(tmp_path / "run", corners=("fast", "tt", "slow"), loads=(1e-05, 0.0, 0.05))
    assert read(folder)[0]["source"]["command"] == ("signoff sim datasheet/curves.toml ground_current_curve "
                                                    "--corner tt,slow,fast --at iload=0,1e-5,0.05")


def test_runs_that_no_command_makes_fail(tmp_path):
    folder = ground_folder(tmp_path / "run", corners=("tt",), loads=(0.0, 1e-5))
    make_run(folder, "ground_current_curve", "slow_iload_0.0", "* run at ss, 3.0 V, 0 C", {"iload": 0.0},
             ["ignd_ua = 1"])
    with pytest.raises(runs.RunError, match="3 runs, but the corners and sweeps make 4"):
        read(folder)


# a footer longer than a line puts the command on a line of its own
@pytest.mark.parametrize("status, state", [
    ("", "; extracted bias; commit abc1234"),
    ("?? datasheet/plot_ground_current.py",
     "\nextracted bias; commit abc1234 with the configuration, deck and plot script uncommitted"),
])
def test_footer_names_command_blocks_commit_and_state(tmp_path, monkeypatch, status, state):
    monkeypatch.setattr(runs, "git", lambda *arguments: "abc1234" if arguments[0] == "rev-parse" else status)
    found = read(ground_folder(tmp_path / "run"))
    assert runs.footer(found, ROOT / "datasheet" / "plot_ground_current.py") == (
        "signoff sim datasheet/curves.toml ground_current_curve --corner tt --at iload=0,1e-5" + state)


def test_footer_names_each_command(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "git", lambda *arguments: "abc1234" if arguments[0] == "rev-parse" else "")
    found = read(ground_folder(tmp_path / "first", loads=(0.0,))) + read(ground_folder(tmp_path / "second",
                                                                                      loads=(0.05,)))
    footer = runs.footer(found, ROOT / "datasheet" / "plot_ground_current.py").replace("\n", " ")
    assert footer.startswith("signoff sim datasheet/curves.toml ground_current_curve --corner tt --at iload=0 and "
                             "signoff sim datasheet/curves.toml ground_current_curve --corner tt --at iload=0.05")


def test_footer_commit_is_head(tmp_path):
    head = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "--short", "HEAD"], capture_output=True,
                          text=True, check=True).stdout.strip()
    footer = runs.footer(read(ground_folder(tmp_path / "run")), ROOT / "datasheet" / "plot_ground_current.py")
    assert f"; commit {head}" in footer


def test_save_writes_a_small_png(tmp_path, monkeypatch):
    found = read(ground_folder(tmp_path / "run"))
    page, axes = runs.plot_page()
    axes.plot([0, 1], [0, 1])
    runs.save(page, tmp_path / "plot.png", found, ROOT / "datasheet" / "plot_ground_current.py")
    header = (tmp_path / "plot.png").read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    assert struct.unpack(">II", header[16:24]) == (640, 400)
    monkeypatch.setattr(runs, "LARGEST_BYTES", 1000)
    page, axes = runs.plot_page()
    with pytest.raises(runs.RunError, match="more than 1 kB"):
        runs.save(page, tmp_path / "plot.png", found, ROOT / "datasheet" / "plot_ground_current.py")


@pytest.mark.parametrize("script", SCRIPTS)
def test_script_fails_with_a_message(tmp_path, script):
    result = subprocess.run([sys.executable, str(ROOT / "datasheet" / script), str(tmp_path / "nothing")],
                            capture_output=True, text=True)
    assert result.returncode == 1
    assert result.stderr.startswith(f"{script[:-3]}: ") and "values.csv: missing" in result.stderr
