#!/usr/bin/env python3
"""Plot the eye at the slicer inputs from the front-end step of a lane run (not run in CI; needs matplotlib).

Usage: python3 benches/plot_frontend_eye.py RUN_DIR OUT.png "title"
RUN_DIR is the folder that `signoff sim signoff/lavrel.toml lane --corner typ` leaves
(build/signoff/lavrel.sim.lane/spec/lane/typ), or a lane folder of signoff run. Its block set simulates the bench transmitter, the channel,
term and ctle loaded by the nine slicer inputs at the chosen boost (model/blocks/frontend/fe_b<boost>.txt); the plot
folds that CTLE output over two UI around the middle eye's best phase, after the first 16 symbols, and marks the
thresholds that the step found. It is the front end alone, not the whole lane.
"""
import os
import re
import sys
import textwrap

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import eye               # noqa: E402
import lane              # noqa: E402
import spice_run as sr   # noqa: E402
import txgen             # noqa: E402

UI = lane.UI


def main(run_dir, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    log = open(os.path.join(run_dir, "command.log")).read()
    boost = int(re.search(r"(?m)^code_boost = (\d+)", log).group(1))
    # the lane's block set writes the front end's transient under model/blocks/frontend (older runs: frontend/)
    path = os.path.join(run_dir, "model", "blocks", "frontend", f"fe_b{boost}.txt")
    if not os.path.isfile(path):
        path = os.path.join(run_dir, "frontend", f"fe_b{boost}.txt")
    a = sr.read_wrdata(path, 1)
    t, v = a[:, 0], a[:, 1]
    levels, _ = txgen.pam4_symbols(120)
    e = eye.eye_metrics(t, v, UI, lane.T_FIRST, levels, skip=16, max_delay=2e-9)
    t0 = lane.T_FIRST + e["delay_s"] + e["phases"][1] * UI     # the middle eye's best phase at 0
    grid = np.arange(t0 + 15.5 * UI, t[-1] - UI, 0.5e-12)
    vv = np.interp(grid, t, v) * 1e3
    ph = ((grid - t0 + UI) % (2 * UI)) - UI
    fig, ax = plt.subplots(figsize=(6, 4), dpi=80)
    brk = np.nonzero(np.diff(ph) < 0)[0] + 1
    for seg_t, seg_v in zip(np.split(ph, brk), np.split(vv, brk)):
        ax.plot(seg_t / UI, seg_v, color="tab:blue", lw=0.4, alpha=0.35)
    for th in e["thresholds"]:
        ax.axhline(th * 1e3, color="tab:red", lw=0.6, ls="--")
    ax.set_xlabel("time from symbol centre (UI)")
    ax.set_ylabel("CTLE output, differential (mV)")
    ax.set_title("\n".join(textwrap.wrap(title, 75)), fontsize=8)
    ax.text(0.01, 0.01, f"smallest eye {e['eye_height'] * 1e3:.0f} mV, narrowest {e['eye_width_ui']:.2f} UI; "
            f"boost {boost}", transform=ax.transAxes, fontsize=8)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"eye_height_mv = {e['eye_height'] * 1e3:.2f}")
    print(f"eye_width_ui = {e['eye_width_ui']:.4f}")


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
