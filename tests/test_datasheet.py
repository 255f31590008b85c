from pathlib import Path

import pytest

from scripts import datasheet

CASES = Path(__file__).resolve().parent / "cases" / "datasheet"


def test_values_keep_every_seed_of_a_corner():
    values = datasheet.read_values(CASES / "values.csv")
    assert values[("jitter", "tt")] == [(0.73, "schematic")]
    assert sorted(value for value, _ in values[("static_phase_error_mismatch", "tt")]) == [-41.0, 12.5]


def test_a_seed_outside_the_window_fails_the_row_in_either_order():
    row = {"name": "static_phase_error_mismatch", "min": -30, "max": 30}
    assert not datasheet.passes(row, [(12.5, "x"), (-41.0, "x")])
    assert not datasheet.passes(row, [(-41.0, "x"), (12.5, "x")])
    assert datasheet.passes(row, [(12.5, "x"), (-29.0, "x")])
    assert datasheet.cell_text([(12.5, "x"), (-41.0, "x")]) == "-41 to 12.5"


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(tmp_path / "values.csv")
    garbled = tmp_path / "values.csv"
    garbled.write_text("row,where,value,unit,netlist\njitter,tt,about one,ps,schematic\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
    garbled.write_text("name,value\njitter,1\n")
    with pytest.raises(datasheet.DatasheetError):
        datasheet.read_values(garbled)
