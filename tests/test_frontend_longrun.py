"""Tests of benches/frontend_longrun.py: its stimulus and the terminals it reads for each npn13G2.

The stimulus must hold each outer level for 64 symbols or more after a long run of the other (+3 then
-3, and -3 then +3). Each device's VCE and VBC are read from wrdata columns: a table whose node k holds
the value 10 k + 1 (k = 0 for padp ... 8 for etail_n, in NODES' order) gives, for xqin_p (c = outn,
b = padp, e = emit_p), VCE = 31 - 41 = -10 and VBC = 1 - 31 = -30, and so on for the others.
"""
import os
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
import frontend_longrun as lr   # noqa: E402


def runs(levels):
    """[(level, length)] of the runs of equal symbols."""
    out = []
    for v in levels:
        if out and out[-1][0] == v:
            out[-1][1] += 1
        else:
            out.append([v, 1])
    return [tuple(r) for r in out]


def test_stimulus_long_runs_both_ways():
    lv = lr.levels()
    assert len(lv) == lr.LEAD + 3 * lr.RUN
    r = runs(lv[lr.LEAD:])
    assert r == [(3, lr.RUN), (-3, lr.RUN), (3, lr.RUN)]
    assert lr.RUN >= 64
    # the lead-in is PRBS7: every level appears in it
    assert set(lv[:lr.LEAD]) == {-3, -1, 1, 3}


def test_device_terminals():
    n = len(lr.NODES)
    w = np.zeros((2, n + 1))
    for k in range(n):
        w[:, 1 + k] = 10 * k + 1
    dev, vpad = lr.devices(w)
    col = {name: 10 * k + 1 for k, name in enumerate(lr.NODES)}
    want = {"xctle.xqin_p": ("outn", "padp", "xctle.emit_p"),
            "xctle.xqin_n": ("outp", "padn", "xctle.emit_n"),
            "xctle.xqtail_p": ("xctle.emit_p", "vbt", "xctle.etail_p"),
            "xctle.xqtail_n": ("xctle.emit_n", "vbt", "xctle.etail_n")}
    assert set(dev) == set(want)
    for d, (c, b, e) in want.items():
        vce, vbc = dev[d]
        assert np.allclose(vce, col[c] - col[e])
        assert np.allclose(vbc, col[b] - col[c])
    assert np.allclose(dev["xctle.xqin_p"][0], -10.0) and np.allclose(dev["xctle.xqin_p"][1], -30.0)
    assert np.allclose(vpad, col["padp"] - col["padn"])
