"""Tests of the lane's power-up sources (benches/lane.py): ramped code pins, the transmitter riding on the
input common mode, and the lane's first symbol on the front-end step's clock phase."""
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import lane        # noqa: E402


def test_ramped_codes_ramp_the_high_bits_only():
    text = lane.code_sources("th_", 0b101, 3, 1.2)
    out = lane.ramped_codes(text, 1.2)
    assert f"vc_th_0 cs_th_0 0 {lane.ramp(1.2)}" in out
    assert "vc_th_1 cs_th_1 0 0.0" in out              # a low bit stays at 0 V
    assert f"vc_th_2 cs_th_2 0 {lane.ramp(1.2)}" in out
    assert out.count("rc_th_") == 3                    # the 1 kohm series resistors are kept
    boost = lane.ramped_codes("vboost0 boost0 0 0\nvboost1 boost1 0 1.2\n", 1.2)
    assert "vboost0 boost0 0 0" in boost and f"vboost1 boost1 0 {lane.ramp(1.2)}" in boost


def test_ramp_reaches_its_value_at_t_ramp():
    assert lane.ramp(2.5) == f"pwl(0 0 {lane.T_RAMP:.4e} 2.5)"


def test_tx_rides_on_the_common_mode():
    levels = [3, -3, 1, -1]
    t = lane.lane_tx_lines(levels, 5e-9, 1.883)
    assert f"vtxcmp txsp txdp {lane.ramp(1.883)}" in t
    assert f"vtxcmn txsn txdn {lane.ramp(1.883)}" in t
    assert "vtxp txdp 0 pwl(" in t and "vtxn txdn 0 pwl(" in t


def test_tx_without_its_sources_fails(monkeypatch):
    monkeypatch.setattr(lane, "tx_lines", lambda levels, t_first: "garbled\n")
    with pytest.raises(ValueError):
        lane.lane_tx_lines([1], 5e-9, 1.883)


def test_first_symbol_keeps_the_clock_phase():
    t = lane.lane_first_symbol(1.3e-9)
    assert abs(t - lane.T_DATA) <= lane.TCK / 2
    k = (t - lane.T_FIRST) / lane.TCK
    assert abs(k - round(k)) < 1e-9                    # a whole number of 5 GHz periods later


def test_codes_for_rounds_takes_the_fixed_offsets_and_refuses_out_of_range():
    # threshold = -280 mV + code x 4.4 mV: 0 mV at code 63.6, +220 at 113.6, -300 below code 0
    assert lane.codes_for([0.0, 220.0, -223.0], 4.4, -280.0) == [64, 114, 13]
    # fixed offsets of +48 and -48 units (+-24 LSB) move the codes by 24 the other way
    assert lane.codes_for([0.0, 220.0, -223.0], 4.4, -280.0, [0, 48, -48]) == [64, 90, 37]
    for wanted in ([-300.0], [400.0]):
        with pytest.raises(lane.sr.SimError):
            lane.codes_for(wanted, 4.4, -280.0)
    assert lane.codes_for([350.0], 4.4, -280.0, [52]) == [143 - 26]   # 630 mV / 4.4 = 143.2 codes
    # a factor of 2 in the LSB moves a code by a factor of about 2 from code 64's threshold
    assert lane.codes_for([220.0], 8.8, -280.0) == [57]
    with pytest.raises(lane.sr.SimError):
        lane.codes_for([0.0], -4.4, 280.0)


def test_ramp_time_per_corner():
    assert lane.ramp(2.5) == "pwl(0 0 1.0000e-09 2.5)"
    assert lane.ramp(2.5, 2e-9) == "pwl(0 0 2.0000e-09 2.5)"
    s = lane.lane_supplies({"vcc": 2.625, "vdd": 1.26}, 2e-9)
    assert s.count("pwl(0 0 2.0000e-09 ") == 4 and "1.0000e-09" not in s
    assert lane.LANE_RAMP_BY_CORNER.get("fast") == 2e-9 and "typ" not in lane.LANE_RAMP_BY_CORNER
