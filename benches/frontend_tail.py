#!/usr/bin/env python3
"""frontend_tail: the front end's pulse response, its first post-cursor and its slow tail, per boost.

Reads the front end's step responses of a model parameter folder (fe.par: step_s0_b<boost>, the step to
one boundary of one volt of open-circuit source, at t0 + k dt; benches/model_params.py, step_table) and
prints, per boost b:
    cursor_mv_b<b>        main cursor: the largest value of the 1 UI pulse p(t) = s(t) - s(t - UI), mV
                          for one volt of open-circuit source
    cursor_ps_b<b>        where it lies, ps after the pulse's leading boundary
    post1_pct_b<b>        first post-cursor p(tc + 1 UI), % of the main cursor
    tail_sum_pct_b<b>     the tail's sum over UI 2..50, p(tc + 2 UI) + ... + p(tc + 50 UI), % of the main
                          cursor; it equals (s(tc + 50 UI) - s(tc + 1 UI)) / p(tc). After the table's
                          last point the step holds its last value, as the model reads it.
    tail_tau_ui_b<b>      the tail's time constant, UI: the fit p_k = A exp(-k / tau) over the taps of UI 8
                          to 30 (least squares of ln |p_k| weighted by p_k^2; past the reflections of UI 2
                          to 7). A tail whose taps of that window change sign has no time constant: a
                          comment line says so and where (no figure), as in benches/frontend_tail_ac.py.
The figures are the model's (the parameter folder's origin line says its corner and run); the AC of the
transistor front end itself, CTLE and channel apart, is benches/frontend_tail_ac.py.

Run:  python3 benches/frontend_tail.py [--params tests/cases/model_typ]     (make frontend_tail)
Test: python3 -m pytest tests/test_frontend_tail.py
"""
import argparse
import os
import sys

import numpy as np

UI = 100e-12                    # 10 GBd
TAIL_LAST_UI = 50               # the tail's sum runs over UI 2 .. TAIL_LAST_UI
FIT_UI = (8, 30)                # taps of the time constant's fit: past the line's reflections (UI 2 to 7),
#                                 and before the CTLE's self-heating tail (negative, some 50 UI) takes over
N_BOOST = 4


class TailError(RuntimeError):
    """A parameter file or a pulse that the figures cannot be read from."""


def read_par(path):
    """A model parameter file: {name: numpy array}; lines `name count v1 .. vcount`, '#' comments."""
    if not os.path.isfile(path):
        raise TailError(f"missing parameter file {path}")
    out = {}
    for n, line in enumerate(open(path), 1):
        if not line.strip() or line.startswith("#"):
            continue
        f = line.split()
        try:
            count = int(f[1])
            vals = np.array([float(x) for x in f[2:]])
        except (IndexError, ValueError):
            raise TailError(f"{path}:{n}: unreadable line")
        if len(vals) != count or f[0] in out:
            raise TailError(f"{path}:{n}: {f[0]} has {len(vals)} values for {count}, or appears twice")
        out[f[0]] = vals
    return out


def pulse_figures(step, dt, ui=UI, last_ui=TAIL_LAST_UI, fit_ui=FIT_UI):
    """Figures of the 1 UI pulse of a step response `step` sampled every dt from its boundary (t = 0),
    holding its last value after its end. Returns a dict: cursor (the pulse's peak, in the step's unit),
    cursor_s, post1, tail_sum (fractions of the cursor), tail_tau_ui (None with fit_ui None) and taps
    (p(tc + k UI) / p(tc), k = 0 .. last_ui)."""
    s = np.asarray(step, dtype=float)
    n = ui / dt
    if abs(n - round(n)) > 1e-6 or round(n) < 4:
        raise TailError(f"the step's grid ({dt * 1e12:g} ps) does not divide the UI into 4 or more points")
    n = int(round(n))
    if s.ndim != 1 or len(s) < 2 * n or not np.all(np.isfinite(s)):
        raise TailError("the step response is short, not one row, or not finite")
    p = s.copy()
    p[n:] -= s[:-n]
    ic = int(np.argmax(p))
    main = p[ic]
    if not main > 0:
        raise TailError("the pulse has no positive cursor")
    span = ic + (last_ui + 1) * n
    if span > len(s):
        s = np.concatenate([s, np.full(span - len(s), s[-1])])
    taps = np.array([s[ic + k * n] - s[ic + (k - 1) * n] for k in range(1, last_ui + 1)])
    taps = np.concatenate([[main], taps]) / main          # taps[k] = p(tc + k UI) / p(tc)
    out = {"cursor": float(main), "cursor_s": ic * dt, "post1": float(taps[1]),
           "tail_sum": float(taps[2:].sum()), "tail_tau_ui": None, "taps": taps}
    if fit_ui is None:
        return out
    k = np.arange(fit_ui[0], fit_ui[1] + 1)
    y = taps[k] * np.sign(taps[fit_ui[0]])    # a negative tail is fitted by its magnitude
    if np.any(y <= 0):
        bad = int(k[np.argmax(y <= 0)])
        raise TailError(f"the tail's tap at UI {bad} is zero or of the other sign: no time constant "
                        f"over UI {fit_ui[0]} to {fit_ui[1]}")
    w = y                                   # sqrt of the weight y^2
    a = np.stack([np.ones_like(y), k], axis=1) * w[:, None]
    slope = np.linalg.lstsq(a, np.log(y) * w, rcond=None)[0][1]
    if not slope < 0:
        raise TailError("the tail does not decay over the fit's window")
    out["tail_tau_ui"] = float(-1.0 / slope)
    return out


def folder_figures(folder):
    """{boost: pulse_figures} of the step tables in FOLDER/fe.par."""
    par = read_par(os.path.join(folder, "fe.par"))
    for key in ("t0_ps", "dt_ps"):
        if key not in par:
            raise TailError(f"fe.par has no {key}")
    if abs(par["t0_ps"][0]) > 1e-9:
        raise TailError("fe.par's table does not start at its boundary (t0_ps is not 0)")
    dt = par["dt_ps"][0] * 1e-12
    out = {}
    for b in range(N_BOOST):
        key = f"step_s0_b{b}"
        if key not in par:
            raise TailError(f"fe.par has no {key}")
        try:
            out[b] = pulse_figures(par[key], dt)
        except TailError as e:
            if "other sign" not in str(e):
                raise
            out[b] = pulse_figures(par[key], dt, fit_ui=None)
            out[b]["tail_tau_note"] = str(e)
    return out


def origin(folder):
    """The first comment line of fe.par (its generator, corner and run)."""
    for line in open(os.path.join(folder, "fe.par")):
        if line.startswith("#"):
            return line[1:].strip()
    return "no origin line"


def print_figures(figs, tag=""):
    for b, f in figs.items():
        print(f"cursor_mv{tag}_b{b} = {f['cursor'] * 1e3:.2f}")
        print(f"cursor_ps{tag}_b{b} = {f['cursor_s'] * 1e12:.1f}")
        print(f"post1_pct{tag}_b{b} = {f['post1'] * 100:.2f}")
        print(f"tail_sum_pct{tag}_b{b} = {f['tail_sum'] * 100:.2f}")
        if f["tail_tau_ui"] is None:
            print(f"# tail_tau_ui{tag}_b{b}: none ({f.get('tail_tau_note', 'not fitted')})")
        else:
            print(f"tail_tau_ui{tag}_b{b} = {f['tail_tau_ui']:.2f}")


def main(argv=None):
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--params", default="tests/cases/model_typ", help="a model parameter folder (fe.par)")
    args = ap.parse_args(argv)
    try:
        figs = folder_figures(args.params)
        print(f"# {args.params}: {origin(args.params)}")
        print_figures(figs)
    except TailError as e:
        print(f"frontend_tail: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
