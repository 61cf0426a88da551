"""Tests of the measurements of benches/slicer_tb_tran.py (bench slicer_tb_tran) and of the nodeset and
deck helpers it shares with benches/slicer_threshold.py (bench slicer_tb_dc).

The bench's own selftest holds known answers for the crossing, threshold, decision, sensitivity and
figure functions on synthetic waveforms (a swapped edge, a factor of 2 or a wrong sign shows there);
these tests run it and add the deck-level checks.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import slicer_threshold as st  # noqa: E402
import slicer_tb_tran as tb  # noqa: E402


def test_bench_selftest():
    tb.selftest()


def test_threshold_selftest():
    st.selftest()


def test_pattern_centres_each_symbol_on_its_edge():
    pts = tb.overdrive_pwl(tb.OVERDRIVES_MV)
    times = [p[0] for p in pts]
    assert times == sorted(times)
    for k, od in enumerate(tb.OVERDRIVES_MV):
        tc = tb.symbol_centre(k)
        v = [p[1] for p in pts if tc - 39e-12 < p[0] < tc + 39e-12]
        # no corner of the PWL inside the symbol's flat part: the level is the overdrive throughout
        assert not v, (k, v)
        before = [p for p in pts if p[0] < tc][-1][1]
        assert abs(before - od / 1000.0) < 1e-12, (k, before, od)


def test_power_up_shifts_the_stimulus_not_the_pattern():
    t0 = tb.T_PU_NS * 1e-9
    a = tb.overdrive_pwl(tb.OVERDRIVES_MV)
    b = tb.overdrive_pwl(tb.OVERDRIVES_MV, t0)
    assert [v for _, v in a] == [v for _, v in b]
    assert all(abs((tb_ - ta) - t0) < 1e-15 for (ta, _), (tb_, _) in zip(a[1:], b[1:]))


def test_tdac_polarity_of_the_nodesets():
    # code 127 puts the tdac's current on thp (side b, qin_n's emitter): qin_n's load mop sits lower
    ns = dict(st.slicer_nodesets("xs", ("thp", "thn", "op", "on"), 27.0, 0.0, 127, "xd"))
    mop = float(ns["xs.mop"].strip("{}").split("-")[1])
    mon = float(ns["xs.mon"].strip("{}").split("-")[1])
    assert mop > mon            # a larger drop below vcc on mop
    ns0 = dict(st.slicer_nodesets("xs", ("thp", "thn", "op", "on"), 27.0, 0.0, 0, "xd"))
    assert float(ns0["xs.mop"].strip("{}").split("-")[1]) < float(ns0["xs.mon"].strip("{}").split("-")[1])


def test_decks_name_only_nodes_of_the_netlists():
    d1 = tb.deck_thresholds("H", "N", 27.0)
    d2 = tb.deck_decisions("H", "N", 27.0, 0.0, 0.19)
    d3 = tb.deck_decisions("H", "N", 110.0, 0.0, 0.19, power_up=True)
    assert "uic" not in d2 and "uic" in d3 and ".nodeset" not in d3
    for d in (d1, d2):
        assert ".nodeset" in d and "xckbuf" in d and "xgray_a" in d
    assert "xs_a.e_inp" not in d1 + d2     # the input pair's emitters are the ports thn/thp
