#!/usr/bin/env python3
"""model_train: the logic trained on the model with the committed typical parameters (make train SEED=N).

Cold start with the line quiet, offset calibration, tx_ready, lock, threshold adaptation and PRBS7 traffic
(benches/model_lane.train on tests/cases/model_typ, written by benches/model_params.py from a block
simulation run at the typical corner), at the seed given, 0 ppm unless --ppm, 1.32 ps rms random jitter.
Prints the run's figures (model) and writes the training trace (time, state, boost, data PI code and the
nine threshold codes every 16 words) to OUT/trace.txt, for benches/model_plot.py.
Usage: python3 benches/model_train.py --seed 3 [--ppm 200] [--out build/model_train]
"""
import argparse
import os
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
import model_lane as ml        # noqa: E402
import model_sim as ms         # noqa: E402

PARAMS = os.path.join(ROOT, "tests", "cases", "model_typ")
BOOST = 2                       # the typical parameters' best boost (their first lines say so)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--seed", type=int, default=3)
    ap.add_argument("--ppm", type=float, default=0.0)
    ap.add_argument("--traffic", type=int, default=20000, help="words of traffic after training")
    ap.add_argument("--params", default=PARAMS)
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "model_train"))
    a = ap.parse_args()
    os.makedirs(a.out, exist_ok=True)
    exe, cpu_b = ms.build(os.path.join(a.out, "build"), "tb_model")
    trace = os.path.abspath(os.path.join(a.out, "trace.txt"))
    f, notes, cpu = ml.train(a.params, a.out, ppm=a.ppm, seed=a.seed, exe=exe, traffic_words=a.traffic,
                             extra={"trace": trace}, tag=f"train_seed{a.seed}", boost=BOOST)
    print(f"# model, parameters {os.path.relpath(a.params, ROOT)}, seed {a.seed}, {a.ppm:+g} ppm")
    for n in notes:
        print(n)
    for k, v in f.items():
        if not k.startswith("_"):
            print(f"{k} = {v:.6g}")
    print(f"cpu_s_build = {cpu_b:.1f}")
    print(f"cpu_s_run = {cpu:.1f}")
    print(f"# trace written to {os.path.relpath(trace, ROOT)}")
    return 0 if f["trained"] == 1 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except ms.ModelError as ex:
        print(f"model_train: FAILED: {ex}", file=sys.stderr)
        sys.exit(1)
