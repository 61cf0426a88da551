#!/usr/bin/env python3
"""slicer_tb_tran: the slicer's clock-to-output delay, sensitivity, swing and current at 5 GHz.

What it shows: two slicers, A at code 64 (threshold near 0) and B at code 108 (threshold near +190 mV),
each with its own tdac and each output into the t0 input of a real gray block (the heaviest gray input:
two upper-quad bases per side). The clock comes from a bench source (L2 levels, 250 mV per side, 50 ohm
per side, 20 ps linear ramps = 16 ps 10-90 %) through a real ckbuf, which also drives six more slicers as
the rest of its fan-out of eight. Bias: the project's bias block from 100 uA.

Two ngspice runs, one thread each, each from an operating point (nodesets from benches/slicer_threshold.py
and below) or, at and above POWER_UP_FROM_C and wherever ngspice finds no operating point, from a power-up
(supplies ramped from zero, T_PU_NS before the stimulus; a "note:" line says so):
1. thresholds: the clock static (ckp low, both masters transparent), each slicer's input ramped slowly up
   through its expected threshold and back down (as benches/slicer_threshold.py does for slicer_tb_dc);
   a slicer's threshold is the mean of the input at the up and the down crossing of its master's outputs.
2. decisions: the clock running; each slicer's input is its own threshold plus an overdrive pattern: for
   each sampling edge k a symbol of overdrive od_k (OVERDRIVES_MV: +-300, +-10, +-5, +-2, +-1 mV),
   centred on the edge, after a symbol of 300 mV of the opposite sign (the hardest history); 100 ps
   symbols, 20 ps ramps, 50 ohm per side, common mode vcc - 0.3 V. The edges at the slicers' pins lie
   EDGE_EST_PS after the source's (the ckbuf's delay at typ); each corner's own offset is printed.
   A decision is correct when, DECIDE_AFTER_PS after its edge (within the clock period, while the slave
   holds), outp - outn has the sign of od_k and at least FULL_FRACTION of the settled swing per side
   (the settled |outp - outn|).

Figures: thr_a_mv, thr_b_mv (the thresholds), lag_mv (largest half difference of up and down crossings of
run 1), tckbuf_ps (source clock crossing to the crossing at the slicers' pins, mean over the edges),
edge_offset_ps (pin crossing less the symbol centre, mean), tclkq_ps (pin clock crossing to slicer A's
output crossing, mean of the four 300 mV decisions), tclkq_10mv_ps (the same, the two 10 mV decisions),
sens_mv (smallest overdrive that it and every larger one resolve correctly on both slicers, both
signs), decisions_ok (correct decisions of the 24: 12 a slicer), swing_mv (smallest settled swing per side of the four outputs), out_high_drop_mv (vcc less the
lowest settled high level of the four outputs: the L1 high level), out_low_drop_mv (vcc less the lowest
settled low level), ivcc_ma and ivdd_ma (slicer A with its tdac: vcc current, and the tdac's vdd
current, mean over whole clock periods), vbc_max_v (largest base-collector bias, base minus collector,
of slicer A's signal path over the pattern: input pair, master latch, clock switches, slave pairs and
its clock switches), vbc_tail_max_v (the same, its three tail devices), vce_max_v (largest VCE of any of
slicer A's npn13G2), mos_vmax_v (vdd or the highest voltage on a node of slicer A's tdac that a sg13_lv
device touches, whichever is higher; vss is every nmos bulk and vdd every pmos bulk, so no terminal
pair of its sg13_lv devices sees more).
A figure that can't be made (a crossing not found, a decision of 300 mV wrong) prints an error and the
bench exits non-zero after printing the figures that could be made.

Run: signoff sim signoff/lavrel.toml slicer_tb_tran --corner typ   (a command bench: this script writes its
decks into $SIGNOFF_DIR, each including $SIGNOFF_HEADER and $SIGNOFF_NETLIST.)
     python3 benches/slicer_tb_tran.py --selftest    checks the measurement functions on known answers
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import slicer_threshold as st  # noqa: E402
import spice_run as sr  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice"))
from lavrel_rx import CKBUF_LS, CKBUF_M_PD  # noqa: E402  (the top's 5 GHz clock buffer, xckb_de)

TPER = 200e-12            # 5 GHz clock
TRAMP = 20e-12            # clock and data ramps, 0 to 100 %
T_FIRST_EDGE = 400e-12    # source ckp edge (ramp start) of decision 0; two periods of warm-up before it
EDGE_EST_PS = 21.5        # source ramp start to the crossing at the slicers' pins (typ run of this bench)
DECIDE_AFTER_PS = 160     # decision read this long after its edge: the slave holds from +100 to +200 ps
FULL_FRACTION = 0.8       # of the settled |outp - outn|, which is the swing per side
OVERDRIVES_MV = [300, -300, 300, -300, 10, -10, 5, -5, 2, -2, 1, -1]
CODE_A, CODE_B = 64, 108
VCM_BELOW = 0.3           # V: data common mode vcc - 0.3 V, the middle of the ctle's range
# run 1: each input ramps from thr_est - span to thr_est + span and back, after a hold
THR_EST_MV = {CODE_A: 0.0, CODE_B: 190.0}
THR_SPAN_MV = {CODE_A: 60.0, CODE_B: 100.0}
T_HOLD1_NS, T_RAMP1_NS = 1.0, 20.0
TMAX1_PS = 100            # run 1 largest step: 1 mV (A) to 1.7 mV (B) of input a step
TMAX2_PS = 0.5            # run 2: a 1 mV decision regenerates from a few uV; the edges need sub-ps steps
# power-up start, where ngspice finds no operating point: the supplies ramp from zero and the stimulus
# starts T_PU_NS later (the bias loop's 2 pF and the vbn line's 2 pF charge within it; see run_with_start)
T_PU_RAMP_NS = 2.0
# one retry of a power-up that stopped with "timestep too small": run 2 at slow stopped so just after
# its 2 ns ramp, with the temperature limiting function at NaN in a load slicer's slave tail (xs_d6,
# 2.35 and 2.95 ns, branch slicerB and the commit before it); the retry ramps over T_PU_RAMP_RETRY_NS
T_PU_RAMP_RETRY_NS = 6.0
T_PU_NS = 150.0
BRK_PS = 2.0              # breakpoint spacing of a power-up start's decisions run (see deck_decisions)
# at 110 C (slow) no operating point of this bench's circuit was found (gmin and source stepping failed,
# runs 1 and 2; without the two gray blocks it was found); npn13G2 with self-heating does not converge
# by plain Newton from 80 C up even alone with two resistors (debug decks at 27, 60, 80 and 100 C,
# ngspice 45). From POWER_UP_FROM_C up the bench starts from a power-up directly.
POWER_UP_FROM_C = 80.0
N_DUMMY = 6               # the rest of the ckbuf's fan-out of eight


# ---------------------------------------------------------------------------------------------- decks
def _bits(code):
    return ["vdd" if (code >> k) & 1 else "vss" for k in range(7)]


def circuit(clock_running, temp_c, vth_lines, vod_line, vid0, outn_drop, t0=0.0):
    """Deck body shared by both runs: supplies, bias, clock, data sources, slicers, tdacs, loads.

    t0 > 0: a power-up start (see T_PU_NS): the supplies and the bias current ramp up from zero over
    T_PU_RAMP_NS, and the clock starts t0 later than in an operating-point start. Every bench level
    follows the vcc node, so the sources ramp with the supply."""
    if t0 > 0:
        r = f"{T_PU_RAMP_NS:g}n"
        out = [f"* power-up start: supplies and bias current ramp from zero over {T_PU_RAMP_NS:g} ns",
               f"vvcc vcc 0 pwl(0 0 {r} {{vcc}})", f"vvdd vdd 0 pwl(0 0 {r} {{vdd}})", "vvss vss 0 0",
               "* slicer A and its tdac on their own supply sources, to measure their current",
               f"vvcc_a vcc_a 0 pwl(0 0 {r} {{vcc}})", f"vvdd_a vdd_a 0 pwl(0 0 {r} {{vdd}})",
               f"iref_in vcc iref pwl(0 0 {r} 100u)"]
    else:
        out = ["vvcc vcc 0 {vcc}", "vvdd vdd 0 {vdd}", "vvss vss 0 0",
               "* slicer A and its tdac on their own supply sources, to measure their current",
               "vvcc_a vcc_a 0 {vcc}", "vvdd_a vdd_a 0 {vdd}", "iref_in vcc iref 100u"]
    out.append("xbias iref vbt vbn vcc vdd vss vbp bias")
    # clock source at L2 (the PI's level), into the top's 5 GHz ckbuf: ckp_s = vcc - 1.15 V + 0.25 V * v(ckr), ckn_s = vcc - 0.9 V - 0.25 V * v(ckr)
    if clock_running:
        tc = T_FIRST_EDGE % TPER + t0
        out += ["* clock: ckp rises (ramp start) at %g ps + k * 200 ps, through 50 ohm into the ckbuf" % (tc * 1e12),
                f"vckr ckr 0 pulse(0 1 {tc * 1e12:g}p {TRAMP * 1e12:g}p {TRAMP * 1e12:g}p "
                f"{(TPER / 2 - TRAMP) * 1e12:g}p {TPER * 1e12:g}p)"]
    else:
        out += ["* clock static: ckp low, ckn high (both masters transparent)", "vckr ckr 0 0"]
    out += ["eckp ckp_s 0 vol='v(vcc)-1.15+0.25*v(ckr)'", "eckn ckn_s 0 vol='v(vcc)-0.9-0.25*v(ckr)'",
            "rckp ckp_s ckb_inp 50", "rckn ckn_s ckb_inn 50",
            f"xckbuf ckb_inp ckb_inn ckp ckn vbt vcc vss ckbuf m_pd={CKBUF_M_PD['de']} ls={CKBUF_LS['de']}",
            "cw_ckp ckp vss 40f     ; estimated wire load: the clock route to eight slicers (ckbuf's stated load)",
            "cw_ckn ckn vss 40f     ; estimated wire load: the clock route to eight slicers (ckbuf's stated load)"]
    out += vth_lines
    if vod_line:
        out.append(vod_line)
    for x in "ab":
        out += [f"einp_{x} inp_{x}_s 0 vol='v(vcc)-{VCM_BELOW}+(v(vth_{x})+v(vod))/2'",
                f"einn_{x} inn_{x}_s 0 vol='v(vcc)-{VCM_BELOW}-(v(vth_{x})+v(vod))/2'",
                f"rsp_{x} inp_{x}_s inp_{x} 50", f"rsn_{x} inn_{x}_s inn_{x} 50"]
    out += [f"* the two slicers under test and their tdacs: A code {CODE_A}, B code {CODE_B}",
            "xs_a inp_a inn_a ckp ckn outp_a outn_a thp_a thn_a vbt vcc_a vss slicer",
            f"xd_a {' '.join(_bits(CODE_A)).replace('vdd', 'vdd_a')} thp_a thn_a vbn vdd_a vss tdac",
            "xs_b inp_b inn_b ckp ckn outp_b outn_b thp_b thn_b vbt vcc vss slicer",
            f"xd_b {' '.join(_bits(CODE_B))} thp_b thn_b vbn vdd vss tdac",
            "* loads: the t0 input of a gray block each; its t1 and t2 held at L1 by bench sources through 50 ohm",
            "et1p lt1p_s 0 vol='v(vcc)'", "et1n lt1n_s 0 vol='v(vcc)-0.25'", "rt1p lt1p_s lt1p 50",
            "rt1n lt1n_s lt1n 50",
            "xgray_a outp_a outn_a lt1p lt1n lt1p lt1n msb_ap msb_an lsb_ap lsb_an vbt vcc vss gray",
            "xgray_b outp_b outn_b lt1p lt1n lt1p lt1n msb_bp msb_bn lsb_bp lsb_bn vbt vcc vss gray",
            "* the rest of the ckbuf's fan-out: six slicers with a static input of +-50 mV, no tdac",
            f"edum_p dum_p 0 vol='v(vcc)-{VCM_BELOW}+0.025'", f"edum_n dum_n 0 vol='v(vcc)-{VCM_BELOW}-0.025'"]
    for i in range(1, N_DUMMY + 1):
        out.append(f"xs_d{i} dum_p dum_n ckp ckn od{i}p od{i}n td{i}p td{i}n vbt vcc vss slicer")
    if t0 > 0:
        return out
    # starting guess (benches/slicer_threshold.py): without it the operating point fails cold
    ns = st.bias_nodesets(temp_c)
    ns += st.slicer_nodesets("xs_a", ("thp_a", "thn_a", "outp_a", "outn_a"), temp_c, vid0[0], CODE_A, "xd_a",
                             VCM_BELOW, outn_drop, CKHI_BELOW)
    ns += st.slicer_nodesets("xs_b", ("thp_b", "thn_b", "outp_b", "outn_b"), temp_c, vid0[1], CODE_B, "xd_b",
                             VCM_BELOW, outn_drop, CKHI_BELOW)
    for i in range(1, N_DUMMY + 1):
        ns += st.slicer_nodesets(f"xs_d{i}", (f"td{i}p", f"td{i}n", f"od{i}p", f"od{i}n"), temp_c, 0.05,
                                 None, None, VCM_BELOW, outn_drop, CKHI_BELOW)
    ns += ckbuf_nodesets("xckbuf", "ckp", "ckn", temp_c)
    ns += gray_nodesets("xgray_a", "lsb_ap", "lsb_an", "msb_ap", "msb_an", temp_c)
    ns += gray_nodesets("xgray_b", "lsb_bp", "lsb_bn", "msb_bp", "msb_bn", temp_c)
    out.append(st.format_nodesets(ns).rstrip("\n"))
    return out


# gray's nodes below vcc at typ with t0, t1 and t2 all high (op of run 2 of this bench, typ), and the
# number of VBE drops in each: (node, volts below vcc at 27 C, VBE count); emitter nodes of tail units
# sit at 0.11 V
GRAY_TYP = [("t2fp", 0.812, 1), ("t2fn", 1.061, 1), ("eft_t2p_c", 1.006, 1), ("eft_t2n_c", 1.255, 1),
            ("t1fp", 0.812, 1), ("t1fn", 1.061, 1), ("eft_t1p_c", 1.006, 1), ("eft_t1n_c", 1.255, 1),
            ("x_a", 0.880, 1), ("x_b", 0.630, 1), ("x_tail", 1.690, 2), ("mf_tail", 0.846, 1),
            ("mf_tc", 1.048, 1), ("ms_a", 0.846, 1), ("ms_b", 0.596, 1), ("ms_tail", 1.657, 2)]
GRAY_TAIL_E = ["eft_t2p_e", "eft_t2n_e", "eft_t1p_e", "eft_t1n_e", "x_te", "mf_te", "ms_te"]


def gray_nodesets(x, lsbp, lsbn, msbp, msbn, temp_c):
    """(node, value) nodesets of gray instance x with t0, t1 and t2 high (t0 from a slicer whose outp is
    high): lsbp low, msbp high. At 110 C the operating point of this bench found no solution
    without them (run 1, slow)."""
    dv = st.VBE_TC * (temp_c - 27.0)
    ns = [(f"{x}.{n}", f"{{vcc-{below + k * dv:.4f}}}") for n, below, k in GRAY_TYP]
    ns += [(f"{x}.{n}", "0.11") for n in GRAY_TAIL_E]
    ns += [(lsbp, "{vcc-0.25}"), (lsbn, "{vcc}"), (msbp, "{vcc}"), (msbn, "{vcc-0.25}")]
    return ns


# the ckbuf is the top's xckb_de (m_pd and ls of spice/lavrel_rx.py): the slicer clock level
CK_DROP = 0.2             # V: its level shift (spice/ckbuf.sp, rtop at ls=1: 0.8 mA in some 253 ohm)
CK_AMP_SW = 0.125         # V: the ckbuf's internal swing at ls=1 (0.8 mA in its 157 ohm loads)
CKHI_BELOW = st.CK_HI_BELOW  # V: the ckbuf's high output below vcc, the slicer clock level (one place for it)


def ckbuf_nodesets(x, outp, outn, temp_c):
    """(node, value) nodesets of ckbuf instance x with its input static, inp low and inn high at L2 from the
    bench source (vcc - 1.15 V and vcc - 0.9 V): qin_n's side carries the 0.8 mA tail into amp_p, and the
    pull-down pair's 1.6 mA into outp; outn's follower carries its 0.2 mA standing current."""
    vb_in = st._vbe(temp_c, 0.8e-3, 2)
    vb_pd = st._vbe(temp_c, 1.6e-3, 2)
    vb_efp = st._vbe(temp_c, 1.8e-3, 3)
    vb_efn = st._vbe(temp_c, 0.2e-3, 3)
    d, sw = CK_DROP, CK_AMP_SW
    return [(f"{x}.tail", f"{{vcc-0.9-{vb_in:.4f}}}"), (f"{x}.ltop", f"{{vcc-{d:g}}}"),
            (f"{x}.cas_p", f"{{vcc-{d:g}-{vb_in:.4f}}}"),
            (f"{x}.cas_n", f"{{vcc-{d:g}-0.6}}"), (f"{x}.amp_p", f"{{vcc-{d + sw:g}}}"), (f"{x}.amp_n", f"{{vcc-{d:g}}}"),
            (outp, f"{{vcc-{d + sw:g}-{vb_efp:.4f}}}"), (outn, f"{{vcc-{d:g}-{vb_efn:.4f}}}"),
            (f"{x}.pd_tail", f"{{vcc-0.9-{vb_pd:.4f}}}"),
            (f"{x}.st_p_t", f"{{vcc-{d + sw + 0.4:g}-{vb_efp:.4f}}}"), (f"{x}.st_n_t", f"{{vcc-{d + 0.4:g}-{vb_efn:.4f}}}"),
            (f"{x}.tail_e", "0.11"), (f"{x}.pd_te", "0.11"), (f"{x}.st_p_te", "0.11"), (f"{x}.st_n_te", "0.11")]


def deck_thresholds(header, netlist, temp_c, power_up=False):
    """Run 1: clock static, each slicer's input ramped up and down through its expected threshold."""
    t0 = T_PU_NS if power_up else 0.0
    th, tr = T_HOLD1_NS + t0, T_RAMP1_NS
    vth = []
    for x, code in (("a", CODE_A), ("b", CODE_B)):
        lo = (THR_EST_MV[code] - THR_SPAN_MV[code]) / 1000
        hi = (THR_EST_MV[code] + THR_SPAN_MV[code]) / 1000
        vth.append(f"vth_{x} vth_{x} 0 pwl(0 {lo:g} {th:g}n {lo:g} {th + tr:g}n {hi:g} {th + 2 * tr:g}n {lo:g})")
    out = ["* slicer_tb_tran run 1: thresholds, clock static (written by benches/slicer_tb_tran.py)",
           f".include '{header}'", f".include '{netlist}'", "vod vod 0 0"]
    lo_a = (THR_EST_MV[CODE_A] - THR_SPAN_MV[CODE_A]) / 1000
    lo_b = (THR_EST_MV[CODE_B] - THR_SPAN_MV[CODE_B]) / 1000
    out += circuit(False, temp_c, vth, None, (lo_a, lo_b), 0.46, t0 * 1e-9)
    # the slaves hold (ckp low): a 1 mA pull on each outn leaves each slave one operating point
    # (outp high), as in benches/slicer_threshold.py, so none sits metastable and snaps during the slow
    # ramp; it falls to zero within the hold (after the power-up, if there is one: following the
    # supply there, so that the symmetric power-up never leaves a slave balanced)
    for n in ["outn_a", "outn_b"] + [f"od{i}n" for i in range(1, N_DUMMY + 1)]:
        if power_up:
            out.append(f"bkick_{n} {n} vss i='1m*v(vcc)/2.5*v(kenv)'")
        else:
            out.append(f"ikick_{n} {n} vss pwl(0 1m 300p 1m 800p 0)")
    if power_up:
        out.append(f"vkenv kenv 0 pwl(0 1 {t0 + 0.3:g}n 1 {t0 + 0.8:g}n 0)")
    out += [".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 10p {th + 2 * tr:g}n 0 {TMAX1_PS}p" + (" uic" if power_up else ""),
            "wrdata thr.txt v(vth_a) v(xs_a.mop)-v(xs_a.mon) v(vth_b) v(xs_b.mop)-v(xs_b.mon)",
            ".endc", ".end"]
    return "\n".join(out) + "\n"


def symbol_centre(k, t0=0.0):
    """Centre of decision k's symbol: the expected crossing of its clock edge at the slicers' pins
    (t0: the power-up time before the stimulus, 0 after an operating point)."""
    return t0 + T_FIRST_EDGE + EDGE_EST_PS * 1e-12 + k * TPER


def overdrive_pwl(ods_mv, t0=0.0):
    """(time, volts) points: -300 mV from t = 0, then per decision k a 300 mV symbol of the opposite sign
    and the symbol od_k, each 100 ps between ramp midpoints, the latter centred on symbol_centre(k)."""
    pts = [(0.0, -0.3)]
    level = -0.3
    for k, od in enumerate(ods_mv):
        tc = symbol_centre(k, t0)
        pre = -0.3 if od > 0 else 0.3
        for tb, v in ((tc - 150e-12, pre), (tc - 50e-12, od / 1000.0)):
            if v != level:
                pts += [(tb - TRAMP / 2, level), (tb + TRAMP / 2, v)]
                level = v
    tc = symbol_centre(len(ods_mv), t0)
    pre = 0.3 if level < 0 else -0.3
    pts += [(tc - 150e-12 - TRAMP / 2, level), (tc - 150e-12 + TRAMP / 2, pre)]
    return pts


def t_stop2(t0=0.0):
    return symbol_centre(len(OVERDRIVES_MV) - 1, t0) + TPER


# nodes written in run 2, in order (after time)
RUN2_VECS = ["v(ckp)", "v(ckn)", "v(ckp_s)", "v(ckn_s)", "v(outp_a)", "v(outn_a)", "v(outp_b)", "v(outn_b)",
             "i(vvcc_a)", "i(vvdd_a)", "v(vbt)", "v(inp_a)", "v(inn_a)", "v(xs_a.mop)", "v(xs_a.mon)",
             "v(thn_a)", "v(thp_a)", "v(xs_a.lat_m)", "v(xs_a.tail_ma)", "v(xs_a.tail_mb)", "v(xs_a.s_in)",
             "v(xs_a.s_lat)", "v(xs_a.tail_s)", "v(xs_a.etail_ma)", "v(xs_a.etail_mb)", "v(xs_a.etail_s)",
             "v(vcc_a)"]
# every node of slicer A's tdac that a sg13_lv device touches (thp_a and thn_a are its cascodes' collectors)
TDAC_NODES = ["xd_a.sum_p", "xd_a.sum_n"] + [f"xd_a.u{k}" for k in range(7)] + ["xd_a.u_on", "xd_a.u_of"] + \
             [f"xd_a.u{k}_{j}" for k in range(7) for j in range(1, 5)] + [f"xd_a.cb{k}" for k in range(7)]


def deck_decisions(header, netlist, temp_c, thr_a, thr_b, power_up=False):
    """Run 2: clock running, inputs at each slicer's threshold plus the overdrive pattern."""
    t0 = T_PU_NS * 1e-9 if power_up else 0.0
    pts = overdrive_pwl(OVERDRIVES_MV, t0)
    pwl = " ".join(f"{t * 1e12:.2f}p {v:.4f}" for t, v in pts)
    out = ["* slicer_tb_tran run 2: decisions, clock running (written by benches/slicer_tb_tran.py)",
           f".include '{header}'", f".include '{netlist}'",
           f"vth_a vth_a 0 {thr_a:.6f}", f"vth_b vth_b 0 {thr_b:.6f}"]
    out += circuit(True, temp_c, [], f"vod vod 0 pwl({pwl})", (thr_a - 0.3, thr_b - 0.3), 0.25, t0)
    tmax = TMAX2_PS
    if power_up:
        # the power-up takes large steps (tmax TMAX1_PS); from the clock's start on, a bench source's
        # breakpoints every BRK_PS hold the steps near what an operating-point start gets from tmax
        # (ngspice restarts small after each breakpoint: 5.9e3 time points against 5.9e3 there, typ)
        tmax = TMAX1_PS
        tb0 = t0 + T_FIRST_EDGE % TPER
        n = int(round((t_stop2(t0) - tb0) / (BRK_PS * 1e-12)))
        brk = [f"{(tb0 + i * BRK_PS * 1e-12) * 1e12:.2f}p 0" for i in range(n + 1)]
        out.append("vbrk brk 0 pwl(0 0")
        for i in range(0, len(brk), 16):
            out.append("+ " + " ".join(brk[i:i + 16]))
        out[-1] += ")"
        out.append("rbrk brk 0 1meg")
    vecs = RUN2_VECS + [f"v({n})" for n in TDAC_NODES]
    out += [".control", "set wr_singlescale", "set wr_vecnames",
            f"tran 1p {t_stop2(t0) * 1e12:.1f}p 0 {tmax}p" + (" uic" if power_up else ""),
            "wrdata dec.txt " + " ".join(vecs), ".endc", ".end"]
    return "\n".join(out) + "\n"


# ------------------------------------------------------------------------------------ measurements
class FigureError(ValueError):
    """A figure that can't be made from the waveforms."""


def crossings(t, y, t0, t1, direction=0):
    """Times where y crosses zero within [t0, t1], linearly interpolated; direction +1 rising, -1 falling,
    0 either."""
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    if t.shape != y.shape or t.ndim != 1 or len(t) < 2:
        raise FigureError("crossings: t and y must be 1-D of the same length, two points or more")
    i = np.nonzero((t[:-1] < t1) & (t[1:] > t0))[0]
    out = []
    for k in i:
        a, b = y[k], y[k + 1]
        if (a < 0 <= b and direction >= 0) or (a > 0 >= b and direction <= 0):
            if a == b:
                continue
            tc = t[k] + (t[k + 1] - t[k]) * (-a) / (b - a)
            if t0 <= tc <= t1:
                out.append(tc)
    return out


def first_crossing(t, y, t0, t1, direction=0, what="signal"):
    """The first crossing in [t0, t1]; FigureError if there is none."""
    c = crossings(t, y, t0, t1, direction)
    if not c:
        raise FigureError(f"no crossing of {what} between {t0 * 1e12:.1f} and {t1 * 1e12:.1f} ps")
    return c[0]


def value_at(t, y, tq):
    """y at time tq, linearly interpolated; FigureError outside the record."""
    t = np.asarray(t, float)
    if not t[0] <= tq <= t[-1]:
        raise FigureError(f"time {tq * 1e12:.1f} ps outside the record")
    return float(np.interp(tq, t, y))


def threshold_from_ramp(t, vin, vd, t_start, t_mid):
    """(threshold, lag) from a ramp up from t_start until t_mid and back down after it: vin at the first
    crossing of vd on each side, their mean and half their difference (down minus up)."""
    up = first_crossing(t, vd, t_start, t_mid, 0, "the master outputs (up ramp)")
    dn = first_crossing(t, vd, t_mid, t[-1], 0, "the master outputs (down ramp)")
    vu, vdn = value_at(t, vin, up), value_at(t, vin, dn)
    return (vu + vdn) / 2, (vdn - vu) / 2


def decisions(t, vd, tcks, ods_mv, vfull):
    """Per decision k: True when vd, DECIDE_AFTER_PS after tcks[k], has the sign of ods_mv[k] and at least
    vfull in magnitude."""
    if len(tcks) != len(ods_mv):
        raise FigureError("one clock edge per decision needed")
    out = []
    for tk, od in zip(tcks, ods_mv):
        v = value_at(t, vd, tk + DECIDE_AFTER_PS * 1e-12)
        out.append(bool(np.sign(v) == np.sign(od) and abs(v) >= vfull))
    return out


def sensitivity(ok_a, ok_b, ods_mv):
    """Smallest |od| that it and every larger one resolve on both slicers with both signs (the pattern
    lists overdrives from large to small). FigureError if the largest fails."""
    mags = []
    for od in ods_mv:
        if abs(od) not in mags:
            mags.append(abs(od))
    if mags != sorted(mags, reverse=True):
        raise FigureError("the pattern must list overdrives from large to small")
    best = None
    for m in mags:
        idx = [i for i, od in enumerate(ods_mv) if abs(od) == m]
        if all(ok_a[i] and ok_b[i] for i in idx):
            best = m
        else:
            break
    if best is None:
        raise FigureError(f"even {mags[0]} mV is not resolved")
    return best


def settled_levels(t, v, tcks, ods_mv, k_list):
    """(high, low) of one output side at the decisions in k_list: mean of the values DECIDE_AFTER_PS after
    the edges where od_k > 0 (high) and where od_k < 0 (low), for outp; call with the sign flipped for
    outn."""
    hi = [value_at(t, v, tcks[k] + DECIDE_AFTER_PS * 1e-12) for k in k_list if ods_mv[k] > 0]
    lo = [value_at(t, v, tcks[k] + DECIDE_AFTER_PS * 1e-12) for k in k_list if ods_mv[k] < 0]
    if not hi or not lo:
        raise FigureError("settled levels need decisions of both signs")
    return float(np.mean(hi)), float(np.mean(lo))


def slicer_limits(v):
    """(vbc_max, vbc_tail_max, vce_max) of slicer A from its node waveforms v[name] (arrays): thn_a and
    thp_a are the input pair's emitters (sides a and b), tail_ma and tail_mb its split tails."""
    bc = [v["inp_a"] - v["mon"], v["inn_a"] - v["mop"],                 # input pair
          v["mop"] - v["mon"], v["mon"] - v["mop"],                     # master latch (each way)
          v["ckn"] - v["thn_a"], v["ckn"] - v["thp_a"],                 # master input clock switches
          v["ckp"] - v["lat_m"],                                        # master latch clock switches
          v["mop"] - v["outn_a"], v["mon"] - v["outp_a"],               # slave input pair
          v["outp_a"] - v["outn_a"], v["outn_a"] - v["outp_a"],         # slave latch
          v["ckp"] - v["s_in"], v["ckn"] - v["s_lat"]]                  # slave clock switches
    bct = [v["vbt"] - v["tail_ma"], v["vbt"] - v["tail_mb"], v["vbt"] - v["tail_s"]]
    ce = [v["mon"] - v["thn_a"], v["mop"] - v["thp_a"], np.maximum(v["mop"], v["mon"]) - v["lat_m"],
          v["thn_a"] - v["tail_ma"], v["thp_a"] - v["tail_mb"],
          v["lat_m"] - np.minimum(v["tail_ma"], v["tail_mb"]),
          np.maximum(v["outp_a"], v["outn_a"]) - v["s_in"], np.maximum(v["outp_a"], v["outn_a"]) - v["s_lat"],
          v["s_in"] - v["tail_s"], v["s_lat"] - v["tail_s"],
          v["tail_ma"] - v["etail_ma"], v["tail_mb"] - v["etail_mb"], v["tail_s"] - v["etail_s"]]
    return (float(max(np.max(x) for x in bc)), float(max(np.max(x) for x in bct)),
            float(max(np.max(x) for x in ce)))


def figures_run2(a, thr_a, thr_b, vdd, t0=0.0):
    """Figures of run 2 from its table a (time, then RUN2_VECS, then the tdac nodes), thresholds in V,
    vdd the corner's CMOS supply (the inverters' pmos sit between it and vss).
    Returns (figures, errors): the figures that could be made and the reasons for those that couldn't."""
    t = a[:, 0]
    names = [n[2:-1] for n in RUN2_VECS] + TDAC_NODES
    col = {}
    for i, n in enumerate(names):
        col[n.replace("xs_a.", "")] = a[:, i + 1]
    figs, errs = {}, []
    nk = len(OVERDRIVES_MV)
    ck = col["ckp"] - col["ckn"]
    cks = col["ckp_s"] - col["ckn_s"]
    tcks, tsrc = [], []
    for k in range(nk):
        tc = symbol_centre(k, t0)
        tcks.append(first_crossing(t, ck, tc - 60e-12, tc + 60e-12, +1, f"the clock at the pins (edge {k})"))
        ts = t0 + T_FIRST_EDGE + k * TPER
        tsrc.append(first_crossing(t, cks, ts, ts + TRAMP, +1, f"the source clock (edge {k})"))
    figs["tckbuf_ps"] = 1e12 * float(np.mean(np.array(tcks) - np.array(tsrc)))
    figs["edge_offset_ps"] = 1e12 * float(np.mean([tk - symbol_centre(k, t0) for k, tk in enumerate(tcks)]))
    vda = col["outp_a"] - col["outn_a"]
    vdb = col["outp_b"] - col["outn_b"]
    big = [k for k, od in enumerate(OVERDRIVES_MV) if abs(od) == 300]
    levels = []
    for side, sign in (("outp_a", 1), ("outn_a", -1), ("outp_b", 1), ("outn_b", -1)):
        hi, lo = settled_levels(t, col[side], tcks, [sign * od for od in OVERDRIVES_MV], big)
        levels.append((hi, lo))
    vcc = float(np.mean(col["vcc_a"][(t >= tcks[0]) & (t <= tcks[-1])]))
    figs["swing_mv"] = 1000 * min(hi - lo for hi, lo in levels)
    figs["out_high_drop_mv"] = 1000 * (vcc - min(hi for hi, lo in levels))
    figs["out_low_drop_mv"] = 1000 * (vcc - min(lo for hi, lo in levels))
    vfull = FULL_FRACTION * figs["swing_mv"] / 1000
    ok_a = decisions(t, vda, tcks, OVERDRIVES_MV, vfull)
    ok_b = decisions(t, vdb, tcks, OVERDRIVES_MV, vfull)
    figs["decisions_ok"] = sum(ok_a) + sum(ok_b)
    try:
        figs["sens_mv"] = sensitivity(ok_a, ok_b, OVERDRIVES_MV)
    except FigureError as e:
        errs.append(f"sens_mv: {e}")
    for name, mag in (("tclkq_ps", 300), ("tclkq_10mv_ps", 10)):
        ks = [k for k, od in enumerate(OVERDRIVES_MV) if abs(od) == mag]
        if not all(ok_a[k] for k in ks):
            errs.append(f"{name}: slicer A does not resolve every {mag} mV decision")
            continue
        try:
            d = [first_crossing(t, vda, tcks[k], tcks[k] + DECIDE_AFTER_PS * 1e-12, 0,
                                f"slicer A's output (decision {k})") - tcks[k] for k in ks]
            figs[name] = 1e12 * float(np.mean(d))
        except FigureError as e:
            errs.append(f"{name}: {e}")
    # currents over whole clock periods of the pattern
    t0, t1 = tcks[0], tcks[-1]
    sel = (t >= t0) & (t <= t1)
    if np.count_nonzero(sel) < 10:
        errs.append("currents: too few points")
    else:
        figs["ivcc_ma"] = -1000 * float(np.trapezoid(col["vvcc_a"][sel], t[sel]) / (t1 - t0))
        figs["ivdd_ma"] = -1000 * float(np.trapezoid(col["vvdd_a"][sel], t[sel]) / (t1 - t0))
    w = {k: v[sel] for k, v in col.items()}
    bc, bct, ce = slicer_limits(w)
    figs["vbc_max_v"], figs["vbc_tail_max_v"], figs["vce_max_v"] = bc, bct, ce
    figs["mos_vmax_v"] = max(vdd, float(max(np.max(w[n]) for n in TDAC_NODES)))
    figs["thr_a_mv"], figs["thr_b_mv"] = 1000 * thr_a, 1000 * thr_b
    return figs, errs


# ---------------------------------------------------------------------------------------------- main
OP_FAILED = re.compile(r"(?i)operating point could not|transient op failed|initial timepoint")


def run_with_start(c, name, make, power_up=False):
    """Run deck make(power_up) after an operating point; where ngspice finds none, run it again from a
    power-up. power_up=True: from a power-up at once. Returns (log, power_up)."""
    if not power_up:
        try:
            return sr.run(c["dir"], name, make(False)), False
        except sr.SimError as e:
            if not OP_FAILED.search(str(e)) and not OP_FAILED.search(_log_text(c, name)):
                raise
    return run_power_up(c, name, make), True


STEP_FAILED = re.compile(r"(?i)timestep too small")


def run_power_up(c, name, make):
    """Run deck make(True), a power-up start; if it stops with "timestep too small", run it once more
    with the supplies ramped over T_PU_RAMP_RETRY_NS (a "note:" line says so)."""
    global T_PU_RAMP_NS
    try:
        return sr.run(c["dir"], name + "_pu", make(True))
    except sr.SimError as e:
        if not STEP_FAILED.search(str(e)):
            raise
        print(f"note: {name}: the power-up stopped ({str(e)[:160]}); run again with a "
              f"{T_PU_RAMP_RETRY_NS:g} ns supply ramp")
    ramp = T_PU_RAMP_NS
    T_PU_RAMP_NS = T_PU_RAMP_RETRY_NS
    try:
        return sr.run(c["dir"], name + "_pu2", make(True))
    finally:
        T_PU_RAMP_NS = ramp


def _log_text(c, name):
    try:
        return open(os.path.join(c["dir"], name + ".log"), errors="replace").read()
    except OSError:
        return ""


def run_thresholds(c):
    """Run 1: ((thr_a, thr_b), (lag_a, lag_b), power_up), thresholds and lags in V."""
    _, pu = run_with_start(c, "slicer_tb_tran_thr",
                           lambda p: deck_thresholds(c["header"], c["netlist"], c["temp"], p),
                           c["temp"] >= POWER_UP_FROM_C)
    a1 = sr.read_wrdata(os.path.join(c["dir"], "thr.txt"), 4)
    t0 = T_PU_NS * 1e-9 if pu else 0.0
    t_start = t0 + T_HOLD1_NS * 1e-9
    t_mid = t_start + T_RAMP1_NS * 1e-9
    thr_a, lag_a = threshold_from_ramp(a1[:, 0], a1[:, 1], a1[:, 2], t_start, t_mid)
    thr_b, lag_b = threshold_from_ramp(a1[:, 0], a1[:, 3], a1[:, 4], t_start, t_mid)
    return (thr_a, thr_b), (lag_a, lag_b), pu


def run_decisions(c, thr, power_up=False):
    """Run 2: (figures, errors, power_up); power_up: start from a power-up at once (run 1 needed one)."""
    _, pu = run_with_start(c, "slicer_tb_tran_dec",
                           lambda p: deck_decisions(c["header"], c["netlist"], c["temp"], thr[0], thr[1], p),
                           power_up)
    a2 = sr.read_wrdata(os.path.join(c["dir"], "dec.txt"), len(RUN2_VECS) + len(TDAC_NODES))
    figs, errs = figures_run2(a2, thr[0], thr[1], c["vdd"], T_PU_NS * 1e-9 if pu else 0.0)
    return figs, errs, pu


def main():
    if "--selftest" in sys.argv[1:]:
        selftest()
        return 0
    try:
        c = sr.corner()
    except sr.SimError as e:
        print(f"slicer_tb_tran: {e}", file=sys.stderr)
        return 2
    try:
        thr, lag, pu1 = run_thresholds(c)
        figs, errs, pu2 = run_decisions(c, thr, pu1)
    except (sr.SimError, FigureError) as e:
        print(f"slicer_tb_tran: {e}", file=sys.stderr)
        return 1
    for n, pu in (("thresholds", pu1), ("decisions", pu2)):
        if pu:
            print(f"note: run {n}: no operating point; started by a power-up instead")
    thr_a, thr_b = thr
    lag_a, lag_b = lag
    figs["lag_mv"] = 1000 * max(abs(lag_a), abs(lag_b))
    for k in ("thr_a_mv", "thr_b_mv", "lag_mv", "tckbuf_ps", "edge_offset_ps", "tclkq_ps", "tclkq_10mv_ps",
              "sens_mv", "decisions_ok", "swing_mv", "out_high_drop_mv", "out_low_drop_mv", "ivcc_ma",
              "ivdd_ma", "vbc_max_v", "vbc_tail_max_v", "vce_max_v", "mos_vmax_v"):
        if k in figs:
            print(f"{k} = {figs[k]:.4f}")
    for e in errs:
        print(f"Error: {e}", file=sys.stderr)
    return 1 if errs else 0


def synthetic_run2(tclkq_ps=10.0, wrong=(), swing=0.25, vcc=2.5):
    """A run-2 table with known answers: the clock at the pins crosses at each symbol centre (source
    crossing tckbuf 12 ps earlier), and each slicer's outp - outn goes to +-swing (outp at vcc or vcc - swing)
    tclkq_ps after each edge with the sign of od_k, except for the (slicer, k) pairs in `wrong`."""
    dt = 0.5e-12
    t = np.arange(0.0, t_stop2() + dt / 2, dt)
    n = len(t)
    cols = {name[2:-1]: np.zeros(n) for name in RUN2_VECS}
    for name in TDAC_NODES:
        cols[name] = np.full(n, 0.4)
    ph = 2 * np.pi * (t - symbol_centre(0)) / TPER
    cols["ckp"] = vcc - 1.0 + 0.125 * np.sin(ph)
    cols["ckn"] = vcc - 1.0 - 0.125 * np.sin(ph)
    ph_s = 2 * np.pi * (t - symbol_centre(0) + 12e-12) / TPER
    cols["ckp_s"], cols["ckn_s"] = np.sin(ph_s), -np.sin(ph_s)
    for x in "ab":
        vd = np.full(n, -swing)
        for k, od in enumerate(OVERDRIVES_MV):
            s = np.sign(od) * (-1 if (x, k) in wrong else 1)
            tsw = symbol_centre(k) + tclkq_ps * 1e-12
            # a 4 ps linear transition centred on tsw, held until the next edge's switch
            m = t >= tsw - 2e-12
            prev = vd[np.argmax(m)] if m.any() else -swing
            ramp = np.clip((t - (tsw - 2e-12)) / 4e-12, 0, 1)
            vd = np.where(m, prev + (s * swing - prev) * ramp, vd)
        cols[f"outp_{x}"] = vcc - swing / 2 + vd / 2
        cols[f"outn_{x}"] = vcc - swing / 2 - vd / 2
    cols["vvcc_a"] = np.full(n, -2.6e-3)
    cols["vvdd_a"] = np.full(n, -1e-6)
    cols["vcc_a"] = np.full(n, vcc)
    cols["vbt"] = np.full(n, 0.9)
    for k, v in (("inp_a", 2.2), ("inn_a", 2.2), ("xs_a.mop", 2.4), ("xs_a.mon", 2.4), ("thn_a", 1.35),
                 ("thp_a", 1.35), ("xs_a.lat_m", 1.8), ("xs_a.tail_ma", 0.75), ("xs_a.tail_mb", 0.75),
                 ("xs_a.s_in", 1.7), ("xs_a.s_lat", 1.6), ("xs_a.tail_s", 0.72), ("xs_a.etail_ma", 0.11),
                 ("xs_a.etail_mb", 0.11), ("xs_a.etail_s", 0.11)):
            cols[k] = np.full(n, v)
    a = np.column_stack([t] + [cols[name[2:-1]] for name in RUN2_VECS] + [cols[nm] for nm in TDAC_NODES])
    return a


def selftest():
    """Known answers for the measurement functions; bad input must raise."""
    # crossings: a 1 GHz sine crosses zero rising at 0, 1 ns, falling at 0.5 ns
    t = np.linspace(-0.2e-9, 1.3e-9, 3001)
    y = np.sin(2 * np.pi * 1e9 * t)
    up = crossings(t, y, 0.1e-9, 1.2e-9, +1)
    dn = crossings(t, y, 0.1e-9, 1.2e-9, -1)
    assert len(up) == 1 and abs(up[0] - 1e-9) < 1e-13, up
    assert len(dn) == 1 and abs(dn[0] - 0.5e-9) < 1e-13, dn     # a swapped edge would give 1 ns
    assert abs(first_crossing(t, y, 0.4e-9, 1.2e-9) - 0.5e-9) < 1e-13
    for bad in (lambda: first_crossing(t, y, 0.55e-9, 0.95e-9),      # none in the window
                lambda: value_at(t, y, 2e-9),                         # outside the record
                lambda: crossings(t, y[:-1], 0, 1e-9)):               # garbled input
        try:
            bad()
        except FigureError:
            continue
        raise AssertionError("accepted a bad input")
    # threshold from an up/down ramp with a lag: vd = 0.15 * (vin(t - 2 ns) - thr)
    tt = np.linspace(0, 41e-9, 8201)
    vin = np.interp(tt, [0, 1e-9, 21e-9, 41e-9], [-0.06, -0.06, 0.06, -0.06])
    thr_true = 0.0123
    vd = 0.15 * (np.interp(tt - 2e-9, tt, vin) - thr_true)
    thr, lag = threshold_from_ramp(tt, vin, vd, 1e-9, 21e-9)
    assert abs(thr - thr_true) < 1e-5, thr                             # the lag cancels in the mean
    assert abs(lag + 0.012) < 2e-4, lag                                # 6 mV/ns x 2 ns, down below up
    # sensitivity: pattern from large to small; a miss at +-2 mV on either slicer gives 5 mV
    ods = OVERDRIVES_MV
    ok = [True] * len(ods)
    assert sensitivity(ok, ok, ods) == 1
    for which in ("a", "b"):
        oka, okb = list(ok), list(ok)
        (oka if which == "a" else okb)[ods.index(-2)] = False
        assert sensitivity(oka, okb, ods) == 5, which
    nok = list(ok)
    nok[ods.index(-300)] = False
    for bad in (lambda: sensitivity(nok, ok, ods), lambda: sensitivity(ok, ok, [10, -10, 300, -300])):
        try:
            bad()
        except FigureError:
            continue
        raise AssertionError("sensitivity accepted a bad input")
    # decisions: sign and magnitude both needed
    td = np.array([0.0, 1e-9])
    vdd_ = np.array([0.2, 0.2])
    tck = [0.0, 0.0]
    assert decisions(td, vdd_, tck, [10, -10], 0.19) == [True, False]
    assert decisions(td, vdd_, tck, [10, -10], 0.21) == [False, False]
    # the whole run-2 analysis on a synthetic table: 10 ps clock to output, 250 mV swing
    figs, errs = figures_run2(synthetic_run2(), 0.0, 0.19, 1.2)
    assert not errs, errs
    assert abs(figs["tclkq_ps"] - 10.0) < 0.3 and abs(figs["tclkq_10mv_ps"] - 10.0) < 0.3, figs
    assert abs(figs["tckbuf_ps"] - 12.0) < 0.3, figs                   # a factor of 2 would show here
    assert abs(figs["swing_mv"] - 250.0) < 1 and figs["sens_mv"] == 1, figs
    assert abs(figs["out_high_drop_mv"]) < 1 and abs(figs["out_low_drop_mv"] - 250) < 1, figs
    assert abs(figs["ivcc_ma"] - 2.6) < 1e-6, figs
    figs, errs = figures_run2(synthetic_run2(wrong=[("b", OVERDRIVES_MV.index(2))]), 0.0, 0.19, 1.2)
    assert figs["sens_mv"] == 5 and not errs, (figs, errs)
    figs, errs = figures_run2(synthetic_run2(wrong=[("a", OVERDRIVES_MV.index(10))]), 0.0, 0.19, 1.2)
    assert figs["sens_mv"] == 300 and any("tclkq_10mv_ps" in e for e in errs), (figs, errs)
    # device limits: a forward-biased slave input pair (mop above outn by 0.3 V) must be the worst
    a = synthetic_run2()
    names = [n[2:-1] for n in RUN2_VECS]
    a[:, 1 + names.index("xs_a.mop")] = 2.9
    figs, _ = figures_run2(a, 0.0, 0.19, 1.2)
    assert figs["vbc_max_v"] > 0.6, figs
    print("selftest passed")


if __name__ == "__main__":
    sys.exit(main())
