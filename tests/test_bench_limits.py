"""Tests of the device-limit lines that the dmx12 and PI benches add to their decks.

Each base-collector term must be the base's net minus the collector's net of a device of the block
(spice/dmx12.sp, spice/pi.sp, spice/pidac.sp): a swapped pair or sign would read a forward bias as a
reverse one. The windows must be the ones asked for, and the tails must stay out of the signal path's
figure.
"""
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import dmx12_tb_tran  # noqa: E402
import pi_phase  # noqa: E402


def test_dmx12_track_pairs_base_minus_collector():
    text = "\n".join(dmx12_tb_tran.limit_lines(1e-9, 2e-9))
    # xq_a1_dp: collector a1_outn, base dp; xq_a1_dn: collector a1_outp, base dn
    assert "v(dp)-v(xdut.a1_outn)" in text and "v(dn)-v(xdut.a1_outp)" in text
    # xq_a3_dp: collector q0n, base a2_outp; xq_b2_dn: collector q1p, base b1_outn
    assert "v(xdut.a2_outp)-v(q0n)" in text and "v(xdut.b1_outn)-v(q1p)" in text
    # the swapped pairing (base to its own side's collector) is not there
    assert "v(dp)-v(xdut.a1_outp)" not in text


def test_dmx12_clock_pairs_follow_the_latch_phase():
    text = "\n".join(dmx12_tb_tran.limit_lines(1e-9, 2e-9))
    # a1 tracks while ckp is low (track pair on ckn), a2 and b1 while ckp is high
    assert "v(ckn)-v(xdut.a1_trk)" in text and "v(ckp)-v(xdut.a1_hld)" in text
    assert "v(ckp)-v(xdut.a2_trk)" in text and "v(ckp)-v(xdut.b1_trk)" in text
    assert "v(ckn)-v(xdut.a3_trk)" in text and "v(ckn)-v(xdut.b2_trk)" in text


def test_dmx12_windows_and_tails_apart():
    lines = dmx12_tb_tran.limit_lines(1.2e-9, 3.4e-9)
    meas = [ln for ln in lines if ln.startswith("meas")]
    assert len(meas) == 3 and all("from=1200p to=3400p" in ln for ln in meas)
    bcall = [ln for ln in lines if ln.startswith("let bcall")][0]
    assert all(f"bc{k}" in bcall for k in range(5)) and "bt" not in bcall
    btall = [ln for ln in lines if ln.startswith("let btall")][0]
    assert all(f"bt{k}" in btall for k in range(5))
    # tails: base vbt minus collector (the tail node)
    assert "let bt0 = v(vbt)-v(xdut.a1_tail)" in lines


def test_pi_limits_devices():
    text = pi_phase.LIMITS.format(t0=0.5e-9, t1=83.2e-9)
    # pidac's sign npn: base si_b, collector tip (xqsgn_ip tip si_b dac_i)
    assert "v(xdac.si_b)-v(tip)" in text and "v(xdac.sq_u)-v(tqn)" in text
    # the cascodes' base is vcc (the PI's own supply source), their collectors the sum nodes
    assert "v(vccpi) - min(v(xpi.sum_p), v(xpi.sum_n))" in text
    assert "from=5e-10 to=8.32e-08" in text
    sig = [ln for ln in text.splitlines() if ln.startswith("let bc_sig")][0]
    assert "bc_tl" not in sig and "bc_sgn" not in sig
