#!/usr/bin/env python3
"""frontend_tail_ac: the front end's slow tail taken apart, channel against CTLE, from one AC run.

The circuit is the lane's front-end AC (benches/lane.py, frontend_ac): the bench transmitter's 50 ohm
and 200 fF a side, 100 nF coupling, the channel, term and CTLE loaded by the nine slicers, bias from
iref, one copy per boost. The AC runs on a fine grid, f0 = 1 / (1024 UI) to 40 GHz (4096 points), so that
a tail of some 50 UI is neither folded nor cut, and writes the pads and the CTLE outputs. Three responses
per boost are turned into 1 UI pulses (a 25 ps ramp at each edge, as the bench transmitter's) and read
with benches/frontend_tail.py (pulse_figures: cursor, first post-cursor, tail sum over UI 2..50, tail
time constant over UI 8..30):
    chan   pads over the open-circuit source: the channel with the term and the CTLE's input as its load
    ctle   CTLE outputs over the pads: the CTLE alone, driven by the pads' voltage
    fe     CTLE outputs over the source: the front end (what fe.par of the model tabulates)
Each is run twice: as the netlist stands (nom), and with the self-heating of the CTLE's input pair off
(selft=0 on xqin_p, xqin_n; an analysis variant, not the circuit: npn13G2's thermal network, rth cth about
5 ns at Nx=2, makes the only doublet of the CTLE below 300 MHz). Printed, for tag in chan, ctle, fe,
fe_noheat, ctle_noheat and boost b: <tag>_cursor_mv_b<b>, <tag>_post1_pct_b<b>, <tag>_tail_sum_pct_b<b>,
<tag>_tail_tau_ui_b<b> (a tail whose taps of UI 8..30 change sign has no time constant: said in a
comment line, no figure), and the gain of chan, ctle, fe and ctle_noheat at 30, 166, 322, 500 and 1000
MHz (the nearest grid point) over its gain at the grid's first point, 9.8 MHz (<tag>_lf_db_<MHz>_b<b>). --doublet FZ_MHZ,STEP_DB multiplies the front end's response by an ideal
low-frequency doublet (a zero at FZ and a pole STEP_DB above it, the gain above the pole kept) and prints
fe_doublet_* figures: an estimate of what a CTLE zero-pole pair there would do, not a circuit.

Input: the run folder that `signoff sim signoff/lavrel.toml ctle_tb_ac --corner C` leaves
(build/signoff/lavrel.sim.ctle_tb_ac/spec/ctle_tb_ac/C): the corner's header (its run.sp up to
`.include cells.spice`) and its leaf blocks (cells.spice, the schematic with estimated wire loads).
Run:  python3 benches/frontend_tail_ac.py build/signoff/lavrel.sim.ctle_tb_ac/spec/ctle_tb_ac/typ
Each ngspice run uses one thread, one run at a time (some 50 CPU s each); output under build/frontend_tail_ac/.
"""
import argparse
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import frontend_tail as ft      # noqa: E402
import lane                     # noqa: E402
import spice_run as sr          # noqa: E402
from slicer_threshold import CK_HI_BELOW  # noqa: E402  (the slicer clock level)
import txgen                    # noqa: E402

UI = txgen.UI
PER_UI = 1024                   # the AC grid's period, UI: f0 = 9.77 MHz
N_HARM = 4096                   # harmonics up to 40 GHz
PPU = 64                        # points per UI of the step (the model's grid)
NO_HEAT = ("qin_p", "qin_n")    # the CTLE's input pair: self-heating off in the analysis variant
LF_MHZ = (30, 166, 322, 500, 1000)   # low-frequency gain points, read against the grid's first (9.8 MHz)


def corner_from_run(run):
    """(corner dict, header text, netlist text) from a ctle_tb_ac run folder of signoff sim."""
    deck = os.path.join(run, "run.sp")
    cells = os.path.join(run, "cells.spice")
    for p in (deck, cells):
        if not os.path.isfile(p):
            raise sr.SimError(f"missing {p}: run signoff sim signoff/lavrel.toml ctle_tb_ac first")
    text = open(deck).read()
    cut = re.search(r"(?m)^\.include\s+cells\.spice\s*$", text)
    if not cut:
        raise sr.SimError(f"{deck}: no `.include cells.spice` line ends the corner's header")
    header = text[:cut.start()]
    c = {"name": os.path.basename(os.path.normpath(run))}
    for key in ("vcc", "vdd"):
        m = re.findall(rf"(?m)^\.param\s+{key}\s*=\s*(\S+)\s*$", header)
        if len(m) != 1:
            raise sr.SimError(f"{deck}: .param {key} appears {len(m)} times in the header")
        c[key] = float(m[0])
    return c, header, open(cells).read()


def without_heat(netlist, devices=NO_HEAT):
    """The netlist with selft=0 on the named npn13G2 instances of subcircuit ctle (each must appear once)."""
    m = re.search(r"(?ms)^\.subckt\s+ctle\s.*?^\.ends\s+ctle\b", netlist)
    if not m:
        raise sr.SimError("no subcircuit ctle in the netlist")
    sub = m.group(0)
    for dev in devices:
        sub, n = re.subn(rf"(?m)^(x{dev}\s.*\bnpn13G2\b.*)$", r"\1 selft=0", sub)
        if n != 1:
            raise sr.SimError(f"ctle: instance x{dev} of npn13G2 found {n} times")
    return netlist[:m.start()] + sub + netlist[m.end():]


def run_ac(c, folder, header, netlist):
    """{'f', 'pad', 'out'}: the front end's AC (one copy per boost) on the fine grid."""
    os.makedirs(folder, exist_ok=True)
    c = dict(c, header=os.path.join(folder, "header.sp"), netlist=os.path.join(folder, "cells.spice"))
    open(c["header"], "w").write(header)
    open(c["netlist"], "w").write(netlist)
    f0 = 1.0 / (PER_UI * UI)
    lines = []
    for b in range(4):
        vb = [c["vdd"] if (b >> k) & 1 else 0.0 for k in range(2)]
        lines.append(f"vtxp{b} txsp{b} 0 dc 0 ac 0.5\nvtxn{b} txsn{b} 0 dc 0 ac 0.5 180\n"
                     f"rtxp{b} txsp{b} txop{b} {lane.R_SRC}\nrtxn{b} txsn{b} txon{b} {lane.R_SRC}\n"
                     f"ctxpadp{b} txop{b} 0 {lane.C_TX_PAD}\nctxpadn{b} txon{b} 0 {lane.C_TX_PAD}\n"
                     f"cacp{b} txop{b} chip{b} {lane.C_AC}\ncacn{b} txon{b} chin{b} {lane.C_AC}\n"
                     f"xchan{b} chip{b} chin{b} padp{b} padn{b} 0 channel\n"
                     f"xterm{b} padp{b} padn{b} vcca 0 term\n"
                     f"xctle{b} padp{b} padn{b} fep{b} fen{b} bb{b}0 bb{b}1 vbt{b} vcca vdda 0 ctle\n"
                     f"xbias{b} iref{b} vbt{b} vbn{b} vcca vdda 0 vbp{b} bias\n"
                     f"iiref{b} virs iref{b} {lane.IREF}\nriref{b} virs iref{b} 10meg\n"
                     f"vbb{b}0 bb{b}0 0 {vb[0]}\nvbb{b}1 bb{b}1 0 {vb[1]}\n" +
                     lane.frontend_load(str(b), f"fep{b}", f"fen{b}", "ckst_p", "ckst_n"))
    outs = " ".join(f"real(v(padp{b})-v(padn{b})) imag(v(padp{b})-v(padn{b})) "
                    f"real(v(fep{b})-v(fen{b})) imag(v(fep{b})-v(fen{b}))" for b in range(4))
    out = os.path.join(folder, "fe_ac.txt")

    def run_with(solver):
        if os.path.exists(out):
            os.remove(out)          # no output of a failed run may stand in for this one
        deck = ("* front end AC on a fine grid: pads and CTLE outputs, one copy per boost\n" +
                sr.includes(c, ("channel/channel.sp",)) + lane.OPTIONS + solver + lane.supplies(c) +
                f"vckp ckst_p 0 {c['vcc'] - CK_HI_BELOW:.4f}\nvckn ckst_n 0 {c['vcc'] - CK_HI_BELOW - 0.25:.4f}\n" + "".join(lines) +
                ".control\nset wr_singlescale\nset wr_vecnames\n"
                f"ac lin {N_HARM} {f0:.6e} {N_HARM * f0:.6e}\n"
                f"wrdata fe_ac.txt {outs}\n.endc\n.end\n")
        return sr.run(folder, "frontend_tail_ac", deck)
    lane.klu_first(folder, "frontend_tail_ac", run_with)
    a = sr.read_wrdata(out, 16)
    f = a[:, 0]
    if len(f) != N_HARM or not np.allclose(f, f0 * np.arange(1, N_HARM + 1), rtol=1e-6, atol=0):
        raise sr.SimError(f"{out}: the AC points are not the {N_HARM} harmonics of 1/({PER_UI} UI)")
    pad = np.stack([a[:, 1 + 4 * b] + 1j * a[:, 2 + 4 * b] for b in range(4)])
    vout = np.stack([a[:, 3 + 4 * b] + 1j * a[:, 4 + 4 * b] for b in range(4)])
    return {"f": f, "pad": pad, "out": vout}


def step_of(f, h):
    """Step response (a 25 ps ramp centred on t = 0) at UI/64 over one period of the grid, from the AC
    response h at the harmonics f; the DC term leaves the step flat over the period's second half
    (as model_params.step_table does on its 127 UI grid)."""
    n = PER_UI * PPU
    ramp = np.sinc(f * txgen.TR_FULL)

    def of(h0):
        H = np.zeros(n // 2 + 1, dtype=complex)
        H[1:len(f) + 1] = h * ramp
        H[0] = h0
        # from one UI before the edge, so that the response to the ramp's first half (t < 0) counts
        return np.cumsum(np.roll(np.fft.irfft(H, n), PPU))
    s = of(h[0].real)
    a, b = n // 2, n - PPU
    slope = np.polyfit(np.arange(a, b), s[a:b], 1)[0]
    s = of(h[0].real - slope * n)
    early = np.max(np.abs(s[:PPU // 2]))            # 1 to 0.5 UI before the edge: nothing yet (the
    if early > 1e-2 * abs(s[a:b].mean()):           # grid's end at 40 GHz rings by some 0.2 %)
        raise sr.SimError(f"step: {early:.3g} before the edge (the grid folds a tail)")
    return s[PPU:n // 2]


def doublet(f, fz, step_db):
    """An ideal zero at fz and pole at fz x step, the gain above the pole kept (DC lowered by step)."""
    g = 10 ** (step_db / 20)
    return (1 + 1j * f / fz) / (1 + 1j * f / (fz * g)) / g


def figures(tag, f, h, out):
    for b in range(4):
        try:
            r = ft.pulse_figures(step_of(f, h[b]), UI / PPU)
            tau = r["tail_tau_ui"]
        except ft.TailError as e:
            if "tap" not in str(e):
                raise
            r = ft.pulse_figures(step_of(f, h[b]), UI / PPU, fit_ui=None)
            tau = None
            out.append(f"# {tag}_tail_tau_ui_b{b}: none ({e})")
        out.append(f"{tag}_cursor_mv_b{b} = {r['cursor'] * 1e3:.2f}")
        out.append(f"{tag}_post1_pct_b{b} = {r['post1'] * 100:.2f}")
        out.append(f"{tag}_tail_sum_pct_b{b} = {r['tail_sum'] * 100:.2f}")
        if tau is not None:
            out.append(f"{tag}_tail_tau_ui_b{b} = {tau:.2f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("run", help="a ctle_tb_ac run folder of signoff sim (one corner)")
    ap.add_argument("--out", default=None, help="work folder (default build/frontend_tail_ac/CORNER)")
    ap.add_argument("--doublet", default=None, help="FZ_MHZ,STEP_DB: an ideal low-frequency doublet")
    args = ap.parse_args(argv)
    try:
        c, header, netlist = corner_from_run(args.run)
        folder = os.path.abspath(args.out or os.path.join(ROOT, "build", "frontend_tail_ac", c["name"]))
        nom = run_ac(c, os.path.join(folder, "nom"), header, netlist)
        cold = run_ac(c, os.path.join(folder, "noheat"), header, without_heat(netlist))
        f = nom["f"]
        lines = [f"# frontend_tail_ac {c['name']}: {header.splitlines()[0].lstrip('* ')}; schematic"]
        figures("chan", f, nom["pad"], lines)
        figures("ctle", f, nom["out"] / nom["pad"], lines)
        figures("fe", f, nom["out"], lines)
        figures("ctle_noheat", f, cold["out"] / cold["pad"], lines)
        figures("fe_noheat", f, cold["out"], lines)
        if args.doublet:
            fz_mhz, step_db = (float(x) for x in args.doublet.split(","))
            figures("fe_doublet", f, nom["out"] * doublet(f, fz_mhz * 1e6, step_db), lines)
        for b in range(4):
            for tag, h in (("chan", nom["pad"][b]), ("ctle", nom["out"][b] / nom["pad"][b]),
                           ("fe", nom["out"][b]), ("ctle_noheat", cold["out"][b] / cold["pad"][b])):
                g = np.abs(h)
                for mhz in LF_MHZ:
                    i = int(np.argmin(np.abs(f - mhz * 1e6)))
                    lines.append(f"{tag}_lf_db_{mhz}_b{b} = {20 * np.log10(g[i] / g[0]):.3f}")
        print("\n".join(lines))
    except (sr.SimError, ft.TailError) as e:
        print(f"frontend_tail_ac: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
