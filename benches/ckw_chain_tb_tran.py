#!/usr/bin/env python3
"""ckw_chain_tb_tran: the top's 1.25 GHz clock chain from a power-up, down to the word clock ckw.

Shows that the slice's CMOS clocks start from the supplies' ramp as in the lane (benches/lane.py): every
bench source ramps from 0 V over the lane's ramp (1 ns; 2 ns at fast), no node is held, no operating point
of the live chain is solved, and the bias comes from spice/bias.sp. The chain, as spice/lavrel_rx.py
builds it:
  a bench 2.5 GHz clock at L2 (sine pair, 250 mV per side, riding on vcc - 0.85 V - 125 mV ramped with
  the supplies, through 50 ohm per side, in place of xckb_25e) -> div2 #2 (div2i) -> c125 -> xckb_125a
  and xckb_125b (ckbuf, m_pd of spice/lavrel_rx.py) -> k125a and k125b, each with its fan-out of the top:
  the second-level dmx12 (eight on k125a, six on k125b; data held at L1 by bench sources), the two clock
  cml2cmos of the net and the net's estimated wire load (cap_cmim, as spice/lavrel_rx.py) -> the four
  clock cml2cmos (xc2c_ck0..3, as the top's) -> ck125_0..3, each into the ck inputs of its seven
  cmos_dmx14 (28 in all, d tied low) -> cmos_ckdiv on ck125_0 -> ckw, into the ckw inputs of the 28
  cmos_dmx14 and the lane's bench load (20 fF; each q output 5 fF, as the lane).
Bias loads of the rest of the slice (bench loads, as benches/bias_tb_start.sp): vbt carries 1300 tail
units less the chain's own (collectors ramped to 1.5 V); vbn the nine tdacs at code 64 (the lane's largest
DAC gate load, about 60 pF).
Run: signoff sim signoff/lavrel.toml ckw_chain_tb_tran --corner typ  (a command bench: this script writes its
deck into $SIGNOFF_DIR, including $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice on one thread and exits
non-zero if the simulation fails or a figure cannot be formed).
Largest time step: the lane's (4 ps at every corner, then 3 ps; benches/lane.py LANE_TMAX), with the lane's
KLU option; a run that stops with 'timestep too small' is run again at the next smaller step of the lane's.
Figures (name = number):
  ckw_edges      rising edges of ckw after T_CHECK (10.5 ns, the lane's old first compared word; the lane
                 now compares from 13.7 ns)
  ckw_first_ns   first rising edge of ckw after the ramp's end (ns)
  ckw_period_ps  mean period of ckw's rising edges after T_CHECK
  ck125_edges_min  fewest rising edges of ck125_0..3 after T_CHECK
  ck125_duty_min_pct, ck125_duty_max_pct  duty cycles of ck125_0..3 over the whole periods after T_CHECK
  vce_max_v      largest VCE of the four clock cml2cmos's npn13G2 after T_LIMITS (pair, tail, followers)
  vbc_fwd_max_mv largest forward base-collector bias of the same devices after T_LIMITS
  vbn_end_v, vbt_end_v  the bias lines at the end
  chain_tmax_ps  the largest time step that ran; chain_cpu_s  ngspice's CPU time
"""
import os
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "spice"))
import spice_run as sr          # noqa: E402
import lavrel_rx                # noqa: E402  (the top's clock buffers, converters and wire loads)
import lane                     # noqa: E402  (the lane's ramp, time steps and options)

F_CK25 = 2.5e9
L2_HIGH_DROP = 0.85             # L2 high below vcc: one VBE (as benches/ckbuf_tb_tran.sp)
L2_SWING = 0.25                 # per side
L1_SWING = 0.25                 # the dmx12 data inputs held at L1 (vcc and vcc - 0.25 V)
R_SRC = 50.0
T_STOP = 16.9e-9                # the lane cut of docs/failures.md (cml2cmos, attempt 2): 16.9 ns
T_CHECK = 10.5e-9               # ckw edges counted after this
T_LIMITS = 6.0e-9               # device limits read after this (the bias within some 1 % at every corner)
N_TAIL_LANE = 1300              # tail units on vbt in the lane (benches/bias_tb_start.sp)
# tail units of the chain itself on vbt: div2i 5 + 5 + 2 + 2 (latches, followers), two ckbufs
# (8 + 2 + 2 + m_pd), fourteen dmx12 at n_latch 1 (5 each), four cml2cmos (1 each)
N_CK_CONV = lavrel_rx.N_CK_CONV
N_DMX14 = 28


def chain_tail_units():
    m = lavrel_rx.CKBUF_M_PD
    return 14 + (12 + m["125a"]) + (12 + m["125b"]) + 14 * 5 * lavrel_rx.DMX12_N_LATCH_L2 + N_CK_CONV


def deck(c, tmax, t_ramp):
    vcc, vdd = c["vcc"], c["vdd"]
    r = lane.ramp
    o = ["* ckw_chain_tb_tran: the 1.25 GHz clock chain to ckw from a power-up (see benches/ckw_chain_tb_tran.py)\n",
         sr.includes(c), lane.OPTIONS, lane.LANE_OPTIONS]
    o.append(f"vvcc vcca 0 {r(vcc, t_ramp)}\nvvdd vdda 0 {r(vdd, t_ramp)}\n"
             f"vviref virs 0 {r(vcc, t_ramp)}\niiref virs iref {r(lane.IREF, t_ramp)}\nriref virs iref 10meg\n")
    o.append("xbias iref vbt vbn vcca vdda 0 vbp bias\n")
    # the rest of the slice's bias loads
    n_rest = N_TAIL_LANE - chain_tail_units()
    o.append(f"* bench loads of the rest of the slice on the bias lines: {n_rest} tail units on vbt, nine tdacs on vbn\n")
    o.append(f"vcoll coll 0 {r(1.5, t_ramp)}\n"
             f"xqrest coll vbt rest_e 0 npn13G2 Nx=1 m={n_rest}\n"
             f"xrrest rest_e 0 0 rppd w=1u l=4u b=0 m={n_rest}\n"
             f"vthr thr 0 {r(1.2, t_ramp)}\nvhi hi 0 {r(vdd, t_ramp)}\n")
    for k in range(9):
        o.append(f"xtd{k} 0 0 0 0 0 0 hi thr thr vbn vdda 0 tdac\n")
    # the bench 2.5 GHz clock at L2, ramped with the supplies, sine from t = 0 (as the lane's I/Q)
    cm = vcc - L2_HIGH_DROP - L2_SWING / 2
    for side, a in (("p", L2_SWING / 2), ("n", -L2_SWING / 2)):
        o.append(f"vk25{side}cm k25c{side} 0 {r(cm, t_ramp)}\n"
                 f"vk25{side} k25s{side} k25c{side} sin(0 {a} {F_CK25:.4e} 0 0 0)\n"
                 f"rk25{side} k25s{side} k25e_{side} {R_SRC}\n")
    # the dmx12 data inputs held at L1
    o.append(f"vdlp dlp 0 {r(vcc, t_ramp)}\nvdln dln 0 {r(vcc - L1_SWING, t_ramp)}\n")
    # the chain as the top builds it
    top = lavrel_rx.text()
    keep = []
    for name, nodes, cell in lavrel_rx.instances(top):
        line = next(ln for ln in top.splitlines() if ln.startswith(name + " "))
        if name in ("xdiv2", "xckb_125a", "xckb_125b", "xckdiv") or name.startswith("xc2c_ck"):
            keep.append(line)
        elif name.startswith("xdm2_"):
            w = line.split()
            w[1], w[2] = "dlp", "dln"          # data held at L1
            keep.append(" ".join(w))
        elif name.startswith("xdmx14_"):
            w = line.split()
            w[1] = "vss"                       # d tied low
            keep.append(" ".join(w))
        elif name.startswith(("xcw_k125a", "xcw_k125b")):
            keep.append(line)
    o.append("* the chain, as spice/lavrel_rx.py writes it (its lines, the dmx12 data and the cmos_dmx14 d "
             "inputs tied)\n")
    o.append(".subckt ckw_chain k25e_p k25e_n dlp dln ckw " + " ".join(f"q{i}" for i in range(112)) +
             " vbt vbn vcc vdd vss\n")
    o.append("\n".join(keep) + "\n.ends ckw_chain\n")
    o.append("xch k25e_p k25e_n dlp dln ckw " + " ".join(f"q{i}" for i in range(112)) + " vbt vbn vcca vdda 0 ckw_chain\n")
    o.append("".join(f"cq{i} q{i} 0 5f\n" for i in range(112)) + "cckw ckw 0 20f\n")
    # device limits of the clock converters
    vce, vbc = [], []
    for k in range(N_CK_CONV):
        x = f"xch.xc2c_ck{k}"
        kb = "k125a" if k % 2 == 0 else "k125b"
        inp, inn = f"xch.{kb}_p", f"xch.{kb}_n"
        vce += [f"v({x}.c1n)-v({x}.tail1)", f"v({x}.c1p)-v({x}.tail1)", f"v({x}.tailc)-v({x}.etail)",
                f"v({x}.ctop)-v({x}.e2p)", f"v({x}.ctop)-v({x}.e2n)"]
        vbc += [f"v({inp})-v({x}.c1n)", f"v({inn})-v({x}.c1p)", f"v(vbt)-v({x}.tailc)",
                f"v({x}.c1p)-v({x}.ctop)", f"v({x}.c1n)-v({x}.ctop)"]
    cols = (["v(ckw)"] + [f"v(xch.ck125_{k})" for k in range(N_CK_CONV)] + ["v(vbn)", "v(vbt)"] + vce + vbc)
    o.append(".save all\n.control\nset wr_singlescale\nset wr_vecnames\n"
             f"tran {tmax:.3e} {T_STOP:.4e} 0 {tmax:.3e}\n"
             f"linearize\nwrdata chain_waves.txt {' '.join(cols)}\nrusage all\n.endc\n.end\n")
    return "".join(o), len(vce), len(vbc)


def rising(t, v, lvl):
    a = v > lvl
    i = np.nonzero(~a[:-1] & a[1:])[0]
    return t[i] + (lvl - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def falling(t, v, lvl):
    return rising(t, -v, -lvl)


def main():
    c = sr.corner()
    t_ramp = lane.LANE_RAMP_BY_CORNER.get(c["name"], lane.T_RAMP)
    steps = lane.LANE_TMAX_BY_CORNER.get(c["name"], lane.LANE_TMAX)
    log = None
    for tmax in steps:
        text, nvce, nvbc = deck(c, tmax, t_ramp)
        try:
            log = sr.run(c["dir"], "ckw_chain", text)
            break
        except sr.SimError as e:
            if "timestep too small" not in str(e) or tmax == steps[-1]:
                raise
            sr.keep_log(c["dir"], "ckw_chain", f"{tmax * 1e12:.0f}ps")
    ncol = 1 + N_CK_CONV + 2 + nvce + nvbc
    a = sr.read_wrdata(os.path.join(c["dir"], "chain_waves.txt"), ncol)
    t = a[:, 0]
    vdd = c["vdd"]
    ckw = a[:, 1]
    e = rising(t, ckw, vdd / 2)
    late = e[e > T_CHECK]
    print(f"ckw_edges = {len(late)}")
    after = e[e > t_ramp]
    print(f"ckw_first_ns = {after[0] * 1e9:.3f}" if len(after) else "ckw_first_ns = 0")
    if len(late) >= 2:
        print(f"ckw_period_ps = {np.mean(np.diff(late)) * 1e12:.1f}")
    edges, duty = [], []
    for k in range(N_CK_CONV):
        v = a[:, 2 + k]
        r_ = rising(t, v, vdd / 2)
        f_ = falling(t, v, vdd / 2)
        r_ = r_[r_ > T_CHECK]
        edges.append(len(r_))
        for i in range(len(r_) - 1):
            fl = f_[(f_ > r_[i]) & (f_ < r_[i + 1])]
            if len(fl) == 1:
                duty.append(100 * (fl[0] - r_[i]) / (r_[i + 1] - r_[i]))
    print(f"ck125_edges_min = {min(edges)}")
    if duty:
        print(f"ck125_duty_min_pct = {min(duty):.2f}")
        print(f"ck125_duty_max_pct = {max(duty):.2f}")
    m = t > T_LIMITS
    b = 2 + N_CK_CONV + 2
    print(f"vce_max_v = {a[m, b:b + nvce].max():.4f}")
    print(f"vbc_fwd_max_mv = {1e3 * a[m, b + nvce:b + nvce + nvbc].max():.1f}")
    print(f"vbn_end_v = {a[-1, 2 + N_CK_CONV]:.4f}")
    print(f"vbt_end_v = {a[-1, 3 + N_CK_CONV]:.4f}")
    print(f"chain_tmax_ps = {tmax * 1e12:.1f}")
    cpu = [ln for ln in log.splitlines() if ln.strip().lower().startswith("total analysis time")]
    if cpu:
        print(f"chain_cpu_s = {float(cpu[-1].split('=')[1].split()[0]):.1f}")
    if len(late) < 2:
        sys.exit(f"ckw_chain_tb_tran: only {len(late)} ckw edges after {T_CHECK * 1e9:.1f} ns")


if __name__ == "__main__":
    main()
