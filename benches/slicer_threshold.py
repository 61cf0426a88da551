#!/usr/bin/env python3
"""Slicer threshold against tdac code, static, with the master held transparent (bench slicer_tb_dc).

What it shows: for each code given, one slicer with its own tdac; the clock is static with ckn high, so
the master tracks its input and its outputs mop/mon are a linear function of the input. One slow
sweep of the differential input (common mode vcc - 0.3 V, 50 ohm per side, the ctle's output impedance
order), a transient ramp up and back down (see T_RAMP_NS), feeds all of them; a code's threshold is the
input where the master's outputs v(mop) - v(mon) cross zero, the mean of the up and the down crossing.
Figures (bench slicer_tb_dc): lsb_mv (slope of a least-squares line of threshold on code - 64),
offset_mv (threshold at code 64), thr_min_mv (code 0), thr_max_mv (code 127), inl_lsb (largest distance
of a code's threshold from the line, in LSB), lag_max_mv (largest half difference of the up and down
crossings of any code: how far the ramp is from static; the mean cancels most of it).
A second run measures the error slicer's tdac, with its fixed offset of ER_OFFSET_UNITS units
(spice/lavrel_rx.py), at ER_CODES: er_lsb_mv, er_thr_min_mv, er_thr_max_mv, er_inl_lsb as above,
er_zero_code (the code of a zero threshold on its line), er_offset_lsb (its threshold at code 64 less
the plain tdac's, in the plain LSB: nominally ER_OFFSET_UNITS / 2) and er_lsb_ratio (its LSB over the
plain tdac's), er_lag_max_mv. Two more runs give the same figures, prefixed hi_ and lo_, of the outer
data slicers' tdacs (+OUTER_OFFSET_UNITS for e2 and o2, -OUTER_OFFSET_UNITS for e0 and o0) at OUTER_CODES.

The lane imports deck(codes) and parse(log_text) to turn thresholds into codes at each corner.

Run by signoff (command bench, see signoff/lavrel.toml):
    signoff sim signoff/lavrel.toml slicer_tb_dc --corner typ
It writes its deck in $SIGNOFF_DIR, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice with one
thread and exits non-zero if the simulation or a measure fails.
    python3 benches/slicer_threshold.py --selftest    checks parse() and fit() on known answers
"""
import math
import os
import re
import subprocess
import sys

# Codes measured by the bench: both ends, the middle, and both sides of the major carries of the
# two upper bits (31/32, 63/64, 95/96), where a binary DAC's INL is worst. The run's cost grows with
# the count: about 35 CPU s at typ, fast and slow_cold, 104 s at slow, where every operating point of
# npn13G2 at 110 C needs ngspice's gmin stepping (slicer_tb_dc runs of this bench).
BENCH_CODES = [0, 1, 31, 32, 63, 64, 65, 95, 96, 126, 127]
CODE_MID = 64             # offset binary: code 64 is the zero threshold
VID_SPAN = 0.40           # V: the sweep runs -0.40 .. +0.40 V differential, beyond +-(64 LSB of 5 mV)
SPAN_PER_UNIT = 0.0025    # V more of sweep each side per fixed offset unit of the tdac (half an LSB of
#                           5 mV): er's code 127 lay at +398 mV at slow with its 52 units, at the end of a
#                           0.40 V sweep, and its crossing went unseen (slicer_tb_dc slow, commit 1891281)
# The sweep is a slow transient ramp of vid, up from -VID_SPAN to +VID_SPAN and back down, not a DC
# sweep: ngspice's DC sweep starts with 50 Newton iterations of its own before its operating point, and
# at -20 C (fast) those left the circuit in a state from which no operating point was found, while the
# same circuit's plain (transient) operating point converged in 17 iterations from the nodesets below.
# Each code's threshold is the mean of vid at the up and at the down crossing, which cancels the lag of
# a ramp to first order; half their difference is printed as lag_mv_c<code> (it must stay near zero).
T_RAMP_NS = 50            # ns per direction: 0.8 V in 50 ns, 16 mV/ns
T_HOLD_NS = 1             # ns at -VID_SPAN before the ramp (the operating point is taken there)
TMAX_PS = 125             # ps: the largest time step, 2 mV of vid a step
VCM_BELOW_VCC = 0.3       # V: input common mode vcc - 0.3 V, the middle of the ctle's range
RSRC = 50                 # ohm per side: source impedance of the ctle's output order
CK_HI_BELOW = 0.97        # V: the static clock's high level (ckn) below vcc, the slicer clock level of the
#                           top's 5 GHz ckbufs (spice/ckbuf.sp at ls=1: out_high_drop_v 0.968 V at typ,
#                           bench ckbuf_tb_tran on e537bb5); ckp 250 mV below it
MARK = "slicer_threshold codes:"
# the error slicer's tdac (second run): both ends, its zero's neighbourhood, the major carries
ER_CODES = [0, 31, 32, 38, 63, 64, 95, 96, 127]
OUTER_CODES = [0, 40, 64, 88, 127]        # the outer data slicers' tdacs (third and fourth runs)


def _have_bias():
    """True when spice/bias.sp holds devices (then the bench uses the real bias block)."""
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    try:
        with open(os.path.join(root, "spice", "bias.sp")) as f:
            body = f.read()
    except OSError:
        return False
    return re.search(r"^\s*x\w+\s", body, re.I | re.M) is not None


def bias_lines(use_bias=None):
    """vbt and vbn: the bias block, or (while bias.sp is a placeholder) the bench's unit copies."""
    if use_bias is None:
        use_bias = _have_bias()
    if use_bias:
        return ("* bias: the project's bias block, fed 100 uA (its nodesets below)\n"
                "iref_in vcc iref 100u\n"
                "xbias iref vbt vbn vcc vdd vss vbp bias\n")
    return ("* bias (bias.sp is a placeholder): vbt from one npn13G2 unit with its rppd emitter\n"
            "* resistor, diode-connected through a beta-helper npn, fed 100 uA; vbn from one\n"
            "* sg13_lv_nmos 2u/0.5u diode fed 50 uA (docs/interfaces.md units)\n"
            "iref_t vcc nbt_c 100u\n"
            "xqbt nbt_c vbt nbt_e vss npn13G2 Nx=1\n"
            "xrbt nbt_e vss vss rppd w=1u l=4u b=0\n"
            "xqbh vcc nbt_c vbt vss npn13G2 Nx=1\n"
            "xrbh vbt vss vss rppd w=1u l=20u b=0\n"
            "iref_n vdd vbn 50u\n"
            "xmbn vbn vbn vss vss sg13_lv_nmos w=2u l=0.5u\n")


# Starting guess of the first operating point. Cold (-20 C), a deck of several slicers with their tdacs
# and the bias block found no operating point from the default start: gmin stepping, source stepping and
# the transient op all failed at corner fast (slicer_tb_dc fast, 11 codes). Every base, emitter and tail
# node then gets a nodeset from the corner's supplies and a VBE estimate at the corner's temperature, so
# that the first Newton iterations start near the solution. Nodesets only start the solver: the operating
# point and the sweep are the circuit's own.
VBE_UNIT_27 = 0.79        # V: VBE of one npn13G2 Nx=1 tail unit at 100 uA, 27 C (slicer_tb_dc typ, op)
VBE_TC = -0.001           # V/K: its drift (0.72 V at 110 C, 0.84 V at -20 C in the same runs)
IU_EST = 2.2e-6           # A: the tdac unit current (spice/tdac.sp)
I_MASTER_EST = 0.6e-3     # A: one side of the master's split tail (spice/slicer.sp)
RLM_EST = 208.0           # ohm: the master's load (spice/slicer.sp)
RDEG_HALF_EST = 1050.0    # ohm: rdeg/2 + re of the master (spice/slicer.sp)
# V: the nine inner nodes of a tdac unit's stack of ten, drain side first (op of code 64 at typ, 27 C;
# slow_cold at -20 C lies within 30 mV of them, fast at 110 C within 51 mV). On the 25 threshold decks of
# the .ci/run of 90e4b9f (model, drift and the lanes' block sets, every corner) these values and the
# stack of five's before them (0.146 / 0.093 / 0.056 / 0.026 V, set on the first four of the nine nodes)
# gave the same thresholds to the printed digit.
UNIT_STACK_V = ("0.184", "0.142", "0.114", "0.091", "0.072", "0.055", "0.039", "0.025", "0.012")


def _vbe(temp_c, amps, emitters=1):
    """Estimated VBE of an npn13G2 with `emitters` emitters carrying `amps`, at temp_c."""
    vt = 8.617e-5 * (temp_c + 273.15)
    return VBE_UNIT_27 + VBE_TC * (temp_c - 27.0) + vt * math.log(amps / (emitters * 100e-6))


def _corner_temp(temp_c):
    """temp_c if given, else the corner's temperature from signoff's environment, else 27 C."""
    if temp_c is not None:
        return float(temp_c)
    return float(os.environ.get("SIGNOFF_TEMP", "27"))


def bias_nodesets(temp_c):
    """(node, value) nodesets of the bias block instance xbias (vbt, vbn, iref and its inner nodes)."""
    vbu = _vbe(temp_c, 100e-6)
    return [("vbt", f"{vbu + 0.11:.4f}"), ("vbn", "0.56"), ("iref", f"{2 * vbu + 0.11:.4f}"),
            ("xbias.ref_c", f"{2 * vbu - 0.36:.4f}"), ("xbias.beta_c", "{vcc-0.6}"),
            ("xbias.ref_e", "0.11"), ("xbias.pull_e", "0.11"), ("xbias.vbn_e", "0.11"),
            ("xbias.pd", "{vdd-0.6}")]


def slicer_nodesets(s, nets, temp_c, vid0, code=None, d=None, vcm_below=VCM_BELOW_VCC, outn_drop=0.46,
                    ckhi_below=CK_HI_BELOW, nofs=0):
    """(node, value) nodesets of slicer instance s, its tdac instance d at `code` (None: no tdac) and
    its slave outputs started with outp high. nets: the instance's (thp, thn, outp, outn) nets. vid0:
    the differential input at the operating point. outn_drop: outn below vcc at the operating point
    (0.46 V under the 1 mA start-up pull of the benches, 0.25 V without). The clock is static with ckn
    high, ckhi_below under vcc (CK_HI_BELOW from a bench source, the slicer clock level). nofs: the
    tdac's fixed offset units on the thp side (spice/tdac.sp)."""
    thp, thn, outp, outn = nets
    vbm = _vbe(temp_c, 0.6e-3)              # master pair and clock switches, 0.6 mA
    vbs = _vbe(temp_c, 1.2e-3)              # slave tail switch, 1.2 mA
    # each input device carries its 0.6 mA tail and the tdac current of its side (thp: side b, qin_n's
    # emitter; thn: side a, qin_p's), plus or minus vid / (rdeg + 2 re); the split tails sit one VBE
    # below the high clock input
    di = vid0 / (2 * RDEG_HALF_EST)
    c = 64 if code is None else code
    iu = IU_EST if code is not None else 0.0
    n_p, n_n = c + 1 + max(nofs, 0), 129 - c + max(-nofs, 0)   # tdac units of each side
    ia = I_MASTER_EST + n_n * iu + di            # qin_p (base inp), its collector on mon
    ib = I_MASTER_EST + n_p * iu - di            # qin_n (base inn), its collector on mop
    vtail = f"{{vcc-{ckhi_below:g}-{vbm:.4f}}}"
    ns = [(f"{s}.mop", f"{{vcc-{RLM_EST * ib:.4f}}}"), (f"{s}.mon", f"{{vcc-{RLM_EST * ia:.4f}}}"),
          (outp, "{vcc}"), (outn, f"{{vcc-{outn_drop:g}}}")]
    ep = vid0 / 2 - _vbe(temp_c, ia)
    en = -vid0 / 2 - _vbe(temp_c, ib)
    ns += [(thn, f"{{vcc-{vcm_below}{ep:+.4f}}}"), (thp, f"{{vcc-{vcm_below}{en:+.4f}}}"),
           (f"{s}.e_mid", f"{{vcc-{vcm_below}{(ep + en) / 2:+.4f}}}")]
    ns += [(f"{s}.tail_ma", vtail), (f"{s}.tail_mb", vtail), (f"{s}.tail_s", f"{{vcc-{ckhi_below:g}-{vbs:.4f}}}"),
           (f"{s}.etail_ma", "0.11"), (f"{s}.etail_mb", "0.11"), (f"{s}.etail_s", "0.11"),
           (f"{s}.lat_m", "{vcc-0.71}"), (f"{s}.s_in", "{vcc-0.73}"), (f"{s}.s_lat", f"{{vcc-{vbs:.4f}}}")]
    if code is not None:
        # tdac: each side's cascode emitter one VBE (4 emitters, that side's current) below vdd; the
        # side without current (thp at code 0) carries only leakage, about 0.45 V below; each unit's
        # drain 20 mV below its side, its stack's inner nodes as at typ
        vsum = {}
        for side, units in (("p", n_p), ("n", n_n)):
            v4 = _vbe(temp_c, units * IU_EST, 4) if units else 0.45
            vsum[side] = f"{{vdd-{v4:.4f}}}"
            ns.append((f"{d}.sum_{side}", vsum[side]))
        for k, b in enumerate(_bits(code)):
            units = code if b else 128 - code
            ns.append((f"{d}.u{k}", f"{{vdd-{_vbe(temp_c, units * IU_EST, 4) + 0.02:.4f}}}"))
            ns += [(f"{d}.u{k}_{j + 1}", v) for j, v in enumerate(UNIT_STACK_V)]
            ns.append((f"{d}.cb{k}", "0" if b else "{vdd}"))
        ns.append((f"{d}.u_on", f"{{vdd-{_vbe(temp_c, n_n * IU_EST, 4) + 0.02:.4f}}}"))
        ns += [(f"{d}.u_on_{j + 1}", v) for j, v in enumerate(UNIT_STACK_V)]
        ns.append((f"{d}.u_of", f"{{vdd-{_vbe(temp_c, n_p * IU_EST, 4) + 0.02:.4f}}}"))
        ns += [(f"{d}.u_of_{j + 1}", v) for j, v in enumerate(UNIT_STACK_V)]
    return ns


def format_nodesets(ns):
    """.nodeset lines, six nodes a line."""
    return "".join(".nodeset " + " ".join(f"v({n})={v}" for n, v in ns[i:i + 6]) + "\n"
                   for i in range(0, len(ns), 6))


def nodeset_lines(codes, temp_c, use_bias=True, nofs=0):
    """.nodeset lines of the bias block and of each code's slicer, tdac and load (see above)."""
    vbu, vbm = _vbe(temp_c, 100e-6), _vbe(temp_c, 0.6e-3)
    out = f"* nodesets: VBE estimated {vbu:.3f} V (100 uA), {vbm:.3f} V (0.6 mA) at {temp_c:g} C\n"
    ns = bias_nodesets(temp_c) if use_bias else []
    for c in codes:
        ns += slicer_nodesets(f"xs_c{c}", (f"thp_c{c}", f"thn_c{c}", f"outp_c{c}", f"outn_c{c}"),
                              temp_c, -span_of(nofs), c, f"xd_c{c}", nofs=nofs)
        ns += [(f"ltail_c{c}", f"{{vcc-{vbm:.4f}}}"), (f"lte_c{c}", "0.11")]
    return out + format_nodesets(ns)


def span_of(nofs):
    """The sweep's half span (V) for a tdac with nofs fixed offset units."""
    return VID_SPAN + SPAN_PER_UNIT * abs(int(nofs))


def _bits(code):
    if not 0 <= code <= 127 or int(code) != code:
        raise ValueError(f"code {code} outside 0..127")
    return [(code >> k) & 1 for k in range(7)]


def deck(codes, use_bias=None, temp_c=None, nofs=0, tmax_ps=TMAX_PS):
    """Deck body (no title, no models, no cells) measuring the threshold of each code in codes.

    It uses the cells slicer and tdac and the parameters vcc and vdd of the header. Its log holds one
    line 'slicer_threshold codes: ...' and, for each code c, 'thr_mv_c<c> = <number>' (a code whose
    crossing is not found prints an Error line in its place). temp_c is the corner's temperature, for
    the nodesets only (default: SIGNOFF_TEMP, else 27 C). nofs: each tdac's fixed offset units (0: the
    data and edge slicers' tdac; spice/lavrel_rx.py's ER_OFFSET_UNITS: the error slicer's). tmax_ps: the
    largest time step (the lane's and the model's threshold against code take a larger one,
    benches/lane.py threshold_codes)."""
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("codes must be a non-empty list without repeats")
    for c in codes:
        _bits(c)
    out = []
    out.append("* supplies from the corner's parameters\n")
    out.append("vvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}\nvvss vss 0 0\n")
    if use_bias is None:
        use_bias = _have_bias()
    out.append(bias_lines(use_bias))
    out.append(f"* clock static, master transparent: ckn high at the slicer clock level (vcc - {CK_HI_BELOW:g} V),\n"
               "* ckp 250 mV below, each through 50 ohm\n")
    out.append(f"vckn ckn_s 0 {{vcc-{CK_HI_BELOW:g}}}\nvckp ckp_s 0 {{vcc-{CK_HI_BELOW + 0.25:g}}}\n"
               "rckn ckn_s ckn 50\nrckp ckp_s ckp 50\n")
    out.append(f"* differential input vid about a common mode vcc - {VCM_BELOW_VCC} V, {RSRC} ohm per side\n")
    th, tr = T_HOLD_NS, T_RAMP_NS
    sp = span_of(nofs)
    out.append(f"* vid: {th} ns at -{sp:g} V, up to +{sp:g} V in {tr} ns, down again in {tr} ns\n")
    out.append(f"vid vid 0 pwl(0 {-sp:g} {th}n {-sp:g} {th + tr}n {sp:g} {th + 2 * tr}n {-sp:g})\n")
    out.append(f"einp inp_s 0 vol='vcc-{VCM_BELOW_VCC}+v(vid)/2'\n")
    out.append(f"einn inn_s 0 vol='vcc-{VCM_BELOW_VCC}-v(vid)/2'\n")
    out.append(f"rsrcp inp_s inp {RSRC}\nrsrcn inn_s inn {RSRC}\n")
    out.append("* one npn13G2 pair on a 0.6 mA tail per slicer output: the input of one gray or dmx12\n")
    for c in codes:
        b = ["vdd" if x else "vss" for x in _bits(c)]
        out.append(f"* code {c}\n")
        out.append(f"xs_c{c} inp inn ckp ckn outp_c{c} outn_c{c} thp_c{c} thn_c{c} vbt vcc vss slicer\n")
        ofs = f" nofs={int(nofs)}" if nofs else ""
        out.append(f"xd_c{c} {' '.join(b)} thp_c{c} thn_c{c} vbn vdd vss tdac{ofs}\n")
        out.append(f"xqlp_c{c} vcc outp_c{c} ltail_c{c} vss npn13G2 Nx=1\n")
        out.append(f"xqln_c{c} vcc outn_c{c} ltail_c{c} vss npn13G2 Nx=1\n")
        out.append(f"xqlt_c{c} ltail_c{c} vbt lte_c{c} vss npn13G2 Nx=1 m=6\n")
        out.append(f"xrlt_c{c} lte_c{c} vss vss rppd w=1u l=4u b=0 m=6\n")
        # the slave holds (ckp low) whatever the operating point left it in; where that was its
        # metastable point (outp - outn 0.1 mV after gmin stepping, a debug run of this deck at slow),
        # trapezoidal steps of the slow ramp made it ring and grow until it snapped mid-sweep, and ngspice never
        # recovered from the rejected step (timestep too small, slow and fast). A 1 mA pull on outn,
        # above what the slave latch (1.2 mA into 208 ohm, loop gain near 5) can hold against, leaves it
        # one operating point, outp high; the pull then falls to zero within the hold.
        out.append(f"ikick_c{c} outn_c{c} vss pwl(0 1m 300p 1m 800p 0)\n")
    out.append(nodeset_lines(codes, _corner_temp(temp_c), use_bias, nofs))
    out.append(".control\n")
    out.append(f"echo \"{MARK} {' '.join(str(c) for c in codes)}\"\n")
    th, tr = T_HOLD_NS, T_RAMP_NS
    out.append(f"tran 10p {th + 2 * tr}n 0 {tmax_ps:g}p\n")
    for c in codes:
        out.append(f"let vd_c{c} = v(xs_c{c}.mop) - v(xs_c{c}.mon)\n")
        # a failed meas keeps the value it had: 99 V marks "not found", and no figure is printed then
        out.append(f"let thu_c{c} = 99\n")
        out.append(f"let thd_c{c} = 99\n")
        out.append(f"meas tran thu_c{c} find v(vid) when vd_c{c}=0 cross=1 from={th}n to={th + tr}n\n")
        out.append(f"meas tran thd_c{c} find v(vid) when vd_c{c}=0 cross=1 from={th + tr}n to={th + 2 * tr}n\n")
        out.append(f"if (thu_c{c} < 1) & (thd_c{c} < 1)\n")
        out.append(f"  let thr_mv_c{c} = 500 * (thu_c{c} + thd_c{c})\n")
        out.append(f"  let lag_mv_c{c} = 500 * (thd_c{c} - thu_c{c})\n")
        out.append(f"  echo \"thr_mv_c{c} = $&thr_mv_c{c}\"\n")
        out.append(f"  echo \"lag_mv_c{c} = $&lag_mv_c{c}\"\n")
        out.append("else\n")
        out.append(f"  echo \"Error: code {c}: no threshold crossing in the sweep\"\n")
        out.append("end\n")
    out.append(".endc\n")
    return "".join(out)


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse(log_text):
    """{code: threshold_mv} from a log of deck(); raises ValueError on a missing or garbled line."""
    marks = [ln for ln in log_text.splitlines() if ln.strip().startswith(MARK)]
    if len(marks) != 1:
        raise ValueError(f"expected one '{MARK}' line, found {len(marks)}")
    try:
        codes = [int(x) for x in marks[0].split(":", 1)[1].split()]
    except ValueError as e:
        raise ValueError(f"garbled code list: {marks[0]!r}") from e
    if not codes:
        raise ValueError("empty code list")
    result = {}
    for c in codes:
        lines = [ln for ln in log_text.splitlines() if re.match(rf"\s*thr_mv_c{c}\s*=", ln)]
        if len(lines) != 1:
            raise ValueError(f"code {c}: expected one thr_mv_c{c} line, found {len(lines)}")
        m = re.fullmatch(rf"\s*thr_mv_c{c}\s*=\s*({_NUM})\s*", lines[0])
        if not m:
            raise ValueError(f"code {c}: garbled line {lines[0]!r}")
        result[c] = float(m.group(1))
    return result


def parse_lag(log_text):
    """{code: lag_mv} from a log of deck(); raises ValueError on a garbled line (missing codes are left out)."""
    result = {}
    for ln in log_text.splitlines():
        m = re.match(r"\s*lag_mv_c(\d+)\s*=", ln)
        if not m:
            continue
        v = re.fullmatch(rf"\s*lag_mv_c(\d+)\s*=\s*({_NUM})\s*", ln)
        if not v:
            raise ValueError(f"garbled line {ln!r}")
        code = int(v.group(1))
        if code in result:
            raise ValueError(f"code {code}: repeated lag line")
        result[code] = float(v.group(2))
    return result


def fit(thr):
    """(lsb_mv, intercept_mv, inl_lsb) of a least-squares line of threshold on code - 64."""
    if len(thr) < 2:
        raise ValueError("a fit needs two codes or more")
    xs = [c - CODE_MID for c in sorted(thr)]
    ys = [thr[c] for c in sorted(thr)]
    n = len(xs)
    mx, my = sum(xs) / n, sum(ys) / n
    sxx = sum((x - mx) ** 2 for x in xs)
    if sxx == 0:
        raise ValueError("a fit needs two different codes")
    slope = sum((x - mx) * (y - my) for x, y in zip(xs, ys)) / sxx
    icpt = my - slope * mx
    if slope == 0:
        raise ValueError("zero slope: the threshold does not move with the code")
    inl = max(abs(y - (icpt + slope * x)) for x, y in zip(xs, ys)) / abs(slope)
    return slope, icpt, inl


def figures(thr):
    """The bench's figures from {code: threshold_mv}; needs codes 0, 64 and 127."""
    for c in (0, CODE_MID, 127):
        if c not in thr:
            raise ValueError(f"code {c} missing")
    lsb, _, inl = fit(thr)
    return {"lsb_mv": lsb, "offset_mv": thr[CODE_MID], "thr_min_mv": thr[0],
            "thr_max_mv": thr[127], "inl_lsb": inl}


def selftest():
    """Known answers for parse(), fit() and figures(); garbled and missing input must raise."""
    codes = [0, 10, 64, 100, 127]
    # a line of 4.5 mV a code, offset 2 mV, with code 100 moved by +0.9 mV (0.2 LSB)
    thr = {c: 2.0 + 4.5 * (c - 64) + (0.9 if c == 100 else 0.0) for c in codes}
    log = "noise\n" + f"{MARK} {' '.join(map(str, codes))}\n" + "".join(
        f"thr_mv_c{c} = {thr[c]:.6e}\n" for c in codes)
    got = parse(log)
    assert got.keys() == thr.keys() and all(abs(got[c] - thr[c]) < 1e-9 for c in codes), got
    f = figures(got)
    assert abs(f["lsb_mv"] - 4.5) < 0.01, f            # a factor of 2 or a sign would show here
    assert abs(f["offset_mv"] - 2.0) < 1e-9, f
    assert abs(f["thr_min_mv"] - (2.0 - 288.0)) < 1e-9 and abs(f["thr_max_mv"] - (2.0 + 283.5)) < 1e-9, f
    assert 0.1 < f["inl_lsb"] < 0.2, f                  # the moved code stands out, less the fit's share
    # a falling line gives a negative LSB (a swapped thp/thn shows as a sign)
    f2 = figures({c: -v for c, v in thr.items()})
    assert f2["lsb_mv"] < 0, f2
    bad = [log.replace("thr_mv_c100 = ", "thr_mv_c100 = x"),           # garbled number
           log.replace(f"thr_mv_c10 = {thr[10]:.6e}\n", ""),           # missing line
           log.replace(MARK, "other:"),                                # missing code list
           log + f"thr_mv_c64 = {thr[64]:.6e}\n"]                      # a repeated line
    for b in bad:
        try:
            parse(b)
        except ValueError:
            continue
        raise AssertionError("parse accepted a bad log")
    lags = parse_lag("x\nlag_mv_c0 = -0.5\nlag_mv_c127 = 0.25\n")
    assert lags == {0: -0.5, 127: 0.25}, lags
    for b in ("lag_mv_c0 = x1\n", "lag_mv_c0 = 1\nlag_mv_c0 = 2\n"):
        try:
            parse_lag(b)
        except ValueError:
            continue
        raise AssertionError("parse_lag accepted a bad log")
    try:
        figures({0: 1.0, 127: 2.0})
    except ValueError:
        pass
    else:
        raise AssertionError("figures accepted a missing code 64")
    # er: 4.6 mV a code and +26 codes of offset (+119.6 mV at code 64) against a plain 4.5 mV, +2 mV
    thr_r = {c: 4.6 * (c - 64 + 26) for c in (0, 38, 64, 127)}
    e = er_figures(thr_r, dict(figures(thr_r), lag_max_mv=0.0), f)
    assert abs(e["er_zero_code"] - 38.0) < 1e-9 and abs(e["er_lsb_ratio"] - 4.6 / f["lsb_mv"]) < 1e-9, e
    assert abs(e["er_offset_lsb"] - (119.6 - 2.0) / f["lsb_mv"]) < 1e-9, e
    # a deck with an offset names it on every tdac and starts its nodes with the offset's current
    d = deck([38], use_bias=True, temp_c=27, nofs=52)
    assert " tdac nofs=52\n" in d and "xd_c38.u_of_1" in d
    assert " nofs=" not in deck([38], use_bias=True, temp_c=27)
    d = deck([88], use_bias=True, temp_c=27, nofs=-48)
    assert " tdac nofs=-48\n" in d and "vid vid 0 pwl(0 -0.52 " in d
    assert "vid vid 0 pwl(0 -0.4 " in deck([38], use_bias=True, temp_c=27)
    print("selftest passed")


def main():
    if "--selftest" in sys.argv[1:]:
        selftest()
        return 0
    work = os.environ.get("SIGNOFF_DIR")
    header = os.environ.get("SIGNOFF_HEADER")
    netlist = os.environ.get("SIGNOFF_NETLIST")
    if not (work and header and netlist):
        print("needs SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST (run it through signoff)",
              file=sys.stderr)
        return 2
    sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "spice"))
    from lavrel_rx import ER_OFFSET_UNITS, OUTER_OFFSET_UNITS
    res = {}
    for name, codes, nofs in (("slicer_tb_dc", BENCH_CODES, 0), ("slicer_tb_dc_er", ER_CODES, ER_OFFSET_UNITS),
                              ("slicer_tb_dc_hi", OUTER_CODES, OUTER_OFFSET_UNITS),
                              ("slicer_tb_dc_lo", OUTER_CODES, -OUTER_OFFSET_UNITS)):
        text = (f"* {name}: slicer threshold against tdac code, tdac offset {nofs} units "
                "(written by benches/slicer_threshold.py)\n"
                f".include {header}\n.include {netlist}\n" + deck(codes, nofs=nofs) + ".end\n")
        path = os.path.join(work, f"{name}.sp")
        with open(path, "w") as f:
            f.write(text)
        run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
        log = run.stdout + run.stderr
        with open(os.path.join(work, f"{name}.log"), "w") as f:
            f.write(log)
        if run.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|^\s*meas.* failed", log, re.I | re.M):
            print(f"ngspice failed (exit {run.returncode}); see {name}.log", file=sys.stderr)
            return 1
        try:
            thr = parse(log)
            figs = figures(thr)
            lags = parse_lag(log)
            if sorted(lags) != sorted(thr):
                raise ValueError(f"lag lines for codes {sorted(lags)}, thresholds for {sorted(thr)}")
            figs["lag_max_mv"] = max(abs(v) for v in lags.values())
        except ValueError as e:
            print(f"{name}: {e}", file=sys.stderr)
            return 1
        res[name] = (thr, figs)
    thr, figs = res["slicer_tb_dc"]
    for c in sorted(thr):
        print(f"thr_c{c}_mv = {thr[c]:.3f}")
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    thr_r, figs_r = res["slicer_tb_dc_er"]
    for c in sorted(thr_r):
        print(f"er_thr_c{c}_mv = {thr_r[c]:.3f}")
    for k, v in er_figures(thr_r, figs_r, figs).items():
        print(f"{k} = {v:.4f}")
    for tag in ("hi", "lo"):
        thr_o, figs_o = res[f"slicer_tb_dc_{tag}"]
        for k, v in er_figures(thr_o, figs_o, figs).items():
            print(f"{tag}_{k[3:]} = {v:.4f}")
    return 0


def er_figures(thr_r, figs_r, figs):
    """The error slicer's figures from its own run (thr_r, figs_r) and the plain tdac's figures."""
    lsb, icpt, _ = fit(thr_r)
    return {"er_lsb_mv": figs_r["lsb_mv"], "er_thr_min_mv": figs_r["thr_min_mv"],
            "er_thr_max_mv": figs_r["thr_max_mv"], "er_inl_lsb": figs_r["inl_lsb"],
            "er_lag_max_mv": figs_r["lag_max_mv"], "er_zero_code": CODE_MID - icpt / lsb,
            "er_offset_lsb": (thr_r[CODE_MID] - figs["offset_mv"]) / figs["lsb_mv"],
            "er_lsb_ratio": figs_r["lsb_mv"] / figs["lsb_mv"]}


if __name__ == "__main__":
    sys.exit(main())
