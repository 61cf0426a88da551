#!/usr/bin/env python3
"""frontend_tb_eye: PAM4 eyes at the CTLE output through the bench transmitter, the channel and the term.

What it shows: for each CTLE boost setting (boost1 boost0 = 00, 01, 10, 11), the smallest of the three
PAM4 eyes at the CTLE outputs (the slicer inputs), loaded by the nine real slicers, after 200 PRBS7
symbols at 10 GBd through the project's channel (channel/channel.sp, 7 dB at 5 GHz) and the term.
Prints, as defined in benches/eye.py (eye_metrics; 16 symbols of start-up left out):
    eye_height_mv_b0..b3, eye_width_ui_b0..b3   smallest height (mV differential) and narrowest width
    best_boost                                   the setting with the largest smallest eye height
    mid_low_mv, mid_zero_mv, mid_high_mv         at the best boost, the three eyes' midpoints (the
                                                 thresholds d0, d1, d2 wanted), mV differential
    level_m3_mv .. level_p3_mv                   at the best boost, the mean of each level at the middle
                                                 eye's best phase (the outer levels' swing)
    pad_eye_height_mv                            the same eye measure at the pads, before the CTLE
    delay_ps                                     at the best boost, transmitter to CTLE output
    vce_in_max_v, vbc_in_max_v, vbc_tail_max_v   the CTLE's input pair's largest VCE and base-collector
                                                 bias, and its tails' largest base-collector bias, over
                                                 every boost's run (limits: 1.6 V, 0.4 V)

How to run: signoff sim signoff/lavrel.toml frontend_tb_eye --corner typ
(a command bench: it includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST in its decks, works in $SIGNOFF_DIR,
runs ngspice with one thread, one run at a time, and exits non-zero when a simulation fails).

Bench transmitter (benches/txgen.py): PRBS7 Gray-coded PAM4, 20 ps (10-90 %) ramps, 1.6 Vppd open
circuit behind 50 ohm per side (800 mVppd into 100 ohm), 200 fF per side at its output, 100 nF coupling
capacitors. The PWL starts at the mid level (0 V) and steps to the first symbol's level half a UI before
it, so that the operating point charges the coupling capacitors at the signal's mean: started at the
first symbol's level (-3), the whole waveform would sit 3 levels off at the receiver for the 5 us time
constant of 100 nF into the term.
Load: the nine slicers (spice/slicer.sp) with their clocks held static at the slicer clock level through 50 ohm, the
five even ones tracking (ckn high) and the four odd ones holding, as half a clock period has them; their
threshold nodes carry no tdac here (the tdac hangs on the master's load nodes, not on the CTLE).
Bias: spice/bias.sp from iref = 100 uA (10 Mohm source resistance).
Transient: 2 ps step and a largest step of 1.9 ps (the 20 ps edges get 10 points or more; the
channel's own pulse check moves by 0.4 % of its peak from a 0.25 ps step to 2 ps). With a largest step
of exactly 2 ps (or 1 ps steps under it), ngspice stopped at one of the transmitter's PWL corners
(15.64 ns, "timestep too small", in the bias's npn) at typical; 1.9 ps ran. Should a run still stop so,
it is run again with a largest step of 1.7 ps, then 1.0 ps (printed as tran_tmax_ps_bN). abstol = 100 pA: at the default 1 pA,
Newton took 7 iterations a time step here against 2.5 at 100 pA (the smallest currents that matter are
the bases' microamps), which cut the run time by nearly three.
"""
import os
import sys


sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye                      # noqa: E402
import spice_run as sr          # noqa: E402
from slicer_threshold import CK_HI_BELOW  # noqa: E402  (the slicer clock level)
import txgen                    # noqa: E402

UI = txgen.UI
NSYM = 200                      # symbols sent (about three PRBS7 periods of 63.5 symbols)
SKIP = 16                       # symbols left out at the start (the channel's and CTLE's settling)
T_FIRST = 1.0e-9                # centre of symbol 0 at the transmitter
R_SRC = 50.0                    # transmitter source impedance per side
C_TX_PAD = 200e-15              # transmitter pad per side
C_AC = 100e-9                   # coupling capacitors
IREF = 100e-6
T_STEP = 2e-12                  # see the docstring
T_MAX = (1.9e-12, 1.7e-12, 1.0e-12)   # largest steps tried in turn on "timestep too small"
MAX_DELAY = 2e-9                # correlation search span for the delay (channel 277 ps + CTLE)
EVEN = ["e0", "e1", "e2", "ee", "er"]
ODD = ["o0", "o1", "o2", "oe"]


def tx_points(levels, sign):
    """PWL of one side: 0 V for the operating point, then the txgen waveform from symbol 0 on."""
    pts = txgen.pwl_points(levels, 0.0, sign, t0=T_FIRST)
    first = pts[0][1]
    t_step = T_FIRST - UI / 2
    return ([(0.0, 0.0), (t_step - txgen.TR_FULL / 2, 0.0), (t_step + txgen.TR_FULL / 2, first)] +
            pts[1:])


PROBES = ("v(outp)-v(outn) v(padp)-v(padn) v(outp) v(outn) v(padp) v(padn) "
          "v(xctle.emit_p) v(xctle.emit_n) v(vbt)")


def deck(c, levels, boost, tstop, tmax, probes=PROBES, tag="fe"):
    """The front end's deck at one boost: levels from T_FIRST on; wrdata writes TAG_bBOOST.txt with the
    time and the probes (the eye's by default; benches/frontend_longrun.py asks for more)."""
    vb = [c["vdd"] if (boost >> b) & 1 else 0.0 for b in range(2)]
    load = []
    for s in EVEN + ODD:
        ck = "ckl ckh" if s in EVEN else "ckh ckl"     # even: ckn high, the master tracking
        load.append(f"xsl_{s} outp outn {ck} o{s}p o{s}n t{s}p t{s}n vbt vcc 0 slicer\n")
    return (f"* frontend_tb_eye, boost {boost}\n" + sr.includes(c, ["channel/channel.sp"]) +
            f"vvcc vcc 0 {c['vcc']}\nvvdd vdd 0 {c['vdd']}\n"
            f"iiref vcc iref {IREF}\nriref vcc iref 10meg\n"
            "xbias iref vbt vbn vcc vdd 0 vbp bias\n" +
            txgen.pwl_source("vtxp", "txsp", "0", tx_points(levels, +1)) +
            txgen.pwl_source("vtxn", "txsn", "0", tx_points(levels, -1)) +
            f"rtxp txsp txop {R_SRC}\nrtxn txsn txon {R_SRC}\n"
            f"ctxpadp txop 0 {C_TX_PAD}\nctxpadn txon 0 {C_TX_PAD}\n"
            f"cacp txop chip {C_AC}\ncacn txon chin {C_AC}\n"
            "xchan chip chin padp padn 0 channel\n"
            "xterm padp padn vcc 0 term\n"
            "xctle padp padn outp outn boost0 boost1 vbt vcc vdd 0 ctle\n"
            f"vboost0 boost0 0 {vb[0]}\nvboost1 boost1 0 {vb[1]}\n"
            f"vckh ckh_src 0 {c['vcc'] - CK_HI_BELOW:.4f}\nvckl ckl_src 0 {c['vcc'] - CK_HI_BELOW - 0.25:.4f}\n"
            f"rckh ckh_src ckh {R_SRC}\nrckl ckl_src ckl {R_SRC}\n" +
            "".join(load) +
            ".option abstol=1e-10\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {T_STEP} {tstop:.4e} 0 {tmax}\n"
            f"wrdata {tag}_b{boost}.txt {probes}\n.endc\n.end\n")


def main():
    c = sr.corner()
    folder = c["dir"]
    levels, _ = txgen.pam4_symbols(NSYM)
    tstop = T_FIRST + (NSYM + 2) * UI + MAX_DELAY / 4
    res, waves, tmax_used = {}, {}, {}
    for boost in range(4):
        for i, tmax in enumerate(T_MAX):
            try:
                sr.run(folder, f"frontend_b{boost}", deck(c, levels, boost, tstop, tmax))
                tmax_used[boost] = tmax
                break
            except sr.SimError as err:
                if "timestep too small" not in str(err).lower() or i == len(T_MAX) - 1:
                    raise
        a = sr.read_wrdata(os.path.join(folder, f"fe_b{boost}.txt"), 9)
        waves[boost] = a
        res[boost] = eye.eye_metrics(a[:, 0], a[:, 1], UI, T_FIRST, levels, skip=SKIP,
                                     max_delay=MAX_DELAY)
    for b in range(4):
        print(f"tran_tmax_ps_b{b} = {tmax_used[b] * 1e12:.2f}")
        print(f"eye_height_mv_b{b} = {res[b]['eye_height'] * 1e3:.2f}")
        print(f"eye_width_ui_b{b} = {res[b]['eye_width_ui']:.4f}")
    best = max(range(4), key=lambda b: (res[b]["eye_height"], res[b]["eye_width_ui"]))
    e = res[best]
    print(f"best_boost = {best}")
    for name, thr in zip(("mid_low_mv", "mid_zero_mv", "mid_high_mv"), e["thresholds"]):
        print(f"{name} = {thr * 1e3:.2f}")
    a = waves[best]
    means = eye.level_means(a[:, 0], a[:, 1], UI, T_FIRST, levels, e["delay_s"], phase=e["phases"][1],
                            skip=SKIP)
    for lev, name in ((-3, "level_m3_mv"), (-1, "level_m1_mv"), (1, "level_p1_mv"), (3, "level_p3_mv")):
        print(f"{name} = {means[lev] * 1e3:.2f}")
    pad = eye.eye_metrics(a[:, 0], a[:, 2], UI, T_FIRST, levels, skip=SKIP, max_delay=MAX_DELAY)
    print(f"pad_eye_height_mv = {pad['eye_height'] * 1e3:.2f}")
    print(f"delay_ps = {e['delay_s'] * 1e12:.2f}")
    # device limits of the CTLE's npn13G2 over the whole run, every boost (after the start-up symbols)
    vce, vbc, vbct = [], [], []
    for b in range(4):
        w = waves[b]
        m = w[:, 0] >= T_FIRST + SKIP * UI
        outp, outn, padp, padn, ep, en, vbt = (w[m, k] for k in range(3, 10))
        vce.append(max((outn - ep).max(), (outp - en).max()))          # qin_p: c = outn, e = emit_p
        vbc.append(max((padp - outn).max(), (padn - outp).max()))
        vbct.append(max((vbt - ep).max(), (vbt - en).max()))           # tails: c = emit, b = vbt
    print(f"vce_in_max_v = {max(vce):.4f}")
    print(f"vbc_in_max_v = {max(vbc):.4f}")
    print(f"vbc_tail_max_v = {max(vbct):.4f}")


if __name__ == "__main__":
    try:
        main()
    except (sr.SimError, ValueError) as err:
        sys.stderr.write(f"frontend_tb_eye: {err}\n")
        sys.exit(1)
