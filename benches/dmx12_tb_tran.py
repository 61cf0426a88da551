#!/usr/bin/env python3
"""dmx12_tb_tran: the CML 1:2 demultiplexer at both levels of the 1:4 tree, bits compared, timing margins.

Shows, for each level as the top level (spice/lavrel_rx.sp) uses it:
  l1, the first level: n_latch=2, 5 Gb/s PRBS7 in, 2.5 GHz clock, each output into the data input of a
      second-level dmx12 (n_latch=1, clocked at 1.25 GHz from a follower pair alone);
  l2, the second level: n_latch=1, 2.5 Gb/s in, 1.25 GHz clock, each output into one cml2cmos (its real
      next stage; the cml2cmos output carries that block's own wire load).
Every bit that leaves q0 and q1 is compared with the bit sent (q0 the older of each pair, both taken after
ckp falls); the waves of the full run give each inner latch's setup and hold slack at its own clock and
the outputs' settling; then the data phase is swept against the clock to find the window in which no bit
fails (the setup and hold of the input latches a1 and b1).
Options: --no-sweep (the calibration and full runs alone), --level l1 or --level l2 (one level alone).
Run: signoff sim signoff/lavrel.toml dmx12_tb_tran --corner typ   (a command bench: this script writes its
decks into $SIGNOFF_DIR, each including $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and runs ngspice on them one
after the other, one thread each; it exits non-zero if a simulation fails or a measure is missing.)

Stimulus: data is a bench PWL pair between vcc - 0.25 V and vcc (L1), 20 ps edges (0 to 100 %), through
R_DATA per side: at l1 the rppd load of the gray output that drives a first-level dmx12 (the largest output
load among l1's drivers, gray and slicer), at l2 50 ohm. The clock is a bench pulse pair at L1 with 20 ps edges through 50 ohm into an npn13G2 follower
pair (0.5 mA per side), which sets it at L2 for the corner's VBE, then through the project's ckbuf, so the
dut sees a ckbuf's levels and edges. That ckbuf carries the lane's fan-out of its net (read from
spice/lavrel_rx.sp: k25e for l1, four first-level dmx12 and div2 #2; k125a for l2, eight second-level dmx12
and two cml2cmos): the dut, and for the others their estimated clock-input capacitance (CK_IN_F below) as
a bench capacitor per side. (The others as instances cost about four times the run time; as one instance
with ngspice's subcircuit multiplier m, they gave the dut, a later instance with another n_latch, one tail
unit with the loads of two: 0.49 mA and 112 mV at typ.) The clock net's wire is not
in the bench (the top level's clock nets carry none yet).
Bias: the project's bias block from 100 uA (vbt; vbn for the cml2cmos).
Phase: a short first run measures the skew that the follower and ckbuf add to the clock at the dut's pins
against the data (pin_skew_ps); the full run and the sweep take it out, so the data edges sit midway between
the clock crossings at the pins. A phase d > 0 moves the data later: the sampled bit's edge comes nearer
the sampling clock edge (setup), d < 0 the bit ends sooner after it (hold).
Figures, each with the level's prefix (l1_, l2_):
  errors, bits (the full run: 126 bits of PRBS7 over both outputs), pin_skew_ps, clock_loads (blocks on the
  dut's clock net in the top level, the dut included: the dut and their estimated capacitance);
  tckq_ps (ckp falling to q1, differential crossings), tckq_q0_ps, skew_q0_q1_ps (q0 crossing minus q1
  crossing after the same edge), swing_mv (settled swing per side, smaller of q0p and q1p), ivcc_ma (dut
  alone, from its own vcc source);
  settle_ps (largest time over the full run from a ckp falling crossing to the output's differential
  reaching 90 % of its new settled value, q0 and q1), out_bit_ps (the output bit: one clock period);
  setup_slack_X_ps and hold_slack_X_ps for the inner latches X = a2, a3, b2 (smallest over the full run of
  the time from the last crossing of the latch's differential input to its closing clock crossing, and from
  that crossing to the input's next crossing; the hold race of each is the feeding latch's clock-to-output
  time at the shared edge);
  vbc_max_v (largest base-collector bias, base minus collector, of the dut's signal path: every npn13G2 but
  the tails), vbc_tail_max_v (its tails), vce_max_v (largest VCE of any of its npn13G2);
  setup_margin_ps, hold_margin_ps (the largest later and earlier data shifts from nominal with no error,
  found to 2.5 ps over 48 bits each, within half a bit less 5 ps), setup_time_ps, hold_time_ps (the
  data-to-clock times at those limits), sweep_runs.
  tree_ivcc_ma: seven first-level and fourteen second-level dmx12 at the currents measured (both levels run).
With no error-free phase at nominal the bench exits non-zero.
"""
import math
import os
import re
import subprocess
import sys

import numpy as np

import spice_run

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
TOP = os.path.join(ROOT, "spice", "lavrel_rx.sp")
TR = 20e-12           # bench edge, 0 to 100 %
T_START = 1.2e-9      # start-up: the first data bit is centred on the first rising clock edge from here
N_FULL = 63           # PRBS7 symbols in the full run (63 clock periods, 126 bits)
N_SWEEP = 24          # clock periods in each sweep run (48 bits)
D_RES = 2.5e-12       # bisection ends here
SETTLE_FRACTION = 0.9  # settle_ps: the output within 10 % of its step from its new level
# Each level: UI, n_latch of the dut (as spice/lavrel_rx.py sets it), the top level's clock net whose fan-out
# the bench's ckbuf carries, and the dut's load.
LEVELS = {
    "l1": {"ui": 200e-12, "n_latch": 2, "net": "k25e", "load": "dmx12"},
    "l2": {"ui": 400e-12, "n_latch": 1, "net": "k125a", "load": "cml2cmos"},
}
N_LATCH_L2 = 1        # second-level dmx12 (l1's data loads, l2's clock loads)
N_L1, N_L2 = 7, 14    # dmx12 at each level of the top level
# Clock-input capacitance per side of each block on a clock net, estimated (not a block's figure): AC at
# 1.25 GHz at typ, ckp and ckn driven in antiphase about 1.525 V (the balanced point, the largest), data
# static. dmx12: 36.4 fF at n_latch=2, 34.8 fF at n_latch=1 (the larger taken for both); div2 15.8 fF;
# cml2cmos 13.7 fF; div2i (div2 without the master's followers: the same clock pairs) taken as div2.
CK_IN_F = {"dmx12": 36.4e-15, "div2": 15.8e-15, "div2i": 15.8e-15, "cml2cmos": 13.7e-15}
# Largest time step: 2 ps at l1 (20 ps edges need several points each for crossing times); 3 ps at l2, whose
# latch and load edges are slower (its output pole about 50 ps), for the cost of its twice longer runs.
MAXSTEP = {"l1": 2e-12, "l2": 3e-12}
# Data source resistance per side. l1: a first-level dmx12's data input is driven straight from the rppd
# loads of a gray output (s0..s3) or a slicer output (streams 4 to 6): the gray's load (spice/gray.sp,
# lsb 500 ohm, msb 417 ohm; the slicers about 208 ohm, spice/slicer.sp), the largest of them, so that the input's RC is the lane's. l2: 50 ohm (a bench source).
R_DATA = {"l1": 500.0, "l2": 50.0}


def t_start(lvl):
    """The first crossing of ckp rising (at the source, less TR/2) at or after T_START: bit 0 is centred on
    it. At l2 (800 ps clock) 1.2 ns is a falling edge, which would shift every bit by one."""
    tck = 2 * LEVELS[lvl]["ui"]
    return math.ceil(T_START / tck - 1e-6) * tck


def prbs7_bits(n):
    """PRBS7, x^7 + x^6 + 1, from all ones (as the project's conventions)."""
    s = [1] * 7
    out = []
    for _ in range(n):
        b = s[6] ^ s[5]
        s = [b] + s[:6]
        out.append(b)
    return out


def clock_fanout(net, path=TOP):
    """Blocks whose clock input (ckp, or cml2cmos inp) is net_p in the top level: {block: count}."""
    counts = {}
    with open(path) as f:
        for line in f:
            w = line.split()
            if not w or not w[0].lower().startswith("x"):
                continue
            cell = [t for t in w[1:] if "=" not in t][-1]
            pos = {"dmx12": 3, "div2": 1, "div2i": 1, "cml2cmos": 1}.get(cell)
            if pos is not None and w[pos] == net + "_p" and w[pos + 1] == net + "_n":
                counts[cell] = counts.get(cell, 0) + 1
    if counts.get("dmx12", 0) < 1:
        sys.exit("dmx12_tb_tran: no dmx12 clocked by %s_p in %s" % (net, path))
    return counts


def deck(header, netlist, lvl, fan, bits, d_shift, t_stop, name, wave=None):
    """One ngspice deck of level lvl: bit 0 is centred on t_start(lvl) with the edges moved by d_shift."""
    cfg = LEVELS[lvl]
    ui, tck = cfg["ui"], 2 * cfg["ui"]
    lines = ['* %s: dmx12 level %s at %.1f Gb/s, data shifted by %.1f ps (written by benches/dmx12_tb_tran.py)'
             % (name, lvl, 1e-9 / ui, d_shift * 1e12),
             '.include "%s"' % header, '.include "%s"' % netlist,
             'vcc vcc 0 {vcc}', 'vccd vccd 0 {vcc}', 'vdd vdd 0 {vdd}',
             'iiref vcc iref 100u', 'riref vcc iref 10meg', 'xbias iref vbt vbn vcc vdd 0 vbp bias']
    # clocks: the dut's (tck) through a follower pair and a ckbuf; l1's loads at 2 tck from followers alone.
    # Crossings of ckp rising at TR/2 + k tck at the source.
    clocks = [('ck', tck)] + ([('cl', 2 * tck)] if cfg["load"] == "dmx12" else [])
    for tag, per in clocks:
        lines += ['v%sp s%sp 0 pulse({vcc-0.25} {vcc} 0 %g %g %g %g)' % (tag, tag, TR, TR, per / 2 - TR, per),
                  'v%sn s%sn 0 pulse({vcc} {vcc-0.25} 0 %g %g %g %g)' % (tag, tag, TR, TR, per / 2 - TR, per)]
        ef = 'f' + tag if tag == 'ck' else tag
        for sd in 'pn':
            lines += ['rs%s%s s%s%s b%s%s 50' % (tag, sd, tag, sd, tag, sd),
                      'xqf%s%s vcc b%s%s %s%s 0 npn13G2 Nx=1' % (tag, sd, tag, sd, ef, sd),
                      'xqt%s%s %s%s vbt t%s%s 0 npn13G2 Nx=1 m=5' % (tag, sd, ef, sd, tag, sd),
                      'xrt%s%s t%s%s 0 0 rppd w=1u l=4u b=0 m=5' % (tag, sd, tag, sd)]
        if tag == 'ck':
            lines += ['xckbuf fckp fckn ckp ckn vbt vcc 0 ckbuf']
    # the rest of the ckbuf's fan-out in the top level, as its estimated clock-input capacitance per side
    cl = sum(CK_IN_F[c] * n for c, n in fan.items()) - CK_IN_F["dmx12"]
    lines += ['* estimated clock load: the rest of the fan-out of %s_p (%s, less the dut), %.1f fF per side'
              % (cfg["net"], ', '.join('%d %s' % (n, c) for c, n in sorted(fan.items())), cl * 1e15),
              'cckl_p ckp 0 %.4gf' % (cl * 1e15), 'cckl_n ckn 0 %.4gf' % (cl * 1e15)]
    # data: bit j centred on the crossing of clock edge j, edges midway between crossings
    ptsp = [(0, bits[0])]
    prev = bits[0]
    for j, b in enumerate(bits):
        if j == 0:
            continue
        if b != prev:
            te = t_start(lvl) + j * ui - ui / 2 + TR / 2 + d_shift    # edge centre
            ptsp += [(te - TR / 2, prev), (te + TR / 2, b)]
            prev = b

    def pwl(pts, inv):
        out = []
        for t, b in pts:
            hi = (b == 1) != inv
            out.append('%.4gp %s' % (t * 1e12, '{vcc}' if hi else '{vcc-0.25}'))
        return ' '.join(out)
    lines += ['vdp sdp 0 pwl(%s)' % pwl(ptsp, False), 'vdn sdn 0 pwl(%s)' % pwl(ptsp, True),
              'rsdp sdp dp %g' % R_DATA[lvl], 'rsdn sdn dn %g' % R_DATA[lvl],
              'xdut dp dn ckp ckn q0p q0n q1p q1n vbt vccd 0 dmx12 n_latch=%d' % cfg["n_latch"]]
    if cfg["load"] == "dmx12":
        lines += ['xload0 q0p q0n clp cln l0a l0b l0c l0d vbt vcc 0 dmx12 n_latch=%d' % N_LATCH_L2,
                  'xload1 q1p q1n clp cln l1a l1b l1c l1d vbt vcc 0 dmx12 n_latch=%d' % N_LATCH_L2]
    else:
        lines += ['xload0 q0p q0n c2c0 vbt vbn vcc vdd 0 cml2cmos lvl=1',
                  'xload1 q1p q1n c2c1 vbt vbn vcc vdd 0 cml2cmos lvl=1']
    # rshunt: 10 Gohm from every node to ground. Without it the l2 deck's operating point at slow failed
    # (NaN in an npn13G2's thermal node at the first Newton step, then gmin and source stepping failed);
    # with it true gmin stepping completes. 1e-10 S moves no node of kohms by a measurable amount.
    lines += ['.option rshunt=1e10',
              '* largest step: see MAXSTEP in benches/dmx12_tb_tran.py',
              '.tran 0.5p %.4gn 0 %gp' % (t_stop * 1e9, MAXSTEP[lvl] * 1e12), '.control', 'run']
    if wave:
        lines += ['set wr_singlescale', 'set wr_vecnames',
                  'wrdata %s v(ckp)-v(ckn) v(dp)-v(dn) v(xdut.a1_outp)-v(xdut.a1_outn) '
                  'v(xdut.a2_outp)-v(xdut.a2_outn) v(xdut.b1_outp)-v(xdut.b1_outn) v(q0p)-v(q0n) '
                  'v(q1p)-v(q1n)' % os.path.basename(wave)]
    return lines


# the dut's five latches: (name, output p, output n, data base p, data base n, track clock, hold clock)
LATCHES = (('a1', 'xdut.a1_outp', 'xdut.a1_outn', 'dp', 'dn', 'ckn', 'ckp'),
           ('a2', 'xdut.a2_outp', 'xdut.a2_outn', 'xdut.a1_outp', 'xdut.a1_outn', 'ckp', 'ckn'),
           ('a3', 'q0p', 'q0n', 'xdut.a2_outp', 'xdut.a2_outn', 'ckn', 'ckp'),
           ('b1', 'xdut.b1_outp', 'xdut.b1_outn', 'dp', 'dn', 'ckp', 'ckn'),
           ('b2', 'q1p', 'q1n', 'xdut.b1_outp', 'xdut.b1_outn', 'ckn', 'ckp'))
# columns of the wave file: 0 time, 1 ck, 2 d, 3 a1, 4 a2, 5 b1, 6 q0, 7 q1
WAVE_COLS = 7
# the inner latches: (name, column of its differential input, direction of ckp - ckn at which it closes)
INNER = (('a2', 3, -1), ('a3', 4, +1), ('b2', 5, +1))


def limit_lines(t0, t1):
    """Control lines that measure vbcmax, vbtmax and vcemax of the dut over [t0, t1]: the largest
    base-collector bias (base minus collector) of its signal path (track pair: the data base p drives the
    n output's collector; hold pair; clock pair), of its tails, and the largest VCE of its npn13G2."""
    bc, bct, ce = [], [], []
    for k, (n, op, on, dip, din, ckt, ckh) in enumerate(LATCHES):
        trk, hld, tl, te = ('xdut.%s_%s' % (n, x) for x in ('trk', 'hld', 'tail', 'te'))
        lines = ['let bc%d = max(max(v(%s)-v(%s), v(%s)-v(%s)), abs(v(%s)-v(%s)))' % (k, dip, on, din, op, op, on),
                 'let bc%d = max(bc%d, max(v(%s)-v(%s), v(%s)-v(%s)))' % (k, k, ckt, trk, ckh, hld),
                 'let bt%d = v(vbt)-v(%s)' % (k, tl),
                 'let ce%d = max(v(%s), v(%s)) - min(v(%s), v(%s))' % (k, op, on, trk, hld),
                 'let ce%d = max(ce%d, max(max(v(%s), v(%s))-v(%s), v(%s)-v(%s)))' % (k, k, trk, hld, tl, tl, te)]
        bc += lines[:2]
        bct.append(lines[2])
        ce += lines[3:]
    out = bc + bct + ce

    def fold(prefix):
        expr = '%s0' % prefix
        for k in range(1, len(LATCHES)):
            expr = 'max(%s, %s%d)' % (expr, prefix, k)
        return expr
    out += ['let bcall = %s' % fold('bc'), 'let btall = %s' % fold('bt'),
            'let ceall = %s' % fold('ce'),
            'meas tran vbcmax max bcall from=%gp to=%gp' % (t0 * 1e12, t1 * 1e12),
            'meas tran vbtmax max btall from=%gp to=%gp' % (t0 * 1e12, t1 * 1e12),
            'meas tran vcemax max ceall from=%gp to=%gp' % (t0 * 1e12, t1 * 1e12)]
    return out


def crossings(t, v, direction=0):
    """Times at which v crosses zero (linear interpolation): direction +1 rising, -1 falling, 0 both."""
    t = np.asarray(t, float)
    v = np.asarray(v, float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2 or not np.all(np.diff(t) > 0):
        raise ValueError("crossings: time and value must be equal 1-D arrays, time rising")
    idx = np.nonzero(((v[:-1] < 0) & (v[1:] >= 0)) | ((v[:-1] >= 0) & (v[1:] < 0)))[0]
    out = []
    for i in idx:
        up = v[i + 1] > v[i]
        if direction and (1 if up else -1) != direction:
            continue
        out.append(t[i] + (t[i + 1] - t[i]) * (-v[i]) / (v[i + 1] - v[i]))
    return np.array(out)


def latch_slacks(t, ck, din, close_dir, tck, t0, t1):
    """Smallest setup and hold slack of a latch over its closing clock crossings in [t0, t1]: from the last
    crossing of its input din in the clock period before each closing crossing, and to the first in the
    period after. Returns (setup_s, hold_s); None where din never crossed within a period of a closing
    crossing. Raises when no closing crossing lies in [t0, t1]."""
    closes = [c for c in crossings(t, ck, close_dir) if t0 <= c <= t1]
    if not closes:
        raise ValueError("latch_slacks: no closing clock crossing in the window")
    xs = crossings(t, din)
    setup, hold = None, None
    for c in closes:
        before = xs[(xs <= c) & (xs > c - tck)]
        after = xs[(xs > c) & (xs < c + tck)]
        if len(before):
            s = c - before[-1]
            setup = s if setup is None else min(setup, s)
        if len(after):
            h = after[0] - c
            hold = h if hold is None else min(hold, h)
    return setup, hold


def settle_time(t, ck, q, tck, t0, t1, fraction=SETTLE_FRACTION):
    """Largest time, over ckp falling crossings in [t0, t1] after which q changes sign within half a clock
    period, from the clock crossing to q reaching `fraction` of its step towards its value at the next
    falling crossing. Raises when no such transition lies in the window."""
    t = np.asarray(t, float)
    q = np.asarray(q, float)
    falls = crossings(t, ck, -1)
    worst = None
    for k in range(len(falls) - 1):
        c, nxt = falls[k], falls[k + 1]
        if not (t0 <= c <= t1) or nxt - c > 1.5 * tck:
            continue
        v0 = np.interp(c, t, q)
        v1 = np.interp(nxt, t, q)
        xq = crossings(t, q)
        if not np.any((xq > c) & (xq < c + tck / 2)) or np.sign(v0) == np.sign(v1):
            continue
        target = v0 + fraction * (v1 - v0)
        sel = (t > c) & (t <= nxt)
        tt, qq = t[sel], q[sel]
        hit = np.nonzero((qq - target) * np.sign(v1 - v0) >= 0)[0]
        if not len(hit):
            raise ValueError("settle_time: output never reached its level before the next edge")
        i = hit[0]
        if i > 0:
            tr = tt[i - 1] + (tt[i] - tt[i - 1]) * (target - qq[i - 1]) / (qq[i] - qq[i - 1])
        else:
            tr = tt[0]
        worst = tr - c if worst is None else max(worst, tr - c)
    if worst is None:
        raise ValueError("settle_time: no output transition in the window")
    return worst


def run(lines, path):
    with open(path, 'w') as f:
        f.write('\n'.join(lines) + '\n')
    log = path[:-3] + '.log'
    with open(log, 'w') as f:
        rc = subprocess.call(['ngspice', '-b', os.path.abspath(path)], stdout=f, stderr=subprocess.STDOUT,
                             cwd=os.path.dirname(os.path.abspath(path)))
    text = open(log).read()
    if rc != 0:
        sys.exit('dmx12_tb_tran: ngspice failed on %s (rc %d)' % (path, rc))
    vals = {}
    for m in re.finditer(r'^(\w+)\s+=\s+([-+0-9.eE]+)', text, re.M):
        vals[m.group(1).lower()] = float(m.group(2))
    return vals


def need(vals, key, path):
    if key not in vals:
        sys.exit('dmx12_tb_tran: measure %s missing in %s' % (key, path))
    return vals[key]


def trial(header, netlist, wdir, lvl, fan, bits, nper, d_shift, name, full=False):
    """Runs one deck; returns (errors, bits compared, figures, pin skew, deck path, wave file or None)."""
    ui = LEVELS[lvl]["ui"]
    tck = 2 * ui
    t_stop = t_start(lvl) + nper * tck + tck
    wave = os.path.join(wdir, name + '_wave.txt') if full else None
    lines = deck(header, netlist, lvl, fan, bits, d_shift, t_stop, name, wave)
    ctl = []
    # clock edge k (ckp rising at even k, falling at odd k) crosses near t_start(lvl) + k UI + TR/2 at the
    # source; at the dut pins it is measured. Bit j is sampled by edge j. Output period m follows the
    # falling edge 2m + 1: q0 = bit 2m, q1 = bit 2m + 1.
    ctl.append('let q0d = v(q0p) - v(q0n)')
    ctl.append('let q1d = v(q1p) - v(q1n)')
    ctl.append('meas tran t_ckpin when v(ckp)=v(ckn) rise=1 td=%gp' % ((t_start(lvl) - TR) * 1e12))
    ctl.append('meas tran t_dpin when v(dp)=v(dn) cross=1 td=%gp' % ((t_start(lvl) - TR) * 1e12))
    ctl.append('meas tran t_dsrc when v(sdp)=v(sdn) cross=1 td=%gp' % ((t_start(lvl) - TR) * 1e12))
    ctl.append('meas tran t_cksrc when v(sckp)=v(sckn) rise=1 td=%gp' % ((t_start(lvl) - TR) * 1e12))
    for m in range(nper):
        ts = t_start(lvl) + (2 * m + 1) * ui + TR / 2 + ui   # one UI after the falling edge, mid-period
        ctl.append('meas tran q0_%d find q0d at=%gp' % (m, ts * 1e12))
        ctl.append('meas tran q1_%d find q1d at=%gp' % (m, ts * 1e12))
    if full:
        t0 = t_start(lvl) + 2 * tck
        t1 = t0 + (nper - 3) * tck
        ctl.append('meas tran iavg avg i(vccd) from=%gp to=%gp' % (t0 * 1e12, t1 * 1e12))
        # delay: after the first falling edge where q1 and q0 both change
        for m in range(1, nper - 1):
            if bits[2 * m] != bits[2 * m - 2] and bits[2 * m + 1] != bits[2 * m - 1]:
                tf = t_start(lvl) + (2 * m + 1) * ui + TR / 2 - 0.25 * ui
                ctl.append('meas tran t_ckf when v(ckp)=v(ckn) fall=1 td=%gp' % (tf * 1e12))
                ctl.append('meas tran t_q1 when v(q1p)=v(q1n) cross=1 td=%gp' % (tf * 1e12))
                ctl.append('meas tran t_q0 when v(q0p)=v(q0n) cross=1 td=%gp' % (tf * 1e12))
                ts1 = t_start(lvl) + (2 * m + 1) * ui + TR / 2 - 0.5 * ui   # settled, period m - 1
                ts2 = ts1 + 2 * ui                                  # settled, period m
                ctl.append('meas tran vq0a find v(q0p) at=%gp' % (ts1 * 1e12))
                ctl.append('meas tran vq1a find v(q1p) at=%gp' % (ts1 * 1e12))
                ctl.append('meas tran vq0b find v(q0p) at=%gp' % (ts2 * 1e12))
                ctl.append('meas tran vq1b find v(q1p) at=%gp' % (ts2 * 1e12))
                ctl.append('echo "swing_probe_m = %d"' % m)
                break
        ctl += limit_lines(t0, t1)
    lines += ctl + ['.endc', '.end']
    path = os.path.join(wdir, name + '.sp')
    vals = run(lines, path)
    err = 0
    for m in range(nper):
        q0 = need(vals, 'q0_%d' % m, path) > 0
        q1 = need(vals, 'q1_%d' % m, path) > 0
        err += (q0 != bool(bits[2 * m])) + (q1 != bool(bits[2 * m + 1]))
    skew = (need(vals, 't_dpin', path) - need(vals, 't_dsrc', path)) - \
           (need(vals, 't_ckpin', path) - need(vals, 't_cksrc', path))
    return err, 2 * nper, vals, skew, path, wave


def bench_level(header, netlist, wdir, lvl, sweep):
    """Runs one level; prints its figures; returns its ivcc in mA."""
    cfg = LEVELS[lvl]
    ui, tck = cfg["ui"], 2 * cfg["ui"]
    p = lvl + '_'
    fan = clock_fanout(cfg["net"])
    bits_full = prbs7_bits(2 * N_FULL)
    # a short first run measures the skew that the clock's follower and ckbuf add at the dut's pins
    # against the data; the full run and the sweep take it out, so the data edges sit midway between
    # the clock crossings at the pins
    _, _, _, skew, _, _ = trial(header, netlist, wdir, lvl, fan, bits_full[:8], 4, 0.0, 'dmx12_%s_cal' % lvl)
    err, nb, vals, _, path, wave = trial(header, netlist, wdir, lvl, fan, bits_full, N_FULL, -skew,
                                         'dmx12_%s_full' % lvl, True)
    print('%serrors = %d' % (p, err))
    print('%sbits = %d' % (p, nb))
    print('%spin_skew_ps = %.2f' % (p, skew * 1e12))
    print('%sclock_loads = %d' % (p, sum(fan.values())))
    tckf = need(vals, 't_ckf', path)
    tq1 = need(vals, 't_q1', path)
    tq0 = need(vals, 't_q0', path)
    if not (tckf < tq1 < tckf + tck / 2 and tckf < tq0 < tckf + tck / 2):
        sys.exit('dmx12_tb_tran: %s output crossings not found after the falling edge' % lvl)
    print('%stckq_ps = %.2f' % (p, (tq1 - tckf) * 1e12))
    print('%stckq_q0_ps = %.2f' % (p, (tq0 - tckf) * 1e12))
    print('%sskew_q0_q1_ps = %.2f' % (p, (tq0 - tq1) * 1e12))
    sw = min(abs(need(vals, 'vq0a', path) - need(vals, 'vq0b', path)),
             abs(need(vals, 'vq1a', path) - need(vals, 'vq1b', path)))
    print('%sswing_mv = %.1f' % (p, sw * 1e3))
    ivcc = -need(vals, 'iavg', path) * 1e3
    print('%sivcc_ma = %.3f' % (p, ivcc))
    # waves of the full run: inner latches' slacks at their clock, output settling
    try:
        a = spice_run.read_wrdata(wave, WAVE_COLS)
        t0 = t_start(lvl) + 2 * tck
        t1 = t0 + (N_FULL - 3) * tck
        t = a[:, 0]
        st = [settle_time(t, a[:, 1], a[:, c], tck, t0, t1) for c in (6, 7)]
        slack = {n: latch_slacks(t, a[:, 1], a[:, c], d, tck, t0, t1) for n, c, d in INNER}
    except (spice_run.SimError, ValueError) as e:
        sys.exit('dmx12_tb_tran: %s waves: %s' % (lvl, e))
    print('%ssettle_ps = %.1f' % (p, max(st) * 1e12))
    print('%sout_bit_ps = %.1f' % (p, tck * 1e12))
    for n, _, _ in INNER:
        s, h = slack[n]
        if s is None or h is None:
            sys.exit('dmx12_tb_tran: %s latch %s input never moved near its clock' % (lvl, n))
        print('%ssetup_slack_%s_ps = %.1f' % (p, n, s * 1e12))
        print('%shold_slack_%s_ps = %.1f' % (p, n, h * 1e12))
    print('%svbc_max_v = %.4f' % (p, need(vals, 'vbcmax', path)))
    print('%svbc_tail_max_v = %.4f' % (p, need(vals, 'vbtmax', path)))
    print('%svce_max_v = %.4f' % (p, need(vals, 'vcemax', path)))
    sys.stdout.flush()
    if not sweep:
        return ivcc
    # sweep: the window of data shifts with no error, 48 bits each
    d_limit = ui / 2 - 5e-12     # inside one bit: beyond +-UI/2 the data moves a whole bit
    bits_s = prbs7_bits(2 * N_SWEEP + 20)[20:]
    cache = {}

    def ok(d):
        key = round(d * 1e15)
        if key not in cache:
            e, _, _, _, _, _ = trial(header, netlist, wdir, lvl, fan, bits_s, N_SWEEP, d - skew,
                                     'dmx12_%s_d%+.0ffs' % (lvl, d * 1e15))
            cache[key] = (e == 0)
        return cache[key]

    if not ok(0.0):
        print('%ssetup_margin_ps = 0' % p)
        print('%shold_margin_ps = 0' % p)
        sys.exit('dmx12_tb_tran: %s bits fail at the nominal data phase: no sampling window, so no '
                 'setup_time_ps or hold_time_ps' % lvl)
    limits = []
    for sign in (1, -1):
        good, bad = 0.0, None
        for step in (0.2 * ui, 0.4 * ui, d_limit):
            if ok(sign * step):
                good = step
            else:
                bad = step
                break
        if bad is None:
            limits.append(good)
            continue
        while bad - good > D_RES:
            mid = (good + bad) / 2
            if ok(sign * mid):
                good = mid
            else:
                bad = mid
        limits.append(good)
    setup_m, hold_m = limits
    print('%ssetup_margin_ps = %.1f' % (p, setup_m * 1e12))
    print('%shold_margin_ps = %.1f' % (p, hold_m * 1e12))
    print('%ssetup_time_ps = %.1f' % (p, (ui / 2 - setup_m) * 1e12))
    print('%shold_time_ps = %.1f' % (p, (ui / 2 - hold_m) * 1e12))
    print('%ssweep_runs = %d' % (p, len(cache)))
    sys.stdout.flush()
    return ivcc


def main():
    args = sys.argv[1:]
    sweep = '--no-sweep' not in args
    args = [a for a in args if a != '--no-sweep']
    levels = list(LEVELS)
    if args[:1] == ['--level'] and len(args) == 2 and args[1] in LEVELS:
        levels = [args[1]]
        args = []
    if args:
        sys.exit('dmx12_tb_tran: unknown arguments %s' % ' '.join(args))
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    wdir = os.environ.get('SIGNOFF_DIR', '.')
    i = {lvl: bench_level(header, netlist, wdir, lvl, sweep) for lvl in levels}
    if len(i) == len(LEVELS):
        print('tree_ivcc_ma = %.2f' % (N_L1 * i['l1'] + N_L2 * i['l2']))


if __name__ == '__main__':
    main()
