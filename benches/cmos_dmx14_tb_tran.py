#!/usr/bin/env python3
"""cmos_dmx14_tb_tran: the CMOS 1:4 demultiplexer on 128 bits of PRBS7 at 1.25 Gb/s, ckw from cmos_ckdiv.

Shows: that cmos_dmx14 gives, after each ckw rising edge, the last four bits sampled on ck rising (q0 the
oldest) with ckw from the real cmos_ckdiv, and with ckw from a bench source 100 ps and 300 ps after a ck
rising edge (the ends of the delay range that the parallel register must take cleanly); and its vdd current.
Run: signoff sim signoff/lavrel.toml cmos_dmx14_tb_tran --corner typ   (also slow, slow_cold, fast)
Stimulus (bench sources through 1 kohm, a CMOS-like source, 50 ps edges from 10 to 90 %):
  ck: 1.25 GHz, 0 to vdd, rising at 400 ps + k 800 ps; one 1 kohm resistor for each dut and for
     cmos_ckdiv.
  d: PRBS7 (x^7 + x^6 + 1 from all ones), 136 bits at 1.25 Gb/s, changing at k 800 ps, half a bit
     away from the sampling edges.
  ckw for xdut_100 and xdut_300: 312.5 MHz, 0 to vdd, rising 100 ps and 300 ps after a ck rising edge
     (source edges, 10-90 % midpoints); xdut_div takes ckw from xckdiv.
Loads: each q drives its block's own cw_q (estimated wire load); xckdiv drives xdut_div and, for the
  other 27 cmos_dmx14 of the lane, kit devices equal to their ckw inputs (as in cmos_ckdiv_tb_tran).
Figures: errors (sum over the three duts), errors_div, errors_100, errors_300, bits (bits compared per
  dut), latency_div_bits (the alignment found for xdut_div), ivdd_ma (xdut_div, mean over 8 words),
  tclkq_min_ps, tclkq_max_ps, tclkq_n (xdut_div: from each ckw rising edge at its ckw pin, vdd/2, to
  every crossing of vdd/2 by q0..q3 in the ckw period after it, start-up words skipped; the least, the
  most and how many crossings), q_slew_max_ps (the slowest 20-80 % edge of those crossings). These
  give the input delays of the logic's q ports (flow/constraint.sdc); q drives its block's cw_q only.
  Each word is read at ckw rising + half a ckw period; the words, q0 first, make a bit stream that is
  compared with the sent bits at the best of 0..15 bits of latency; a q between 20 % and 80 % of vdd
  counts as an error. The first 3 words (start-up of the divider and the shift register) are skipped.
The script works in $SIGNOFF_DIR, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice on one
thread (benches/spice_run.py), and exits non-zero when the simulation fails or its data are missing.
"""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import numpy as np  # noqa: E402
import spice_run  # noqa: E402

UI = 800e-12            # 1.25 Gb/s bit, also the ck period
TCKW = 4 * UI           # 312.5 MHz word clock
TR = 62.5e-12           # source ramp 0-100 %: 50 ps from 10 to 90 %
NBITS = 136             # 8 bits of start-up plus 128 bits compared at most
T_CK0 = UI / 2          # first ck rising edge (ramp midpoint)
SKIP_WORDS = 3          # start-up of the divider and the shift register
MAX_LATENCY = 16        # alignments tried, in bits


def prbs7_bits(n):
    """First n bits of PRBS7 (x^7 + x^6 + 1) from the all-ones state."""
    s = [1] * 7
    out = []
    for _ in range(n):
        b = s[6] ^ s[5]
        s = [b] + s[:6]
        out.append(b)
    return out


def pwl_bits(bits, t0):
    """PWL points of a 0/vdd NRZ waveform changing at t0 + k UI (ramp centred there)."""
    pts = [(0.0, bits[0])]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            tc = t0 + k * UI
            pts.append((tc - TR / 2, bits[k - 1]))
            pts.append((tc + TR / 2, bits[k]))
    pts.append((t0 + len(bits) * UI, bits[-1]))
    return " ".join("%.4e {%s}" % (t, "vdd" if v else "0") for t, v in pts)


def ckw_pulse(delay):
    """Bench word clock rising at T_CK0 + delay (ramp midpoint), period 4 UI, 50 % duty."""
    td = T_CK0 + delay - TR / 2
    return "pulse(0 {vdd} %.4e %.4e %.4e %.4e %.4e)" % (td, TR, TR, TCKW / 2 - TR, TCKW)


def deck(bits, includes, datafile):
    tstop = NBITS * UI
    return f"""* cmos_dmx14_tb_tran (written by benches/cmos_dmx14_tb_tran.py)
{includes}.param lm=0.5u   ; stand-in gate length, as the ckw buffer's
vvdd vdd 0 {{vdd}}
vck sck 0 pulse(0 {{vdd}} {T_CK0 - TR / 2:.4e} {TR:.4e} {TR:.4e} {UI / 2 - TR:.4e} {UI:.4e})
rck sck ck 1k
rck1 sck ck1 1k
rck3 sck ck3 1k
rckd sck ckd 1k
vd sd 0 pwl({pwl_bits(bits, 0.0)})
rd sd d 1k
vckw1 sckw1 0 {ckw_pulse(100e-12)}
rckw1 sckw1 ckw1 1k
vckw3 sckw3 0 {ckw_pulse(300e-12)}
rckw3 sckw3 ckw3 1k
xckdiv ckd ckwd vdd 0 cmos_ckdiv
* the other 27 cmos_dmx14 on ckwd, as kit devices equal to their ckw inputs (one inverter each)
xsp vdd ckwd vdd vdd sg13_lv_pmos w=0.6u l={{lm}} m=27
xsn 0 ckwd 0 0 sg13_lv_nmos w=0.3u l={{lm}} m=27
vdd_div vdd vdd_div 0
xdut_div d ck ckwd a0 a1 a2 a3 vdd_div 0 cmos_dmx14
xdut_100 d ck1 ckw1 b0 b1 b2 b3 vdd 0 cmos_dmx14
xdut_300 d ck3 ckw3 c0 c1 c2 c3 vdd 0 cmos_dmx14
.control
* tmax=10p: 6 points per 62.5 ps ramp
tran 2p {tstop:.4e} 0 10p
meas tran ivd avg i(vdd_div) from={8 * TCKW:.4e} to={16 * TCKW:.4e}
echo "ivd_measured = $&ivd"
linearize v(ckwd) v(ckw1) v(ckw3) v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(c0) v(c1) v(c2) v(c3) v(vdd)
set wr_singlescale
set wr_vecnames
wrdata {datafile} v(ckwd) v(ckw1) v(ckw3) v(a0) v(a1) v(a2) v(a3) v(b0) v(b1) v(b2) v(b3) v(c0) v(c1) v(c2) v(c3) v(vdd)
.endc
.end
"""


def rising_edges(t, v, level):
    out = []
    for i in range(1, len(v)):
        if v[i - 1] < level <= v[i]:
            f = (level - v[i - 1]) / (v[i] - v[i - 1])
            out.append(t[i - 1] + f * (t[i] - t[i - 1]))
    return out


def value_at(t, v, tq):
    i = int(round((tq - t[0]) / (t[1] - t[0])))
    if i < 0 or i >= len(v):
        raise SystemExit("cmos_dmx14_tb_tran: sample time %.3e outside the data" % tq)
    return v[i]


def clock_to_q(t, ckw, qs, vdd):
    """(least, most delay, count, slowest 20-80 % edge) of the q crossings of vdd/2 after each ckw rising
    edge (vdd/2), within one ckw period, the first SKIP_WORDS edges skipped. Raises when none is found."""
    edges = rising_edges(t, ckw, vdd / 2)[SKIP_WORDS:]
    delays, slews = [], []
    for q in qs:
        for k, e in enumerate(edges):
            end = edges[k + 1] if k + 1 < len(edges) else e + TCKW
            i0, i1 = np.searchsorted(t, e), np.searchsorted(t, end)
            for i in range(max(i0, 1), min(i1, len(t))):
                lo, hi = sorted((q[i - 1], q[i]))
                if lo < vdd / 2 <= hi and q[i - 1] != q[i]:
                    f = (vdd / 2 - q[i - 1]) / (q[i] - q[i - 1])
                    tc = t[i - 1] + f * (t[i] - t[i - 1])
                    delays.append(tc - e)
                    slews.append(edge_time(t, q, i, vdd))
    if not delays:
        raise SystemExit("cmos_dmx14_tb_tran: no q crossing after a ckw edge")
    return min(delays), max(delays), len(delays), max(slews)


def edge_time(t, v, i, vdd):
    """20-80 % time of the edge of v that crosses vdd/2 between samples i-1 and i."""
    rising = v[i] > v[i - 1]
    a, b = (0.2 * vdd, 0.8 * vdd) if rising else (0.8 * vdd, 0.2 * vdd)

    def cross(level, step):
        j = i
        while 0 < j < len(v):
            if (v[j - 1] - level) * (v[j] - level) <= 0 and v[j - 1] != v[j]:
                f = (level - v[j - 1]) / (v[j] - v[j - 1])
                return t[j - 1] + f * (t[j] - t[j - 1])
            j += step
        raise SystemExit("cmos_dmx14_tb_tran: a q edge leaves the data before 20 or 80 %")
    return cross(b, 1) - cross(a, -1)


def check(t, ckw, qs, vdd, sent):
    """Errors and bits compared for one dut: words read at ckw rising + TCKW / 2."""
    edges = [e for e in rising_edges(t, ckw, vdd / 2) if e + TCKW / 2 < t[-1]]
    words = edges[SKIP_WORDS:]
    if len(words) < 8:
        raise SystemExit("cmos_dmx14_tb_tran: only %d ckw edges found" % len(edges))
    stream, unknown = [], []
    for e in words:
        for q in qs:
            x = value_at(t, q, e + TCKW / 2)
            stream.append(1 if x > vdd / 2 else 0)
            unknown.append(0.2 * vdd < x < 0.8 * vdd)
    # bit j of the stream is sent bit (index of the first word's q0) + j; the first word's q0 is
    # the bit taken 3 ck edges before its ckw edge: search the latency around it
    best = None
    for lat in range(MAX_LATENCY):
        first = int((words[0] - T_CK0) // UI) - 3 - lat
        if first < 0 or first + len(stream) > len(sent):
            continue
        err = sum(1 for j, b in enumerate(stream) if b != sent[first + j] or unknown[j])
        if best is None or err < best[0]:
            best = (err, lat)
    if best is None:
        raise SystemExit("cmos_dmx14_tb_tran: no alignment fits in the sent bits")
    return best[0], len(stream), best[1]


def main():
    c = spice_run.corner()
    sent = prbs7_bits(NBITS)
    datafile = os.path.join(c["dir"], "cmos_dmx14_tb_tran.data")
    if os.path.exists(datafile):
        os.remove(datafile)
    log = spice_run.run(c["dir"], "cmos_dmx14_tb_tran", deck(sent, spice_run.includes(c), datafile))
    ivd = spice_run.figure(log, "ivd_measured")
    a = spice_run.read_wrdata(datafile, 16)
    t = a[:, 0]
    vdd = float(a[:, 16].mean())
    e_div, nbits, lat = check(t, a[:, 1], [a[:, k] for k in range(4, 8)], vdd, sent)
    e_100, _, _ = check(t, a[:, 2], [a[:, k] for k in range(8, 12)], vdd, sent)
    e_300, _, _ = check(t, a[:, 3], [a[:, k] for k in range(12, 16)], vdd, sent)
    print("errors = %d" % (e_div + e_100 + e_300))
    print("errors_div = %d" % e_div)
    print("errors_100 = %d" % e_100)
    print("errors_300 = %d" % e_300)
    print("bits = %d" % nbits)
    print("latency_div_bits = %d" % lat)
    print("ivdd_ma = %.4f" % (1e3 * ivd))
    dmin, dmax, n, slew = clock_to_q(t, a[:, 1], [a[:, k] for k in range(4, 8)], vdd)
    print("tclkq_min_ps = %.2f" % (1e12 * dmin))
    print("tclkq_max_ps = %.2f" % (1e12 * dmax))
    print("tclkq_n = %d" % n)
    print("q_slew_max_ps = %.2f" % (1e12 * slew))


if __name__ == "__main__":
    main()
