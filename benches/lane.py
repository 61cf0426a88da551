#!/usr/bin/env python3
"""lane: PRBS7 PAM4 through the bench transmitter, the channel and the whole transistor receiver.

Run by signoff as the command bench `lane` at each corner (signoff sim signoff/lavrel.toml lane --corner
typ); `--words N` sets the number of 312.5 MHz words compared (32 symbols each; default 10, 320
symbols). Every run starts from the sources: no result is shared between runs or corners.

Steps, all at the corner given by signoff:
1. Front end (block simulation): bench transmitter, channel, term, ctle and the nine slicers' inputs
   (their clocks held still, five tracking and four holding), for each CTLE boost setting; the boost with
   the largest smallest eye wins.
   The eye's level midpoints at its best phase are the thresholds wanted.
2. Thresholds to codes (block simulation): slicer and tdac at a few codes, from benches/slicer_threshold.py;
   a straight-line fit turns each wanted threshold into a code. The error slicer is set to the +3 level.
3. PI code (block simulation): the data PI, its DAC and clock buffer give the delay from the I clock to
   the slicers' clock at code 0 (benches/pi_phase.py); the code that puts the even slicers' clock edge
   on the eye's centre is chosen, checked with a second run at that code, and the edge PI runs 16 ahead.
4. The lane: transmitter, channel and lavrel_rx with those codes, I/Q at 5 GHz and iref from the bench
   through real source impedances; the 112 CMOS outputs are sampled at mid-word on ckw.
5. Figures, printed as `name = number`:
   symbols    PAM4 symbols compared (msb and lsb of each), from the words after the pipeline has filled;
   errors     bit errors among them; each phase's latency is found once, by the offset that matches best;
   eye_height_mv, eye_width_ui  smallest height and narrowest width of the three eyes at the slicer
              inputs (the CTLE outputs loaded by the nine slicers), differential, over the compared
              symbols, as defined in benches/eye.py;
   energy_pj_per_bit  mean power from vcc and vdd over the compared window over 20 Gb/s: every block of
              the slice, the bench's transmitter, clock and iref sources left out;
   and the codes used (code_*). The netlists are the blocks' schematics with estimated wire loads.
"""
import argparse
import math
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "tables"))
import eye                      # noqa: E402
import spice_run as sr          # noqa: E402
import txgen                    # noqa: E402
from pi_codes import read_table  # noqa: E402

UI = txgen.UI                   # 100 ps
TCK = 2 * UI                    # 5 GHz half-rate clock
F_CK = 1.0 / TCK
T_WORD = 32 * UI                # a 312.5 MHz word: 16 bits of each stream
T_FIRST = 1.0e-9                # centre of symbol 0 at the transmitter
BIT_RATE = 20e9
IQ_CM = 1.7                     # bench I/Q common mode, V
IQ_AMP = 0.15                   # bench I/Q amplitude per side, V (300 mV differential)
R_SRC = 50.0                    # bench source impedance of the I/Q and transmitter sides, ohm
C_TX_PAD = 200e-15              # transmitter's pad per side
C_AC = 100e-9                   # transmitter's coupling capacitors
IREF = 100e-6
SLICERS = ["e0", "e1", "e2", "ee", "er", "o0", "o1", "o2", "oe"]
TOP = ("channel/channel.sp", "spice/lavrel_rx.sp")
# abstol=1e-10: 100 pA is far below the smallest current of interest (a tdac LSB of about 2 uA), and it
#   cut Newton iterations per step about threefold in the front end's runs.
OPTIONS = ".options abstol=1e-10\n"
MAX_STEPS = (1.9e-12, 1.7e-12, 1.0e-12)   # largest time steps tried in turn: 2 ps stopped once with
#   "timestep too small" at a PWL corner; each smaller step is tried only after the larger one failed


def tx_lines(levels, rj_rms=0.0):
    """The bench transmitter: PWL Thevenin sources, 50 ohm, 200 fF pads, 100 nF coupling capacitors."""
    pp = txgen.pwl_points(levels, 0.0, +1, t0=T_FIRST, rj_rms=rj_rms)
    pn = txgen.pwl_points(levels, 0.0, -1, t0=T_FIRST, rj_rms=rj_rms)
    return (txgen.pwl_source("vtxp", "txsp", "0", pp) + txgen.pwl_source("vtxn", "txsn", "0", pn) +
            f"rtxp txsp txop {R_SRC}\nrtxn txsn txon {R_SRC}\n"
            f"ctxpadp txop 0 {C_TX_PAD}\nctxpadn txon 0 {C_TX_PAD}\n"
            f"cacp txop chip {C_AC}\ncacn txon chin {C_AC}\n"
            "xchan chip chin padp padn 0 channel\n")


def supplies(c):
    """Bench supplies. The top-level nets are vcca and vdda: a top net named vcc or vdd, as the decks'
    parameters are, was read as that parameter inside the levels below (docs/failures.md)."""
    return (f"vvcc vcca 0 {c['vcc']}\nvvdd vdda 0 {c['vdd']}\n"
            f"iiref vcca iref {IREF}\nriref vcca iref 10meg\n")


def code_sources(prefix, code, nbits, vdd, names=None):
    """Static CMOS code inputs: bench sources through 1 kohm, LSB first."""
    out = []
    for b in range(nbits):
        node = names[b] if names else f"{prefix}{b}"
        v = vdd if (code >> b) & 1 else 0.0
        out.append(f"vc_{node} cs_{node} 0 {v}\nrc_{node} cs_{node} {node} 1k\n")
    return "".join(out)


def pi_sources(prefix, code, vdd):
    si, sq, wi, wq = read_table()[code % 64]
    out = code_sources(prefix, si, 1, vdd, [f"{prefix}si"])
    out += code_sources(prefix, sq, 1, vdd, [f"{prefix}sq"])
    out += code_sources(prefix, wi, 6, vdd, [f"{prefix}wi{i}" for i in range(6)])
    out += code_sources(prefix, wq, 6, vdd, [f"{prefix}wq{i}" for i in range(6)])
    return out


def iq_lines():
    """Bench I and Q at 5 GHz: sines behind 50 ohm per side; I rises through zero at t = 0, Q lags 90 deg."""
    out = []
    for name, ph in (("i", 0.0), ("q", -90.0)):
        out.append(f"vck{name}p ck{name}sp 0 sin({IQ_CM} {IQ_AMP} {F_CK} 0 0 {ph})\n"
                   f"vck{name}n ck{name}sn 0 sin({IQ_CM} {-IQ_AMP} {F_CK} 0 0 {ph})\n"
                   f"rck{name}p ck{name}sp ck{name}p {R_SRC}\nrck{name}n ck{name}sn ck{name}n {R_SRC}\n")
    return "".join(out)


def run_tran(folder, name, deck_of_step):
    """Run a transient deck, built by deck_of_step(max_step), with the largest step of MAX_STEPS that
    runs; a stop other than 'timestep too small' fails at once."""
    last = None
    for step in MAX_STEPS:
        try:
            return sr.run(folder, name, deck_of_step(step))
        except sr.SimError as ex:
            if "timestep too small" not in str(ex).lower():
                raise
            print(f"lane: {name}: timestep too small with a {step * 1e12:.1f} ps step; trying a smaller one")
            last = ex
    raise last


# ---------------------------------------------------------------- step 1: front end and boost
def frontend(c, folder, nsym=120):
    """Eye at the CTLE output, loaded by nine slicer inputs, for each boost: (best boost, its eye dict)."""
    levels, _ = txgen.pam4_symbols(nsym)
    tstop = T_FIRST + (nsym + 2) * UI
    best = None
    results = {}
    for boost in range(4):
        vb = [c["vdd"] if (boost >> b) & 1 else 0.0 for b in range(2)]
        load = []
        for s in SLICERS:
            # the even slicers' masters tracking, the odd ones' holding, as at one clock phase; the
            # tdacs are left out, as they load only the slicers' inner nodes
            ck = "ckst_n ckst_p" if s.startswith("e") else "ckst_p ckst_n"
            load.append(f"xsl_{s} fep fen {ck} o{s}_p o{s}_n th{s}p th{s}n vbt vcca 0 slicer\n")
        deck = lambda st, boost=boost, vb=vb, load=load: (  # noqa: E731
                f"* lane front end, boost {boost}\n" + sr.includes(c, TOP) + OPTIONS + supplies(c) +
                tx_lines(levels) +
                "xterm padp padn vcca 0 term\n"
                f"xctle padp padn fep fen b0 b1 vbt vcca vdda 0 ctle\n"
                "xbias iref vbt vbn vcca vdda 0 bias\n"
                f"vb0 b0 0 {vb[0]}\nvb1 b1 0 {vb[1]}\n"
                # the slicers' clocks held still at level L2, as a load only
                f"vckp ckst_p 0 {c['vcc'] - 0.9}\nvckn ckst_n 0 {c['vcc'] - 1.15}\n" +
                "".join(load) +
                ".control\nset wr_singlescale\nset wr_vecnames\n"
                f"tran {st:.3e} {tstop:.4e} 0 {st:.3e}\n"
                f"wrdata fe_b{boost}.txt v(fep)-v(fen)\n.endc\n.end\n")
        run_tran(folder, f"frontend_b{boost}", deck)
        a = sr.read_wrdata(os.path.join(folder, f"fe_b{boost}.txt"), 1)
        e = eye.eye_metrics(a[:, 0], a[:, 1], UI, T_FIRST, levels, skip=16, max_delay=2e-9)
        results[boost] = e
        if best is None or e["eye_height"] > results[best]["eye_height"]:
            best = boost
    return best, results


# ---------------------------------------------------------------- step 2: thresholds to codes
def threshold_codes(c, folder, wanted_mv):
    """Codes (0..127) for each wanted differential threshold in mV, from a fit of slicer and tdac runs."""
    import slicer_threshold as st
    codes = [16, 48, 64, 80, 112]
    log = sr.run(folder, "threshold", "* lane threshold calibration\n" + sr.includes(c) + st.deck(codes))
    thr = st.parse(log)
    x = np.array(sorted(thr))
    y = np.array([thr[k] for k in x])
    slope, icpt = np.polyfit(x, y, 1)
    if not slope > 0:
        raise sr.SimError(f"threshold does not rise with the code: {thr}")
    out = [int(min(127, max(0, round((w - icpt) / slope)))) for w in wanted_mv]
    return out, slope, icpt


# ---------------------------------------------------------------- step 3: PI code
def pi_delay(c, folder, code):
    """Delay (s, modulo TCK) from the bench I clock's rising zero crossing to the even slicers' clock
    rising crossing, through the data PI at `code`, its DAC and clock buffers, loaded as in the lane."""
    load = []
    for s in ("e0", "e1", "e2", "er"):
        load.append(f"xsl_{s} dinp dinn ckde_p ckde_n o{s}_p o{s}_n th{s}p th{s}n vbt vcca 0 slicer\n")
    for s in ("o0", "o1", "o2"):
        load.append(f"xsl_{s} dinp dinn ckdo_n ckdo_p o{s}_p o{s}_n th{s}p th{s}n vbt vcca 0 slicer\n")
    tstop = 3e-9
    deck = lambda st: (f"* lane PI delay, code {code}\n" + sr.includes(c) + OPTIONS + supplies(c) + iq_lines() +
            pi_sources("d", code, c["vdd"]) +
            "xbias iref vbt vbn vcca vdda 0 bias\n"
            "xpi_d ckip ckin ckqp ckqn pid_p pid_n tdip tdin tdqp tdqn vbt vcca 0 pi\n"
            "xpidac_d dsi dsq dwi0 dwi1 dwi2 dwi3 dwi4 dwi5 dwq0 dwq1 dwq2 dwq3 dwq4 dwq5 "
            "tdip tdin tdqp tdqn vbn vdda 0 pidac\n"
            "xckb_de pid_p pid_n ckde_p ckde_n vbt vcca 0 ckbuf\n"
            "xckb_do pid_p pid_n ckdo_p ckdo_n vbt vcca 0 ckbuf\n"
            "xdiv1 ckde_p ckde_n c25s_p c25s_n vbt vcca 0 c25m_p c25m_n div2\n"
            "xckb_25e c25m_p c25m_n k25e_p k25e_n vbt vcca 0 ckbuf\n"
            "xckb_25o c25s_p c25s_n k25o_p k25o_n vbt vcca 0 ckbuf\n"
            f"vdinp dinp 0 {c['vcc'] - 0.25}\nvdinn dinn 0 {c['vcc'] - 0.35}\n" + "".join(load) +
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {st:.3e} {tstop:.4e} 0 {st:.3e}\nwrdata pi_c{code}.txt v(ckde_p)-v(ckde_n)\n.endc\n.end\n")
    run_tran(folder, f"pi_c{code}", deck)
    a = sr.read_wrdata(os.path.join(folder, f"pi_c{code}.txt"), 1)
    edges = rising_edges(a[:, 0], a[:, 1], 0.0)
    edges = edges[edges > tstop - 4 * TCK]
    if len(edges) < 2:
        raise sr.SimError(f"PI code {code}: the slicers' clock does not toggle")
    per = np.diff(edges)
    if np.any(np.abs(per - TCK) > 0.05 * TCK):
        raise sr.SimError(f"PI code {code}: clock period {per * 1e12} ps, expected 200 ps")
    # I rises through zero at 0 mod TCK; a circular mean keeps edges near the wrap together
    return float((np.angle(np.mean(np.exp(2j * np.pi * edges / TCK))) / (2 * np.pi) * TCK) % TCK)


def pi_code(c, folder, t_centre):
    """Data PI code whose even-slicer clock edge falls on the eye centre t_centre (mod TCK)."""
    step = TCK / 64
    t0 = pi_delay(c, folder, 0)
    code = int(round(((t_centre - t0) % TCK) / step)) % 64
    t1 = pi_delay(c, folder, code)
    err = ((t_centre - t1 + TCK / 2) % TCK) - TCK / 2
    code2 = (code + int(round(err / step))) % 64
    return code2, t0, t1, err


# ---------------------------------------------------------------- step 4: the lane
def lane_deck(c, levels, tstop, boost, thr_codes, dcode, step):
    ecode = (dcode + 16) % 64
    vdd = c["vdd"]
    src = supplies(c) + tx_lines(levels) + iq_lines()
    src += "".join(f"vboost{b} boost{b} 0 {vdd if (boost >> b) & 1 else 0}\n" for b in range(2))
    src += pi_sources("d", dcode, vdd) + pi_sources("e", ecode, vdd)
    for s in SLICERS:
        src += code_sources(f"th{s}_", thr_codes[s], 7, vdd)
    ports = " ".join(["padp", "padn", "ckip", "ckin", "ckqp", "ckqn", "iref", "boost0", "boost1"] +
                     ["dsi", "dsq"] + [f"dwi{i}" for i in range(6)] + [f"dwq{i}" for i in range(6)] +
                     ["esi", "esq"] + [f"ewi{i}" for i in range(6)] + [f"ewq{i}" for i in range(6)] +
                     [f"th{s}_{b}" for s in SLICERS for b in range(7)] +
                     [f"q{i}" for i in range(112)] + ["ckw", "vcca", "vdda", "0"])
    qv = " ".join(f"v(q{i})" for i in range(112))
    return ("* lane: the whole receiver on transistors\n" + sr.includes(c, TOP) + OPTIONS + src +
            f"xrx {ports} lavrel_rx\n"
            "* each output pin loaded as by the logic's input and its wire (bench load)\n" +
            "".join(f"cq{i} q{i} 0 5f\n" for i in range(112)) + "cckw ckw 0 20f\n"
            ".control\nset wr_singlescale\nset wr_vecnames\n"
            f"tran {step:.3e} {tstop:.4e} 0 {step:.3e}\n"
            "wrdata lane_fe.txt v(xrx.fep)-v(xrx.fen) -i(vvcc) -i(vvdd)\n"
            f"linearize\nwrdata lane_q.txt v(ckw) {qv}\n.endc\n.end\n")


def rising_edges(t, v, level):
    """Times at which v rises through level, interpolated."""
    above = v > level
    idx = np.nonzero(~above[:-1] & above[1:])[0]
    return t[idx] + (level - v[idx]) * (t[idx + 1] - t[idx]) / (v[idx + 1] - v[idx])


def compare(tq, q, ckw, vdd, msb, lsb, words, t_valid):
    """Sample the words, find each phase's latency, count bit errors. Returns a dict."""
    edges = rising_edges(tq, ckw, vdd / 2)
    edges = edges[edges > t_valid]
    if len(edges) < words + 1:
        raise sr.SimError(f"only {len(edges)} ckw edges after {t_valid * 1e9:.1f} ns, {words + 1} needed")
    period = np.median(np.diff(edges))
    if abs(period - T_WORD) > 0.05 * T_WORD:
        raise sr.SimError(f"ckw period {period * 1e12:.0f} ps, expected {T_WORD * 1e12:.0f} ps")
    ts = edges[-words - 1:-1] + period / 2              # mid-word, the last full words
    if ts[-1] > tq[-1]:
        raise sr.SimError("the last word runs past the simulation")
    bits = np.array([[np.interp(t, tq, q[:, i]) > vdd / 2 for i in range(112)] for t in ts], dtype=int)
    stream = lambda s: bits[:, 16 * s:16 * s + 16].reshape(-1)   # noqa: E731 (bit j of word w at 16 w + j)
    nsym = len(msb)
    res = {"words": words, "first_word_ns": ts[0] * 1e9}
    total_err = 0
    for phase, (sm, sl) in (("even", (0, 1)), ("odd", (2, 3))):
        bm, bl = stream(sm), stream(sl)
        n = len(bm)
        best = None
        for k0 in range(0, nsym - 2 * n):
            em = np.count_nonzero(bm != msb[k0:k0 + 2 * n:2])
            el = np.count_nonzero(bl != lsb[k0:k0 + 2 * n:2])
            if best is None or em + el < best[0]:
                best = (em + el, k0)
        if best is None:
            raise sr.SimError("too few symbols sent to align the words")
        res[f"latency_{phase}_symbols"] = best[1]
        res[f"errors_{phase}"] = best[0]
        total_err += best[0]
    res["errors"] = total_err
    res["symbols"] = 2 * len(stream(0))                 # even and odd symbols, msb and lsb each
    return res


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--words", type=int, default=10, help="312.5 MHz words compared (32 symbols each)")
    ap.add_argument("--standin", default="", help="debug only: comma-separated blocks replaced by "
                    "their behavioural stand-ins (benches/standins); the sign-off lane uses none")
    args = ap.parse_args()
    c = sr.corner()
    standins = [b for b in args.standin.split(",") if b]
    c = sr.with_standins(c, standins)
    folder = c["dir"]
    print(f"lane: corner {c['name']}, vcc {c['vcc']} V, vdd {c['vdd']} V, {c['temp']} C")
    print("lane: netlists are the blocks' schematics with estimated wire loads (no block is drawn yet)")
    if standins:
        print("lane: DEBUG RUN with behavioural stand-ins for " + ", ".join(standins) + ": not a sign-off figure")

    boost, fe = frontend(c, os.path.join(folder, "frontend"))
    e = fe[boost]
    for b in range(4):
        print(f"frontend_eye_height_mv_b{b} = {fe[b]['eye_height'] * 1e3:.2f}")
    wanted = [t * 1e3 for t in e["thresholds"]]
    for i, w in enumerate(wanted):
        print(f"frontend_threshold_mv_{i} = {w:.2f}")
    print(f"code_boost = {boost}")

    fe_txt = sr.read_wrdata(os.path.join(folder, "frontend", f"fe_b{boost}.txt"), 1)
    lv_sent, _ = txgen.pam4_symbols(120)
    means = eye.level_means(fe_txt[:, 0], fe_txt[:, 1], UI, T_FIRST, lv_sent, e["delay_s"],
                            phase=e["phases"][1], skip=16)
    top_mv = means[3] * 1e3
    codes, lsb_mv, off_mv = threshold_codes(c, os.path.join(folder, "threshold"), wanted + [top_mv])
    thr_codes = {"e0": codes[0], "e1": codes[1], "e2": codes[2], "o0": codes[0], "o1": codes[1],
                 "o2": codes[2], "ee": 64, "oe": 64, "er": codes[3]}
    print(f"threshold_lsb_mv = {lsb_mv:.3f}")
    for s in SLICERS:
        print(f"code_th_{s} = {thr_codes[s]}")

    t_centre = T_FIRST + e["delay_s"] + e["phases"][1] * UI
    dcode, t0, t1, err = pi_code(c, os.path.join(folder, "pi"), t_centre)
    print(f"pi_delay_code0_ps = {t0 * 1e12:.1f}")
    print(f"code_pi_data = {dcode}")
    print(f"code_pi_edge = {(dcode + 16) % 64}")

    # the lane itself
    t_valid = 14e-9                                   # dividers started, pipeline filled
    tstop = t_valid + (args.words + 2) * T_WORD
    nsym = int(math.ceil((tstop - T_FIRST) / UI)) + 4
    levels, bits = txgen.pam4_symbols(nsym)
    msb = np.array(bits[0::2])
    lsb = np.array(bits[1::2])
    lf = os.path.join(folder, "lane")
    run_tran(lf, "lane", lambda st: lane_deck(c, levels, tstop, boost, thr_codes, dcode, st))
    fe_l = sr.read_wrdata(os.path.join(lf, "lane_fe.txt"), 3)
    qd = sr.read_wrdata(os.path.join(lf, "lane_q.txt"), 113)
    res = compare(qd[:, 0], qd[:, 2:], qd[:, 1], c["vdd"], msb, lsb, args.words, t_valid)

    # eyes and energy over the compared symbols' window at the slicer inputs
    t_lo = T_FIRST + e["delay_s"] + (res["latency_even_symbols"]) * UI
    t_lo = max(t_lo, 3e-9)
    t_hi = min(t_lo + res["symbols"] * UI, fe_l[-1, 0] - UI)
    k_lo = int(math.ceil((t_lo - T_FIRST - e["delay_s"]) / UI))
    k_hi = int(math.floor((t_hi - T_FIRST - e["delay_s"]) / UI))
    sel = (fe_l[:, 0] >= T_FIRST + e["delay_s"] + (k_lo - 1) * UI) & \
          (fe_l[:, 0] <= T_FIRST + e["delay_s"] + (k_hi + 1) * UI)
    le = eye.eye_metrics(fe_l[sel, 0], fe_l[sel, 1], UI, T_FIRST, levels[:k_hi + 1], skip=k_lo,
                         delay=e["delay_s"])
    m = (fe_l[:, 0] >= t_lo) & (fe_l[:, 0] <= t_hi)
    tt = fe_l[m, 0]
    pw = fe_l[m, 2] * c["vcc"] + fe_l[m, 3] * c["vdd"]
    p_mean = np.trapezoid(pw, tt) / (tt[-1] - tt[0])
    print(f"lane_vcc_ma = {np.trapezoid(fe_l[m, 2], tt) / (tt[-1] - tt[0]) * 1e3:.2f}")
    print(f"lane_vdd_ma = {np.trapezoid(fe_l[m, 3], tt) / (tt[-1] - tt[0]) * 1e3:.2f}")
    print(f"latency_even_symbols = {res['latency_even_symbols']}")
    print(f"latency_odd_symbols = {res['latency_odd_symbols']}")
    print(f"symbols = {res['symbols']}")
    print(f"errors = {res['errors']}")
    print(f"eye_delay_ps = {e['delay_s'] * 1e12:.2f}")
    print(f"eye_window_start_ns = {tt[0] * 1e9:.4f}")
    print(f"eye_window_stop_ns = {tt[-1] * 1e9:.4f}")
    for i in range(3):
        print(f"eye_height_mv_{i} = {le['heights'][i] * 1e3:.2f}")
        print(f"eye_width_ui_{i} = {le['widths'][i]:.4f}")
        print(f"eye_threshold_mv_{i} = {le['thresholds'][i] * 1e3:.2f}")
    print(f"eye_height_mv = {le['eye_height'] * 1e3:.2f}")
    print(f"eye_width_ui = {le['eye_width_ui']:.4f}")
    print(f"energy_pj_per_bit = {p_mean / BIT_RATE * 1e12:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ValueError) as ex:
        print(f"lane: FAILED: {ex}", file=sys.stderr)
        sys.exit(1)
