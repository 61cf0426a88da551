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

Far-end cases (tb/model/tb_model.sv's far-end modes: the transmitter follows the handshake throughout,
quiet whenever tx_ready is low; the five cases above keep the line quiet only until the first tx_ready, as
before, and tx_ready does not fall in them), 0 ppm unless given:
  dead_<level>_ready    the level (m3 -3, m1 -1, p1 +1, p3 +3) in place of data from tx_ready on, seeds 11-14
  dead_<level>_traffic  PRBS7 until training reached traffic, DEAD_AT words of traffic, then the level, seeds 15-18
  los_return            +200 ppm, seed 21: LOS_AT words of traffic, the line quiet LOS_WORDS words (zero
                        differential), then data again under the handshake (PRBS7 from wherever the
                        transmitter's generator is); once trained again (or still), LOS_GUARD words, then
                        TRAFFIC words of traffic checked as in a trained case
dead_link_locked (the row logic_dead_link): 1 if in any dead-link case prbs_locked or trained was high on
any word at or after DEAD_SETTLE words from the constant's start (its first word: the one on which tx_ready
was first seen high, or the word the constant was switched on in traffic), within the DEAD_SETTLE +
DEAD_OBSERVE words watched; a case that cannot decide (its constant never sent, fewer words watched, or a
case after traffic that did not reach traffic with its checker locked first) counts as locked; else 0.
los_retrained (the row logic_los_retrain): 1 if in the loss-of-signal case the logic was in traffic with its
checker locked when the line went quiet, has the port link_lost and raised it, LINK (0x0C) shows flag_los or
flag_lol with the matching count in EVENTS (0x0D) at least 1 (both read once trained again), trained fell,
training completed again without a time-out flag, and the traffic after the return had no error over at
least 90 % of its symbols with the logic's checker locked at its end; else 0. An RTL without link_lost is
built without it (benches/model_sim.py) and fails the case.
Constants (in 312.5 MHz words of 3.2 ns):
  DEAD_SETTLE 2048 (6.6 us): more than the supervision's detection times (docs/logic.md, Supervision in
    traffic): loss of signal 512 to 772 words after the line falls quiet (a constant -1 or +1 looks quiet),
    loss of lock 960 to 1540 words (a constant has no transitions: no votes; -3 and +3 are caught so), the
    checker's own loss within a few words of a stream that is not PRBS7; 2048 is the next power of two
    above 1540, a third over it. (The bench's first value, 1024, was set before those times were stated:
    on it the logic of commit a6945cd left traffic 1026 words after -3 and +3 started, and the row failed;
    signoff sim signoff/lavrel.toml logic, model, typical parameters.)
  DEAD_OBSERVE 18432 (59 us): a dead link after traffic must not train again either, so the watch covers a
    whole new training by its time-outs after the supervision restarts it (1540 words at most): offset
    calibration (about 1970 words on the model: tx_ready 6.30 us after reset in the cases above; at most
    3 x (1024 + 356) before FAIL), then a constant decides WAIT within its first windows, and LOCK (4096),
    ADAPT (4096) and REFINE (4096 + 1024) end in traffic or FAIL within 13,312 words: 18,992 words from
    the constant's start at the most, 20,480 watched.
  DEAD_AT 2048 (6.6 us): traffic before the constant, long enough for the checker to lock (a few words)
    and the thresholds to follow traffic's tracking.
  LOS_AT 2048: the same, before the quiet window.
  LOS_WORDS 2048 (6.6 us): the line quiet long enough to lose lock: longer than either detection time
    above (loss of signal 772 words at most, loss of lock 1540). The far end then sends only while
    tx_ready is high (a restart's offset calibration takes about 1970 words), so the data come back under
    the handshake whether calibration ends before or after the window.
  LOS_GUARD 64 (0.2 us): after trained again, the slice's latency and the line's return from quiet.
  traffic after the return: TRAFFIC words, as in a trained case.
Checks added to checks and failures by the far-end cases, only where a trained case's checks apply: each
dead_*_traffic case, the trained and no_flag checks of its training before the constant; los_return, every
check of a trained case on its return (trained again or still, no flag, the traffic after the return, the
thresholds averaged over it, the zero codes and the edge code at its end). The parts of dead_link_locked and
los_retrained are printed as '# case: part: ok | no: detail' lines and are not counted in failures.
Figures: failures, calibration_flagged (1 when every small-swing case raised its flag), checks, cases,
dead_link_locked, los_retrained, per case its train time and estimated bit error rate in traffic (the
far-end cases: <case>_dead_locked, los_return_retrain_words, los_return_est_ber); cpu_s_* the CPU seconds.
Run: signoff sim signoff/lavrel.toml logic     (no corner: the parameters are the committed typical ones)
"""
import math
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
# far-end cases (the docstring gives each constant's reason)
DEAD_SETTLE = 2048
DEAD_OBSERVE = 18432
DEAD_WORDS = DEAD_SETTLE + DEAD_OBSERVE
DEAD_AT = 2048
LOS_AT = 2048
LOS_WORDS = 2048
LOS_GUARD = 64
LEVEL_NAMES = {-3: "m3", -1: "m1", 1: "p1", 3: "p3"}
DEAD_CASES = [(f"dead_{LEVEL_NAMES[lv]}_ready", lv, -1, 11 + i) for i, lv in enumerate((-3, -1, 1, 3))] + \
             [(f"dead_{LEVEL_NAMES[lv]}_traffic", lv, DEAD_AT, 15 + i) for i, lv in enumerate((-3, -1, 1, 3))]
LOS_CASE = ("los_return", {"ppm": 200, "seed": 21})
PAIRS = {"0": ("e0", "o0"), "1": ("e1", "o1"), "2": ("e2", "o2")}


def checks_reached_traffic(f):
    """[(check, passed, detail)]: trained, and no time-out flag."""
    return [("trained", f["trained"] == 1, f"trained {f['trained']:.0f}"),
            ("no_flag", f["calibration_flagged"] == 0, f"flags {f['calibration_flagged']:.0f}")]


def checks_trained(f):
    """[(check, passed, detail)] of a case that must train."""
    out = checks_reached_traffic(f)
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


def _int(f, key):
    """The figure key of a run as an integer; a missing or non-integer value raises ModelError."""
    if key not in f:
        raise ms.ModelError(f"figure {key} missing")
    v = f[key]
    if not isinstance(v, (int, float)) or isinstance(v, bool) or not math.isfinite(v) or v != int(v):
        raise ms.ModelError(f"figure {key} = {v!r} is no integer")
    return int(v)


def dead_case(f, settle=DEAD_SETTLE, words=DEAD_WORDS):
    """(locked 0 or 1, [(part, ok, detail)]) of one dead-link run's figures (tb_model's dead_* lines).
    locked is 1 when prbs_locked or trained was high on a word at or after settle, or the run cannot decide."""
    lvl = _int(f, "dead_level")
    if lvl not in (-3, -1, 1, 3):
        raise ms.ModelError(f"dead_level = {lvl} is no PAM4 level")
    started, watched = _int(f, "dead_started"), _int(f, "dead_words_watched")
    from_traffic = _int(f, "dead_from_traffic")
    last_lock, last_tr = _int(f, "dead_last_prbs_locked_word"), _int(f, "dead_last_trained_word")
    for k, v in (("dead_started", started), ("dead_from_traffic", from_traffic)):
        if v not in (0, 1):
            raise ms.ModelError(f"{k} = {v} is no flag")
    if last_lock < -1 or last_tr < -1 or last_lock >= max(watched, 1) or last_tr >= max(watched, 1):
        raise ms.ModelError(f"dead words {last_lock}, {last_tr} outside the {watched} words watched")
    parts = []
    if from_traffic:
        pre_t, pre_l = _int(f, "dead_pre_trained"), _int(f, "dead_pre_prbs_locked")
        parts.append(("reached_traffic", pre_t == 1 and pre_l == 1,
                      f"trained {pre_t}, checker locked {pre_l} when the constant started"))
    parts.append(("watched", started == 1 and watched == words,
                  f"constant sent {started}, {watched} words watched of {words}"))
    parts.append(("not_locked", last_lock < settle, f"last word with prbs_locked {last_lock} (settle {settle})"))
    parts.append(("not_trained", last_tr < settle, f"last word with trained {last_tr} (settle {settle})"))
    return (0 if all(ok for _, ok, _ in parts) else 1), parts


def dead_link_locked(runs, settle=DEAD_SETTLE, words=DEAD_WORDS):
    """The worst of dead_case over the runs' figures: 1 if any is locked or undecided; no runs raises."""
    if not runs:
        raise ms.ModelError("no dead-link run")
    return max(dead_case(f, settle, words)[0] for f in runs)


def los_case(f, traffic=TRAFFIC):
    """(retrained 0 or 1, [(part, ok, detail)]) of the loss-of-signal run's figures (tb_model's los_* lines
    and, once trained at the end of the wait, the traffic_* lines of the traffic after the return)."""
    flags = {k: _int(f, k) for k in ("link_lost_port", "los_pre_trained", "los_pre_prbs_locked",
                                      "los_link_lost_seen", "los_trained_fell", "los_trained_end", "los_flagged")}
    for k, v in flags.items():
        if v not in (0, 1):
            raise ms.ModelError(f"{k} = {v} is no flag")
    link, ev = _int(f, "los_link_reg"), _int(f, "los_events_reg")
    if not (0 <= link <= 0xFFFF and 0 <= ev <= 0xFFFF):
        raise ms.ModelError(f"LINK {link} or EVENTS {ev} is no 16-bit register")
    f_los, f_lol, n_los, n_lol = (link >> 1) & 1, (link >> 2) & 1, ev & 0xFF, ev >> 8
    parts = [("in_traffic_before", flags["los_pre_trained"] == 1 and flags["los_pre_prbs_locked"] == 1,
              f"trained {flags['los_pre_trained']}, checker locked {flags['los_pre_prbs_locked']} when the line went quiet"),
             ("link_lost_port", flags["link_lost_port"] == 1, f"port link_lost in the logic {flags['link_lost_port']}"),
             ("link_lost", flags["los_link_lost_seen"] == 1, f"link_lost seen {flags['los_link_lost_seen']}"),
             ("link_events", (f_los == 1 and n_los >= 1) or (f_lol == 1 and n_lol >= 1),
              f"LINK 0x{link:04x} (flag_los {f_los}, flag_lol {f_lol}), EVENTS 0x{ev:04x} (LOS {n_los}, LOL {n_lol})"),
             ("trained_fell", flags["los_trained_fell"] == 1, f"trained fell {flags['los_trained_fell']}"),
             ("trained_again", flags["los_trained_end"] == 1 and flags["los_flagged"] == 0,
              f"trained at the end of the wait {flags['los_trained_end']}, flags {flags['los_flagged']}")]
    if flags["los_trained_end"] == 1:
        errs, syms, lk = _int(f, "traffic_errors"), _int(f, "traffic_symbols"), _int(f, "los_prbs_locked_end")
        parts.append(("traffic_after", errs == 0 and syms >= 0.9 * traffic * 32 and lk == 1,
                      f"{errs} errors over {syms} symbols, checker locked at the end {lk}"))
    else:
        parts.append(("traffic_after", False, "no traffic after the return: not trained"))
    return (1 if all(ok for _, ok, _ in parts) else 0), parts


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

    # ---- far-end cases: dead link, loss of signal
    if "link_lost" not in ms.logic_ports():
        print("# the logic has no port link_lost: built with +define+LAVREL_NO_LINK_LOST (benches/model_sim.py); "
              "los_return fails on it")

    def count(name, res):
        nonlocal checks, failures
        for check, ok, detail in res:
            checks += 1
            miss = (name, check) in KNOWN_MISSES
            if not ok and not miss:
                failures += 1
            mark = "ok" if ok else ("MISS (listed)" if miss else "FAIL")
            print(f"# {name}: {check}: {mark}: {detail}")

    def parts_out(name, parts):
        for part, ok, detail in parts:
            print(f"# {name}: {part}: {'ok' if ok else 'no'}: {detail}")

    dead_runs = []
    for name, lvl, at, seed in DEAD_CASES:
        extra = {"tx_const": lvl, "dead_words": DEAD_WORDS}
        if at >= 0:
            extra["tx_const_at"] = at
        f, _, cpu = ml.train(PARAMS, folder, ppm=0, seed=seed, exe=exe, traffic_words=0, extra=extra, tag=name,
                             boost=BOOST)
        if at >= 0:
            count(name, checks_reached_traffic(f))
        locked, parts = dead_case(f)
        parts_out(name, parts)
        print(f"# {name}: at the end state {_int(f, 'dead_state_end')}, tx_ready {_int(f, 'dead_tx_ready_end')}, "
              f"flags (cal lock adapt) {_int(f, 'dead_flags_end'):03b}; first word untrained "
              f"{_int(f, 'dead_first_untrained_word')}")
        print(f"{name}_dead_locked = {locked}")
        print(f"cpu_s_{name} = {cpu:.1f}")
        dead_runs.append(f)

    name, args = LOS_CASE
    f, _, cpu = ml.train(PARAMS, folder, ppm=args["ppm"], seed=args["seed"], exe=exe, traffic_words=TRAFFIC,
                         extra={"los_at": LOS_AT, "los_words": LOS_WORDS, "los_guard": LOS_GUARD}, tag=name,
                         boost=BOOST)
    retrained, parts = los_case(f)
    parts_out(name, parts)
    print(f"# {name}: link_lost first seen {_int(f, 'los_link_lost_word')} words and trained fell "
          f"{_int(f, 'los_trained_fell_word')} words after the line went quiet (-1: never); tx_ready fell "
          f"{_int(f, 'los_tx_ready_fell')}; state {_int(f, 'los_state')} at the end of the wait")
    # the return, checked as a trained case: trained again (or still), no flag, its traffic
    count(name, checks_trained(dict(f, trained=f["los_trained_end"], calibration_flagged=f["los_flagged"])))
    print(f"{name}_retrain_words = {_int(f, 'los_return_words')}")
    if _int(f, "los_trained_end") == 1:
        print(f"{name}_est_ber = {f['traffic_est_ber']:.4g}")
    print(f"cpu_s_{name} = {cpu:.1f}")

    print(f"checks = {checks}")
    print(f"cases = {len(CASES) + len(DEAD_CASES) + 1}")
    print(f"failures = {failures}")
    print(f"calibration_flagged = {min(flagged) if flagged else 0}")
    print(f"dead_link_locked = {dead_link_locked(dead_runs)}")
    print(f"los_retrained = {retrained}")
    print(f"cpu_s_total = {(time.process_time() - t0) + (ms._children_cpu() - c0):.1f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ms.ModelError, KeyError, ValueError) as ex:
        print(f"logic: FAILED: {ex}", file=sys.stderr)
        sys.exit(1)
