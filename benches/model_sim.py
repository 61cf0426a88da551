#!/usr/bin/env python3
"""model_sim: builds and runs the SystemVerilog benches of the real-number model with Verilator.

build(folder, top) compiles model/ (and, for tb_model, the logic rtl/) with one of the benches of
tb/model/ into folder; run(exe, args) runs it with plusargs, in the project's root (tables/pi_codes.hex is
read from there), and returns its `name = number` figures and its notes. Any Verilator or simulation
error, an assertion that fails, a missing figure or a non-zero exit raises ModelError, so a bench that
calls it exits non-zero. Every run is bounded by the symbols (words) its plusargs give; seeds are fixed.

Verilator: --binary --timing (the model is event driven in real time, 1 ps / 1 fs), its default C++
optimisation, one build job (this machine is shared). The logic has no timescale: --timescale gives it
the model's. tb_model connects the logic's output link_lost (its supervision's sticky loss flag); a logic
whose port list (rtl/lavrel_logic.sv) has no link_lost is built with +define+LAVREL_NO_LINK_LOST, said
in the build log, and tb_model then prints link_lost_port = 0 in its far-end modes (a loss-of-signal case
fails on it: benches/model_logic.py). Known here: Verilator 5.046 miscompiles a `break` out of a timed `forever` loop, so the
model's and benches' loops are bounded while/for loops.
"""
import glob
import os
import re
import shutil
import subprocess
import time

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
BENCHES = {"tb_model": True, "tb_open_loop": False, "tb_wave": False, "tb_units": False}   # top: needs the logic


class ModelError(RuntimeError):
    """A model build or run that failed, or whose output is missing or garbled."""


def model_sources():
    """The model's files in compile order: its package, its blocks, its top."""
    pkg = os.path.join(ROOT, "model", "lavrel_model_pkg.sv")
    blocks = sorted(glob.glob(os.path.join(ROOT, "model", "rnm_*.sv")))
    top = os.path.join(ROOT, "model", "lavrel_rx_model.sv")
    srcs = [pkg] + blocks + [top]
    for s in srcs:
        if not os.path.isfile(s):
            raise ModelError(f"missing model source {s}")
    return srcs


def logic_sources():
    """The logic's files: its package first (docs/logic.md), then every other rtl/*.sv."""
    pkg = os.path.join(ROOT, "rtl", "lavrel_pkg.sv")
    if not os.path.isfile(pkg):
        raise ModelError("missing rtl/lavrel_pkg.sv: the logic is not there")
    rest = sorted(p for p in glob.glob(os.path.join(ROOT, "rtl", "*.sv")) if p != pkg)
    if not any(p.endswith("lavrel_logic.sv") for p in rest):
        raise ModelError("missing rtl/lavrel_logic.sv")
    return [pkg] + rest


def logic_ports(path=None):
    """The port names of lavrel_logic, read from its port list in rtl/lavrel_logic.sv (comments, the
    package import and the parameter list left out). Raises ModelError when the file or list is missing."""
    path = path or os.path.join(ROOT, "rtl", "lavrel_logic.sv")
    if not os.path.isfile(path):
        raise ModelError(f"missing {path}")
    text = re.sub(r"//[^\n]*", "", open(path, errors="replace").read())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    m = re.search(r"\bmodule\s+lavrel_logic\b\s*(?:import\s+[\w:*,\s]+;\s*)?(?:#\s*\((?:[^()]|\([^()]*\))*\)\s*)?"
                  r"\(((?:[^()]|\([^()]*\))*)\)\s*;", text)
    if not m:
        raise ModelError(f"{path}: no port list of module lavrel_logic")
    out = []
    for part in m.group(1).split(","):      # a declaration may name several ports: output logic a, b
        w = re.findall(r"[A-Za-z_][A-Za-z0-9_]*", re.sub(r"\[[^\]]*\]", "", part))
        if w:
            out.append(w[-1])
    if not out:
        raise ModelError(f"{path}: an empty port list of module lavrel_logic")
    return out


TRACE_CONFIG = os.path.join(ROOT, "tb", "model", "trace_logic.vlt")


def build(folder, top="tb_model", trace=False):
    """Compile bench `top` of tb/model/ with the model (and the logic for tb_model) into folder.
    trace=True builds with VCD tracing of the logic's signals only (tb/model/trace_logic.vlt turns it off
    in the model and the benches), for a bench's +vcd=FILE. Returns (path of the executable, CPU seconds
    of the build)."""
    if top not in BENCHES:
        raise ModelError(f"unknown model bench {top}")
    if shutil.which("verilator") is None:
        raise ModelError("verilator is not installed")
    srcs = (logic_sources() if BENCHES[top] else []) + model_sources() + [os.path.join(ROOT, "tb", "model", top + ".sv")]
    mdir = os.path.join(folder, "obj_" + top + ("_trace" if trace else ""))
    if os.path.isdir(mdir):
        shutil.rmtree(mdir)   # no earlier build stands in for this one
    os.makedirs(folder, exist_ok=True)
    defines = []
    if top == "tb_model" and "link_lost" not in logic_ports():
        defines = ["+define+LAVREL_NO_LINK_LOST"]
    cmd = ["verilator", "--binary", "--timing", "--timescale", "1ps/1fs", "--assert", "--build-jobs", "1",
           "-Wno-fatal", "-Wno-lint", "-Wno-style", "--top-module", top, "-Mdir", mdir, "-o", top] + defines
    if trace:
        if not os.path.isfile(TRACE_CONFIG):
            raise ModelError(f"missing {TRACE_CONFIG}")
        cmd += ["--trace", TRACE_CONFIG]
    cmd += srcs
    log = os.path.join(folder, f"build_{top}.log")
    with open(log, "w") as f:
        if defines:
            f.write("# the logic has no port link_lost: built with +define+LAVREL_NO_LINK_LOST\n")
            f.flush()
        rc, cpu = _run_counted(cmd, f)
    exe = os.path.join(mdir, top)
    if rc != 0 or not os.path.isfile(exe):
        tail = open(log, errors="replace").read().splitlines()[-15:]
        raise ModelError(f"verilator build of {top} failed (exit {rc}; see {log}):\n" + "\n".join(tail))
    return exe, cpu


_FIG = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eEinfa]+)\s*$")
_BAD = re.compile(r"%Error|%Fatal|Assertion failed|Aborting")


def run(exe, args, log_path, need=()):
    """Run a built bench with plusargs `args` (dict or list) in the project's root; its output goes to
    log_path. Returns (figures {name: float}, notes [lines starting with #], CPU seconds). Raises on
    an error line, a non-zero exit, a figure printed twice or one of `need` missing."""
    if isinstance(args, dict):
        args = [f"+{k}={v}" for k, v in args.items()]
    t0 = time.time()
    with open(log_path, "w") as f:
        rc, cpu = _run_counted([exe] + list(args), f)
    text = open(log_path, errors="replace").read()
    bad = [ln for ln in text.splitlines() if _BAD.search(ln)]
    if rc != 0 or bad:
        why = bad[0] if bad else f"exit {rc}"
        raise ModelError(f"model run failed: {why} (see {log_path})")
    figs, notes = {}, []
    for ln in text.splitlines():
        if ln.startswith("#"):
            notes.append(ln)
            continue
        m = _FIG.match(ln)
        if m:
            if m.group(1) in figs:
                raise ModelError(f"{log_path}: figure {m.group(1)} printed twice")
            try:
                figs[m.group(1)] = float(m.group(2))
            except ValueError:
                raise ModelError(f"{log_path}: garbled figure line {ln!r}")
    miss = [n for n in need if n not in figs]
    if miss:
        raise ModelError(f"{log_path}: figures missing: {', '.join(miss)}")
    figs["_wall_s"] = time.time() - t0
    return figs, notes, cpu


def _children_cpu():
    t = os.times()
    return t.children_user + t.children_system


def _run_counted(cmd, out):
    """Run cmd in the project's root with its output into the open file out; returns (exit code, CPU
    seconds of that process and the descendants it waited for). The CPU comes from the child's own
    rusage (os.wait4), not from a difference of this process's children's totals, which would also count
    the runs that other threads started and finished meanwhile (make stress and make jtol run several
    at once)."""
    p = subprocess.Popen(cmd, cwd=ROOT, stdout=out, stderr=subprocess.STDOUT)
    _, status, ru = os.wait4(p.pid, 0)
    p.returncode = os.waitstatus_to_exitcode(status)
    return p.returncode, ru.ru_utime + ru.ru_stime
