#!/usr/bin/env python3
"""code_pins_tb_tran: the load that each control pin of the slice puts on the logic's outputs.

Shows: the charge that each code input of a tdac (c0..c6), of a pidac (si sq wi0..5 wq0..5) and the CTLE's
boost0 and boost1 draw from their driver on a rising and on a falling edge of vdd, as an effective
capacitance C = Q / vdd (the larger of the two edges). These are the gate loads of the logic's output
ports that drive them (flow/constraint.sdc, set_load), to which the route from the logic adds its own.
Run: signoff sim signoff/lavrel.toml code_pins_tb_tran --corner typ   (also slow, slow_cold, fast)
Stimulus: each pin from its own bench source through 100 ohm, 0 to vdd, 50 ps ramps; one pin at a time,
  pin k rising at (k + 1) ns and falling 0.5 ns later, every other pin held at 0. The charge is the
  integral of the source's current over 0.45 ns from 0.05 ns before each edge.
Bias (bench parts, not the slice's bias block): vbn and the pidac's gate line from one diode-connected
  sg13_lv_nmos 2u/0.5u fed 50 uA by a bench current source (the vbn unit of spice/tdac.sp's header); the
  tdac's thp/thn and the pidac's tails at 1.2 V (a slicer's input emitters and a PI's tails sit at 1.0 to
  1.45 V); the CTLE at vcc with its inputs at 1.9 V and vbt at 0.9 V. These bias points move the
  switches' channel charge little beside their gate oxide.
Figures: c_ff_tdac_c0..c6, c_ff_pidac_si, c_ff_pidac_sq, c_ff_pidac_wi0..5, c_ff_pidac_wq0..5,
  c_ff_ctle_boost0, c_ff_ctle_boost1; c_ff_tdac_max, c_ff_pidac_max (the largest of each block).
The script works in $SIGNOFF_DIR, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice on one
thread (benches/spice_run.py), and exits non-zero when the simulation fails or its data are missing.
"""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run  # noqa: E402

TR = 62.5e-12          # source ramp 0-100 %: 50 ps from 10 to 90 %
RS = 100.0             # source resistance of each pin's driver, ohm
T0 = 1e-9              # pin k rises at (k + 1) T0 and falls HALF later
HALF = 0.5e-9
WIN = (-0.05e-9, 0.4e-9)   # integration window about each edge
TDAC = [f"c{k}" for k in range(7)]
PIDAC = ["si", "sq"] + [f"wi{k}" for k in range(6)] + [f"wq{k}" for k in range(6)]
CTLE = ["boost0", "boost1"]
PINS = [("tdac", p) for p in TDAC] + [("pidac", p) for p in PIDAC] + [("ctle", p) for p in CTLE]


def pulse(k):
    """Source of pin k: 0 to vdd at (k + 1) T0, back to 0 at (k + 1) T0 + HALF (ramp midpoints)."""
    t = (k + 1) * T0 - TR / 2
    return f"pwl(0 0 {t:.4e} 0 {t + TR:.4e} {{vdd}} {t + HALF:.4e} {{vdd}} {t + HALF + TR:.4e} 0)"


def deck(includes, datafile):
    lines = [f"* code_pins_tb_tran (written by benches/code_pins_tb_tran.py)", includes.rstrip(),
             "vvdd vdd 0 {vdd}", "vvcc vcc 0 {vcc}",
             "* bench bias: a diode-connected vbn unit fed 50 uA",
             "ibn vdd vbn 50u", "xmbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u",
             "vth th 0 1.2", "vfe fe 0 1.9", "vvbt vbt 0 0.9"]
    names = []
    for k, (blk, pin) in enumerate(PINS):
        node = f"{blk}_{pin}"
        names.append(node)
        lines.append(f"v_{node} s_{node} 0 {pulse(k)}")
        lines.append(f"r_{node} s_{node} {node} {RS:g}")
    lines.append("xtdac " + " ".join(f"tdac_{p}" for p in TDAC) + " th th vbn vdd 0 tdac")
    lines.append("xpidac " + " ".join(f"pidac_{p}" for p in PIDAC) + " th th th th vbn vdd 0 pidac")
    lines.append("xctle fe fe ctle_op ctle_on ctle_boost0 ctle_boost1 vbt vcc vdd 0 ctle")
    lines.append("rlop vcc ctle_op 250")
    lines.append("rlon vcc ctle_on 250")
    tstop = (len(PINS) + 1) * T0
    vecs = " ".join(f"i(v_{n})" for n in names)
    lines += [".control",
              "* tmax=2p: some 30 points a ramp",
              f"tran 1p {tstop:.4e} 0 2p",
              f"linearize {vecs} v(vdd)",
              "set wr_singlescale", "set wr_vecnames",
              f"wrdata {datafile} {vecs} v(vdd)",
              ".endc", ".end", ""]
    return "\n".join(lines)


def charges(t, i_src, k, vdd):
    """(C on the rising edge, C on the falling edge) in farad of pin k from its source's current."""
    out = []
    for te in ((k + 1) * T0, (k + 1) * T0 + HALF):
        sel = (t >= te + WIN[0]) & (t <= te + WIN[1])
        if sel.sum() < 10:
            raise SystemExit(f"code_pins_tb_tran: too few points about {te:.3e} s")
        q = np.trapezoid(i_src[sel], t[sel]) if hasattr(np, "trapezoid") else np.trapz(i_src[sel], t[sel])
        out.append(abs(q) / vdd)
    return tuple(out)


def main():
    c = spice_run.corner()
    datafile = os.path.join(c["dir"], "code_pins_tb_tran.data")
    if os.path.exists(datafile):
        os.remove(datafile)
    spice_run.run(c["dir"], "code_pins_tb_tran", deck(spice_run.includes(c), datafile))
    a = spice_run.read_wrdata(datafile, len(PINS) + 1)
    t = a[:, 0]
    vdd = float(a[:, -1].mean())
    worst = {"tdac": 0.0, "pidac": 0.0}
    for k, (blk, pin) in enumerate(PINS):
        cr, cf = charges(t, a[:, 1 + k], k, vdd)
        cap = max(cr, cf)
        print(f"c_ff_{blk}_{pin} = {cap * 1e15:.3f}")
        if blk in worst:
            worst[blk] = max(worst[blk], cap)
    print(f"c_ff_tdac_max = {worst['tdac'] * 1e15:.3f}")
    print(f"c_ff_pidac_max = {worst['pidac'] * 1e15:.3f}")


if __name__ == "__main__":
    main()
