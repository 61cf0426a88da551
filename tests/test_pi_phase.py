"""Tests of the PI phase bench's measurement (benches/pi_phase.py): its parser's self-test, the code timing
of the deck, and the windows that parse() reads, on a waveform table written here with known delays; and
the settling bench's reading of each period (benches/pi_tb_settle.py).

The synthetic tables follow the deck's layout (the codes of tables/pi_codes.hex in order from t = 0, each
change on a rising zero crossing of I, a sine) at the deck's largest step. Each code's output lags I by a
delay that changes with every period after the code change, so the mean that parse() gives shows which
periods it measured: the three from 0.4 ns after a step to the next code, from 1.4 ns after the others.
"""
import math
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

import pi_phase as pp  # noqa: E402

TABLE = pp.read_table(os.path.join(ROOT, "tables", "pi_codes.hex"))


def test_selftest():
    pp._selftest()


def test_segments_of_the_whole_sweep():
    seg = pp.segments(range(64), TABLE)
    slow = [k for k, (start, first, end) in enumerate(seg) if first - start > pp.FIRST_STEP + 1e-15]
    # the run's first code; 16, 32 and 48, where a magnitude reaches zero, and 1, 17, 33 and 49, where it
    # leaves zero; 17, 33 and 48 also change a sign bit
    assert slow == [0, 1, 16, 17, 32, 33, 48, 49]
    for k, (start, first, end) in enumerate(seg):
        for x in (start, first, end):
            n = x / pp.T_CK
            assert abs(n - round(n)) < 1e-6          # every change and first crossing on a rising I crossing
        assert end - first == pytest.approx(pp.N_MEAS * pp.T_CK)
        assert start == (seg[k - 1][2] if k else 0.0)
    assert seg[-1][2] == pytest.approx(8 * 2.0e-9 + 56 * 1.0e-9)
    # a jump (codes 0, 8, 16, ... as model_drift asks) waits FIRST_SLOW at every code
    drift = pp.segments(range(0, 64, 8), TABLE)
    assert all(f - s0 == pytest.approx(pp.FIRST_SLOW) for s0, f, _ in drift)
    uniform = pp.segments(range(64), TABLE, first=2.0e-9)
    assert all(e - s0 == pytest.approx(2.6e-9) for s0, _, e in uniform)
    with pytest.raises(pp.PhaseError):
        pp.segments(range(4), TABLE, first=0.5e-9)


def test_deck_saves_what_the_table_and_limits_read():
    text = pp.deck("* no includes\n", [0, 1, 2], TABLE)
    save = [ln for ln in text.splitlines() if ln.startswith("save ")]
    assert len(save) == 1
    saved = set(save[0].split()[1:])
    for vec in ("v(srcip)", "v(srcin)", "v(ckp)", "v(ckn)", "i(vccpi)", "i(vddac)", "v(xpi.cas_p)",
                "v(xdac.si_b)", "v(vbt)", "v(tqn)"):
        assert vec in saved
    stop = pp.segments([0, 1, 2], TABLE)[-1][2]           # 2.0 + 2.0 + 1.0 ns
    assert stop == pytest.approx(5.0e-9)
    assert f"tran {pp.T_MAX_STEP:g} {stop:g} 0 {pp.T_MAX_STEP:g}" in text
    assert text.index("save ") < text.index("tran ")


def _wave(x):
    """A period with curvature at its rising zero crossing (at x = 0): a second harmonic added."""
    return np.sin(x) + 0.3 * (1 - np.cos(2 * x))


def _table(path, delays, near_period_code):
    """Write a wrdata-style table of the whole sweep: per code k, output delay delays[k] + 0.01 ps x (period
    index after the change); the code near_period_code lags by 199.95 ps, so its last output crossing falls
    past the segment and parse() keeps two periods there."""
    w = 2 * math.pi * pp.F_CK
    seg = pp.segments(range(64), TABLE)
    starts = np.array([x[0] for x in seg])
    t = np.arange(0, seg[-1][2], pp.T_MAX_STEP) + 0.37e-12
    # each code's delay takes over 30 ps after its change, as the pidac answers its bits
    k = np.clip(np.searchsorted(starts, t - 30e-12, side="right") - 1, 0, 63)
    # index of the output's period after the change, stepping half a period from its crossings
    j = np.floor((t - starts[k] - delays[k]) / pp.T_CK + 0.5)
    d = delays[k] + 0.01e-12 * j
    d[k == near_period_code] = 199.95e-12
    out = _wave(w * (t - d))
    cols = [np.sin(w * t), 0.8 * out, 0.4 * out + 2.0, -0.4 * out + 2.0, out,
            np.full_like(t, -4.2e-3), np.full_like(t, -1.3e-3)]
    with open(path, "w") as f:
        f.write("time c1 c2 c3 c4 c5 c6 c7\n")
        np.savetxt(f, np.column_stack([t] + cols), fmt="%.15e")
    return seg


def test_parse_measures_three_periods_from_the_first_crossing(tmp_path):
    delays = 5e-12 + np.arange(64) * 3e-12          # 5 to 194 ps, all within one period
    path = str(tmp_path / "pi_phase.txt")
    seg = _table(path, delays, near_period_code=40)
    r = pp.parse(path, range(64), TABLE)
    swing = 0.4 * np.ptp(_wave(np.linspace(0, 2 * math.pi, 100001)))
    for k in range(64):
        if k == 40:
            # two periods only: the third output crossing falls 50 fs before the next change, past the
            # window (which ends 0.1 ps before it)
            assert r[k]["delay_ck"] == pytest.approx(199.95e-12, abs=2e-15)
            continue
        # the three periods from the first crossing: index 2, 3, 4 (from 0.4 ns) or 7, 8, 9 (from 1.4 ns)
        j0 = round((seg[k][1] - seg[k][0]) / pp.T_CK)
        want = delays[k] + 0.01e-12 * (j0 + 1)
        assert r[k]["delay_ck"] == pytest.approx(want, abs=2e-15), k
        assert r[k]["delay_pi"] == pytest.approx(want, abs=2e-15), k
        assert r[k]["swing_p"] == pytest.approx(swing, rel=2e-3), k
        assert r[k]["swing_n"] == pytest.approx(swing, rel=2e-3), k
        assert r[k]["ivcc"] == pytest.approx(4.2e-3) and r[k]["ivdd"] == pytest.approx(1.3e-3)


def test_settle_bench_reads_each_period_against_the_settled_one(tmp_path):
    import pi_tb_settle as ps
    w = 2 * math.pi * pp.F_CK
    n = 4
    settled = np.array([30e-12, 198e-12, 2e-12, 120e-12])   # the middle two sit near one period and 0
    t = np.arange(0, n * ps.T_HOLD, pp.T_MAX_STEP) + 0.37e-12
    k = np.clip(((t - 30e-12) // ps.T_HOLD).astype(int), 0, n - 1)
    # a settling error of 4 ps x 0.5^j in the j-th period after the change, stepping half a period from
    # the output's crossings
    j = np.floor((t - k * ps.T_HOLD - settled[k]) / pp.T_CK + 0.5)
    d = settled[k] - 4e-12 * 0.5 ** j
    cols = [np.sin(w * t), _wave(w * (t - d)), 2.0 + 0.4 * _wave(w * (t - d)),
            2.0 - 0.4 * _wave(w * (t - d)), _wave(w * (t - d)), np.zeros_like(t), np.zeros_like(t)]
    path = str(tmp_path / "settle.txt")
    with open(path, "w") as f:
        f.write("time c1 c2 c3 c4 c5 c6 c7\n")
        np.savetxt(f, np.column_stack([t] + cols), fmt="%.15e")
    err = ps.period_errors(path, n)
    want = -4e-12 * 0.5 ** np.arange(ps.N_PER)
    want = want - want[ps.SETTLED].mean()
    assert np.isnan(err[0, 0]) and not np.any(np.isnan(err[1:])) and not np.any(np.isnan(err[0, 1:]))
    # from the first whole period after the change (the table's delay jumps 30 ps after it, which can
    # make a crossing of its own), within the cubic crossing's few fs at 3 ps samples (0.005 deg: 2.8 fs)
    for code in range(n):
        assert err[code, 1:] == pytest.approx(want[1:] / pp.T_CK * 360.0, abs=5e-3), code
