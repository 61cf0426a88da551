"""Tests of the stress set's generator (benches/model_stress.py), with answers worked out in closed form: the
PRBS7 levels that the bench transmitter sends, the runs put in place of data, the seeded mixes, the
patterns, and the case list's own checks. No simulation."""
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_cases as mc     # noqa: E402
import model_stress as mst   # noqa: E402


@pytest.fixture
def tmp_path(request):
    """Outputs under build/test_model (tests/model_cases.py)."""
    return mc.test_folder(request)


def test_prbs7_levels_from_all_ones():
    """x^7 + x^6 + 1 from all ones: the new bit is s6 xor s5, so the first eight bits are 0 0 0 0 0 0 1 0
    (the ones shift out and the first 1 comes back after six zeros), Gray 00 -3, 00 -3, 00 -3, 10 +3."""
    assert mst.prbs7_levels(4) == [-3, -3, -3, 3]
    lv = mst.prbs7_levels(127 * 2)
    assert lv[:127] == lv[127:]                      # 254 bits: two periods of 127 symbols
    assert sorted(set(lv)) == [-3, -1, 1, 3]
    # 127 symbols are 254 bits, two periods of 127 bits with 64 ones each
    ones = sum({-3: 0, -1: 1, 1: 2, 3: 1}[x] for x in lv[:127])
    assert ones == 128


def test_runs_replace_data():
    c = {"name": "r", "kind": "run", "level": 1, "length": 3, "spacing": 10}
    lv = mst.levels_of(c, n=25)
    base = mst.prbs7_levels(25)
    for k in range(25):
        assert lv[k] == (1 if k % 10 < 3 else base[k])


def test_mix_is_seeded_and_follows_its_weights():
    c = {"name": "m", "kind": "mix", "p": [50.0, 20.0, 20.0, 10.0], "seed": 14}
    a = mst.levels_of(c, n=20000)
    b = mst.levels_of(c, n=20000)
    assert a == b
    share = {x: a.count(x) / len(a) for x in (-3, -1, 1, 3)}
    assert share[-3] == pytest.approx(0.5, abs=0.02)
    assert share[3] == pytest.approx(0.1, abs=0.01)


def test_pattern_is_one_period():
    c = {"name": "p", "kind": "pattern", "pattern": [3, 1, -3, -1]}
    assert mst.levels_of(c) == [3, 1, -3, -1]


def test_case_list_reads_and_rejects_bad_rows(tmp_path):
    cs = mst.cases()
    names = [c["name"] for c in cs]
    assert len(names) == len(set(names)) and len(cs) >= 10
    kinds = {c["kind"] for c in cs}
    assert kinds == {"run", "mix", "pattern"}
    assert {c["level"] for c in cs if c["kind"] == "run"} == {-3, -1, 1, 3}
    bad = tmp_path / "bad.csv"
    bad.write_text("x,run,2,4,16,,,,,,\n")
    with pytest.raises(ValueError):
        mst.cases(str(bad))
    bad.write_text("x,mix,,,,50,20,20,20,,1\n")
    with pytest.raises(ValueError):
        mst.cases(str(bad))
    bad.write_text("x,run,3,16,16,,,,,,\n")
    with pytest.raises(ValueError):
        mst.cases(str(bad))
