"""Tests of the PI layout script's own parts: its reading of the schematic and its final self-check.

The drawing itself is judged by signoff (DRC, LVS, extraction: signoff/pi.toml); these tests show that the
script reads spice/pi.sp right and that its self-check refuses a drawing with a port or a device missing.
Needs KLayout's Python module and the kit's PCells under $PDK_ROOT, as the script does.
"""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "layout"))
import pi_layout  # noqa: E402

PORTS = "ckip ckin ckqp ckqn outp outn tip tin tqp tqn vbt vcc vss".split()


def test_spice_value_known_answers():
    params = {"re_w": "1u", "m_lb1": "6", "rs_l": "2.45u"}
    assert pi_layout.spice_value("{m_lb1*re_w}", params) == pytest.approx(6e-6)
    assert pi_layout.spice_value("rs_l", params) == pytest.approx(2.45e-6)
    assert pi_layout.spice_value("4.5u", params) == pytest.approx(4.5e-6)
    assert pi_layout.spice_value("30f", params) == pytest.approx(30e-15)
    assert pi_layout.spice_value("2", params) == 2.0
    for bad in ("{m_lb1*}", "2.45x", "{__import__}"):
        with pytest.raises(ValueError):
            pi_layout.spice_value(bad, params)


def test_schematic_read():
    ports, counts, sizes = pi_layout.schematic()
    assert ports == PORTS
    assert counts == {"npn13G2": 24, "rppd": 24, "cap_cmim": 1}
    assert sizes["xqlb2_t"]["Nx"] == 8
    assert sizes["xrlb2_t"]["w"] == pytest.approx(8e-6)        # one resistor of 8 units
    assert sizes["xrsi_p"]["l"] == pytest.approx(2.45e-6)
    assert sizes["xqip_p"]["Nx"] == 2


@pytest.fixture(scope="module")
def drawn():
    pi_layout.load_kit()
    ports, counts, sizes = pi_layout.schematic()
    d = pi_layout.Drawing()
    pi_layout.draw(d, sizes)
    return d, ports, counts


def test_self_check_passes_on_the_drawing(drawn):
    d, ports, counts = drawn
    pi_layout.self_check(d, ports, counts)
    assert len(d.devices) == 49


def test_self_check_refuses_a_missing_port(drawn):
    d, ports, counts = drawn
    keep = list(d.labels)
    try:
        d.labels = [lab for lab in keep if lab[0] != "tqn"]
        with pytest.raises(RuntimeError, match="tqn"):
            pi_layout.self_check(d, ports, counts)
    finally:
        d.labels = keep


def test_self_check_refuses_a_label_off_metal(drawn):
    d, ports, counts = drawn
    keep = list(d.labels)
    try:
        d.labels = [(n, m, x, y + 40.0) if n == "outp" else (n, m, x, y) for n, m, x, y in keep]
        with pytest.raises(RuntimeError, match="outp"):
            pi_layout.self_check(d, ports, counts)
    finally:
        d.labels = keep


def test_self_check_refuses_a_missing_device(drawn):
    d, ports, counts = drawn
    keep = list(d.devices)
    try:
        d.devices = [dev for dev in keep if dev[0] != "xrdlb1"]
        with pytest.raises(RuntimeError, match="devices drawn"):
            pi_layout.self_check(d, ports, counts)
    finally:
        d.devices = keep
