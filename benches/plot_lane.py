#!/usr/bin/env python3
"""Plot the eye at the slicer inputs from a lane run folder (not run in CI; needs matplotlib).

Usage: python3 benches/plot_lane.py RUN_DIR OUT.png "title"
RUN_DIR is the folder that `signoff sim signoff/lavrel.toml lane --corner typ` leaves
(build/signoff/lavrel.sim.lane/spec/lane/typ); the plot folds the CTLE output of the lane run over two UI
from the symbol centres that the lane found, over the compared window that its log states.
"""
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import spice_run as sr   # noqa: E402

UI = 100e-12


def main(run_dir, out, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    log = open(os.path.join(run_dir, "command.log")).read()
    delay = float(re.search(r"(?m)^eye_delay_ps = ([-0-9.e+]+)", log).group(1)) * 1e-12
    t_lo = float(re.search(r"(?m)^eye_window_start_ns = ([-0-9.e+]+)", log).group(1)) * 1e-9
    t_hi = float(re.search(r"(?m)^eye_window_stop_ns = ([-0-9.e+]+)", log).group(1)) * 1e-9
    thr = [float(x) for x in re.findall(r"(?m)^eye_threshold_mv_\d = ([-0-9.e+]+)", log)]
    a = sr.read_wrdata(os.path.join(run_dir, "lane", "lane_fe.txt"), 3)
    t, v = a[:, 0], a[:, 1]
    grid = np.arange(t_lo, t_hi, 0.5e-12)
    vv = np.interp(grid, t, v) * 1e3
    t_first = 1.0e-9 + delay
    ph = ((grid - t_first + UI) % (2 * UI)) - UI          # -1 .. 1 UI around a symbol centre
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    brk = np.nonzero(np.diff(ph) < 0)[0] + 1
    for seg_t, seg_v in zip(np.split(ph, brk), np.split(vv, brk)):
        ax.plot(seg_t / UI, seg_v, color="tab:blue", lw=0.4, alpha=0.35)
    for th in thr:
        ax.axhline(th, color="tab:red", lw=0.8, ls="--")
    ax.set_xlabel("time from symbol centre (UI)")
    ax.set_ylabel("slicer input, differential (mV)")
    ax.set_title(title, fontsize=9)
    ax.set_xlim(-1, 1)
    fig.tight_layout()
    fig.savefig(out)


if __name__ == "__main__":
    if len(sys.argv) != 4:
        sys.exit(__doc__)
    main(*sys.argv[1:])
