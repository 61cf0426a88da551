#!/usr/bin/env python3
"""slicer_aperture: when, against its clock, the slicer takes its sample (product code of the lane bench).

A slicer decides on the input that it sees some time after its clock crosses, not at the crossing: the
master's input pair keeps steering the latch until the clock switches have taken its current away. The lane
places the even slicers' clock so that this sampling instant, not the clock crossing, falls on the eye's
centre; the aperture found here is that offset.

The circuit (one ngspice run, from a power-up as the lane's): the bias block; a bench clock at level L2
(250 mV per side, 20 ps linear ramps, 5 GHz) through 50 ohm per side into two ckbufs, each driving eight
slicers (their fan-out in the slice), every slicer with its own tdac at code 64 and its own input: a
differential step from -STEP_MV to +STEP_MV (20 ps ramp, common mode vcc - 0.3 V, 50 ohm per side) whose
centre lies OFFSETS_PS after the source's clock edge. The edge under test is the one at T_EDGE; the slicer
decides '+' where the step came before its sampling instant and '-' where it came after.

Figures (functions below, each tested in tests/test_slicer_aperture.py):
  aperture_ps   the step time at which the decisions turn from '+' to '-', interpolated between the two
                neighbouring offsets, less the rising crossing of the clock at the slicers' pins
  ckbuf_ps      the source's clock edge (ramp centre) to that crossing
It raises where the decisions do not turn once from '+' to '-' within the offsets, or a crossing is missing.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run as sr  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice"))
from lavrel_rx import CKBUF_LS, CKBUF_M_PD  # noqa: E402  (the top's 5 GHz clock buffer, xckb_de)

TPER = 200e-12               # 5 GHz clock
TRAMP = 20e-12               # clock and step ramps, 0 to 100 %
T_EDGE = 3.5e-9              # source ckp edge (ramp centre) under test, 2.5 ns after the supplies' ramp.
#   The bias is still settling then, and was at 5 ns too: vbt in this deck comes down to its final value
#   from 25 mV above at typ and rises to it from below when cold (24 mV short at 3.5 ns at slow_cold), and
#   vbn is far from its final value (at code 64 the tdac's two sides are equal, so vbn moves no threshold).
#   What it moves is far inside the 4 ps grid of offsets: against an edge at 5 ns (this bench before), the
#   decisions flip between the same two offsets at each corner and at the temperatures and supply steps of
#   the drift sets, and the clock crossing (ckbuf_ps, hence aperture_ps) moves by 0.3 ps or less (runs of
#   this deck at each of them, recorded in the commit that set 3.5 ns). On a grid of 0.5 ps (typ) the
#   sampling instant moves some 0.25 ps a nanosecond of power-up from 3 to 10 ns. The run's time points
#   fall from 1692 to some 1200. Larger steps than 4 ps: 6 ps moved nothing at typ but stopped in the
#   bias block's start-up at 110 C ('timestep too small' at xbias.xqbeta near 2.1 ns), 8 ps at typ.
STEP_MV = 100.0              # the step's size either side of zero, differential
OFFSETS_PS = np.arange(-10.0, 54.0, 4.0)   # step centre after the source edge: 16 slicers
VCM_BELOW = 0.3              # input common mode below vcc, as the CTLE's output
T_RAMP_PU = 1e-9             # supplies' ramp from 0 V
T_DECIDE = 150e-12           # decisions read this long after the crossing at the pins (the slave holds)


def deck(includes):
    """The deck text: power-up, bias, clock through two ckbufs, 16 slicers with their steps and tdacs."""
    r = f"pwl(0 0 {T_RAMP_PU:.4e} {{V}})"
    out = ["* slicer_aperture: the slicer's sampling instant against its clock (benches/slicer_aperture.py)",
           includes,
           "* every bench source ramps from 0 V over 1 ns, as in the lane",
           "vvcc vcca 0 " + r.format(V="{vcc}"), "vvdd vdda 0 " + r.format(V="{vdd}"),
           "vviref virs 0 " + r.format(V="{vcc}"), "iiref virs iref " + r.format(V="100u"),
           "riref virs iref 10meg",
           "xbias iref vbt vbn vcca vdda 0 vbp bias",
           # clock: ckp rises (ramp centre) at T_EDGE + k TPER; levels L2 below the ramped vcc
           f"vckr ckr 0 pulse(0 1 {(T_EDGE - TRAMP / 2) % TPER * 1e12:g}p {TRAMP * 1e12:g}p {TRAMP * 1e12:g}p "
           f"{(TPER / 2 - TRAMP) * 1e12:g}p {TPER * 1e12:g}p)",
           "eckp ckp_s 0 vol='v(vcca)-1.15+0.25*v(ckr)'", "eckn ckn_s 0 vol='v(vcca)-0.9-0.25*v(ckr)'",
           "rckp ckp_s ckb_inp 50", "rckn ckn_s ckb_inn 50"]
    for b in range(2):
        out.append(f"xckb{b} ckb_inp ckb_inn ckp{b} ckn{b} vbt vcca 0 ckbuf m_pd={CKBUF_M_PD['de']} ls={CKBUF_LS['de']}   ; as xckb_de")
        out.append(f"cw_ckp{b} ckp{b} 0 40f   ; estimated wire load: the clock route to eight slicers")
        out.append(f"cw_ckn{b} ckn{b} 0 40f   ; estimated wire load: the clock route to eight slicers")
    out.append("vhi hi 0 " + r.format(V="{vdd}"))
    for k, off in enumerate(OFFSETS_PS):
        tc = T_EDGE + off * 1e-12
        t0, t1 = tc - TRAMP / 2, tc + TRAMP / 2
        b = k // 8
        out.append(f"vstep{k} st{k} 0 pwl(0 {-STEP_MV / 2e3} {t0:.6e} {-STEP_MV / 2e3} {t1:.6e} {STEP_MV / 2e3})")
        out.append(f"einp{k} inp{k}_s 0 vol='v(vcca)-{VCM_BELOW}+v(st{k})'")
        out.append(f"einn{k} inn{k}_s 0 vol='v(vcca)-{VCM_BELOW}-v(st{k})'")
        out.append(f"rsp{k} inp{k}_s inp{k} 50\nrsn{k} inn{k}_s inn{k} 50")
        out.append(f"xsl{k} inp{k} inn{k} ckp{b} ckn{b} op{k} on{k} thp{k} thn{k} vbt vcca 0 slicer")
        out.append(f"xtd{k} 0 0 0 0 0 0 hi thp{k} thn{k} vbn vdda 0 tdac")
    outs = " ".join(f"v(op{k})-v(on{k})" for k in range(len(OFFSETS_PS)))
    t_stop = T_EDGE + TPER
    out += [".options klu",
            ".control", "set wr_singlescale", "set wr_vecnames",
            "* largest step 4 ps, as the lane's",
            f"tran 4p {t_stop:.4e} 0 4p",
            f"wrdata aperture.txt v(ckp0)-v(ckn0) {outs}",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def rising_crossing(t, v, t_lo, t_hi):
    """The first time in [t_lo, t_hi] where v rises through zero, interpolated. Raises if none."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    m = np.nonzero((t[:-1] >= t_lo) & (t[1:] <= t_hi) & (v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(m) == 0:
        raise sr.SimError("slicer_aperture: no rising clock crossing in the window")
    i = m[0]
    return float(t[i] - v[i] * (t[i + 1] - t[i]) / (v[i + 1] - v[i]))


def flip_offset(offsets_ps, decisions):
    """Offset (ps) at which the decisions turn from '+' (True) to '-' (False), midway between the last '+'
    and the first '-'. Raises unless they turn exactly once, from '+' to '-'."""
    d = [bool(x) for x in decisions]
    if len(d) != len(offsets_ps) or len(d) < 2:
        raise ValueError("slicer_aperture: one decision per offset is needed")
    turns = [i for i in range(1, len(d)) if d[i] != d[i - 1]]
    if len(turns) != 1 or not d[0] or d[-1]:
        raise ValueError(f"slicer_aperture: the decisions do not turn once from + to -: {d}")
    i = turns[0]
    return 0.5 * (offsets_ps[i - 1] + offsets_ps[i])


def measure(c, folder):
    """Run the deck at the corner c; return {'aperture_ps': .., 'ckbuf_ps': ..}."""
    sr.run(folder, "aperture", deck(sr.includes(c)))
    a = sr.read_wrdata(os.path.join(folder, "aperture.txt"), 1 + len(OFFSETS_PS))
    t = a[:, 0]
    t_pin = rising_crossing(t, a[:, 1], T_EDGE - 20e-12, T_EDGE + 100e-12)
    t_dec = t_pin + T_DECIDE
    if t_dec > t[-1]:
        raise sr.SimError("slicer_aperture: the run ends before the decisions")
    dec = [np.interp(t_dec, t, a[:, 2 + k]) > 0 for k in range(len(OFFSETS_PS))]
    flip = flip_offset(list(OFFSETS_PS), dec)
    return {"aperture_ps": T_EDGE * 1e12 + flip - t_pin * 1e12, "ckbuf_ps": (t_pin - T_EDGE) * 1e12}
