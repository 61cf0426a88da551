"""Tests of benches/frontend_tail.py on step responses whose pulse figures are worked out in closed form.

The step: a 50 ps linear ramp of height A from t = d, plus a first-order tail B (1 - exp(-(t - d) / tau)).
Its 1 UI pulse peaks at t = d + UI (the ramp has ended, the tail still rises, and from there on the
pulse's ramp part cancels), so the main cursor is A + B (1 - e^(-UI/tau)); every later tap is the tail's
alone: p_k = B (e^(-k UI/tau) - e^(-(k+1) UI/tau)), k >= 1, a geometric series of ratio e^(-UI/tau), and
its sum over UI 2..50 is B (e^(-2 UI/tau) - e^(-51 UI/tau)).
With A = 0.3, B = 0.03, tau = 5 UI: cursor 0.3 + 0.03 x 0.1812692 = 0.3054381, first post-cursor
0.03 (0.8187308 - 0.6703200) / 0.3054381 = 1.4577 %, tail sum 0.03 (0.6703200 - 0.0000371) / 0.3054381
= 6.5835 %, time constant 5 UI.
"""
import math
import os
import sys

import numpy as np
import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "benches"))
sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import frontend_tail as ft   # noqa: E402
import model_cases as mc     # noqa: E402

DT = 100e-12 / 64            # the model's grid, UI/64
UI = ft.UI


@pytest.fixture
def out_folder(request):
    """Outputs under build/test_model (tests/model_cases.py)."""
    return mc.test_folder(request)


def step_of(n_ui, a=0.3, b=0.03, tau_ui=5.0, d=200e-12, t_rise=50e-12):
    t = np.arange(int(n_ui * 64) + 1) * DT
    x = t - d
    ramp = a * np.clip(x / t_rise, 0.0, 1.0)
    tail = np.where(x > 0, b * (1.0 - np.exp(-np.maximum(x, 0.0) / (tau_ui * UI))), 0.0)
    return ramp + tail


def test_first_order_tail_by_hand():
    f = ft.pulse_figures(step_of(60), DT)
    assert f["cursor"] == pytest.approx(0.3054381, rel=1e-6)
    assert f["cursor_s"] == pytest.approx(300e-12, abs=1e-15)
    assert f["post1"] == pytest.approx(0.014577, rel=1e-4)
    assert f["tail_sum"] == pytest.approx(0.065835, rel=1e-4)
    assert f["tail_tau_ui"] == pytest.approx(5.0, rel=1e-9)


def test_table_held_after_its_end():
    """A 45 UI table (the model's span) holds its last value: the sum stops where the table ends,
    B (e^(-2 UI/tau) - e^(-(45 UI - d)/tau)) = 0.03 (0.6703200 - 0.0001841) / 0.3054381 = 6.5820 %."""
    f = ft.pulse_figures(step_of(45), DT)
    by_hand = 0.03 * (math.exp(-0.4) - math.exp(-43.0 / 5.0)) / 0.3054381
    assert f["tail_sum"] == pytest.approx(by_hand, rel=1e-5)
    assert f["tail_sum"] == pytest.approx(0.065820, rel=1e-4)


def test_a_negative_tail_by_its_magnitude():
    """B = -0.03: the pulse now peaks where the ramp ends, 50 ps (0.5 UI) after d: cursor
    0.3 - 0.03 (1 - e^(-0.1)) = 0.2971451, tail sum -0.03 (e^(-0.3) - e^(-10.1)) / 0.2971451
    = -0.03 (0.7408182 - 0.0000411) / 0.2971451 = -7.4789 %, time constant 5 UI."""
    f = ft.pulse_figures(step_of(60, b=-0.03), DT)
    assert f["cursor"] == pytest.approx(0.2971451, rel=1e-6)
    assert f["cursor_s"] == pytest.approx(250e-12, abs=1e-15)
    assert f["tail_sum"] == pytest.approx(-0.074789, rel=1e-4)
    assert f["tail_tau_ui"] == pytest.approx(5.0, rel=1e-9)


def test_a_tail_that_changes_sign_has_no_time_constant():
    """Two first-order tails of opposite signs, +0.06 at 5 UI and -0.02 at 10 UI: the taps change sign
    between UI 17 and 18 (0.06 x 0.1813 e^(-k/5) = 0.02 x 0.0952 e^(-k/10) at k = 17.4), inside the
    fit's window."""
    s = step_of(60, b=0.06) + step_of(60, a=0.0, b=-0.02, tau_ui=10.0)
    with pytest.raises(ft.TailError, match="other sign"):
        ft.pulse_figures(s, DT)
    assert ft.pulse_figures(s, DT, fit_ui=None)["tail_tau_ui"] is None


def test_grid_must_divide_the_ui():
    with pytest.raises(ft.TailError, match="does not divide"):
        ft.pulse_figures(step_of(60), 3e-12)


def test_parameter_folder(out_folder):
    """fe.par as model_params writes it (t0, dt, points, one table a boost); boost b's tail is b + 1
    times boost 0's, so its sum scales as B over the cursor."""
    s = {b: step_of(45, b=0.01 * (b + 1)) for b in range(4)}
    with open(out_folder / "fe.par", "w") as f:
        f.write("# synthetic front end of known tail\n")
        f.write("t0_ps 1 0\ndt_ps 1 1.5625\npoints 1 2881\n")
        for b in range(4):
            f.write(f"step_s0_b{b} {len(s[b])} " + " ".join(f"{v:.9e}" for v in s[b]) + "\n")
    figs = ft.folder_figures(str(out_folder))
    for b in range(4):
        bb = 0.01 * (b + 1)
        cur = 0.3 + bb * (1 - math.exp(-0.2))
        assert figs[b]["cursor"] == pytest.approx(cur, rel=1e-6)
        assert figs[b]["tail_sum"] == pytest.approx(bb * (math.exp(-0.4) - math.exp(-8.6)) / cur, rel=1e-5)
        assert figs[b]["tail_tau_ui"] == pytest.approx(5.0, rel=1e-6)
    assert ft.main(["--params", str(out_folder)]) == 0


def test_parameter_folder_with_a_tail_that_changes_sign(out_folder, capsys):
    """The tail of test_a_tail_that_changes_sign_has_no_time_constant at every boost: no time constant,
    said in a comment line that names the first tap of the other sign (UI 18), and the other figures
    printed."""
    s = step_of(60, b=0.06) + step_of(60, a=0.0, b=-0.02, tau_ui=10.0)
    with open(out_folder / "fe.par", "w") as f:
        f.write("# synthetic front end, a tail that changes sign\n")
        f.write("t0_ps 1 0\ndt_ps 1 1.5625\npoints 1 3841\n")
        for b in range(4):
            f.write(f"step_s0_b{b} {len(s)} " + " ".join(f"{v:.9e}" for v in s) + "\n")
    figs = ft.folder_figures(str(out_folder))
    assert all(figs[b]["tail_tau_ui"] is None for b in range(4))
    assert ft.main(["--params", str(out_folder)]) == 0
    out = capsys.readouterr().out
    assert "# tail_tau_ui_b0: none (the tail's tap at UI 18 is zero or of the other sign" in out
    assert "tail_sum_pct_b3 = " in out and "\ntail_tau_ui_b" not in out


def test_missing_table_fails(out_folder):
    with open(out_folder / "fe.par", "w") as f:
        f.write("t0_ps 1 0\ndt_ps 1 1.5625\n")
    with pytest.raises(ft.TailError, match="step_s0_b0"):
        ft.folder_figures(str(out_folder))
    assert ft.main(["--params", str(out_folder)]) == 1


# ---- benches/frontend_tail_ac.py: the fine-grid AC inversion and the analysis variant
import frontend_tail_ac as fa   # noqa: E402


def test_fine_grid_step_of_a_delayed_pole():
    """gain / (1 + s tau) e^(-s d) on the fine grid (1/(1024 UI) to 40 GHz): the step equals the exact
    ramp-step response within 0.3 % of the gain from 100 ps after the edge on."""
    f = np.arange(1, fa.N_HARM + 1) / (fa.PER_UI * UI)
    gain, tau, dly = 0.43, 30e-12, 250e-12
    s = fa.step_of(f, gain / (1 + 2j * np.pi * f * tau) * np.exp(-2j * np.pi * f * dly))
    x = np.arange(len(s)) * DT * 1e12
    ref = mc.rc_ramp_step(x, gain, tau * 1e12, dly * 1e12)
    late = x > dly * 1e12 + 100
    assert np.max(np.abs(s - ref)[late]) < 3e-3 * gain


def test_fine_grid_tail_of_a_slow_pole():
    """A = 0.3 with no tail plus B = 0.03 / (1 + s 5 UI): the pulse's tail sum over UI 2..50 is the
    first-order tail's; the fast part is a 10 ps pole (negligible after 1 UI)."""
    f = np.arange(1, fa.N_HARM + 1) / (fa.PER_UI * UI)
    w = 2j * np.pi * f
    h = (0.3 / (1 + w * 10e-12) + 0.03 / (1 + w * 5 * UI)) * np.exp(-w * 200e-12)
    r = ft.pulse_figures(fa.step_of(f, h), DT)
    assert r["tail_tau_ui"] == pytest.approx(5.0, rel=2e-3)
    # the tail's share in closed form: taps p_k = 0.03 e^(-(x_c + (k - 1) UI)/tau) (1 - e^(-UI/tau)), k >= 2,
    # summed: 0.03 (e^(-(x_c + UI)/tau) - e^(-(x_c + 50 UI)/tau)) at the cursor's phase x_c
    xc = r["cursor_s"] - 200e-12
    by_hand = 0.03 * (math.exp(-(xc + UI) / (5 * UI)) - math.exp(-(xc + 50 * UI) / (5 * UI)))
    assert r["tail_sum"] * r["cursor"] == pytest.approx(by_hand, rel=2e-3)


def test_self_heating_off_only_in_the_ctle_pair():
    net = (".subckt other a b\nxqin_p c b e s npn13G2 Nx=2\n.ends other\n"
           ".subckt ctle inp inn\nxqin_p outn inp emit_p vss npn13G2 Nx={nxin}\n"
           "xqin_n outp inn emit_n vss npn13G2 Nx={nxin}\nxqtail_p emit_p vbt e vss npn13G2 Nx=10\n"
           ".ends ctle\n")
    out = fa.without_heat(net)
    assert out.count("selft=0") == 2
    assert "xqin_p c b e s npn13G2 Nx=2\n" in out            # another subcircuit's device is left
    assert "xqtail_p emit_p vbt e vss npn13G2 Nx=10\n" in out
    with pytest.raises(fa.sr.SimError, match="xqin_n"):
        fa.without_heat(net.replace("xqin_n", "xqx_n"))
