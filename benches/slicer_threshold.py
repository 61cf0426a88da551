#!/usr/bin/env python3
"""Slicer threshold against tdac code, DC, with the master held transparent (bench slicer_tb_dc).

What it shows: for each code given, one slicer with its own tdac; the clock is static with ckn high, so
the master tracks its input and its load nodes thp/thn are a linear function of the input. One DC sweep
of the differential input (common mode vcc - 0.3 V, 50 ohm per side, the ctle's output impedance order)
feeds all of them; a code's threshold is the input where v(thp) - v(thn) crosses zero.
Figures (bench slicer_tb_dc): lsb_mv (slope of a least-squares line of threshold on code - 64),
offset_mv (threshold at code 64), thr_min_mv (code 0), thr_max_mv (code 127), inl_lsb (largest distance
of a code's threshold from the line, in LSB).

The lane imports deck(codes) and parse(log_text) to turn thresholds into codes at each corner.

Run by signoff (command bench, see signoff/lavrel.toml):
    signoff sim signoff/lavrel.toml slicer_tb_dc --corner typ
It writes its deck in $SIGNOFF_DIR, includes $SIGNOFF_HEADER and $SIGNOFF_NETLIST, runs ngspice with one
thread and exits non-zero if the simulation or a measure fails.
    python3 benches/slicer_threshold.py --selftest    checks parse() and fit() on known answers
"""
import os
import re
import subprocess
import sys

# Codes measured by the bench: both ends, the middle, and both sides of the major carries of the
# two upper bits (31/32, 63/64, 95/96), where a binary DAC's INL is worst; few enough that the fast
# corner's first operating point (slow to converge at -20 C) stays within a few minutes.
BENCH_CODES = [0, 1, 31, 32, 63, 64, 65, 95, 96, 126, 127]
CODE_MID = 64             # offset binary: code 64 is the zero threshold
VID_SPAN = 0.36           # V: the DC sweep runs -0.36 .. +0.36 V differential, beyond +-(64 LSB of 5 mV)
VID_STEP = 0.002          # V: the crossing is interpolated between points; a 2 mV step keeps it to 0.1 mV
VCM_BELOW_VCC = 0.3       # V: input common mode vcc - 0.3 V, the middle of the ctle's range
RSRC = 50                 # ohm per side: source impedance of the ctle's output order
MARK = "slicer_threshold codes:"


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
        return ("* bias: the project's bias block, fed 100 uA\n"
                "iref_in vcc iref 100u\n"
                "xbias iref vbt vbn vcc vdd vss bias\n"
                "* starting guess for the bias loop: without it the first operating point often fails\n"
                ".nodeset v(vbt)=0.9 v(vbn)=0.55\n")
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


def _bits(code):
    if not 0 <= code <= 127 or int(code) != code:
        raise ValueError(f"code {code} outside 0..127")
    return [(code >> k) & 1 for k in range(7)]


def deck(codes, use_bias=None):
    """Deck body (no title, no models, no cells) measuring the threshold of each code in codes.

    It uses the cells slicer and tdac and the parameters vcc and vdd of the header. Its log holds one
    line 'slicer_threshold codes: ...' and, for each code c, 'thr_mv_c<c> = <number>'."""
    codes = list(codes)
    if not codes or len(set(codes)) != len(codes):
        raise ValueError("codes must be a non-empty list without repeats")
    for c in codes:
        _bits(c)
    out = []
    out.append("* supplies from the corner's parameters\n")
    out.append("vvcc vcc 0 {vcc}\nvvdd vdd 0 {vdd}\nvvss vss 0 0\n")
    out.append(bias_lines(use_bias))
    out.append("* clock static, master transparent: ckn high at L2 (vcc - 0.9 V), ckp 250 mV below,\n"
               "* each through 50 ohm\n")
    out.append("vckn ckn_s 0 {vcc-0.9}\nvckp ckp_s 0 {vcc-1.15}\n"
               "rckn ckn_s ckn 50\nrckp ckp_s ckp 50\n")
    out.append(f"* differential input vid about a common mode vcc - {VCM_BELOW_VCC} V, {RSRC} ohm per side\n")
    out.append("vid vid 0 0\n")
    out.append(f"einp inp_s 0 vol='vcc-{VCM_BELOW_VCC}+v(vid)/2'\n")
    out.append(f"einn inn_s 0 vol='vcc-{VCM_BELOW_VCC}-v(vid)/2'\n")
    out.append(f"rsrcp inp_s inp {RSRC}\nrsrcn inn_s inn {RSRC}\n")
    out.append("* one npn13G2 pair on a 0.6 mA tail per slicer output: the input of one gray or dmx12\n")
    for c in codes:
        b = ["vdd" if x else "vss" for x in _bits(c)]
        out.append(f"* code {c}\n")
        out.append(f"xs_c{c} inp inn ckp ckn outp_c{c} outn_c{c} thp_c{c} thn_c{c} vbt vcc vss slicer\n")
        out.append(f"xd_c{c} {' '.join(b)} thp_c{c} thn_c{c} vbn vdd vss vcc tdac\n")
        out.append(f"xqlp_c{c} vcc outp_c{c} ltail_c{c} vss npn13G2 Nx=1\n")
        out.append(f"xqln_c{c} vcc outn_c{c} ltail_c{c} vss npn13G2 Nx=1\n")
        out.append(f"xqlt_c{c} ltail_c{c} vbt lte_c{c} vss npn13G2 Nx=1 m=6\n")
        out.append(f"xrlt_c{c} lte_c{c} vss vss rppd w=1u l=4u b=0 m=6\n")
        # the slave holds (ckp low): start it in one state, not at its metastable point, for the op
        out.append(f".nodeset v(outp_c{c})={{vcc}} v(outn_c{c})={{vcc-0.25}}\n")
    out.append(".control\n")
    out.append(f"echo \"{MARK} {' '.join(str(c) for c in codes)}\"\n")
    out.append(f"dc vid {-VID_SPAN} {VID_SPAN} {VID_STEP}\n")
    for c in codes:
        out.append(f"let vd_c{c} = v(thp_c{c}) - v(thn_c{c})\n")
        out.append(f"meas dc thr_c{c} when vd_c{c}=0\n")
        out.append(f"let thr_mv_c{c} = thr_c{c} * 1000\n")
        out.append(f"echo \"thr_mv_c{c} = $&thr_mv_c{c}\"\n")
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
    try:
        figures({0: 1.0, 127: 2.0})
    except ValueError:
        pass
    else:
        raise AssertionError("figures accepted a missing code 64")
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
    text = ("* slicer_tb_dc: slicer threshold against tdac code (written by benches/slicer_threshold.py)\n"
            f".include {header}\n.include {netlist}\n" + deck(BENCH_CODES) + ".end\n")
    path = os.path.join(work, "slicer_tb_dc.sp")
    with open(path, "w") as f:
        f.write(text)
    run = subprocess.run(["ngspice", "-b", path], cwd=work, capture_output=True, text=True)
    log = run.stdout + run.stderr
    with open(os.path.join(work, "slicer_tb_dc.log"), "w") as f:
        f.write(log)
    if run.returncode != 0 or re.search(r"^\s*Error|simulation\(s\) aborted|^\s*meas.* failed", log, re.I | re.M):
        print(f"ngspice failed (exit {run.returncode}); see slicer_tb_dc.log", file=sys.stderr)
        return 1
    try:
        thr = parse(log)
        figs = figures(thr)
    except ValueError as e:
        print(f"slicer_tb_dc: {e}", file=sys.stderr)
        return 1
    for c in sorted(thr):
        print(f"thr_c{c}_mv = {thr[c]:.3f}")
    for k, v in figs.items():
        print(f"{k} = {v:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
