#!/usr/bin/env python3
"""Bench transmitter of the Lavrel receive slice: PRBS7, Gray-coded PAM4, written as seeded PWL sources.

The bench transmitter is a Thevenin source per side: an open-circuit swing of 1.6 Vppd differential
behind 50 ohm per side, so that a matched 100 ohm load sees 800 mVppd; 200 fF of pad capacitance per side
sits at its output (in the deck, not here). Conventions, as in the project's block conventions:
- PRBS7 is x^7 + x^6 + 1 from all ones: each step the new bit is s7 xor s6, it is shifted in and sent.
- Symbol k carries bits 2k (msb) and 2k+1 (lsb); Gray (msb, lsb) 00, 01, 11, 10 are levels -3, -1, +1, +3.
- Edges are linear ramps between levels: a full ramp of TR_FULL, so 10-90 % takes 0.8 TR_FULL.
  The source rests at its common mode until the first symbol.
Random jitter, when asked for, moves each ramp's centre by a Gaussian of a fixed seed (numpy's PCG64).
"""
import numpy as np

UI = 100e-12            # 10 GBd
TR_FULL = 25e-12        # ramp of one level change: 20 ps from 10 to 90 %
V_OPEN_PPD = 1.6        # open-circuit differential swing, outer levels, V peak to peak
LEVELS = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}


def prbs7_bits(n):
    """First n bits of PRBS7 (x^7 + x^6 + 1) from the all-ones state."""
    s = [1] * 7              # s[0] = s1 ... s[6] = s7
    out = []
    for _ in range(n):
        b = s[6] ^ s[5]
        s = [b] + s[:6]
        out.append(b)
    return out


def pam4_symbols(nsym):
    """(levels, bits): nsym PAM4 levels in -3..3 and the 2 nsym bits that they carry."""
    bits = prbs7_bits(2 * nsym)
    levels = [LEVELS[(bits[2 * k], bits[2 * k + 1])] for k in range(nsym)]
    return levels, bits


def gray_bits(level):
    """(msb, lsb) of one PAM4 level."""
    for key, lev in LEVELS.items():
        if lev == level:
            return key
    raise ValueError(f"no PAM4 level {level}")


def pwl_points(levels, vcm, sign, t0=0.0, rj_rms=0.0, seed=1):
    """PWL (time, volt) of one side: vcm + sign * level/3 * V_OPEN_PPD/4, symbol k centred at t0 + k UI.

    Each level change is a ramp of TR_FULL centred on the symbol boundary (moved by random jitter)."""
    amp = V_OPEN_PPD / 4.0   # per side, open circuit, outer level
    rng = np.random.default_rng(seed)
    jit = rng.normal(0.0, rj_rms, len(levels) + 1) if rj_rms > 0 else np.zeros(len(levels) + 1)
    # The source rests at the common mode until the first symbol, so that the operating point leaves no
    # offset on the coupling capacitors.
    t_start = t0 - UI / 2
    if t_start < TR_FULL:
        raise ValueError("the first symbol must start at least one ramp after t = 0")
    pts = [(0.0, vcm), (t_start - TR_FULL / 2, vcm), (t_start + TR_FULL / 2, vcm + sign * amp * levels[0] / 3.0)]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        tb = t0 + k * UI - UI / 2 + jit[k]
        pts.append((tb - TR_FULL / 2, vcm + sign * amp * levels[k - 1] / 3.0))
        pts.append((tb + TR_FULL / 2, vcm + sign * amp * levels[k] / 3.0))
    return pts


def pwl_source(name, node_p, node_n, points):
    """An ngspice PWL voltage source line, continued over lines."""
    body = " ".join(f"{t:.6e} {v:.6f}" for t, v in points)
    return f"{name} {node_p} {node_n} pwl({body})\n"


if __name__ == "__main__":
    lv, bits = pam4_symbols(8)
    print("bits", bits)
    print("levels", lv)
