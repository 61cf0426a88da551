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


FLOW_LOG = """# power: 3900 of 3950 registers mapped from the VCD
route_violations = 0
logic_power_mw = 21.500
logic_power_vectorless_slow_mw = 75.500
logic_power_vectorless_fast_mw = 116.000
power_sources_annotated_pct = 98.50
power_traffic_words = 2000
"""


def _flow_run(tmp_path, log):
    d = tmp_path / "lavrel" / "spec" / "flow" / "typ"
    d.mkdir(parents=True)
    (d / "command.log").write_text(log)
    return str(tmp_path)


def test_energy_with_and_without_the_logic(tmp_path):
    run = _flow_run(tmp_path, FLOW_LOG)
    flow = ds.bench_figures(run, "flow")
    assert flow["logic_power_mw"] == 21.5
    lines = ds.energy_lines({"energy": {"typ": (12.51, "schematic")}}, flow, "abc1234")
    rows = [[c.strip() for c in ln.strip("|").split("|")] for ln in lines[2:]]
    assert rows[0][1] == "12.5 pJ/bit" and "abc1234" in rows[0][2] and "schematic" in rows[0][2]
    assert rows[1][1].startswith("1.07 pJ/bit")              # 21.5 mW / 20 Gb/s = 1.075 pJ/bit
    assert "typical library" in rows[1][2] and "75.5 mW at slow" in rows[1][2]
    assert rows[2][1] == "13.6 pJ/bit"                       # 12.51 + 1.075


def test_energy_inputs_missing_or_garbled_fail(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.bench_figures(str(tmp_path), "flow")                             # no flow bench in the run
    run = _flow_run(tmp_path, FLOW_LOG.replace("logic_power_mw = 21.500\n", ""))
    with pytest.raises(ds.DatasheetError, match="logic_power_mw"):
        ds.energy_lines({"energy": {"typ": (12.51, "schematic")}}, ds.bench_figures(run, "flow"), "c")
    with pytest.raises(ds.DatasheetError, match="energy"):
        ds.energy_lines({}, ds.bench_figures(run, "flow"), "c")


def test_energy_figure_garbled_or_twice_fails(tmp_path):
    run = _flow_run(tmp_path / "a", FLOW_LOG.replace("21.500", "21.5x"))
    with pytest.raises(ds.DatasheetError, match="logic_power_mw"):
        ds.bench_figures(run, "flow")
    run = _flow_run(tmp_path / "b", FLOW_LOG + "logic_power_mw = 3\n")
    with pytest.raises(ds.DatasheetError, match="twice"):
        ds.bench_figures(run, "flow")
