"""Tests of the model benches' own logic that needs no simulation: the drift bench's supply steps, the
jitter-tolerance mask and ramps, the model's lint (Verilator -Wall finds nothing in model/)."""
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import model_cases as mc     # noqa: E402
import model_drift as md     # noqa: E402
import model_jtol as mj      # noqa: E402
import model_sim as ms       # noqa: E402



@pytest.fixture
def tmp_path(request):
    """Outputs under build/test_model (tests/model_cases.py)."""
    return mc.test_folder(request)


def test_supply_steps_stay_within_five_percent():
    """Each supply steps by 5 % of nominal toward the other end: down from nominal or above, up from below."""
    assert md.stepped(2.5, 2.5) == pytest.approx(2.375)
    assert md.stepped(2.375, 2.5) == pytest.approx(2.5)
    assert md.stepped(2.625, 2.5) == pytest.approx(2.5)
    assert md.stepped(1.14, 1.2) == pytest.approx(1.2)
    assert md.stepped(1.26, 1.2) == pytest.approx(1.2)
    for v, nom in ((2.5, 2.5), (2.375, 2.5), (2.625, 2.5), (1.2, 1.2), (1.14, 1.2), (1.26, 1.2)):
        s = md.stepped(v, nom)
        assert abs(abs(s - v) - 0.05 * nom) < 1e-9 and abs(s - nom) <= 0.05 * nom + 1e-9


def test_jtol_mask_and_ramp():
    """The mask is 0.7 UIpp at 1 MHz, ten times that a decade below, undefined above 1 MHz."""
    assert mj.mask_uipp(1e6) == pytest.approx(0.7)
    assert mj.mask_uipp(1e5) == pytest.approx(7.0)
    assert mj.mask_uipp(3e6) is None
    a0, da, n = mj.ramp_for(1e5)
    assert a0 == pytest.approx(1.4) and da == pytest.approx(1.4) and a0 + da * (n - 1) >= 4 * 7.0 - 1e-9


def test_model_sources_and_a_missing_logic(tmp_path, monkeypatch):
    srcs = ms.model_sources()
    assert srcs[0].endswith("lavrel_model_pkg.sv") and srcs[-1].endswith("lavrel_rx_model.sv")
    monkeypatch.setattr(ms, "ROOT", str(tmp_path))
    with pytest.raises(ms.ModelError):
        ms.logic_sources()
    with pytest.raises(ms.ModelError):
        ms.model_sources()


def test_run_fails_on_an_error_line(tmp_path):
    """A bench whose output holds an %Error line fails even with exit 0; a figure printed twice fails."""
    sh = tmp_path / "fake.sh"
    sh.write_text("#!/bin/sh\necho 'a = 1'\necho '%Error: x'\n")
    sh.chmod(0o755)
    with pytest.raises(ms.ModelError):
        ms.run(str(sh), [], str(tmp_path / "a.log"))
    sh.write_text("#!/bin/sh\necho 'a = 1'\necho 'a = 2'\n")
    with pytest.raises(ms.ModelError):
        ms.run(str(sh), [], str(tmp_path / "b.log"))
    sh.write_text("#!/bin/sh\necho 'a = 1'\n")
    f, _, _ = ms.run(str(sh), [], str(tmp_path / "c.log"), need=["a"])
    assert f["a"] == 1.0
    with pytest.raises(ms.ModelError):
        ms.run(str(sh), [], str(tmp_path / "d.log"), need=["b"])


def test_model_lint_clean():
    """verilator --lint-only -Wall on the whole model (top: tb_open_loop) reports nothing in model/."""
    cmd = ["verilator", "--lint-only", "-Wall", "--timing", "--top-module", "tb_open_loop"] + ms.model_sources() + \
          [os.path.join(ROOT, "tb", "model", "tb_open_loop.sv")]
    p = subprocess.run(cmd, cwd=ROOT, capture_output=True, text=True)
    bad = [ln for ln in (p.stdout + p.stderr).splitlines() if ln.startswith("%") and "model/" in ln and "tb/model" not in ln]
    assert not bad, "\n".join(bad)


def test_eye_error_pct_takes_the_worse_of_height_and_width():
    import model_lane as ml
    import model_params as mp
    tr = {"eye_height": 0.100, "eye_width_ui": 0.50}
    assert ml.eye_error_pct(tr, {"eye_height": 0.110, "eye_width_ui": 0.49}) == pytest.approx(10.0)
    assert ml.eye_error_pct(tr, {"eye_height": 0.099, "eye_width_ui": 0.40}) == pytest.approx(20.0)
    with pytest.raises(mp.ParamError):
        ml.eye_error_pct({"eye_height": 0.0, "eye_width_ui": 0.5}, tr)


def _trained_figures():
    import model_lane as ml
    f = {"trained": 1, "calibration_flagged": 0, "traffic_errors": 0, "traffic_symbols": 640000,
         "code_pi_data": 17, "code_pi_edge": 33}
    lv = [-372.0, -126.0, 129.0, 368.0]
    for phase in ("even", "odd"):
        for i, v in enumerate(lv):
            f[f"lvl_mean_mv_{phase}_{i}"] = v
    mids = [0.5 * (lv[0] + lv[1]), 0.5 * (lv[1] + lv[2]), 0.5 * (lv[2] + lv[3])]
    for i, (se, so) in enumerate((("e0", "o0"), ("e1", "o1"), ("e2", "o2"))):
        f[f"thr_mean_mv_{se}"] = mids[i] + 2.0
        f[f"thr_mean_mv_{so}"] = mids[i] - 2.0
    for s in ml.SLICERS:
        f[f"zero_code_{s}"] = 64
        f[f"true_zero_{s}"] = 63.6
    return f


def test_logic_bench_checks():
    """A case within every bound passes every check; each bound crossed fails its own check alone."""
    import model_logic as mlg
    f = _trained_figures()
    assert all(ok for _, ok, _ in mlg.checks_trained(f))
    for key, val, check in (("thr_mean_mv_e2", 248.5 + 10.5, "threshold_e2"),
                            ("thr_mean_mv_o0", -249.0 - 10.5, "threshold_o0"),
                            ("zero_code_er", 66, "zero_er"), ("code_pi_edge", 32, "edge_code"),
                            ("traffic_errors", 1, "traffic_errors")):
        g = dict(f, **{key: val})
        bad = [c for c, ok, _ in mlg.checks_trained(g) if not ok]
        assert bad == [check], (key, bad)
    g = dict(f, trained=0)
    assert [c for c, ok, _ in mlg.checks_trained(g) if not ok] == ["trained"]
    small = {"trained": 0, "calibration_flagged": 1, "flag_cal": 0, "flag_lock": 0, "flag_adapt": 1}
    assert all(ok for _, ok, _ in mlg.checks_small(small))
    assert not all(ok for _, ok, _ in mlg.checks_small(dict(small, calibration_flagged=0)))
    assert not all(ok for _, ok, _ in mlg.checks_small(dict(small, trained=1)))
