#!/usr/bin/env python3
"""dmx12_tb_tran: the CML 1:2 demultiplexer at 5 Gb/s, bits compared, and its sampling window.

Shows: dmx12 taking 5 Gb/s PRBS7 NRZ at L1 with a 2.5 GHz L2 clock; every bit that leaves q0 and q1 is
compared with the bit sent (q0 the older of each pair, both taken after ckp falls); then the data phase is
swept against the clock to find the window in which no bit fails.
Option --no-sweep: the calibration and full runs' figures alone (errors to vce_max_v), without the
sampling-window sweep: 30 ns of the 142 ns of transient that the whole bench simulates when the sweep
takes ten runs (11.2 ns each), as it did at all four corners.
Run: signoff sim signoff/lavrel.toml dmx12_tb_tran --corner typ   (a command bench: this script writes its
decks into $SIGNOFF_DIR, each including $SIGNOFF_HEADER and $SIGNOFF_NETLIST, and runs ngspice on them one
after the other, one thread each; it exits non-zero if a simulation fails or a measure is missing.)

Stimulus: data is a bench PWL pair between vcc - 0.25 V and vcc (L1), 20 ps edges (0 to 100 %), through 50
ohm per side. The clock is a bench pulse pair at L1 with 20 ps edges through 50 ohm into an npn13G2 follower
pair (0.5 mA per side), which sets it at L2 for the corner's VBE, then through the project's ckbuf, so the
dut sees a ckbuf's levels and edges.
Load: each output drives the data input of another dmx12 (clocked at 1.25 GHz, as at the second level, from
a follower pair alone).
Bias: the project's bias block from 100 uA.
Phase: a short first run measures the skew that the follower and ckbuf add to the clock at the dut's pins
against the data (pin_skew_ps); the full run and the sweep take it out, so the data edges sit midway between
the clock crossings at the pins. A phase d > 0 moves
the data later: the sampled bit's edge comes nearer the sampling clock edge (setup), d < 0 the bit ends
sooner after it (hold).
Figures: errors and bits (the full run: 126 bits of PRBS7 over both outputs), tckq_ps (ckp falling to q1,
differential crossings), tckq_q0_ps, skew_q0_q1_ps (q0 crossing minus q1 crossing after the same edge),
swing_mv (settled swing per side, smaller of q0p and q1p), ivcc_ma (dut alone), setup_margin_ps and
hold_margin_ps (the largest later and earlier data shifts from nominal with no error, found to 2.5 ps over
48 bits each, within +-95 ps), setup_time_ps and hold_time_ps (the data-to-clock times at those limits),
vbc_max_v (the full run: largest base-collector bias, base minus collector, of the dut's signal path: every
npn13G2 but the tails), vbc_tail_max_v (its tails), vce_max_v (largest VCE of any of its npn13G2). With no error-free phase at nominal the bench exits non-zero.
"""
import os
import re
import subprocess
import sys

UI = 200e-12          # 5 Gb/s
TCK = 400e-12         # 2.5 GHz clock
TR = 20e-12           # bench edge, 0 to 100 %
T_START = 1.2e-9      # first data bit leaves after start-up; comparison starts here
N_FULL = 63           # PRBS7 symbols in the full run (63 clock periods, 126 bits)
N_SWEEP = 24          # clock periods in each sweep run (48 bits)
D_LIMIT = 95e-12      # the sweep stays inside one bit: beyond +-100 ps the data moves a whole bit
D_RES = 2.5e-12       # bisection ends here


def prbs7_bits(n):
    """PRBS7, x^7 + x^6 + 1, from all ones (as the project's conventions)."""
    s = [1] * 7
    out = []
    for _ in range(n):
        b = s[6] ^ s[5]
        s = [b] + s[:6]
        out.append(b)
    return out


def deck(header, netlist, bits, d_shift, t_stop, name):
    """One ngspice deck: data bits start at T_START with the edges moved by d_shift."""
    lines = ['* %s: dmx12 at 5 Gb/s, data shifted by %.1f ps (written by benches/dmx12_tb_tran.py)'
             % (name, d_shift * 1e12),
             '.include "%s"' % header, '.include "%s"' % netlist,
             'vcc vcc 0 {vcc}', 'vccd vccd 0 {vcc}', 'vdd vdd 0 {vdd}',
             'iiref vcc iref 100u', 'riref vcc iref 10meg', 'xbias iref vbt vbn vcc vdd 0 vbp bias']
    # clocks: 2.5 GHz for the dut, 1.25 GHz for the loads; crossings of ckp rising at TR/2 + k TCK
    for tag, per in (('ck', TCK), ('cl', 2 * TCK)):
        lines += ['v%sp s%sp 0 pulse({vcc-0.25} {vcc} 0 %g %g %g %g)' % (tag, tag, TR, TR, per / 2 - TR, per),
                  'v%sn s%sn 0 pulse({vcc} {vcc-0.25} 0 %g %g %g %g)' % (tag, tag, TR, TR, per / 2 - TR, per)]
        # the dut's clock goes on through a ckbuf (f%sp, f%sn are the followers' outputs)
        ef = 'f' + tag if tag == 'ck' else tag
        for sd in 'pn':
            lines += ['rs%s%s s%s%s b%s%s 50' % (tag, sd, tag, sd, tag, sd),
                      'xqf%s%s vcc b%s%s %s%s 0 npn13G2 Nx=1' % (tag, sd, tag, sd, ef, sd),
                      'xqt%s%s %s%s vbt t%s%s 0 npn13G2 Nx=1 m=5' % (tag, sd, ef, sd, tag, sd),
                      'xrt%s%s t%s%s 0 0 rppd w=1u l=4u b=0 m=5' % (tag, sd, tag, sd)]
        if tag == 'ck':
            lines += ['xckbuf fckp fckn ckp ckn vbt vcc 0 ckbuf']
    # data: bit j centred on the crossing of clock edge j (UI/2 + ... ), edges midway between crossings
    ptsp, ptsn = [], []
    prev = bits[0]
    ptsp.append((0, prev)); ptsn.append((0, prev))
    for j, b in enumerate(bits):
        if j == 0:
            continue
        if b != prev:
            te = T_START + j * UI - UI / 2 + TR / 2 + d_shift    # edge centre
            ptsp += [(te - TR / 2, prev), (te + TR / 2, b)]
            prev = b
    def pwl(pts, inv):
        out = []
        for t, b in pts:
            hi = (b == 1) != inv
            out.append('%.4gp %s' % (t * 1e12, '{vcc}' if hi else '{vcc-0.25}'))
        return ' '.join(out)
    lines += ['vdp sdp 0 pwl(%s)' % pwl(ptsp, False), 'vdn sdn 0 pwl(%s)' % pwl(ptsp, True),
              'rsdp sdp dp 50', 'rsdn sdn dn 50',
              'xdut dp dn ckp ckn q0p q0n q1p q1n vbt vccd 0 dmx12',
              'xload0 q0p q0n clp cln l0a l0b l0c l0d vbt vcc 0 dmx12',
              'xload1 q1p q1n clp cln l1a l1b l1c l1d vbt vcc 0 dmx12',
              '* maxstep 2 ps: 20 ps edges need several points each for crossing times',
              '.tran 0.5p %.4gn 0 2p' % (t_stop * 1e9), '.control', 'run']
    return lines


# the dut's five latches: (name, output p, output n, data base p, data base n, track clock, hold clock)
LATCHES = (('a1', 'xdut.a1_outp', 'xdut.a1_outn', 'dp', 'dn', 'ckn', 'ckp'),
           ('a2', 'xdut.a2_outp', 'xdut.a2_outn', 'xdut.a1_outp', 'xdut.a1_outn', 'ckp', 'ckn'),
           ('a3', 'q0p', 'q0n', 'xdut.a2_outp', 'xdut.a2_outn', 'ckn', 'ckp'),
           ('b1', 'xdut.b1_outp', 'xdut.b1_outn', 'dp', 'dn', 'ckp', 'ckn'),
           ('b2', 'q1p', 'q1n', 'xdut.b1_outp', 'xdut.b1_outn', 'ckn', 'ckp'))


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


def trial(header, netlist, wdir, bits, nper, d_shift, name, full=False):
    """Runs one deck; returns (errors, bits compared, figures)."""
    t_stop = T_START + nper * TCK + TCK
    lines = deck(header, netlist, bits, d_shift, t_stop, name)
    ctl = []
    # clock edge k (ckp rising at even k, falling at odd k) crosses near T_START + k UI + TR/2 at the
    # source; at the dut pins it is measured. Bit j is sampled by edge j. Output period m follows the
    # falling edge 2m + 1: q0 = bit 2m, q1 = bit 2m + 1.
    ctl.append('let q0d = v(q0p) - v(q0n)')
    ctl.append('let q1d = v(q1p) - v(q1n)')
    ctl.append('meas tran t_ckpin when v(ckp)=v(ckn) rise=1 td=%gp' % ((T_START - TR) * 1e12))
    ctl.append('meas tran t_dpin when v(dp)=v(dn) cross=1 td=%gp' % ((T_START - TR) * 1e12))
    ctl.append('meas tran t_dsrc when v(sdp)=v(sdn) cross=1 td=%gp' % ((T_START - TR) * 1e12))
    ctl.append('meas tran t_cksrc when v(sckp)=v(sckn) rise=1 td=%gp' % ((T_START - TR) * 1e12))
    for m in range(nper):
        ts = T_START + (2 * m + 1) * UI + TR / 2 + UI   # one UI after the falling edge, mid-period
        ctl.append('meas tran q0_%d find q0d at=%gp' % (m, ts * 1e12))
        ctl.append('meas tran q1_%d find q1d at=%gp' % (m, ts * 1e12))
    if full:
        t0 = T_START + 2 * TCK
        t1 = t0 + (nper - 3) * TCK
        ctl.append('meas tran iavg avg i(vccd) from=%gp to=%gp' % (t0 * 1e12, t1 * 1e12))
        # delay: after the first falling edge where q1 and q0 both change
        for m in range(1, nper - 1):
            if bits[2 * m] != bits[2 * m - 2] and bits[2 * m + 1] != bits[2 * m - 1]:
                tf = T_START + (2 * m + 1) * UI + TR / 2 - 0.25 * UI
                ctl.append('meas tran t_ckf when v(ckp)=v(ckn) fall=1 td=%gp' % (tf * 1e12))
                ctl.append('meas tran t_q1 when v(q1p)=v(q1n) cross=1 td=%gp' % (tf * 1e12))
                ctl.append('meas tran t_q0 when v(q0p)=v(q0n) cross=1 td=%gp' % (tf * 1e12))
                ts1 = T_START + (2 * m + 1) * UI + TR / 2 - 0.5 * UI   # settled, period m - 1
                ts2 = ts1 + 2 * UI                                  # settled, period m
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
    return err, 2 * nper, vals, skew, path


def main():
    unknown = [a for a in sys.argv[1:] if a != '--no-sweep']
    if unknown:
        sys.exit('dmx12_tb_tran: unknown arguments %s' % ' '.join(unknown))
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    wdir = os.environ.get('SIGNOFF_DIR', '.')
    bits_full = prbs7_bits(2 * N_FULL)
    # a short first run measures the skew that the clock's follower and ckbuf add at the dut's pins
    # against the data; the full run and the sweep take it out, so the data edges sit midway between
    # the clock crossings at the pins
    _, _, _, skew, _ = trial(header, netlist, wdir, bits_full[:8], 4, 0.0, 'dmx12_cal')
    err, nb, vals, _, path = trial(header, netlist, wdir, bits_full, N_FULL, -skew, 'dmx12_full', True)
    print('errors = %d' % err)
    print('bits = %d' % nb)
    print('pin_skew_ps = %.2f' % (skew * 1e12))
    tckf = need(vals, 't_ckf', path)
    tq1 = need(vals, 't_q1', path)
    tq0 = need(vals, 't_q0', path)
    if not (tckf < tq1 < tckf + TCK / 2 and tckf < tq0 < tckf + TCK / 2):
        sys.exit('dmx12_tb_tran: output crossings not found after the falling edge')
    print('tckq_ps = %.2f' % ((tq1 - tckf) * 1e12))
    print('tckq_q0_ps = %.2f' % ((tq0 - tckf) * 1e12))
    print('skew_q0_q1_ps = %.2f' % ((tq0 - tq1) * 1e12))
    sw = min(abs(need(vals, 'vq0a', path) - need(vals, 'vq0b', path)),
             abs(need(vals, 'vq1a', path) - need(vals, 'vq1b', path)))
    print('swing_mv = %.1f' % (sw * 1e3))
    print('ivcc_ma = %.3f' % (-need(vals, 'iavg', path) * 1e3))
    print('vbc_max_v = %.4f' % need(vals, 'vbcmax', path))
    print('vbc_tail_max_v = %.4f' % need(vals, 'vbtmax', path))
    print('vce_max_v = %.4f' % need(vals, 'vcemax', path))
    if '--no-sweep' in sys.argv[1:]:
        return
    # sweep: the window of data shifts with no error, 48 bits each
    bits_s = prbs7_bits(2 * N_SWEEP + 20)[20:]
    cache = {}

    def ok(d):
        key = round(d * 1e15)
        if key not in cache:
            e, _, _, _, _ = trial(header, netlist, wdir, bits_s, N_SWEEP, d - skew,
                                  'dmx12_d%+.0ffs' % (d * 1e15))
            cache[key] = (e == 0)
        return cache[key]

    if not ok(0.0):
        print('setup_margin_ps = 0')
        print('hold_margin_ps = 0')
        sys.exit('dmx12_tb_tran: bits fail at the nominal data phase: no sampling window, so no '
                 'setup_time_ps or hold_time_ps')
    limits = []
    for sign in (1, -1):
        good, bad = 0.0, None
        for step in (40e-12, 80e-12, D_LIMIT):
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
    print('setup_margin_ps = %.1f' % (setup_m * 1e12))
    print('hold_margin_ps = %.1f' % (hold_m * 1e12))
    print('setup_time_ps = %.1f' % ((UI / 2 - setup_m) * 1e12))
    print('hold_time_ps = %.1f' % ((UI / 2 - hold_m) * 1e12))
    print('sweep_runs = %d' % len(cache))


if __name__ == '__main__':
    main()
