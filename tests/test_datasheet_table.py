"""Tests of the datasheet's row table"""

import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "datasheet"))
import table  # noqa: E402

CASES = os.path.join(os.path.dirname(__file__), "cases")
MARGIN = {"name": "phase_margin", "figure": "stability.pm_deg", "min": 45.0, "unit": "deg"}
SIGNED = {"name": "accuracy_low", "figure": "regulation.error_low_pct", "min": -3.0, "max": 3.0, "unit": "%"}
MODEL = {"name": "model_agreement", "figure": "model.dc_error_mv", "max": 5.0, "unit": "mV"}


def test_worst_of_a_lower_bound_in_both_orders():
    entries = [(80.0, "schematic"), (46.7, "schematic"), (77.9, "schematic")]
    assert table.worst(MARGIN, entries)[0] == 46.7
    assert table.worst(MARGIN, entries[::-1])[0] == 46.7


def test_worst_of_two_bounds_in_both_orders():
    entries = [(2.9, "schematic"), (-2.0, "schematic")]
    assert table.worst(SIGNED, entries)[0] == 2.9
    assert table.worst(SIGNED, entries[::-1])[0] == 2.9
    assert table.worst(SIGNED, [(-2.95, "schematic"), (2.0, "schematic")])[0] == -2.95


def test_table_from_a_run():
    values = table.read_values(os.path.join(CASES, "datasheet_values.csv"))
    lines = table.table([MARGIN, SIGNED, MODEL], values, "a test run")
    text = "\n".join(lines)
    assert "   * - phase_margin\n     - at least 45 deg\n     - 46.7\n     - 60\n     - 70\n     - layout and schematic" in text
    assert "   * - accuracy_low\n     - -3 to 3 %\n     - -1.5\n     - 2.9\n     - -0.5" in text
    assert "     - 0.0026\n     - 0.004\n     - 0.003\n     - model" in text


def test_drawn_blocks_alone_read_as_layout():
    values = table.read_values(os.path.join(CASES, "datasheet_values.csv"))
    row = {"name": "bias_startup", "figure": "bias_startup.core_na", "min": 10.0, "unit": "nA", "corners": ["tt"]}
    assert table.table([row], values, "a test run")[-1] == "     - layout"


def test_unknown_netlist_fails(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nnoise,tt,190.2,uVrms,guessed\n")
    with pytest.raises(table.TableError):
        table.read_values(str(path))


def test_missing_corner_fails():
    values = table.read_values(os.path.join(CASES, "datasheet_values.csv"))
    del values["phase_margin"]["fast"]
    with pytest.raises(table.TableError):
        table.table([MARGIN], values, "a test run")


def test_garbled_value_fails():
    with pytest.raises(table.TableError):
        table.read_values(os.path.join(CASES, "datasheet_values_garbled.csv"))


def test_missing_file_fails():
    with pytest.raises(table.TableError):
        table.read_values(os.path.join(CASES, "datasheet_values_absent.csv"))


def test_every_configured_row_has_a_bound():
    for row in table.rows():
        assert table.limit_text(row)
