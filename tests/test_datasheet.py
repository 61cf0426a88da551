"""Tests of the datasheet generator (docs/datasheet.py): the min/typ/max line of a row, a missed row, and
missing or garbled tables, which must fail."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "docs"))

import datasheet as ds   # noqa: E402

ROW = {"name": "eye_height", "min": 60, "unit": "mV", "about": "smallest eye"}


def test_row_line_gives_min_typ_max_over_corners():
    vals = {"eye_height": {"typ": (170.0, "schematic"), "slow": (150.0, "schematic"), "fast": (190.0, "layout")}}
    line = ds.row_line(ROW, vals)
    cells = [c.strip() for c in line.strip("|").split("|")]
    assert cells[2:5] == ["150", "170", "190"]               # min, typ, max, not swapped
    assert cells[6].startswith("met;") and "extracted layout" in cells[6] and "schematic" in cells[6]


def test_row_line_marks_a_miss_at_one_corner():
    vals = {"eye_height": {"typ": (170.0, "schematic"), "slow_cold": (59.0, "schematic")}}
    assert "missed" in ds.row_line(ROW, vals)
    vals = {"eye_height": {"typ": (59.0, "schematic"), "slow_cold": (170.0, "schematic")}}   # the other order
    assert "missed" in ds.row_line(ROW, vals)


def test_row_not_measured_is_said():
    assert "not measured" in ds.row_line(ROW, {})


def test_missing_or_garbled_values_fail(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(tmp_path / "values.csv"))
    p = tmp_path / "values.csv"
    p.write_text("row,where,value,unit,netlist\neye_height,typ,abc,mV,schematic\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(p))
    p.write_text("a,b\n1,2\n")
    with pytest.raises(ds.DatasheetError):
        ds.read_values(str(p))
