"""Short tests of the channel check's own measurement (channel/channel_check.py), on known answers.

Run: python3 -m pytest -q channel/test_channel_check.py
"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent))
import channel_check as cc  # noqa: E402

DF = cc.DF
NF = cc.NF
STEP = 0.5e-12
F = np.arange(NF + 1) * DF


def test_flat_transfer_gives_the_trapezoid():
    """h = 1: the pulse of 1 V, 100 ps between ramp centres, 25 ps ramps, centred at 150 ps."""
    t, v = cc.pulse_from_ac(F, np.ones_like(F, dtype=complex), DF, STEP, 150e-12)
    assert abs(v.max() - 1.0) < 0.02
    half = t[v > 0.5]
    assert abs(0.5 * (half[0] + half[-1]) - 150e-12) < 2e-12  # centred (the top is flat: no argmax)
    assert abs((half[-1] - half[0]) - 100e-12) < 4e-12       # width at half height: UI
    assert abs(np.interp(300e-12, t, v)) < 0.02               # back to zero after the pulse


def test_gain_and_delay_are_kept():
    """h = 0.5 exp(-j 2 pi f 200 ps): half the height, 200 ps later (a factor 2 or a sign flip fails)."""
    h = 0.5 * np.exp(-2j * np.pi * F * 200e-12)
    t, v = cc.pulse_from_ac(F, h, DF, STEP, 150e-12)
    assert abs(v.max() - 0.5) < 0.01
    half = t[v > 0.25]
    assert abs(0.5 * (half[0] + half[-1]) - 350e-12) < 2e-12
    assert v.min() > -0.02                                    # not inverted


def test_inverted_transfer_is_negative():
    t, v = cc.pulse_from_ac(F, -np.ones_like(F, dtype=complex), DF, STEP, 150e-12)
    assert abs(v.min() + 1.0) < 0.02


def test_bad_inputs_fail():
    with pytest.raises(ValueError):
        cc.pulse_from_ac(F[1:], np.ones(NF, dtype=complex), DF, STEP, 0.0)    # grid not from 0
    with pytest.raises(ValueError):
        cc.pulse_from_ac(F, np.ones(NF, dtype=complex), DF, STEP, 0.0)        # shapes differ
    h = np.ones_like(F, dtype=complex)
    h[3] = np.nan
    with pytest.raises(ValueError):
        cc.pulse_from_ac(F, h, DF, STEP, 0.0)


def test_missing_or_garbled_output_fails(tmp_path):
    with pytest.raises(SystemExit):
        cc.read_cols(tmp_path / "none.txt", 4)
    bad = tmp_path / "bad.txt"
    bad.write_text("1 2\n3 4\n")
    with pytest.raises(SystemExit):
        cc.read_cols(bad, 4)
