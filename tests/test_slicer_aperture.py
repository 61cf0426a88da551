"""Tests of the slicer aperture measurement (benches/slicer_aperture.py): the flip between '+' and '-'
decisions, the clock crossing, and inputs that must fail."""
import os
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import slicer_aperture as sa   # noqa: E402
import spice_run as sr         # noqa: E402


def test_flip_midway_between_last_plus_and_first_minus():
    assert sa.flip_offset([0, 4, 8, 12], [True, True, False, False]) == 6.0
    assert sa.flip_offset([0, 4, 8, 12], [True, False, False, False]) == 2.0


def test_flip_in_the_wrong_direction_fails():
    with pytest.raises(ValueError):
        sa.flip_offset([0, 4, 8, 12], [False, False, True, True])   # '-' before '+': a swapped sign


def test_flip_twice_or_never_fails():
    with pytest.raises(ValueError):
        sa.flip_offset([0, 4, 8, 12], [True, False, True, False])
    with pytest.raises(ValueError):
        sa.flip_offset([0, 4, 8, 12], [True, True, True, True])
    with pytest.raises(ValueError):
        sa.flip_offset([0, 4, 8], [True, False])                    # one decision short


def test_rising_crossing_of_a_known_ramp():
    t = np.linspace(0, 100e-12, 101)
    v = (t - 37e-12) * 1e9                                           # through zero at 37 ps, rising
    assert sa.rising_crossing(t, v, 0, 100e-12) == pytest.approx(37e-12, abs=1e-15)
    with pytest.raises(sr.SimError):
        sa.rising_crossing(t, -v, 0, 100e-12)                        # falling only: no rising crossing


def test_deck_has_one_step_per_offset_and_the_edge():
    d = sa.deck("* includes")
    assert d.count(" slicer\n") == len(sa.OFFSETS_PS)
    assert d.count(" tdac\n") == len(sa.OFFSETS_PS)
    assert "xbias iref vbt vbn vcca vdda 0 vbp bias" in d


def test_deck_edge_and_stop():
    """The clock's rising ramps are centred on T_EDGE + k TPER, the steps on T_EDGE + each offset, and the
    run stops one period after the edge under test, at the 4 ps largest step."""
    d = sa.deck("* includes")
    line = [ln for ln in d.splitlines() if ln.startswith("vckr ")][0]
    delay_ps = float(line.split("pulse(0 1 ")[1].split("p")[0])
    assert (delay_ps + sa.TRAMP * 1e12 / 2 - sa.T_EDGE * 1e12) % (sa.TPER * 1e12) == pytest.approx(0.0, abs=1e-6)
    assert f"tran 4p {sa.T_EDGE + sa.TPER:.4e} 0 4p" in d
    t0 = sa.T_EDGE + sa.OFFSETS_PS[0] * 1e-12 - sa.TRAMP / 2
    assert f"vstep0 st0 0 pwl(0 {-sa.STEP_MV / 2e3} {t0:.6e} " in d
    assert 2e-9 < sa.T_EDGE - sa.T_RAMP_PU     # the bias has started well before the edge (see T_EDGE)
