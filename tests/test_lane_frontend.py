"""Tests of the lane's linear front end: the periodic transmitter wave that the AC responses are fed with."""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tables"))
import eye         # noqa: E402
import lane        # noqa: E402
import txgen       # noqa: E402

UI = txgen.UI
AMP = txgen.V_OPEN_PPD / 2.0 / 3.0


def test_symbol_centres_hold_the_levels():
    levels, _ = txgen.pam4_symbols(lane.PRBS_PERIOD)
    t = (np.arange(len(levels)) + 0.5) * UI
    v = lane.periodic_tx_wave(levels, t)
    assert np.allclose(v, AMP * np.array(levels))


def test_ramps_are_continuous_and_wrap():
    levels = [3, -3, -3, 1]
    n = 4000
    t = np.arange(n) * len(levels) * UI / n
    v = lane.periodic_tx_wave(levels, t)
    # the largest step between samples is that of a full 6-unit ramp over TR_FULL, never a jump
    dv = np.abs(np.diff(np.concatenate([v, v[:1]])))
    assert dv.max() <= 6 * AMP * (t[1] - t[0]) / txgen.TR_FULL * 1.01
    # the boundary between the last and the first symbol is a ramp centred on t = 0
    assert abs(lane.periodic_tx_wave(levels, np.array([0.0]))[0] - AMP * 0.5 * (1 + 3)) < 1e-12


def test_a_flat_response_gives_the_transmitter_eye():
    """Through H = 1, the AC path's eye is the transmitter's own: heights of 2 level units."""
    levels, _ = txgen.pam4_symbols(2 * lane.PRBS_PERIOD)
    period = lane.PRBS_PERIOD * UI
    n = 8192
    t = np.arange(n) * period / n
    x = lane.periodic_tx_wave(levels[:lane.PRBS_PERIOD], t)
    tt = np.concatenate([t, t + period])
    e = eye.eye_metrics(tt, np.concatenate([x, x]), UI, lane.T_FIRST_PERIODIC, levels,
                        skip=lane.PRBS_PERIOD // 2, max_delay=period / 2)
    assert abs(e["eye_height"] - 2 * AMP) < 1e-3
    assert e["delay_s"] < UI / 4 or e["delay_s"] > period / 2 - UI   # no shift, up to the flat top
