#!/usr/bin/env python3
"""model_logic: the self-checking bench of the logic with its loops closed around the model (bench `logic`).

The logic (rtl/lavrel_logic.sv) runs on the real-number model (model/, tb/model/tb_model.sv) with the
committed typical parameters of tests/cases/model_typ/ (written by benches/model_params.py from a block
simulation run at the typical corner; see the first line of each file), one case a run, fixed seeds:
  typ_0ppm        0 ppm, seed 1           traffic 20,000 words
  typ_pos200ppm   +200 ppm, seed 2        traffic 20,000 words
  typ_neg200ppm   -200 ppm, seed 3        traffic 20,000 words
  small_adapt     swing x 0.15 (inner levels +-16 mV, 7 codes apart: below the logic's 12), seed 1
  small_quiet     swing x 0.05 (outer levels +-16 mV, below the error slicer's 26 mV signal detect), seed 1
Checks of a trained case (each failed check counts one):
  trained, no time-out flag; traffic without error (the bench's PRBS7 check of q, the logic's checker and
  the decisions against the levels sent) over at least 90 % of its symbols; each data threshold, averaged
  over the traffic, within THR_TOL_MV of the midpoint of the two levels it separates (the level means at
  the sampling instants, from the model's margin monitor, per phase); each slicer's zero code (offset
  calibration, register TH[s]) within ZERO_TOL codes of the model's own toggle code 64 - offset / LSB
  (the slicer's offset and mismatch drawn from the seed); the edge PI code 16 above the data code.
Checks of a small-swing case: not trained, and the logic's own time-out flag raised (not the bench's bound).
Listed misses (KNOWN_MISSES) are printed and not counted: none at present.
Figures: failures, calibration_flagged (1 when every small-swing case raised its flag), checks, cases,
and per case its train time and estimated bit error rate in traffic; cpu_s_* the CPU seconds.
Run: signoff sim signoff/lavrel.toml logic     (no corner: the parameters are the committed typical ones)
"""
import os
import sys
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import model_lane as ml        # noqa: E402
import model_sim as ms         # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "model_typ")
TRAFFIC = 20000
THR_TOL_MV = 10.0               # the specification's threshold error (binding rows), as this bench's bound
ZERO_TOL = 1                    # codes: the walk's averaged toggle point against the model's own
BOOST = 2                       # the typical parameters' best boost (tests/cases/model_typ)
CASES = [
    # name, plusargs, small swing?
    ("typ_0ppm", {"ppm": 0, "seed": 1}, False),
    ("typ_pos200ppm", {"ppm": 200, "seed": 2}, False),
    ("typ_neg200ppm", {"ppm": -200, "seed": 3}, False),
    ("small_adapt", {"swing": 0.15, "seed": 1}, True),
    ("small_quiet", {"swing": 0.05, "seed": 1}, True),
]
KNOWN_MISSES = set()            # (case, check) pairs that fail and are listed, not counted
PAIRS = {"0": ("e0", "o0"), "1": ("e1", "o1"), "2": ("e2", "o2")}


def checks_trained(f):
    """[(check, passed, detail)] of a case that must train."""
    out = [("trained", f["trained"] == 1, f"trained {f['trained']:.0f}"),
           ("no_flag", f["calibration_flagged"] == 0, f"flags {f['calibration_flagged']:.0f}")]
    if f["trained"] != 1:
        return out
    out.append(("traffic_errors", f["traffic_errors"] == 0, f"{f['traffic_errors']:.0f} errors"))
    out.append(("traffic_symbols", f["traffic_symbols"] >= 0.9 * TRAFFIC * 32, f"{f['traffic_symbols']:.0f} symbols"))
    for i, (se, so) in PAIRS.items():
        i = int(i)
        for phase, sl in (("even", se), ("odd", so)):
            mid = 0.5 * (f[f"lvl_mean_mv_{phase}_{i}"] + f[f"lvl_mean_mv_{phase}_{i + 1}"])
            err = f[f"thr_mean_mv_{sl}"] - mid
            out.append((f"threshold_{sl}", abs(err) <= THR_TOL_MV,
                        f"{f[f'thr_mean_mv_{sl}']:.1f} mV against the midpoint {mid:.1f} mV ({err:+.1f})"))
    for sl in ml.SLICERS:
        z, t = f[f"zero_code_{sl}"], f[f"true_zero_{sl}"]
        out.append((f"zero_{sl}", abs(z - t) <= ZERO_TOL, f"code {z:.0f} against {t:.2f}"))
    out.append(("edge_code", (f["code_pi_data"] + 16) % 64 == f["code_pi_edge"],
                f"data {f['code_pi_data']:.0f} edge {f['code_pi_edge']:.0f}"))
    return out


def checks_small(f):
    return [("not_trained", f["trained"] == 0, f"trained {f['trained']:.0f}"),
            ("flagged", f["calibration_flagged"] == 1,
             f"flags cal {f['flag_cal']:.0f} lock {f['flag_lock']:.0f} adapt {f['flag_adapt']:.0f}")]


def main():
    if not os.path.isfile(os.path.join(PARAMS, "fe.par")):
        raise ms.ModelError(f"missing committed parameters in {PARAMS}")
    folder = os.environ.get("SIGNOFF_DIR") or os.path.join(ROOT, "build", "model_logic")
    os.makedirs(folder, exist_ok=True)
    t0 = time.process_time()
    c0 = ms._children_cpu()
    exe, cpu_build = ms.build(os.path.join(folder, "build"), "tb_model")
    print(f"cpu_s_build = {cpu_build:.1f}")
    failures, checks, flagged = 0, 0, []
    for name, args, small in CASES:
        extra = {k: v for k, v in args.items() if k not in ("ppm", "seed")}
        f, _, cpu = ml.train(PARAMS, folder, ppm=args.get("ppm", 0), seed=args["seed"], exe=exe,
                             traffic_words=0 if small else TRAFFIC, extra=extra, tag=name, boost=BOOST)
        res = checks_small(f) if small else checks_trained(f)
        if small:
            flagged.append(int(f["calibration_flagged"] == 1 and f["trained"] == 0))
        for check, ok, detail in res:
            checks += 1
            miss = (name, check) in KNOWN_MISSES
            if not ok and not miss:
                failures += 1
            mark = "ok" if ok else ("MISS (listed)" if miss else "FAIL")
            print(f"# {name}: {check}: {mark}: {detail}")
        print(f"{name}_train_time_us = {f['train_time_us']:.4f}")
        if not small and f["trained"] == 1:
            print(f"{name}_est_ber = {f['traffic_est_ber']:.4g}")
        print(f"cpu_s_{name} = {cpu:.1f}")
    print(f"checks = {checks}")
    print(f"cases = {len(CASES)}")
    print(f"failures = {failures}")
    print(f"calibration_flagged = {min(flagged) if flagged else 0}")
    print(f"cpu_s_total = {(time.process_time() - t0) + (ms._children_cpu() - c0):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ms.ModelError, KeyError, ValueError) as ex:
        print(f"logic: FAILED: {ex}", file=sys.stderr)
        sys.exit(1)
