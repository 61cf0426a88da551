#!/usr/bin/env python3
"""Eye metrics of a PAM4 waveform against the symbols that were sent (product code of the lane bench).

Definitions (used by the lane's figures eye_height_mv and eye_width_ui):
- The waveform v(t) is the differential voltage at the slicer inputs. Symbol k was sent centred at
  t_first + k UI; it arrives `delay` later, the delay that maximises the correlation of v sampled at
  t_first + delay + k UI with the sent levels (searched over one channel span in 1/64 UI steps).
- Eye i (i = 0, 1, 2: low, middle, high) separates the sent levels below boundary b_i = -2, 0, +2 from
  those above. At each phase p of the UI, its opening is H_i(p) = min over symbols above of v_k(p) minus
  max over symbols below of v_k(p), over every compared symbol.
- The eye's height is the largest H_i(p) over p; its threshold is the midpoint at that phase; its width is
  the contiguous span of phases around that phase where the upper symbols all stay above that threshold
  and the lower ones all below it.
- eye_height is the smallest of the three heights, eye_width the narrowest of the three widths.
A closed eye has a height of zero or less and a width of zero.
"""
import numpy as np

BOUNDARIES = (-2, 0, 2)   # between levels -3|-1, -1|+1, +1|+3
N_PHASE = 64              # phases per UI at which the eye is measured


def _check(t, v, levels, ui):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise ValueError("eye: t and v must be equal 1-D arrays of 4 points or more")
    if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)):
        raise ValueError("eye: the waveform holds a non-finite value")
    if np.any(np.diff(t) <= 0):
        raise ValueError("eye: time does not increase")
    if ui <= 0:
        raise ValueError("eye: the UI must be positive")
    lv = np.asarray(levels, dtype=int)
    if lv.ndim != 1 or not set(np.unique(lv)).issubset({-3, -1, 1, 3}):
        raise ValueError("eye: levels must be PAM4 levels -3, -1, 1, 3")
    return t, v, lv


def symbol_windows(t, v, ui, t_centre0, nsym, n_phase=N_PHASE):
    """Array [nsym, n_phase]: v over each symbol's UI, phase 0 at the window's start (centre - UI/2)."""
    phases = (np.arange(n_phase) + 0.5) / n_phase - 0.5
    times = t_centre0 + np.arange(nsym)[:, None] * ui + phases[None, :] * ui
    if times.min() < t[0] or times.max() > t[-1]:
        raise ValueError("eye: the compared symbols run outside the waveform")
    return np.interp(times, t, v)


def find_delay(t, v, ui, t_first, levels, max_delay, skip=0, n_step=N_PHASE):
    """Delay from the sent symbol centres to the waveform, by correlation over [0, max_delay]."""
    t, v, lv = _check(t, v, levels, ui)
    step = ui / n_step
    ds, cs = [], []
    for i in range(int(np.floor(max_delay / step)) + 1):
        d = i * step
        ts = t_first + d + np.arange(len(lv)) * ui
        ok = ts <= t[-1]
        ok[:skip] = False
        if ok.sum() > 8:
            s = np.interp(ts[ok], t, v)
            c = np.corrcoef(s, lv[ok])[0, 1]
            ds.append(d)
            cs.append(c if np.isfinite(c) else -np.inf)
    if not ds:
        raise ValueError("eye: no delay leaves enough symbols to correlate")
    cs = np.array(cs)
    i = int(np.argmax(cs))
    # A flat top (levels held over part of the UI) correlates equally well: take the middle of the run
    # of delays within 0.2 % of the best, so that the symbol windows are centred on the eye.
    near = cs >= cs[i] - 0.002 * abs(cs[i])
    lo, hi = i, i
    while lo - 1 >= 0 and near[lo - 1]:
        lo -= 1
    while hi + 1 < len(cs) and near[hi + 1]:
        hi += 1
    return 0.5 * (ds[lo] + ds[hi]), float(cs[i])


def eye_metrics(t, v, ui, t_first, levels, skip=0, delay=None, max_delay=None, n_phase=N_PHASE):
    """Dict of the eye figures: see the module's definitions. `skip` symbols at the start are left out.

    `delay` may be given (seconds); otherwise it is found by correlation within `max_delay`
    (default: the span of the waveform less 8 symbols)."""
    t, v, lv = _check(t, v, levels, ui)
    if delay is None:
        if max_delay is None:
            max_delay = max(0.0, (t[-1] - t_first) - 8 * ui)
        delay, corr = find_delay(t, v, ui, t_first, lv, max_delay, skip=skip)
    else:
        corr = float("nan")
    # Compare the symbols whose whole UI lies inside the waveform.
    centre0 = t_first + delay
    last = int(np.floor((t[-1] - centre0 - ui / 2) / ui))
    nsym = min(len(lv), last + 1)
    if nsym - skip < 16:
        raise ValueError(f"eye: only {nsym - skip} symbols to compare, fewer than 16")
    win = symbol_windows(t, v, ui, centre0, nsym, n_phase)[skip:]
    sent = lv[skip:nsym]
    phases = (np.arange(n_phase) + 0.5) / n_phase - 0.5
    out = {"delay_s": delay, "correlation": corr, "symbols": int(len(sent)),
           "heights": [], "widths": [], "thresholds": [], "phases": []}
    for b in BOUNDARIES:
        up, lo = win[sent > b], win[sent < b]
        if len(up) == 0 or len(lo) == 0:
            raise ValueError(f"eye: no symbol on one side of boundary {b}")
        top = up.min(axis=0)        # lowest upper trace at each phase
        bot = lo.max(axis=0)        # highest lower trace at each phase
        h = top - bot
        i = int(np.argmax(h))
        thr = 0.5 * (top[i] + bot[i])
        if h[i] <= 0:
            width = 0.0
        else:
            open_ = (top > thr) & (bot < thr)
            lo_i = i
            while lo_i - 1 >= 0 and open_[lo_i - 1]:
                lo_i -= 1
            hi_i = i
            while hi_i + 1 < n_phase and open_[hi_i + 1]:
                hi_i += 1
            width = (hi_i - lo_i + 1) / n_phase
        out["heights"].append(float(h[i]))
        out["widths"].append(float(width))
        out["thresholds"].append(float(thr))
        out["phases"].append(float(phases[i]))
    out["eye_height"] = min(out["heights"])
    out["eye_width_ui"] = min(out["widths"])
    return out


def level_means(t, v, ui, t_first, levels, delay, phase=0.0, skip=0):
    """Mean of v at the given phase of the UI for each sent level: {-3: .., -1: .., 1: .., 3: ..}."""
    t, v, lv = _check(t, v, levels, ui)
    ts = t_first + delay + phase * ui + np.arange(len(lv)) * ui
    ok = ts <= t[-1]
    ok[:skip] = False
    s = np.interp(ts[ok], t, v)
    return {int(L): float(s[lv[ok] == L].mean()) for L in (-3, -1, 1, 3)}
