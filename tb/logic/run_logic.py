#!/usr/bin/env python3
"""The logic's own unit benches (tb/logic): each module against an independent answer, in Icarus; the
whole-logic bench again in Verilator, where the logic's concurrent properties run.

Benches and cases (each prints `failures = N` and its figures):
    tb_bbpd        Alexander detector and vote against the sampled waveform (early, late, asymmetric, tie)
    tb_loopfilter  P+I filter against its equations in real numbers, saturation, hold, force
    tb_pi_rom      PI pins of all 64 codes against cos/sin weights
    tb_prbs        generator against a serial PRBS7; checker at four offsets, exact error counts, relock, 600 errors
                   read consistent at every edge, constant streams (0, 1, 0101, 1010) never lock and unlock it,
                   a known error pattern and a loss word counted exactly
    tb_word12      capture and last 1:2 against the block list's layout, odd_lead both ways
    tb_regs        register map, reset values, forced thresholds and PI codes, restart
    tb_seq         the sequencer alone against the state table: the training's states in order, LOS and
                   LOL retrains from traffic only (flags, event counters, saturation, clears), WAIT's
                   time-out with no signal, LOCK's from entering LOCK, restart, train_en low
    tb_loop        the whole logic around tb/logic/slice_bm.sv: nominal, +-200 ppm, a 0.56x swing, a swing
                   too small (two sizes), a slicer with no toggle point in range, a far end that starts
                   after WAIT_TIMEOUT, a loss of signal in traffic and the return, a constant level in
                   traffic (an outer level, an inner level, an outer level with prbs_en low)
    vl_tb_loop     the same cases built by Verilator 5 with --assert: the concurrent properties of
                   lavrel_logic (which Icarus 13 does not run) are checked in each; a property that fails
                   stops the case (Verilator's $stop) and fails the run
Usage: python3 tb/logic/run_logic.py [--only NAME] [--jobs N] ; exits non-zero when a bench fails, does not run, or
prints no `failures` line. Works in build/logic (or $SIGNOFF_DIR when set).
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def rtl_of(root):
    """The logic's files under root: its package first, then every other rtl/*.sv."""
    return [root / "rtl" / "lavrel_pkg.sv"] + sorted(p for p in (root / "rtl").glob("*.sv") if p.name != "lavrel_pkg.sv")


RTL = rtl_of(ROOT)
TB = ROOT / "tb" / "logic"

# (bench, extra sources, [(case name, plusargs)])
BENCHES = [
    ("tb_bbpd", [], [("tb_bbpd", [])]),
    ("tb_loopfilter", [], [("tb_loopfilter", [])]),
    ("tb_pi_rom", [], [("tb_pi_rom", [])]),
    ("tb_prbs", [], [("tb_prbs", [])]),
    ("tb_word12", [], [("tb_word12", [])]),
    ("tb_regs", [], [("tb_regs", [])]),
    ("tb_seq", [], [("tb_seq", [])]),
    ("tb_loop", ["slice_bm.sv"], [
        ("loop_nominal", []),
        ("loop_ppm_p200", ["+ppm=200"]),
        ("loop_ppm_m200", ["+ppm=-200", "+seed=2"]),
        ("loop_swing_180mv", ["+amp=180", "+seed=3"]),
        ("loop_small_60mv", ["+amp=60", "+small"]),
        ("loop_small_20mv", ["+amp=20", "+small", "+nosig"]),
        ("loop_stuck_slicer", ["+stuck"]),
        ("loop_late_start", ["+late=7000", "+seed=4"]),
        ("loop_los_return", ["+los", "+seed=5"]),
        ("loop_los_return_s10", ["+los", "+seed=10"]),
        ("loop_const_p3", ["+const=3", "+seed=6"]),
        ("loop_const_m1", ["+const=-1", "+seed=7"]),
        ("loop_const_m3_noprbs", ["+const=-3", "+noprbs", "+seed=8"]),
    ]),
]
# Benches built by Verilator (the concurrent properties): (bench, extra sources, cases)
LOOP_CASES = BENCHES[-1][2]
VL_BENCHES = [("tb_loop", ["slice_bm.sv"], [("vl_" + c, a) for c, a in LOOP_CASES])]
# Verilator: --binary --timing (the benches are timed), --assert (the properties), one build job (the
# machine is shared); the generated C++ at -O0: the build takes about 30 s in place of 40 to 55 s, and a
# case about 2 s in place of 0.5 s. Lint and style warnings are not this bench's business.
VL_FLAGS = ["--binary", "--timing", "--assert", "--timescale", "1ps/1ps", "--build-jobs", "1",
            "-Wno-fatal", "-Wno-lint", "-Wno-style", "-MAKEFLAGS", "OPT_FAST=-O0 OPT_SLOW=-O0 OPT_GLOBAL=-O0"]
_VL_BAD = re.compile(r"%Error|%Fatal|Assertion failed")
# the figures of each case that this runner prints beside its failures
KEEP = ("train_words", "prbs_errors", "prbs_words", "phase_error_ui", "calibration_flagged",
        "threshold_error_worst_mv", "vote_share", "los_detect_words", "los_retrain_words",
        "los_prbs_errors", "los_prbs_words", "dead_detect_words", "dead_words_trained_or_locked",
        "wait_flag_words", "lock_fail_words")


def work_dir():
    d = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "logic"
    d.mkdir(parents=True, exist_ok=True)
    return d


def compile_bench(name, extra, wd):
    out = wd / f"{name}.vvp"
    srcs = [TB / "timescale.sv"] + RTL + [TB / x for x in extra] + [TB / f"{name}.sv"]
    p = subprocess.run(["iverilog", "-g2012", "-o", str(out), "-s", name] + [str(s) for s in srcs],
                       cwd=ROOT, capture_output=True, text=True)
    errors = [ln for ln in (p.stdout + p.stderr).splitlines()
              if ("error" in ln.lower() or "syntax" in ln.lower()) and "constant selects" not in ln]
    if p.returncode != 0 or errors:
        raise RuntimeError(f"{name}: compile failed:\n" + "\n".join(errors or (p.stdout + p.stderr).splitlines()[-10:]))
    return out


def compile_verilator(name, extra, wd, root=ROOT):
    """Build bench `name` of root's tb/logic with root's rtl in Verilator; returns the executable."""
    if shutil.which("verilator") is None:
        raise RuntimeError(f"{name}: verilator is not installed")
    mdir = wd / f"vl_{name}"
    if mdir.exists():
        shutil.rmtree(mdir)   # no earlier build stands in for this one
    tb = root / "tb" / "logic"
    srcs = rtl_of(root) + [tb / x for x in extra] + [tb / f"{name}.sv"]
    p = subprocess.run(["verilator"] + VL_FLAGS + ["--top-module", name, "-Mdir", str(mdir), "-o", name]
                       + [str(s) for s in srcs], cwd=root, capture_output=True, text=True)
    (wd / f"vl_{name}_build.log").write_text(p.stdout + p.stderr)
    exe = mdir / name
    if p.returncode != 0 or not exe.is_file():
        tail = (p.stdout + p.stderr).splitlines()[-10:]
        raise RuntimeError(f"{name}: verilator build failed (exit {p.returncode}):\n" + "\n".join(tail))
    return exe


def run_verilator(exe, args, log, root=ROOT):
    """Run a Verilator bench in root (the PI table is read from there); returns (exit code, output)."""
    p = subprocess.run([str(exe)] + list(args), cwd=root, capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    return p.returncode, p.stdout + p.stderr


def run_vl_case(exe, args, log):
    rc, out = run_verilator(exe, args, log)
    bad = [ln for ln in out.splitlines() if _VL_BAD.search(ln)]
    if bad:
        raise RuntimeError(f"{log.name}: {bad[0]}; see {log}")
    m = re.findall(r"^failures = (\d+)$", out, re.M)
    if rc != 0 or len(m) != 1:
        raise RuntimeError(f"{log.name}: no single `failures` line (exit {rc}); see {log}")
    return int(m[0]), out


def run_case(vvp, args, log):
    p = subprocess.run(["vvp", "-n", str(vvp)] + args, cwd=ROOT, capture_output=True, text=True)
    log.write_text(p.stdout + p.stderr)
    m = re.findall(r"^failures = (\d+)$", p.stdout, re.M)
    if p.returncode != 0 or len(m) != 1:
        raise RuntimeError(f"{log.name}: no single `failures` line (exit {p.returncode}); see {log}")
    if re.search(r"^(ERROR|Error)", p.stdout + p.stderr, re.M):
        raise RuntimeError(f"{log.name}: an assertion or runtime error; see {log}")
    return int(m[0]), p.stdout


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--only", default="", help="run only the bench or case of this name")
    ap.add_argument("--jobs", type=int, default=1,
                    help="cases run side by side (each one simulator process on one thread); default 1")
    args = ap.parse_args()
    wd = work_dir()
    total = 0
    broken = 0
    runs = [(n, e, c, compile_bench, run_case) for n, e, c in BENCHES] + \
           [(n, e, c, compile_verilator, run_vl_case) for n, e, c in VL_BENCHES]
    # every bench is built first, one after another; then its cases run, up to --jobs at once, and are
    # reported in the order of the tables above whatever order they end in
    work = []
    for name, extra, cases, build, run in runs:
        key = ("vl_" + name) if build is compile_verilator else name
        todo = [c for c in cases if not args.only or args.only in (key, c[0])]
        if not todo:
            continue
        try:
            exe = build(name, extra, wd)
        except RuntimeError as ex:
            print(f"logic: {ex}", file=sys.stderr)
            broken += 1
            continue
        work += [(case, plus, exe, run) for case, plus in todo]

    def one(item):
        case, plus, exe, run = item
        try:
            return run(exe, plus, wd / f"{case}.log")
        except RuntimeError as ex:
            return ex

    with ThreadPoolExecutor(max_workers=max(1, args.jobs)) as pool:
        results = list(pool.map(one, work))
    for (case, _, _, _), res in zip(work, results):
        if isinstance(res, RuntimeError):
            print(f"logic: {res}", file=sys.stderr)
            broken += 1
            continue
        n, out = res
        for line in out.splitlines():
            if line.startswith("tb_") and "FAIL" in line:
                print(f"logic: {case}: {line}")
        figs = dict(re.findall(r"^(\w+) = (\S+)$", out, re.M))
        keep = {k: v for k, v in figs.items() if k in KEEP}
        print(f"{case}_failures = {n}")
        for k, v in keep.items():
            print(f"{case}_{k} = {v}")
        total += n
    print(f"unit_failures = {total}")
    print(f"unit_broken = {broken}")
    sys.exit(1 if total or broken else 0)

if __name__ == "__main__":
    main()
