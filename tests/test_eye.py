"""Tests of the lane's eye measurement (benches/eye.py) on signals with a known answer."""
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches"))
import eye      # noqa: E402
import txgen    # noqa: E402

UI = 100e-12


def pam4_wave(levels, amp=0.3, delay=37e-12, ramp=0.4, t_first=0.5e-9, scale=None, ripple=None, dt=1e-12):
    """Piecewise-linear PAM4: level/3 * amp, ramps of `ramp` UI centred on the boundaries.

    scale: {level: value} replaces a level's voltage; ripple: (level, +-volts alternating by symbol)."""
    val = {L: amp * L / 3 for L in (-3, -1, 1, 3)}
    if scale:
        val.update(scale)
    v_sym = np.array([val[L] for L in levels], dtype=float)
    if ripple:
        lev, dv = ripple
        sign = np.where(np.arange(len(levels)) % 2 == 0, 1.0, -1.0)
        v_sym = v_sym + np.where(np.array(levels) == lev, dv * sign, 0.0)
    t = np.arange(0, t_first + delay + (len(levels) + 1) * UI, dt)
    k = (t - t_first - delay) / UI            # symbol index, centres at integers
    kf = np.floor(k + 0.5).astype(int)        # the symbol whose UI this is
    frac = k - kf                             # -0.5 .. 0.5
    kc = np.clip(kf, 0, len(levels) - 1)
    kn = np.clip(kf + 1, 0, len(levels) - 1)
    kp = np.clip(kf - 1, 0, len(levels) - 1)
    v = v_sym[kc].copy()
    h = ramp / 2
    up = frac > 0.5 - h                       # ramp into the next symbol
    w = (frac[up] - (0.5 - h)) / h
    v[up] = v_sym[kc[up]] + w * (v_sym[kn[up]] - v_sym[kc[up]]) * 0.5
    dn = frac < -0.5 + h                      # second half of the ramp from the previous symbol
    w = (frac[dn] + 0.5) / h
    v[dn] = v_sym[kp[dn]] + (0.5 + w * 0.5) * (v_sym[kc[dn]] - v_sym[kp[dn]])
    return t, v, t_first


LEVELS, _ = txgen.pam4_symbols(300)


def test_clean_eye_height_is_the_level_spacing():
    t, v, t0 = pam4_wave(LEVELS)
    e = eye.eye_metrics(t, v, UI, t0, LEVELS, skip=4, max_delay=0.2e-9)
    assert e["delay_s"] == pytest.approx(37e-12, abs=2e-12)
    # levels at +-0.1 and +-0.3: each eye is 0.2 V tall
    assert e["eye_height"] == pytest.approx(0.2, abs=2e-3)
    for h in e["heights"]:
        assert h == pytest.approx(0.2, abs=2e-3)
    assert e["thresholds"] == pytest.approx([-0.2, 0.0, 0.2], abs=2e-3)
    # ramps of 0.4 UI: a -3 -> +3 ramp crosses the low eye's threshold (-0.2 V) a sixth of the way up,
    # 0.133 UI before the boundary (and +3 -> -3 as late after it): the outer eyes are 0.733 UI wide;
    # a -1 -> +3 ramp crosses 0 V a quarter of the way up, 0.1 UI early: the middle eye is 0.8 UI wide
    assert e["widths"][0] == pytest.approx(0.733, abs=1.5 / 64)
    assert e["widths"][2] == pytest.approx(0.733, abs=1.5 / 64)
    assert e["widths"][1] == pytest.approx(0.8, abs=1.5 / 64)
    assert e["eye_width_ui"] == pytest.approx(0.733, abs=1.5 / 64)


def test_ripple_on_one_level_closes_its_two_eyes_by_its_size():
    t, v, t0 = pam4_wave(LEVELS, ripple=(1, 0.03))
    e = eye.eye_metrics(t, v, UI, t0, LEVELS, skip=4, max_delay=0.2e-9)
    # level +1 spreads by +-30 mV: the middle and high eyes lose 30 mV each, the low eye none
    assert e["heights"][0] == pytest.approx(0.2, abs=2e-3)
    assert e["heights"][1] == pytest.approx(0.17, abs=2e-3)
    assert e["heights"][2] == pytest.approx(0.17, abs=2e-3)
    assert e["eye_height"] == pytest.approx(0.17, abs=2e-3)


@pytest.mark.parametrize("which, scale", [(0, {-3: -0.25}), (2, {3: 0.25})])
def test_smallest_eye_is_picked_in_either_order(which, scale):
    t, v, t0 = pam4_wave(LEVELS, scale=scale)
    e = eye.eye_metrics(t, v, UI, t0, LEVELS, skip=4, max_delay=0.2e-9)
    assert e["heights"][which] == pytest.approx(0.15, abs=2e-3)
    assert e["eye_height"] == pytest.approx(0.15, abs=2e-3)
    assert int(np.argmin(e["heights"])) == which


def test_slow_ramps_narrow_the_eye():
    # ramps over the whole UI: at the middle threshold the -1 -> +3 ramp crosses 0 a quarter UI early
    t, v, t0 = pam4_wave(LEVELS, ramp=1.0)
    e = eye.eye_metrics(t, v, UI, t0, LEVELS, skip=4, max_delay=0.2e-9)
    assert 0.3 < e["eye_width_ui"] < 0.75
    t2, v2, _ = pam4_wave(LEVELS, ramp=0.4)
    e2 = eye.eye_metrics(t2, v2, UI, t0, LEVELS, skip=4, max_delay=0.2e-9)
    assert e2["eye_width_ui"] > e["eye_width_ui"] + 0.2


def test_swapped_sign_is_a_closed_eye():
    t, v, t0 = pam4_wave(LEVELS)
    e = eye.eye_metrics(t, -v, UI, t0, LEVELS, skip=4, delay=37e-12)
    assert e["eye_height"] < 0
    assert e["eye_width_ui"] == 0


def test_garbled_inputs_fail():
    t, v, t0 = pam4_wave(LEVELS)
    bad = v.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        eye.eye_metrics(t, bad, UI, t0, LEVELS)
    with pytest.raises(ValueError):
        eye.eye_metrics(t[:-1], v, UI, t0, LEVELS)
    with pytest.raises(ValueError):
        eye.eye_metrics(t, v, UI, t0, [0, 2] * 100)
    with pytest.raises(ValueError):
        eye.eye_metrics(t[:50], v[:50], UI, t0, LEVELS)
