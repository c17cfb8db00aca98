"""Tests of the macro's loop opening and divider guesses"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches"))
import macro_stability  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "benches", "macro_stability.py")


def case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    """Device lines by name, as field lists."""
    return {line.split()[0]: line.split() for line in text.splitlines() if line[:1] in "xXcC"}


def test_opens_the_pass_drain_and_the_holders():
    print("opening the loop of the cut-down macro")
    opened, moved = macro_stability.open_loop(case("macro_extracted.spice"))
    assert moved == ["X0", "X91", "X1493"]
    assert ".subckt krest_idle_open vin vout pass_drain vref gnd" in opened.splitlines()
    assert ".ends krest_idle_open" in opened.splitlines()
    found = devices(opened)
    assert found["X0"][1:5] == ["vin", "gate", "pass_drain", "vin"]
    assert found["X91"][1:5] == ["pass_drain", "xcore_xbuffer_sense_hold", "xcore_xbuffer_sense_hold", "pass_drain"]
    assert found["X1493"][1:5] == ["pass_drain", "xcore_xamp_sense_hold", "xcore_xamp_sense_hold", "pass_drain"]


def test_keeps_the_load_side_on_vout():
    print("checking the guard, Cc, divider and wiring stay on vout")
    found = devices(macro_stability.open_loop(case("macro_extracted.spice"))[0])
    assert found["X28"][1:5] == ["gnd", "xcore_xamp_guard_gate", "vout", "gnd"]
    assert found["X118"][1:3] == ["xcore_xamp_fold_out", "vout"]
    assert found["X36"][1:3] == ["net_47", "vout"]
    assert found["Cw2"][1:3] == ["gate", "vout"]
    assert found["Cw140"][1:3] == ["vin", "vout"]
    assert found["X13"][1:5] == ["vin", "gate", "xcore_sense_amp", "vin"]


def test_joins_continuation_lines():
    print("checking a continued device line keeps its sizes")
    found = devices(macro_stability.open_loop(case("macro_extracted.spice"))[0])
    assert "pd=4.29" in found["X91"] and "mult=2" in found["X91"]


def test_divider_levels_from_unequal_lengths():
    print("guessing the divider's inner nets")
    opened, _ = macro_stability.open_loop(case("macro_extracted.spice"))
    guesses = macro_stability.divider_guesses(opened)
    # upper leg 200 over 600 from 1.8 V to 1.2 V, lower leg four equal units to ground
    assert guesses == {"net_46": pytest.approx(0.3), "net_47": pytest.approx(1.65),
                       "net_48": pytest.approx(0.9), "net_50": pytest.approx(0.6)}
    assert "net_157" not in guesses


def test_refuses_a_netlist_without_the_macro():
    print("refusing a netlist with no krest_idle")
    with pytest.raises(macro_stability.MacroNetlistError):
        macro_stability.open_loop(case("macro_extracted.spice").replace("krest_idle", "krest_other"))


def test_refuses_a_cut_short_device_line():
    print("refusing a pfet line with three terminals")
    with pytest.raises(macro_stability.MacroNetlistError):
        macro_stability.open_loop(case("macro_extracted_garbled.spice"))


def test_refuses_a_macro_without_its_pass_device():
    print("refusing a macro with no pass device on vout")
    with pytest.raises(macro_stability.MacroNetlistError):
        macro_stability.open_loop(case("macro_extracted_no_pass.spice"))


def test_refuses_a_divider_unit_without_length():
    print("refusing a divider unit with no length")
    opened, _ = macro_stability.open_loop(case("macro_extracted.spice"))
    with pytest.raises(macro_stability.MacroNetlistError):
        macro_stability.divider_guesses(opened.replace(" l=600", ""))


def test_refuses_a_netlist_without_a_divider():
    print("refusing a macro with no divider beside vout and fb")
    opened, _ = macro_stability.open_loop(case("macro_extracted.spice"))
    kept = [line for line in opened.splitlines() if "res_xhigh_po" not in line or "net_157" in line]
    with pytest.raises(macro_stability.MacroNetlistError):
        macro_stability.divider_guesses("\n".join(kept))


def test_fails_without_the_signoff_environment():
    print("running the bench with no netlist named")
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, SCRIPT], env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "missing environment" in result.stderr
