"""Tests of the parallel finger merge"""

import os
import subprocess
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "layout"))
import merge_fingers  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
SCRIPT = os.path.join(os.path.dirname(__file__), "..", "layout", "merge_fingers.py")


def read(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


def devices(text):
    """Transistor lines of a netlist by name, as terminals and parameters."""
    found = {}
    for line in text.splitlines():
        fields = line.split()
        if fields and fields[0].startswith("X") and "fet" in fields[5]:
            found[fields[0]] = (fields[1:5], dict(field.split("=") for field in fields[6:]))
    return found


# known answer
def test_three_parallel_fingers_become_one_device_of_three():
    merged, before, after = merge_fingers.merge(read("merge_fingers_array.spice"))
    assert (before, after) == (7, 4)
    found = devices(merged)
    terminals, parameters = found["X0"]
    assert terminals == ["vin", "gate", "vout", "vin"]
    assert parameters["m"] == "3" and parameters["mult"] == "3"
    assert (parameters["w"], parameters["l"]) == ("4", "0.5")


def test_areas_are_averaged_with_swapped_fingers_turned_round():
    merged, _, _ = merge_fingers.merge(read("merge_fingers_array.spice"))
    _, parameters = devices(merged)["X0"]
    # drain side is vin: X0 and X2 give their source areas, X1 its drain area
    assert float(parameters["ad"]) == pytest.approx((2 + 0.5 + 3) / 3)
    assert float(parameters["as"]) == pytest.approx((1 + 1 + 2.5) / 3)
    assert float(parameters["pd"]) == pytest.approx((6 + 4 + 7) / 3)
    assert float(parameters["ps"]) == pytest.approx((5 + 5 + 9) / 3)


def test_other_drain_or_width_is_kept_apart():
    merged, _, _ = merge_fingers.merge(read("merge_fingers_array.spice"))
    found = devices(merged)
    assert found["X3"][0] == ["sense", "gate", "vin", "vin"] and "m" not in found["X3"][1]
    assert found["X4"][1]["w"] == "8" and "m" not in found["X4"][1]
    assert found["X5"][1]["m"] == "2" and float(found["X5"][1]["ad"]) == pytest.approx(2.0)


def test_scale_suffixes_are_read():
    merged, _, _ = merge_fingers.merge(read("merge_fingers_array.spice"))
    # X6 gives its source area as 0.003k and its perimeter as 7000m
    _, parameters = devices(merged)["X5"]
    assert float(parameters["as"]) == pytest.approx(2.0)
    assert float(parameters["ps"]) == pytest.approx(6.0)
    assert merge_fingers.value_of("2.5meg") == pytest.approx(2.5e6)
    assert merge_fingers.value_of("4u") == pytest.approx(4e-6)


def test_capacitors_and_other_lines_pass_unchanged():
    merged, _, _ = merge_fingers.merge(read("merge_fingers_array.spice"))
    lines = merged.splitlines()
    for kept in ("Cw0 gate vout 1.5e-14", "Cw1 gate vin 2.0e-15", "X7 vout vin sky130_fd_pr__cap_mim_m3_1 w=10 l=10",
                 ".subckt array vin gate vout sense", ".ends array"):
        assert kept in lines


# missing or garbled input
def test_a_width_that_is_no_number_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(read("merge_fingers_garbled.spice"))


def test_a_device_without_width_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(read("merge_fingers_no_width.spice"))


def test_a_netlist_without_transistors_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(read("merge_fingers_capacitors_only.spice"))


def test_an_empty_netlist_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge("")


def test_the_command_fails_on_a_missing_file(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT, str(tmp_path / "missing.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()


def test_the_command_writes_the_merged_netlist(tmp_path):
    target = tmp_path / "merged.spice"
    result = subprocess.run([sys.executable, SCRIPT, os.path.join(CASES, "merge_fingers_array.spice"), str(target)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "7 transistors into 4" in result.stdout
    assert "m=3" in target.read_text()
