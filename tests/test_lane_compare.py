"""Tests of the lane's word sampling and bit comparison (benches/lane.py compare) on known streams."""
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.join(ROOT, "tables"))
import lane        # noqa: E402
import spice_run   # noqa: E402
import txgen       # noqa: E402

VDD = 1.2
T_WORD = 32 * 100e-12


def words_waveform(msb, lsb, k_even, k_odd, nwords, t0=10e-9, flips=(), dt=20e-12, swap=False):
    """ckw and 112 outputs as the receiver should give them: word w holds, for each phase, 16 symbols
    starting at symbol k + 32 w; flips are (word, output) pairs to invert."""
    t = np.arange(0, t0 + (nwords + 1) * T_WORD, dt)
    ckw = np.where(((t - t0) % T_WORD < T_WORD / 2) & (t >= t0) & (t < t0 + nwords * T_WORD), VDD, 0.0)
    q = np.zeros((len(t), 112))
    for w in range(nwords):
        bits = np.zeros(112)
        for j in range(16):
            ke, ko = k_even + 32 * w + 2 * j, k_odd + 32 * w + 2 * j
            bits[0 * 16 + j], bits[1 * 16 + j] = msb[ke], lsb[ke]
            bits[2 * 16 + j], bits[3 * 16 + j] = msb[ko], lsb[ko]
        if swap:
            bits[0:16], bits[16:32] = bits[16:32].copy(), bits[0:16].copy()
        for (fw, fo) in flips:
            if fw == w:
                bits[fo] = 1 - bits[fo]
        m = (t >= t0 + w * T_WORD + 0.1e-9) & (t < t0 + (w + 1) * T_WORD + 0.1e-9)
        q[m, :] = bits * VDD
    return t, q, ckw


@pytest.fixture(scope="module")
def sent():
    _, bits = txgen.pam4_symbols(1200)
    return np.array(bits[0::2]), np.array(bits[1::2])


def test_clean_words_give_no_error_and_the_latency(sent):
    msb, lsb = sent
    t, q, ckw = words_waveform(msb, lsb, 40, 41, 12)
    r = lane.compare(t, q, ckw, VDD, msb, lsb, 10, 9e-9)
    assert r["errors"] == 0
    assert r["symbols"] == 320
    # the last ten full words are compared: words 1..10 of the twelve (word 11 has no edge after it),
    # so the first compared even symbol is 40 + 32
    assert r["latency_even_symbols"] % 127 == (40 + 32) % 127
    assert r["latency_odd_symbols"] % 127 == (41 + 32) % 127


def test_flipped_bits_are_counted(sent):
    msb, lsb = sent
    t, q, ckw = words_waveform(msb, lsb, 40, 41, 12, flips=[(3, 5), (5, 40), (7, 63)])
    r = lane.compare(t, q, ckw, VDD, msb, lsb, 10, 9e-9)
    assert r["errors"] == 3
    assert r["errors_even"] == 1 and r["errors_odd"] == 2


def test_swapped_msb_and_lsb_fail(sent):
    msb, lsb = sent
    t, q, ckw = words_waveform(msb, lsb, 40, 41, 12, swap=True)
    r = lane.compare(t, q, ckw, VDD, msb, lsb, 10, 9e-9)
    assert r["errors"] > 50


def test_a_dead_word_clock_fails(sent):
    msb, lsb = sent
    t, q, ckw = words_waveform(msb, lsb, 40, 41, 12)
    with pytest.raises(spice_run.SimError):
        lane.compare(t, q, np.zeros_like(ckw), VDD, msb, lsb, 10, 9e-9)
    with pytest.raises(spice_run.SimError):
        lane.compare(t, q, ckw, VDD, msb, lsb, 30, 9e-9)     # more words than were simulated


def test_rising_edges_interpolate():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 0.0, 0.5, 1.0])
    assert lane.rising_edges(t, v, 0.5).tolist() == pytest.approx([0.5, 3.0])
