#!/usr/bin/env python3
"""model_stress: the threshold adaptation under traffic that is not balanced PRBS7 (make stress; recorded).

For each case of tests/cases/stress/set.csv, each corner (the committed model parameters of
tests/cases/model_<corner>, from block simulations) and each of +200 and -200 ppm: the logic trains on
the model from cold start on PRBS7 (the far end's training pattern), with 1.32 ps rms random jitter;
then the host clears CTRL.prbs_en and the far end sends the case's levels (tb_model's +stress) for
--words words of traffic, the threshold loop tracking as in any traffic. Per run: trained, the decision
errors in the traffic window (the margin monitor's count of decisions, noise and jitter drawn, against
the levels sent), the estimated bit error rate over the same window (the margin monitor: Gaussian
front-end and slicer noise and the random jitter at the margins met, the model's own assumptions), the
smallest margin over sigma, and the mean data thresholds e0 and e2 against those of a PRBS7 run of the
same length (the reference rows, case prbs7). A run passes with training done, no decision error and an
estimate of at most 1e-12; a case that misses stays listed as a miss with its figures.
Level files are written into the work folder from the case list (run, mix, pattern; fixed seeds).
Writes docs/stress.md (the table; generated, it says so) and prints stress_<corner>_worst_est_ber,
stress_<corner>_errors and stress_<corner>_misses.
Usage: python3 benches/model_stress.py [--corners typ,slow] [--words 60000] [--jobs 2] [--cases a,b]
"""
import argparse
import csv
import os
import random
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import model_lane as ml        # noqa: E402
import model_sim as ms         # noqa: E402

SET = os.path.join(ROOT, "tests", "cases", "stress", "set.csv")
PPMS = (200.0, -200.0)
BOOST = {"typ": 2, "slow": 1}   # the boost the front end's AC ranks best at each corner (bench model_params)
BER_LIMIT = 1e-12
SEED = 3


def prbs7_levels(n):
    """n PAM4 levels of the bench transmitter's PRBS7 (x^7 + x^6 + 1 from all ones, msb then lsb, Gray
    00 -3, 01 -1, 11 +1, 10 +3), as model/rnm_tx_bench.sv sends them."""
    s = 0x7F
    out = []

    def step(v):
        b = ((v >> 6) ^ (v >> 5)) & 1
        return ((v << 1) | b) & 0x7F

    gray = {(0, 0): -3, (0, 1): -1, (1, 1): 1, (1, 0): 3}
    for _ in range(n):
        s = step(s)
        msb = s & 1
        s = step(s)
        lsb = s & 1
        out.append(gray[(msb, lsb)])
    return out


def cases(path=SET):
    """The case list: dicts with name, kind and the kind's fields."""
    with open(path) as fh:
        rows = [r for r in csv.reader(fh) if r and not r[0].startswith("#")]
    out = []
    for r in rows:
        if len(r) != 11:
            raise ValueError(f"{path}: {r[0]}: {len(r)} fields, 11 expected")
        name, kind, level, length, spacing, pm3, pm1, pp1, pp3, pattern, seed = r
        c = {"name": name, "kind": kind}
        if kind == "run":
            c.update(level=int(level), length=int(length), spacing=int(spacing))
            if c["level"] not in (-3, -1, 1, 3) or not 0 < c["length"] < c["spacing"]:
                raise ValueError(f"{path}: {name}: bad run")
        elif kind == "mix":
            c.update(p=[float(pm3), float(pm1), float(pp1), float(pp3)], seed=int(seed))
            if abs(sum(c["p"]) - 100.0) > 1e-9:
                raise ValueError(f"{path}: {name}: probabilities add to {sum(c['p'])}")
        elif kind == "pattern":
            c.update(pattern=[int(x) for x in pattern.split()])
            if not c["pattern"] or any(x not in (-3, -1, 1, 3) for x in c["pattern"]):
                raise ValueError(f"{path}: {name}: bad pattern")
        else:
            raise ValueError(f"{path}: {name}: kind {kind}")
        out.append(c)
    return out


def levels_of(c, n=32768):
    """The case's level sequence (the transmitter repeats it): n symbols, or one period of a pattern."""
    if c["kind"] == "run":
        lv = prbs7_levels(n)
        for k in range(0, n, c["spacing"]):
            for j in range(k, min(n, k + c["length"])):
                lv[j] = c["level"]
        return lv
    if c["kind"] == "mix":
        rng = random.Random(c["seed"])
        return rng.choices([-3, -1, 1, 3], weights=c["p"], k=n)
    return list(c["pattern"])


def run_one(exe, corner, c, ppm, words, work):
    """One training on PRBS7 and `words` words of the case's traffic; returns the figures."""
    folder = os.path.join(work, corner)
    os.makedirs(folder, exist_ok=True)
    extra = {}
    if c is not None:
        lv_path = os.path.join(work, "cases", c["name"] + ".lvl")
        extra = {"tx_stress": os.path.abspath(lv_path), "stress": 1}
    params = os.path.join(ROOT, "tests", "cases", f"model_{corner}")
    name = "prbs7" if c is None else c["name"]
    f, _, cpu = ml.train(params, folder, ppm=ppm, seed=SEED, exe=exe, traffic_words=words, boost=BOOST[corner],
                         extra=extra, tag=f"{name}_{ppm:+.0f}ppm")
    return f, cpu


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--corners", default="typ,slow")
    ap.add_argument("--words", type=int, default=60000)
    ap.add_argument("--jobs", type=int, default=2)
    ap.add_argument("--cases", default="")
    ap.add_argument("--out", default=os.path.join(ROOT, "docs", "stress.md"))
    ap.add_argument("--work", default=os.path.join(ROOT, "build", "model_stress"))
    ap.add_argument("--commit", default="")
    a = ap.parse_args()
    corners = a.corners.split(",")
    allc = cases()
    if a.cases:
        want = a.cases.split(",")
        allc = [c for c in allc if c["name"] in want]
        if len(allc) != len(want):
            raise ValueError(f"unknown case in {a.cases}")
    os.makedirs(os.path.join(a.work, "cases"), exist_ok=True)
    for c in allc:
        with open(os.path.join(a.work, "cases", c["name"] + ".lvl"), "w") as fh:
            fh.write("\n".join(str(x) for x in levels_of(c)) + "\n")
    exe, _ = ms.build(os.path.join(a.work, "build"), "tb_model")
    jobs = [(corner, c, ppm) for corner in corners for c in [None] + allc for ppm in PPMS]
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        futs = [pool.submit(run_one, exe, corner, c, ppm, a.words, a.work) for corner, c, ppm in jobs]
        res = [fu.result() for fu in futs]
    table = {}
    cpu_all = 0.0
    for (corner, c, ppm), (f, cpu) in zip(jobs, res):
        cpu_all += cpu
        name = "prbs7" if c is None else c["name"]
        tr = int(f["trained"])
        row = {"trained": tr, "errors": int(f.get("traffic_decision_errors", -1)) if tr else -1,
               "symbols": int(f.get("traffic_symbols", 0)) if tr else 0,
               "est": f.get("traffic_est_ber", 1.0) if tr else 1.0,
               "q": f.get("traffic_q_min", 0.0) if tr else 0.0,
               "e0": f.get("thr_mean_mv_e0", float("nan")), "e2": f.get("thr_mean_mv_e2", float("nan")),
               "stress": int(f.get("traffic_stress", 0)), "cpu": cpu}
        if c is not None and tr and row["stress"] != 1:
            raise ms.ModelError(f"{corner} {name} {ppm:+.0f} ppm: the run printed no stress traffic")
        if tr and "traffic_decision_errors" not in f:
            raise ms.ModelError(f"{corner} {name} {ppm:+.0f} ppm: no traffic figures")
        row["miss"] = (not tr) or row["errors"] != 0 or row["est"] > BER_LIMIT
        table[(corner, name, ppm)] = row
    names = ["prbs7"] + [c["name"] for c in allc]
    lines = [
        "# The stress set of the threshold adaptation",
        "",
        f"Generated by benches/model_stress.py (`make stress`){' on commit ' + a.commit if a.commit else ''}; do not edit. "
        "Model (real-number model with the logic's RTL), committed parameters tests/cases/model_typ and "
        "model_slow (block simulations, schematic with estimated wire loads), boost "
        + ", ".join(f"{k} at {k2}" for k2, k in BOOST.items() if k2 in corners)
        + f"; training on PRBS7 from cold start, then {a.words} words ({a.words * 32} symbols) of the case's "
        "traffic with CTRL.prbs_en low, 1.32 ps rms random jitter, seed "
        f"{SEED}. Cases: tests/cases/stress/set.csv. errors: decisions against the levels sent in the "
        "traffic window; est. BER: the margin monitor's estimate over the same window (Gaussian noise and "
        "jitter at the margins met); q_min: the smallest margin over sigma; e0, e2: the mean low and high "
        "data thresholds of the even phase (mV at the slicer input) less those of the PRBS7 run. "
        f"A run misses with an error, an estimate above {BER_LIMIT:g} or no training: marked MISS.",
        "",
        "| corner | case | ppm | trained | errors | est. BER | q_min | e0 shift mV | e2 shift mV | |",
        "|---|---|---|---|---|---|---|---|---|---|",
    ]
    for corner in corners:
        for n in names:
            for ppm in PPMS:
                r = table[(corner, n, ppm)]
                ref = table[(corner, "prbs7", ppm)]
                d0 = r["e0"] - ref["e0"]
                d2 = r["e2"] - ref["e2"]
                lines.append(f"| {corner} | {n} | {ppm:+.0f} | {r['trained']} | {r['errors']} | {r['est']:.2e} | "
                             f"{r['q']:.2f} | {d0:+.2f} | {d2:+.2f} | {'MISS' if r['miss'] else ''} |")
    lines.append("")
    for corner in corners:
        rows = [table[k] for k in table if k[0] == corner]
        misses = [f"{k[1]} {k[2]:+.0f}" for k in table if k[0] == corner and table[k]["miss"]]
        lines.append(f"- {corner}: worst est. BER {max(r['est'] for r in rows):.2e}, "
                     f"errors {sum(max(r['errors'], 0) for r in rows)}, misses {len(misses)}"
                     + (f" ({', '.join(misses)})" if misses else ""))
        print(f"stress_{corner}_worst_est_ber = {max(r['est'] for r in rows):.4e}")
        print(f"stress_{corner}_errors = {sum(max(r['errors'], 0) for r in rows)}")
        print(f"stress_{corner}_misses = {len(misses)}")
    lines.append(f"- CPU: {cpu_all:.0f} s for {len(jobs)} runs")
    with open(a.out, "w") as fh:
        fh.write("\n".join(lines) + "\n")
    print(f"# written {os.path.relpath(a.out, ROOT)}; {cpu_all:.0f} CPU s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ms.ModelError, ValueError, subprocess.SubprocessError) as ex:
        print(f"model_stress: FAILED: {ex}", file=sys.stderr)
        sys.exit(1)
