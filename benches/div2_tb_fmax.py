#!/usr/bin/env python3
"""div2_tb_fmax: the highest clock frequency that the CML divide-by-two still divides.

Shows: fmax_ghz, found by bisection (to 0.25 GHz) between 5 GHz and 40 GHz: a frequency passes when, over
40 clock periods after 20 periods of start-up, out and oq each make exactly one rising zero crossing per two
of the clock, and outp and oqp still swing at least 150 mV peak to peak per side.
Run: signoff sim signoff/lavrel.toml div2_tb_fmax --corner typ   (a command bench: this script writes its
decks into $SIGNOFF_DIR, each including $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice on them one after
the other, one thread each, and exits non-zero if a simulation fails or a figure is missing.)
Stimulus: the clock is a bench pulse pair between vcc - 0.25 V and vcc (L1), edges of 20 ps (0 to 100 %)
or a fifth of the period when that is shorter, through 50 ohm per side into an npn13G2 follower pair with
0.5 mA per side (L2 at the corner's VBE, as a ckbuf output). Load: a stand-in of one ckbuf input on each
output, as spice/ckbuf.sp's input: an npn13G2 Nx=2 pair (0.8 mA tail, 200 ohm rppd loads) and a second
Nx=2 pair on the opposite inputs, as ckbuf's pull-down pair (0.4 mA tail here, 1.1 kohm loads). The real
ckbuf is not used: this bench's netlist holds div2 and bias only.
Figures: fmax_ghz, divides_5ghz (the lower end of the search), runs.
"""
import os
import re
import subprocess
import sys

F_LO = 5e9            # must divide: the slice's clock
F_HI = 40e9           # upper end of the search
F_RES = 0.25e9        # bisection ends here
N_START = 20          # clock periods of start-up
N_COUNT = 40          # clock periods counted


def deck(header, netlist, f, steps=40):
    per = 1.0 / f
    tr = min(20e-12, per / 5)
    t1 = N_START * per
    t2 = (N_START + N_COUNT) * per
    return '\n'.join([
        '* div2_fmax: div2 at %.3f GHz (written by benches/div2_tb_fmax.py)' % (f / 1e9),
        '.include "%s"' % header, '.include "%s"' % netlist,
        'vcc vcc 0 {vcc}', 'vccd vccd 0 {vcc}', 'vdd vdd 0 {vdd}',
        'iiref vcc iref 100u', 'riref vcc iref 10meg', 'xbias iref vbt vbn vcc vdd 0 vbp bias',
        'vckp sckp 0 pulse({vcc-0.25} {vcc} 0 %g %g %g %g)' % (tr, tr, per / 2 - tr, per),
        'vckn sckn 0 pulse({vcc} {vcc-0.25} 0 %g %g %g %g)' % (tr, tr, per / 2 - tr, per),
        'rsckp sckp bckp 50', 'rsckn sckn bckn 50',
        'xqfp vcc bckp ckp 0 npn13G2 Nx=1', 'xqfn vcc bckn ckn 0 npn13G2 Nx=1',
        'xqtp ckp vbt tckp 0 npn13G2 Nx=1 m=5', 'xrtp tckp 0 0 rppd w=1u l=4u b=0 m=5',
        'xqtn ckn vbt tckn 0 npn13G2 Nx=1 m=5', 'xrtn tckn 0 0 rppd w=1u l=4u b=0 m=5',
        'xdut ckp ckn outp outn vbt vccd 0 oqp oqn div2',
        '.subckt ckbuf_in inp inn vbt vcc vss',
        'xqinp cp inp tl vss npn13G2 Nx=2', 'xqinn cn inn tl vss npn13G2 Nx=2',
        'xrlp vcc cp vss rppd w=2u l=1.0u b=0', 'xrln vcc cn vss rppd w=2u l=1.0u b=0',
        'xqtl tl vbt te vss npn13G2 Nx=1 m=8', 'xrtl te vss vss rppd w=1u l=4u b=0 m=8',
        'xqpdp pp inn tp vss npn13G2 Nx=2', 'xqpdn pn inp tp vss npn13G2 Nx=2',
        'xrpp vcc pp vss rppd w=1u l=4u b=0', 'xrpn vcc pn vss rppd w=1u l=4u b=0',
        'xqtp2 tp vbt tpe vss npn13G2 Nx=1 m=4', 'xrtp2 tpe vss vss rppd w=1u l=4u b=0 m=4',
        '.ends ckbuf_in',
        'xlo outp outn vbt vcc 0 ckbuf_in', 'xlq oqp oqn vbt vcc 0 ckbuf_in',
        '* maxstep: a fortieth of the period (a 53rd on a retry), so each edge has several points',
        '* stop a quarter period after the window: a stop time on a pulse corner can end in "timestep too small"',
        '.tran %g %g 0 %g' % (per / 400, t2 + per / 4, per / steps),
        '.control', 'run',
        'let tt = time', 'let n = length(tt)',
        'let win = (tt[1,n-1] ge %g) * (tt[1,n-1] le %g)' % (t1, t2),
        'let sck = (v(ckp) - v(ckn)) gt 0', 'let so = (v(outp) - v(outn)) gt 0',
        'let sq = (v(oqp) - v(oqn)) gt 0',
        'let eck = win * ((sck[1,n-1] - sck[0,n-2]) gt 0.5)',
        'let eo = win * ((so[1,n-1] - so[0,n-2]) gt 0.5)',
        'let eoq = win * ((sq[1,n-1] - sq[0,n-2]) gt 0.5)',
        'let nck = mean(eck) * length(eck)', 'let nout = mean(eo) * length(eo)',
        'let noq = mean(eoq) * length(eoq)',
        'let wv = (tt ge %g) * (tt le %g)' % (t1, t2),
        'let swo = vecmax(v(outp) * wv) - vecmin(v(outp) * wv + 10 * (1 - wv))',
        'let swq = vecmax(v(oqp) * wv) - vecmin(v(oqp) * wv + 10 * (1 - wv))',
        'echo "nck = $&nck"', 'echo "nout = $&nout"', 'echo "noq = $&noq"',
        'echo "swo = $&swo"', 'echo "swq = $&swq"',
        '.endc', '.end']) + '\n'


def divides(header, netlist, wdir, f, runs):
    # a run that stops on 'timestep too small' is run once more with another maximum step; a second
    # failure ends the bench with an error
    for tag, steps in (('', 40), ('_retry', 53)):
        path = os.path.abspath(os.path.join(wdir, 'div2_f%05.0fmhz%s.sp' % (f / 1e6, tag)))
        with open(path, 'w') as fh:
            fh.write(deck(header, netlist, f, steps))
        log = path[:-3] + '.log'
        with open(log, 'w') as fh:
            rc = subprocess.call(['ngspice', '-b', path], stdout=fh, stderr=subprocess.STDOUT,
                                 cwd=os.path.dirname(path))
        if rc == 0:
            break
        if 'Timestep too small' not in open(log).read() or tag:
            sys.exit('div2_tb_fmax: ngspice failed on %s (rc %d)' % (path, rc))
    vals = {}
    for m in re.finditer(r'^(\w+) = ([-+0-9.eE]+)\s*$', open(log).read(), re.M):
        vals[m.group(1)] = float(m.group(2))
    for k in ('nck', 'nout', 'noq', 'swo', 'swq'):
        if k not in vals:
            sys.exit('div2_tb_fmax: figure %s missing in %s' % (k, log))
    runs.append(f)
    return (vals['nck'] >= N_COUNT - 1 and abs(2 * vals['nout'] - vals['nck']) <= 1 and
            abs(2 * vals['noq'] - vals['nck']) <= 1 and min(vals['swo'], vals['swq']) >= 0.15)


def main():
    header = os.environ['SIGNOFF_HEADER']
    netlist = os.environ['SIGNOFF_NETLIST']
    wdir = os.environ.get('SIGNOFF_DIR', '.')
    runs = []
    if not divides(header, netlist, wdir, F_LO, runs):
        print('divides_5ghz = 0')
        print('fmax_ghz = 0')
        print('runs = %d' % len(runs))
        return
    print('divides_5ghz = 1')
    lo, hi = F_LO, F_HI
    if divides(header, netlist, wdir, hi, runs):
        lo = hi
    else:
        while hi - lo > F_RES:
            mid = (lo + hi) / 2
            if divides(header, netlist, wdir, mid, runs):
                lo = mid
            else:
                hi = mid
    print('fmax_ghz = %.2f' % (lo / 1e9))
    print('runs = %d' % len(runs))


if __name__ == '__main__':
    main()
