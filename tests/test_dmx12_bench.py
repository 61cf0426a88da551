"""Tests of the wave measurements of benches/dmx12_tb_tran.py: crossings, latch slacks, output settling.

Each takes a signal with a known answer, tight enough to catch a factor of 2, a swapped edge or a sign;
the worst picks see unequal values in both orders; a garbled or empty input fails.
"""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import dmx12_tb_tran as b  # noqa: E402

PS = 1e-12


def square(t, edges, first):
    """+1/-1 wave starting at `first`, toggling at each time in edges, with 2 ps linear edges."""
    v = np.full_like(t, float(first))
    lvl = float(first)
    for e in edges:
        new = -lvl
        ramp = np.clip((t - (e - 1 * PS)) / (2 * PS), 0, 1)
        v = np.where(t >= e - 1 * PS, lvl + (new - lvl) * ramp, v)
        lvl = new
    return v


T = np.arange(0, 4000) * 1 * PS   # 0 to 4 ns, 1 ps steps


def test_crossings_times_and_directions():
    v = square(T, [500 * PS, 1200 * PS, 2000 * PS], -1)
    assert np.allclose(b.crossings(T, v), [500 * PS, 1200 * PS, 2000 * PS], atol=0.01 * PS)
    assert np.allclose(b.crossings(T, v, +1), [500 * PS, 2000 * PS], atol=0.01 * PS)
    assert np.allclose(b.crossings(T, v, -1), [1200 * PS], atol=0.01 * PS)


def test_crossings_garbled_input_fails():
    with pytest.raises(ValueError):
        b.crossings(T, T[:-1])
    with pytest.raises(ValueError):
        b.crossings(T[::-1], T)
    with pytest.raises(ValueError):
        b.crossings([], [])


def clock(period, n, t0=100 * PS):
    """ckp - ckn: rising at t0 + k period, falling half a period later."""
    edges = []
    for k in range(n):
        edges += [t0 + k * period, t0 + k * period + period / 2]
    return square(T, edges, -1)


def test_latch_slacks_known_offsets_and_worst_in_both_orders():
    per = 800 * PS
    ck = clock(per, 4)              # falling at 500, 1300, 2100, 2900 ps
    # input crossings: 60 ps after the fall at 500 (hold 60), 300 ps before the fall at 1300 (setup 300);
    # 40 ps after 2100 (hold 40, the smaller), 200 before 2900 (setup 200, the smaller)
    din = square(T, [560 * PS, 1000 * PS, 2140 * PS, 2700 * PS], 1)
    s, h = b.latch_slacks(T, ck, din, -1, per, 0, 4000 * PS)
    assert s == pytest.approx(200 * PS, abs=0.1 * PS) and h == pytest.approx(40 * PS, abs=0.1 * PS)
    # the same in the other order (the smaller slacks first)
    din2 = square(T, [540 * PS, 1100 * PS, 2160 * PS, 2600 * PS], 1)
    s2, h2 = b.latch_slacks(T, ck, din2, -1, per, 0, 4000 * PS)
    assert s2 == pytest.approx(200 * PS, abs=0.1 * PS) and h2 == pytest.approx(40 * PS, abs=0.1 * PS)
    # closing on the other edge (rising at 100, 900, 1700, 2500 ps) reads other distances
    s3, h3 = b.latch_slacks(T, ck, din, +1, per, 0, 4000 * PS)
    assert h3 == pytest.approx(100 * PS, abs=0.1 * PS)   # 900 -> 1000
    assert s3 == pytest.approx(340 * PS, abs=0.1 * PS)   # 560 -> 900


def test_latch_slacks_quiet_input_and_no_clock():
    per = 800 * PS
    ck = clock(per, 4)
    s, h = b.latch_slacks(T, ck, np.ones_like(T), -1, per, 0, 4000 * PS)
    assert s is None and h is None
    with pytest.raises(ValueError):
        b.latch_slacks(T, -np.ones_like(T), np.ones_like(T), -1, per, 0, 4000 * PS)


def rc_steps(t, edges, tau, first):
    """+-0.5 levels, each step starting at a time in edges and settling as exp(-t/tau)."""
    v = np.full_like(t, 0.5 * first)
    lvl = 0.5 * first
    for e in edges:
        new = -lvl
        v = np.where(t >= e, new + (lvl - new) * np.exp(-(t - e) / tau), v)
        lvl = new
    return v


def test_settle_time_rc_known_answer_and_worst_in_both_orders():
    per = 800 * PS
    ck = clock(per, 5)             # falling at 500, 1300, 2100, 2900, 3700 ps
    # output steps 20 ps after the falls at 500 (tau 50 ps) and 2100 (tau 100 ps): worst 20 + 100 ln 10
    q = np.where(T < 1300 * PS, rc_steps(T, [520 * PS], 50 * PS, -1), rc_steps(T, [520 * PS, 2120 * PS], 100 * PS, -1))
    w = b.settle_time(T, ck, q, per, 0, 4000 * PS)
    assert w == pytest.approx(20 * PS + 100 * PS * math.log(10), abs=1 * PS)
    # the slow step first, the fast one second
    q2 = np.where(T < 1300 * PS, rc_steps(T, [520 * PS], 100 * PS, -1), rc_steps(T, [520 * PS, 2120 * PS], 50 * PS, -1))
    w2 = b.settle_time(T, ck, q2, per, 0, 4000 * PS)
    assert w2 == pytest.approx(20 * PS + 100 * PS * math.log(10), abs=1 * PS)


def test_settle_time_without_transition_fails():
    per = 800 * PS
    ck = clock(per, 5)
    with pytest.raises(ValueError):
        b.settle_time(T, ck, 0.5 * np.ones_like(T), per, 0, 4000 * PS)


def test_inner_latches_read_their_own_inputs_from_the_wave_file():
    fan = {"dmx12": 2}
    lines = b.deck("h", "n", "l2", fan, [0, 1, 0, 1], 0.0, 5e-9, "t", "/x/w.txt")
    wr = [ln for ln in lines if ln.startswith("wrdata")][0].split()[2:]
    assert len(wr) == b.WAVE_COLS
    inputs = {n: (dip, din) for n, _, _, dip, din, _, _ in b.LATCHES}
    for name, col, close_dir in b.INNER:
        dip, din = inputs[name]
        assert wr[col - 1] == "v(%s)-v(%s)" % (dip, din), name
    # a2 closes when ckp falls, a3 and b2 when it rises (column 1 is ckp - ckn)
    assert wr[0] == "v(ckp)-v(ckn)"
    assert dict((n, d) for n, _, d in b.INNER) == {"a2": -1, "a3": 1, "b2": 1}


def test_bit_zero_sits_on_a_rising_clock_edge_at_both_levels():
    for lvl, cfg in b.LEVELS.items():
        tck = 2 * cfg["ui"]
        k = b.t_start(lvl) / tck
        assert abs(k - round(k)) < 1e-9 and b.t_start(lvl) >= b.T_START, lvl
    # 1.2 ns is a falling edge of the 800 ps clock: l2 must start later
    assert b.t_start("l2") == pytest.approx(1.6e-9) and b.t_start("l1") == pytest.approx(1.2e-9)
