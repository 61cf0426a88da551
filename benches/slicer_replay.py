#!/usr/bin/env python3
"""Replay of a lane run's slicer-input wave and even data clock into slicers e0, e1, e2 (a debug bench).

What it shows: whether the even data slicers, at the lane's threshold codes and with their outputs loaded
by the even gray decoder (as in the lane), hold their decisions until the first dmx12 samples them
(READ_PS after each rising crossing of the data clock). The input is the lane's v(fep) - v(fen) (written
by a debug copy of benches/lane.py: lane_fe.txt) on the ctle's common mode; the clock is the lane's
ckde_p/ckde_n (lane_dbg.txt), both as PWL sources; vbt and vbn are held at the lane's values.
Each decision is compared with the symbol sampled: the PAM4 level of the input at the clock's crossing,
classified by the lane's eye thresholds (EYE_MV). A hold flip is a decision that is right at
EARLY_PS and wrong at READ_PS.

Not a sign-off bench: it needs the files of a lane run, named on the command line.
    python3 benches/slicer_replay.py LANE_DIR OUT_DIR [--slicer FILE] [--corner typ] [--t0 NS --t1 NS]
LANE_DIR holds lane_fe.txt and lane_dbg.txt; OUT_DIR gets the deck, its log and the waves.
--odd replays the odd slicers o0, o1, o2 instead (their codes, ckdo with ckp and ckn swapped, as in the
lane); the instances and printed names stay e0, e1, e2.
"""
import argparse
import bisect
import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CODES = {"e0": 6, "e1": 66, "e2": 120}   # the lane's codes at typ (its command.log, code_th_*)
CODES_ODD = {"o0": 8, "o1": 63, "o2": 121}
VBT = 0.8977                              # V: lane_vbt_v of that run
VBN = 0.5598                              # V: lane_vbn_v of that run
VCM_BELOW_VCC = 0.30                      # V: the ctle's output common mode at typ (its header)
EYE_MV = (-218.97, 5.22, 220.43)          # mV: the lane's eye thresholds (eye_threshold_mv_0..2)
READ_PS = 130.0                           # ps after the clock's rising crossing: the first dmx12 sample
EARLY_PS = 80.0                           # ps: the earlier read, before the clock turns
LEAD_NS = 1.0                             # ns of wave replayed before the first compared decision
TMAX_PS = 2.0                             # ps: largest time step


def read_cols(path, t0, t1):
    rows = []
    with open(path) as f:
        f.readline()
        for line in f:
            p = line.split()
            t = float(p[0])
            if t < t0:
                continue
            if t > t1:
                break
            rows.append([float(x) for x in p])
    return rows


def pwl(ts, vs, tshift):
    pts = []
    last = None
    for t, v in zip(ts, vs):
        tt = t - tshift
        if last is not None and tt <= last:
            continue
        pts.append(f"{tt:.6e} {v:.6f}")
        last = tt
    return "pwl(" + " ".join(pts) + ")"


def pdk_root():
    """$PDK_ROOT, the folder of the process kits; the replay cannot run without it."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("slicer_replay: PDK_ROOT is not set")
    return pdk


def header(corner):
    pdk = pdk_root()
    m = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/models"
    c = {"typ": ("mos_tt", "res_typ", "cap_typ", "hbt_typ", 27, 2.5, 1.2),
         "slow": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", 110, 2.375, 1.14),
         "slow_cold": ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", -20, 2.375, 1.14),
         "fast": ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", -20, 2.625, 1.26)}[corner]
    return (f".lib {m}/cornerMOSlv.lib {c[0]}\n.lib {m}/cornerRES.lib {c[1]}\n"
            f".lib {m}/cornerCAP.lib {c[2]}\n.lib {m}/cornerHBT.lib {c[3]}\n"
            f".temp {c[4]}\n.param vcc={c[5]}\n.param vdd={c[6]}\n"), c[5], c[6]


def crossings(ts, a, b, t0, t1):
    out = []
    for i in range(1, len(ts)):
        d0, d1 = a[i - 1] - b[i - 1], a[i] - b[i]
        if d0 < 0 <= d1:
            t = ts[i - 1] + (ts[i] - ts[i - 1]) * (-d0) / (d1 - d0)
            if t0 <= t <= t1:
                out.append(t)
    return out


def interp(ts, vs, t):
    i = bisect.bisect_left(ts, t)
    i = min(max(i, 1), len(ts) - 1)
    f = (t - ts[i - 1]) / (ts[i] - ts[i - 1])
    return vs[i - 1] + f * (vs[i] - vs[i - 1])


def level(mv):
    return sum(1 for e in EYE_MV if mv > e)   # 0..3 for -3, -1, +1, +3


def main():
    ap = argparse.ArgumentParser()
    ap.add_argument("lane_dir")
    ap.add_argument("out_dir")
    ap.add_argument("--slicer", default=os.path.join(ROOT, "spice", "slicer.sp"))
    ap.add_argument("--corner", default="typ")
    ap.add_argument("--t0", type=float, default=24.6)
    ap.add_argument("--t1", type=float, default=30.4)
    ap.add_argument("--save", default="", help="extra vectors to write (space separated)")
    ap.add_argument("--odd", action="store_true", help="the odd slicers o0, o1, o2 on ckdo (swapped)")
    a = ap.parse_args()
    t0, t1 = a.t0 * 1e-9, a.t1 * 1e-9
    ts0 = t0 - LEAD_NS * 1e-9
    fe = read_cols(os.path.join(a.lane_dir, "lane_fe.txt"), ts0 - 50e-12, t1 + 300e-12)
    ck = read_cols(os.path.join(a.lane_dir, "lane_dbg.txt"), ts0 - 50e-12, t1 + 300e-12)
    hdr, vcc, vdd = header(a.corner)
    vcm = vcc - VCM_BELOW_VCC
    tf = [r[0] for r in fe]
    tc = [r[0] for r in ck]
    os.makedirs(a.out_dir, exist_ok=True)
    d = []
    d.append("* slicer replay: the lane's slicer-input wave and even data clock into e0, e1, e2\n")
    d.append(hdr)
    for f in (a.slicer, os.path.join(ROOT, "spice", "tdac.sp"), os.path.join(ROOT, "spice", "gray.sp")):
        d.append(f".include '{f}'\n")
    d.append(".options abstol=1e-10\n")
    d.append(f"vvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}\nvvss vss 0 0\n")
    d.append(f"vvbt vbt 0 {VBT}\nvvbn vbn 0 {VBN}\n")
    d.append(f"vfep fep 0 {pwl(tf, [vcm + r[1] / 2 for r in fe], ts0)}\n")
    d.append(f"vfen fen 0 {pwl(tf, [vcm - r[1] / 2 for r in fe], ts0)}\n")
    # the odd slicers take ckdo with ckp and ckn swapped (spice/lavrel_rx.py): their "ckde_p" is ckdo_n
    cp, cn = (4, 3) if a.odd else (1, 2)
    d.append(f"vckp ckde_p 0 {pwl(tc, [r[cp] for r in ck], ts0)}\n")
    d.append(f"vckn ckde_n 0 {pwl(tc, [r[cn] for r in ck], ts0)}\n")
    codes = CODES_ODD if a.odd else CODES
    for (s, code), e in zip(codes.items(), CODES):
        s = e                              # instance names stay xsl_e0..e2; the codes are the odd ones
        d.append(f"xsl_{s} fep fen ckde_p ckde_n t{s}_p t{s}_n th{s}p th{s}n vbt vcc vss slicer\n")
        bits = " ".join(f"th{s}_{b}" for b in range(7))
        d.append(f"xtd_{s} {bits} th{s}p th{s}n vbn vdd vss tdac\n")
        for b in range(7):
            d.append(f"vth{s}_{b} th{s}_{b} 0 {vdd if (code >> b) & 1 else 0}\n")
    d.append("xgray_e te0_p te0_n te1_p te1_n te2_p te2_n s0_p s0_n s1_p s1_n vbt vcc vss gray\n")
    tstop = t1 + 250e-12 - ts0
    vecs = ("v(ckde_p)-v(ckde_n) v(fep)-v(fen) v(te0_p)-v(te0_n) v(te1_p)-v(te1_n) v(te2_p)-v(te2_n) "
            "v(xsl_e0.mop)-v(xsl_e0.mon) v(xsl_e1.mop)-v(xsl_e1.mon) v(xsl_e2.mop)-v(xsl_e2.mon) " + a.save)
    d.append(".control\nset wr_singlescale\nset wr_vecnames\n")
    d.append(f"tran {TMAX_PS}e-12 {tstop:.4e} 0 {TMAX_PS}e-12\n")
    d.append(f"wrdata replay.txt {vecs}\nrusage all\nquit\n.endc\n.end\n")
    deck = os.path.join(a.out_dir, "replay.sp")
    with open(deck, "w") as f:
        f.write("".join(d))
    pdk = pdk_root()
    osdi = f"{pdk}/ihp-sg13g2/libs.tech/ngspice/osdi"
    with open(os.path.join(a.out_dir, ".spiceinit"), "w") as f:
        f.write("set num_threads=1\nset ng_nomodcheck\nset norefvalue\n")
        for o in ("psp103", "psp103_nqs", "r3_cmc", "mosvar"):
            f.write(f"osdi '{osdi}/{o}.osdi'\n")
    r = subprocess.run(["ngspice", "-b", "replay.sp"], cwd=a.out_dir, capture_output=True, text=True)
    with open(os.path.join(a.out_dir, "replay.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if r.returncode != 0 or not os.path.exists(os.path.join(a.out_dir, "replay.txt")):
        sys.exit("replay: ngspice failed, see replay.log")
    analyse(a.out_dir, ts0, t0, t1)


def analyse(out_dir, ts0, t0, t1):
    rows = read_cols(os.path.join(out_dir, "replay.txt"), -1, 1)
    t = [r[0] + ts0 for r in rows]
    ckd = [r[1] for r in rows]
    zero = [0.0] * len(rows)
    fed = [r[2] for r in rows]
    outs = {"e0": [r[3] for r in rows], "e1": [r[4] for r in rows], "e2": [r[5] for r in rows]}
    mas = {"e0": [r[6] for r in rows], "e1": [r[7] for r in rows], "e2": [r[8] for r in rows]}
    falls = crossings(t, zero, ckd, t0, t1 + 200e-12)
    edges = crossings(t, ckd, zero, t0, t1)
    wrong = 0
    flips = 0
    n = 0
    lines = []
    for k, tc in enumerate(edges):
        lv = level(1e3 * interp(t, fed, tc))
        for j, s in enumerate(("e0", "e1", "e2")):
            want = lv > j
            early = interp(t, outs[s], tc + EARLY_PS * 1e-12)
            late = interp(t, outs[s], tc + READ_PS * 1e-12)
            n += 1
            bad = (late > 0) != want
            flip = bad and ((early > 0) == want)
            wrong += bad
            flips += flip
            if bad:
                lines.append(f"  {s} edge {tc * 1e9:.4f} ns level {2 * lv - 3:+d} "
                             f"at {EARLY_PS:.0f} ps {1e3 * early:+.0f} mV, at {READ_PS:.0f} ps "
                             f"{1e3 * late:+.0f} mV{' (hold flip)' if flip else ''}")
    # margin: the smallest right-signed output at READ_PS, per slicer
    print("\n".join(lines))
    print(f"replay_decisions = {n}")
    print(f"replay_wrong = {wrong}")
    print(f"replay_hold_flips = {flips}")
    # hand-over margin: the master's state, signed by the right decision, where the clock falls
    # (the master turns transparent and the slave takes its hold)
    for j, s in enumerate(("e0", "e1", "e2")):
        m = []
        for tc in edges:
            lv = level(1e3 * interp(t, fed, tc))
            tf = min((x for x in falls if x > tc), default=None)
            if tf is None:
                continue
            v = interp(t, mas[s], tf)
            m.append(v if lv > j else -v)
        print(f"replay_handover_min_mv_{s} = {1e3 * min(m):.1f}")
    for j, s in enumerate(("e0", "e1", "e2")):
        m = []
        for tc in edges:
            lv = level(1e3 * interp(t, fed, tc))
            v = interp(t, outs[s], tc + READ_PS * 1e-12)
            m.append(v if lv > j else -v)
        print(f"replay_min_mv_{s} = {1e3 * min(m):.1f}")


if __name__ == "__main__":
    main()
