#!/usr/bin/env python3
"""Phase of the Lavrel phase interpolator per code: the deck text, its run and its parser.

The deck holds pi + pidac + bias (from iref = 100 uA), the PI output loaded by one ckbuf, the ckbuf
loaded as by 8 slicers (128 fF of cap_cmim and 40 fF of wire per side). I and Q are bench sines at
5 GHz, 300 mV differential amplitude (150 mV per side), common mode 1.7 V, each side through 50 ohm;
Q lags I by 90 degrees. One transient walks the codes in the order given: the 14 pidac bits are PWL
sources with 50 ps edges (rail to rail) set from tables/pi_codes.hex, as the CDR steps the code. Each
code holds for a whole number of I periods, so that every change lands on a rising I crossing. Three I
periods are measured: from FIRST_STEP (0.4 ns) after a step to the next code, from FIRST_SLOW (1.4 ns)
after any other change (the run's first code, a sign bit changing, a magnitude of zero in the code or
the one before, a jump); the next code starts one period after the last of them, when that period's
output crossing has come (segments()). (A reset and a new operating point for each code, with
alterparam, failed to converge at some codes.) The deck saves only the vectors that the wrdata table and
the device-limit lines read. The parser finds rising differential zero crossings by cubic inverse
interpolation through the two samples either side of each crossing and gives, per code, the delay from
I's rising crossing at the source to the ckbuf output's and to the PI output's (mean over the measured
periods), the PI output swing per side and the supply currents.

The lane imports pi_delay(); the bench benches/pi_tb_phase.py prints the figures of all 64 codes.
Self-test of the parser on signals with a known answer: python3 benches/pi_phase.py --selftest
"""
import math
import os
import re
import sys

import numpy as np

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "tables"))

import spice_run  # noqa: E402  (the project's run plumbing: corner files, one-thread ngspice)
from pi_codes import read_table  # noqa: E402
sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice"))
from lavrel_rx import CKBUF_LS, CKBUF_M_PD  # noqa: E402  (the top's 5 GHz clock buffer, xckb_de)

F_CK = 5e9               # I/Q clock
T_CK = 1.0 / F_CK        # 200 ps
DEG_PER_CODE = 360.0 / 64
N_MEAS = 3               # I periods measured per code
FIRST_STEP = 0.4e-9      # first measured I crossing after a step to the next code with no sign bit changing
                         # and no magnitude zero in either code, and FIRST_SLOW after any other change.
FIRST_SLOW = 1.4e-9      # Settling (bench pi_settle: each code held 2.6 ns, three periods against the three
                         # from 2.0 ns) at typ / slow / slow_cold / fast: from 0.4 ns every such step is
                         # within 0.022 / 0.025 / 0.034 / 0.035 deg of settled (a slow tail; the step itself
                         # is up to 5 deg off at 0.2 ns). Where a magnitude reaches zero or leaves it the
                         # phase settles slowest: from 1.4 ns those codes are within 0.016 / 0.047 / 0.031 /
                         # 0.006 deg, from 0.6 ns (the old window) the worst was 0.11 / 0.17 / 0.21 / 0.05
                         # deg (codes 48, 16, 48, 48), and from 0.4 ns code 49 is 0.07 deg off at slow
T_EDGE = 50e-12          # code bit edges, 0 to 100 %
T_MAX_STEP = 3e-12       # 3 ps steps, crossings by cubic interpolation: against 1 ps steps (typ, extracted
                         # pi) the INL moved by 0.004 deg, the smallest and largest steps by 0.0001 and
                         # 0.003 deg, and the code-0 delay by 0.13 ps (an integration lag that grows as the
                         # step squared, common to all codes); 81,925 Newton iterations at 24,426 time
                         # points against 218,756 at 1 ps. Linear interpolation of the crossings was off by
                         # up to 0.04 deg a code at 2 ps samples and 0.15 deg at 4 ps
BITS = ["si", "sq"] + [f"wi{k}" for k in range(6)] + [f"wq{k}" for k in range(6)]


class PhaseError(RuntimeError):
    """A missing, short or garbled waveform, or a crossing that is not there."""


def code_bits(row):
    """Bit values {name: 0/1} of one table row (si, sq, wi, wq)."""
    si, sq, wi, wq = row
    bits = {"si": si, "sq": sq}
    for k in range(6):
        bits[f"wi{k}"] = (wi >> k) & 1
        bits[f"wq{k}"] = (wq >> k) & 1
    return bits


def segments(codes, table, first=None):
    """Per code in the order given, (start, first crossing, end) in s: its bits change at start, its first
    measured I crossing is at start + FIRST_STEP after a step to the next code (code + 1 modulo 64) with
    the same sign bits and both magnitudes nonzero in this code and the one before, else at start +
    FIRST_SLOW; the next code starts N_MEAS periods after that crossing. A given `first` (s, a whole
    number of periods) serves every code (the settling bench)."""
    codes = list(codes)
    out = []
    start = 0.0
    for k, code in enumerate(codes):
        if first is not None:
            f = first
        else:
            si, sq, wi, wq = table[code]
            step = False
            if k > 0 and code == (codes[k - 1] + 1) % 64:
                psi, psq, pwi, pwq = table[codes[k - 1]]
                step = (si, sq) == (psi, psq) and min(wi, wq, pwi, pwq) > 0
            f = FIRST_STEP if step else FIRST_SLOW
        n = f / T_CK
        if abs(n - round(n)) > 1e-6:
            raise PhaseError(f"segments: first crossing {f:g} s is not a whole number of I periods")
        end = start + (round(n) + N_MEAS) * T_CK
        out.append((start, start + f, end))
        start = end
    return out


def bit_pwl(values, starts, vdd_expr="vdd"):
    """PWL text of one bit over the code sequence: level values[k] from starts[k], edges of T_EDGE."""
    pts = [f"0 {{{values[0]}*{vdd_expr}}}"]
    for k in range(1, len(values)):
        t0 = starts[k]
        pts.append(f"{t0:.6g} {{{values[k - 1]}*{vdd_expr}}}")
        pts.append(f"{t0 + T_EDGE:.6g} {{{values[k]}*{vdd_expr}}}")
    return " ".join(pts)


# Device limits of the pi and pidac npn13G2 over the run, printed to the log as name = number (read by
# benches/pi_tb_phase.py): base-collector bias (base minus collector) of the PI's signal path (core
# pairs, cascodes, limiting buffer), of pidac's sign npn, of the tails (keep-alive, buffer and follower
# tails), and VCE of every npn13G2, each the largest over devices and time. Core pairs: every base (bip bin bqp bqn) meets both cascode emitters (cas_p cas_n), every
# cascode emitter every tail; sign npn of pidac: base si_b si_u sq_b sq_u, collector tip tin tqp tqn.
LIMITS = """let bc_core = max(max(v(xpi.bip), v(xpi.bin)), max(v(xpi.bqp), v(xpi.bqn))) - min(v(xpi.cas_p), v(xpi.cas_n))
let t_min = min(min(v(tip), v(tin)), min(v(tqp), v(tqn)))
let bc_sgn = max(max(v(xdac.si_b)-v(tip), v(xdac.si_u)-v(tin)), max(v(xdac.sq_b)-v(tqp), v(xdac.sq_u)-v(tqn)))
let bc_lb = max(max(v(xpi.sum_p)-v(xpi.lb1_n), v(xpi.sum_n)-v(xpi.lb1_p)), max(v(xpi.lb1_p)-v(xpi.lb2_n), v(xpi.lb1_n)-v(xpi.lb2_p)))
let bc_cas = v(vccpi) - min(v(xpi.sum_p), v(xpi.sum_n))
let bc_tl = v(vbt) - min(min(t_min, min(v(xpi.lb1_t), v(xpi.lb2_t))), min(v(xpi.ef_p_t), v(xpi.ef_n_t)))
let bc_sig = max(max(bc_core, bc_lb), bc_cas)
let ce_core = max(v(xpi.cas_p), v(xpi.cas_n)) - t_min
let ce_cas = max(v(xpi.sum_p)-v(xpi.cas_p), v(xpi.sum_n)-v(xpi.cas_n))
let ce_ka = max(max(v(tip)-v(xpi.ka_ip), v(tin)-v(xpi.ka_in)), max(v(tqp)-v(xpi.ka_qp), v(tqn)-v(xpi.ka_qn)))
let ce_sgn = max(max(v(tip), v(tin))-v(xdac.dac_i), max(v(tqp), v(tqn))-v(xdac.dac_q))
let ce_lb = max(max(max(v(xpi.lb1_p), v(xpi.lb1_n))-v(xpi.lb1_e), v(xpi.lb1_t)-v(xpi.lb1_te)), max(max(v(xpi.lb2_p), v(xpi.lb2_n))-v(xpi.lb2_e), v(xpi.lb2_t)-v(xpi.lb2_te)))
let ce_ef = max(v(vccpi) - min(v(pip), v(pin)), max(v(xpi.ef_p_t)-v(xpi.ef_p_te), v(xpi.ef_n_t)-v(xpi.ef_n_te)))
let ce_all = max(max(max(ce_core, ce_cas), max(ce_ka, ce_sgn)), max(ce_lb, ce_ef))
meas tran lim_bc max bc_sig
meas tran lim_bc_tail max bc_tl from={t0:g} to={t1:g}
meas tran lim_bc_core max bc_core from={t0:g} to={t1:g}
meas tran lim_bc_sgn max bc_sgn from={t0:g} to={t1:g}
meas tran lim_ce max ce_all from={t0:g} to={t1:g}
meas tran lim_tail_min min t_min from={t0:g} to={t1:g}
echo "vbc_max_v = $&lim_bc"
echo "vbc_core_max_v = $&lim_bc_core"
echo "vbc_sign_max_v = $&lim_bc_sgn"
echo "vbc_tail_max_v = $&lim_bc_tail"
echo "vce_max_v = $&lim_ce"
echo "tail_min_v = $&lim_tail_min"
"""


# The waveform table that parse() reads: time, then these 7 columns in this order.
WRDATA = "v(srcip)-v(srcin) v(pip)-v(pin) v(pip) v(pin) v(ckp)-v(ckn) i(vccpi) i(vddac)"


def save_line(*texts):
    """The save command of every node voltage v(...) and source current i(...) that the texts name:
    ngspice keeps only those vectors of the transient instead of every node and branch of the deck."""
    vecs = sorted(set(re.findall(r"\b[vi]\([^()]+\)", "\n".join(texts))))
    if not vecs:
        raise PhaseError("save_line: the texts name no vector")
    return "save " + " ".join(vecs)


def deck(includes, codes, table, outfile="pi_phase.txt", first=None, max_step=T_MAX_STEP, options=""):
    """Deck text: the bench circuit, one transient over the codes in the order given (segments()), one
    wrdata. The device limits are taken from the first code's window on. max_step: the transient's
    largest step; options: extra option lines (the model's parameter sets: benches/model_params.py)."""
    codes = list(codes)
    seg = segments(codes, table, first)
    starts = [x[0] for x in seg]
    bits = [code_bits(table[c]) for c in codes]
    srcs = "\n".join(f"v{b} {b} 0 pwl({bit_pwl([x[b] for x in bits], starts)})" for b in BITS)
    t_stop = seg[-1][2]
    limits = LIMITS.format(t0=seg[0][1] - T_CK / 4, t1=t_stop)
    return f"""* pi_phase: phase interpolator per code (written by benches/pi_phase.py)
{includes}
vcc   vcc   0 {{vcc}}
vccpi vccpi 0 {{vcc}}
vdd   vdd   0 {{vdd}}
vddac vddac 0 {{vdd}}
iiref vcc iref 100u
riref vcc iref 10meg
xbias iref vbt vbn vcc vdd 0 vbp bias
* I and Q: 150 mV per side at 5 GHz about 1.7 V, each side through 50 ohm; Q lags I by 90 deg
vip srcip 0 sin(1.7 0.15 {F_CK:g} 0 0 0)
vin srcin 0 sin(1.7 -0.15 {F_CK:g} 0 0 0)
vqp srcqp 0 sin(1.7 0.15 {F_CK:g} 0 0 -90)
vqn srcqn 0 sin(1.7 -0.15 {F_CK:g} 0 0 -90)
rsip srcip ckip 50
rsin srcin ckin 50
rsqp srcqp ckqp 50
rsqn srcqn ckqn 50
* code bits, codes {codes[0]}..{codes[-1]} in the order given, from {" ".join(f"{x:.4g}" for x in starts)} s
{srcs}
xpi ckip ckin ckqp ckqn pip pin tip tin tqp tqn vbt vccpi 0 pi
xdac si sq wi0 wi1 wi2 wi3 wi4 wi5 wq0 wq1 wq2 wq3 wq4 wq5 tip tin tqp tqn vbp vddac 0 pidac
xckb pip pin ckp ckn vbt vcc 0 ckbuf m_pd={CKBUF_M_PD['de']} ls={CKBUF_LS['de']}
* the ckbuf's load: 8 slicers' clock inputs (16 x 8 fF per side) as cmim, and 40 fF of wire
xcl_p ckp 0 cap_cmim w=9.2u l=9.2u
xcl_n ckn 0 cap_cmim w=9.2u l=9.2u
cwire_p ckp 0 40f
cwire_n ckn 0 40f
{options}.control
set wr_singlescale
set wr_vecnames
{save_line(WRDATA, limits)}
tran {max_step:g} {t_stop:g} 0 {max_step:g}
{limits}
wrdata {outfile} {WRDATA}
.endc
.end
"""


def rising_crossings(t, v):
    """Times where v crosses zero going up. Raises on bad input.

    Each crossing lies between samples k and k+1 (v[k] < 0 <= v[k+1]). Where the four samples k-1..k+2
    exist and rise monotonically, the crossing is the value at v = 0 of the cubic through them with t as a
    function of v (inverse interpolation), kept if it falls between t[k] and t[k+1]; elsewhere it is the
    straight line through samples k and k+1."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 2:
        raise PhaseError("crossings: time and signal must be 1-D of the same length, at least 2")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise PhaseError("crossings: non-finite samples")
    if np.any(np.diff(t) <= 0):
        raise PhaseError("crossings: time is not increasing")
    k = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    out = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    inner = (k >= 1) & (k + 2 < len(t))
    kk = k[inner]
    idx = np.stack([kk - 1, kk, kk + 1, kk + 2], axis=1)
    tv, vv = t[idx], v[idx]
    rising = np.all(np.diff(vv, axis=1) > 0, axis=1)
    vv = np.where(rising[:, None], vv, np.arange(4.0))   # a placeholder where it is not used
    cub = np.zeros(len(kk))
    for i in range(4):
        w = np.ones(len(kk))
        for j in range(4):
            if j != i:
                w *= -vv[:, j] / (vv[:, i] - vv[:, j])
        cub += w * tv[:, i]
    use = rising & (cub >= t[kk]) & (cub <= t[kk + 1])
    inner_out = out[inner]
    inner_out[use] = cub[use]
    out[inner] = inner_out
    return out


def delay_after(t_ref, t_sig, period=T_CK):
    """Mean delay from each reference crossing to the next signal crossing, in [0, period).

    Each reference crossing is paired with the first signal crossing at or after it; both lists must
    be crossings of signals of this period (one a period), or this raises."""
    t_ref = np.asarray(t_ref, dtype=float)
    t_sig = np.asarray(t_sig, dtype=float)
    if len(t_ref) < 2 or len(t_sig) < 2:
        raise PhaseError(f"too few crossings: {len(t_ref)} reference, {len(t_sig)} signal")
    for name, tt in (("reference", t_ref), ("signal", t_sig)):
        gaps = np.diff(tt)
        if np.any(np.abs(gaps - period) > 0.05 * period):
            raise PhaseError(f"{name} crossings are not one a period: gaps {gaps * 1e12} ps")
    d = []
    for tr in t_ref:
        later = t_sig[t_sig >= tr]
        if len(later) and later[0] - tr < period:
            d.append(later[0] - tr)
    if len(d) < 2:
        raise PhaseError("fewer than two reference crossings have a signal crossing after them")
    d = np.array(d)
    # A delay near 0 or one period can split between the two: fold about the first one.
    d = d[0] + ((d - d[0] + period / 2) % period - period / 2)
    return float(np.mean(d) % period)


def wrap180(x):
    """Angle(s) in degrees wrapped to [-180, 180)."""
    return (np.asarray(x, dtype=float) + 180.0) % 360.0 - 180.0


def figures(phase_deg):
    """INL and steps of a list of 64 phases (degrees of lag of code c behind I).

    inl_abs_deg: largest |phase - c x 5.625 - offset|, the offset being the mean deviation;
    steps: phase(c+1) - phase(c) wrapped to [-180, 180), around the circle (63 to 0 included)."""
    ph = np.asarray(phase_deg, dtype=float)
    if ph.shape != (64,) or not np.all(np.isfinite(ph)):
        raise PhaseError("figures need 64 finite phases")
    dev = wrap180(ph - ph[0] - DEG_PER_CODE * np.arange(64))
    dev = dev - dev.mean()
    steps = wrap180(np.roll(ph, -1) - ph)
    return {"inl_abs_deg": float(np.max(np.abs(dev))), "min_step_deg": float(np.min(steps)),
            "max_step_deg": float(np.max(steps)), "dev_deg": dev, "steps_deg": steps}


def parse_window(t, a, t0, t1, where):
    """One code's window of the waveform table: reference (I) crossings in [t0, t1 - T_CK / 2), output
    crossings in [t0, t1); a reference whose output crossing (less than a period after it) falls past t1
    is left out by delay_after. The crossings are found on the window's samples and the two either side
    of it, so that a crossing near either end still has its cubic (the outputs answer the next code's
    bits tens of ps after the change, through their 50 ps edges and the pidac: after those samples).
    Gives delays (s) of the ckbuf and PI outputs after I, PI output swings per side (V) over
    [t0, t1), and mean supply currents (A) over the whole periods from t0."""
    m = (t >= t0) & (t < t1)
    if np.count_nonzero(m) < 100:
        raise PhaseError(f"{where}: too few samples in {t0:g}..{t1:g} s")
    idx = np.nonzero(m)[0]
    lo, hi = max(idx[0] - 2, 0), min(idx[-1] + 3, len(t))

    def crossings(col):
        tc = rising_crossings(t[lo:hi], a[lo:hi, col])
        return tc[(tc >= t0) & (tc < t1)]

    t_i = crossings(1)
    t_i = t_i[t_i < t1 - T_CK / 2]
    t_pi = crossings(2)
    t_ck = crossings(5)
    n_per = int((t1 - t0) / T_CK)
    w = (t >= t0) & (t <= t0 + n_per * T_CK)
    if n_per < 1 or t[w][-1] - t[w][0] < 0.99 * n_per * T_CK:
        raise PhaseError(f"{where}: window {t0:g}..{t1:g} s holds no whole period")

    def mean_of(col):
        return float(np.trapezoid(a[w, col], t[w]) / (t[w][-1] - t[w][0]))

    return {"delay_ck": delay_after(t_i, t_ck), "delay_pi": delay_after(t_i, t_pi),
            "swing_p": float(np.ptp(a[m, 3])), "swing_n": float(np.ptp(a[m, 4])),
            "ivcc": -mean_of(6), "ivdd": -mean_of(7)}


def parse(path, codes, table, first=None):
    """The whole run's table: {code: parse_window of its segment}. Raises if short or garbled."""
    codes = list(codes)
    seg = segments(codes, table, first)
    a = spice_run.read_wrdata(path, 7)
    t = a[:, 0]
    t_stop = seg[-1][2]
    if t[-1] < t_stop * 0.999:
        raise PhaseError(f"{path}: transient ends at {t[-1]:g} s, expected {t_stop:g}")
    out = {}
    for code, (_, t_first, end) in zip(codes, seg):
        out[code] = parse_window(t, a, t_first - T_CK / 4, end - 1e-13, f"{path} code {code}")
    return out


def run_codes(folder, codes=range(64), c=None, first=None, max_step=T_MAX_STEP, options=""):
    """Run the deck at the corner that signoff set (or `c` from spice_run.corner()); parse each code.
    `first` other than None holds every code alike (segments()); max_step and options as deck's."""
    c = c or spice_run.corner()
    table = read_table(os.path.join(ROOT, "tables", "pi_codes.hex"))
    codes = list(codes)
    if len(set(codes)) != len(codes) or not all(0 <= k < 64 for k in codes):
        raise PhaseError(f"codes must be distinct and within 0..63: {codes}")
    os.makedirs(folder, exist_ok=True)
    out = os.path.join(folder, "pi_phase.txt")
    if os.path.exists(out):
        os.remove(out)   # no result of an earlier run may stand in for this one
    spice_run.run(folder, "pi_phase", deck(spice_run.includes(c), codes, table, "pi_phase.txt", first,
                                              max_step, options))
    return parse(out, codes, table, first)


def pi_delay(folder, codes=range(64), c=None):
    """For the lane: (code-0 delay in ps from I to the ckbuf output, {code: phase lag in degrees}).

    Runs at the corner signoff set; raises PhaseError or spice_run.SimError on any missing value.
    Code 0 must be among `codes`."""
    codes = list(codes)
    if 0 not in codes:
        raise PhaseError("pi_delay needs code 0 for the delay")
    r = run_codes(folder, codes, c)
    phase = {k: (v["delay_ck"] / T_CK * 360.0) % 360.0 for k, v in r.items()}
    return r[0]["delay_ck"] * 1e12, phase


def _selftest():
    """Known answers: crossings of a sine, a delay of a shifted square-ish wave, INL of a known ramp."""
    t = np.arange(0, 1.2e-9, 0.7e-12)
    ref = np.sin(2 * math.pi * F_CK * t)
    tc = rising_crossings(t, ref)
    assert np.allclose(tc, np.arange(1, 6) * T_CK, atol=1e-16), tc
    for lag in (13e-12, 150e-12, 199e-12, 1e-12):
        sig = np.tanh(5 * np.sin(2 * math.pi * F_CK * (t - lag)))
        d = delay_after(tc, rising_crossings(t, sig))
        assert abs(d - lag) < 0.05e-12, (lag, d)
    # a falling signal must not be taken for a rising one: it sits half a period away
    d = delay_after(tc, rising_crossings(t, -np.sin(2 * math.pi * F_CK * (t - 20e-12))))
    assert abs(d - 120e-12) < 0.05e-12, d
    # a crossing with curvature (a second harmonic added): from 3 ps samples the cubic is within 5 fs
    # (a straight line through the two samples either side is some 40 fs off)
    t3 = np.arange(0, 1.2e-9, 3e-12) + 0.37e-12
    for lag in (13e-12, 150e-12):
        x = 2 * math.pi * F_CK * (t3 - lag)
        tc3 = rising_crossings(t3, np.sin(x) + 0.3 * (1 - np.cos(2 * x)))
        want = lag + T_CK * np.round((tc3 - lag) / T_CK)
        assert len(tc3) == 6 and np.max(np.abs(tc3 - want)) < 5e-15, (lag, tc3 - want)
    assert save_line("v(a)-v(b) i(vx)", "let q = max(v(xpi.c), v(a))") == "save i(vx) v(a) v(b) v(xpi.c)"
    ideal = DEG_PER_CODE * np.arange(64) + 30.0
    bump = np.zeros(64)
    bump[10], bump[40] = 4.0, -7.0       # unequal worsts in both orders
    for sign in (1.0, -1.0):             # +4 at 10 and -7 at 40, then -4 and +7
        f = figures((ideal + sign * bump) % 360)
        assert abs(f["inl_abs_deg"] - (7.0 - 3.0 / 64)) < 1e-9, f["inl_abs_deg"]
        assert abs(f["min_step_deg"] - (DEG_PER_CODE - 7.0)) < 1e-9, f["min_step_deg"]
        assert abs(f["max_step_deg"] - (DEG_PER_CODE + 7.0)) < 1e-9, f["max_step_deg"]
    g = figures(ideal % 360)
    assert abs(g["min_step_deg"] - DEG_PER_CODE) < 1e-9 and abs(g["max_step_deg"] - DEG_PER_CODE) < 1e-9
    back = ideal.copy()
    back[20] = back[19] - 1.0            # a step backwards must show as negative
    assert figures(back % 360)["min_step_deg"] < 0
    for bad in (np.zeros(63), np.full(64, np.nan)):
        try:
            figures(bad)
        except PhaseError:
            pass
        else:
            raise AssertionError("figures took a garbled input")
    try:
        delay_after(tc[:1], tc)
    except PhaseError:
        pass
    else:
        raise AssertionError("delay_after took one crossing")
    print("pi_phase self-test passed")


if __name__ == "__main__":
    if "--selftest" in sys.argv:
        _selftest()
    else:
        sys.exit(__doc__)
