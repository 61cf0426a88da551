#!/usr/bin/env python3
"""Shared plumbing of the command benches: the corner's files, one-thread ngspice runs, wrdata tables.

A command bench run by signoff gets SIGNOFF_HEADER (the corner's models and parameters) and
SIGNOFF_NETLIST (the leaf blocks) and works in SIGNOFF_DIR. Each deck written here includes both, then
the project's own levels (the top lavrel_rx, the channel). ngspice runs with one thread, in the run folder,
with a start-up file that loads the kit's OSDI models; a failed run raises, so the bench exits non-zero.
"""
import os
import re
import shutil
import subprocess
import threading

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


_CPU = threading.local()       # CPU seconds of the ngspice runs that each thread has waited for


def thread_cpu():
    """CPU seconds (user and system) of the ngspice runs made by run() in the calling thread so far.
    Block steps that run side by side in threads (model_params.measure_set) each count their own."""
    return getattr(_CPU, "s", 0.0)


class SimError(RuntimeError):
    """An ngspice run that failed, or whose output is missing or garbled."""


def corner():
    """The corner's environment: dir, header, netlist, name, vcc, vdd, temp. Missing items raise."""
    need = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    miss = [k for k in need if not os.environ.get(k)]
    if miss:
        raise SimError("not run by signoff: missing " + ", ".join(miss))
    for k in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(os.environ[k]):
            raise SimError(f"{k} names no file: {os.environ[k]}")
    c = {"dir": os.environ["SIGNOFF_DIR"], "header": os.environ["SIGNOFF_HEADER"],
         "netlist": os.environ["SIGNOFF_NETLIST"], "name": os.environ["SIGNOFF_CORNER"]}
    for key, env in (("vcc", "SIGNOFF_VCC"), ("vdd", "SIGNOFF_VDD"), ("temp", "SIGNOFF_TEMP")):
        if env not in os.environ:
            raise SimError(f"missing {env}")
        c[key] = float(os.environ[env])
    return c


def spiceinit(folder):
    """Write the ngspice start-up file of a run folder: one thread, the kit's OSDI models."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise SimError("PDK_ROOT is not set")
    osdi = os.path.join(pdk, "ihp-sg13g2", "libs.tech", "ngspice", "osdi")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue"]
    for m in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        path = os.path.join(osdi, m)
        if not os.path.isfile(path):
            raise SimError(f"missing OSDI model {path}")
        lines.append(f"osdi '{path}'")
    with open(os.path.join(folder, ".spiceinit"), "w") as f:
        f.write("\n".join(lines) + "\n")


def includes(c, extra=()):
    """The .include lines of a deck: header, leaf blocks, then the project's own levels."""
    out = [f".include '{c['header']}'", f".include '{c['netlist']}'"]
    for rel in extra:
        out.append(f".include '{os.path.join(ROOT, rel)}'")
    return "\n".join(out) + "\n"


def run(folder, name, deck):
    """Run one deck in batch mode in `folder`; return the log text. Raise on any failure."""
    os.makedirs(folder, exist_ok=True)
    spiceinit(folder)
    path = os.path.join(folder, name + ".sp")
    with open(path, "w") as f:
        f.write(deck)
    log = os.path.join(folder, name + ".log")
    err = os.path.join(folder, name + ".err")
    # stdout and stderr to files of their own: ngspice's messages and the kit's OSDI messages come by the
    # two streams, and written to one file a line of one was cut by a line of the other, so that a
    # "Warning: singular matrix" began mid-line and was taken for a failure (model bench drift at -20 C).
    with open(log, "w") as lf, open(err, "w") as ef:
        p = subprocess.Popen(["ngspice", "-b", name + ".sp"], cwd=folder, stdout=lf, stderr=ef)
        _, status, ru = os.wait4(p.pid, 0)
        p.returncode = os.waitstatus_to_exitcode(status)   # reaped here: Popen must not wait again
        _CPU.s = thread_cpu() + ru.ru_utime + ru.ru_stime
    text = open(log, errors="replace").read() + open(err, errors="replace").read()
    # A "Warning: singular matrix" line comes from the solver's gmin stepping on its way to an operating
    # point and is not a failure in itself; an abort, an error or a failed operating point is.
    pat = re.compile(r"(?i)fatal error|simulation interrupted|timestep too small|no such vector|"
                     r"could not find|singular matrix|error on line|operating point could not|aborted")
    bad = None
    for line in text.splitlines():
        if pat.search(line) and not line.lstrip().lower().startswith("warning"):
            bad = line
            break
    if p.returncode != 0 or bad:
        why = bad.strip() if bad else f"exit {p.returncode}"
        raise SimError(f"ngspice {name} failed: {why} (see {log})")
    return text


def keep_log(folder, name, tag):
    """Copy NAME.log and NAME.err of a failed run to NAME_TAG.log and NAME_TAG.err, before a rerun of the
    same deck name writes over them."""
    for ext in (".log", ".err"):
        src = os.path.join(folder, name + ext)
        if os.path.exists(src):
            shutil.copyfile(src, os.path.join(folder, f"{name}_{tag}{ext}"))


def read_wrdata(path, ncols):
    """Read an ngspice wrdata table written with wr_singlescale: time and ncols vectors. Raise if garbled."""
    if not os.path.isfile(path):
        raise SimError(f"missing simulation output {path}")
    try:
        a = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as e:
        raise SimError(f"garbled simulation output {path}: {e}")
    if a.shape[1] != ncols + 1 or a.shape[0] < 2:
        raise SimError(f"{path}: {a.shape[1]} columns, {a.shape[0]} rows; expected {ncols + 1} columns")
    if not np.all(np.isfinite(a)):
        raise SimError(f"{path}: non-finite values")
    return a


def figure(log, name):
    """The number printed as `name = number` in a log; raise if missing or twice."""
    hits = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*([-+0-9.eE]+)\s*$", log)
    if len(hits) != 1:
        raise SimError(f"figure {name} printed {len(hits)} times")
    return float(hits[0])


def with_standins(c, blocks):
    """A copy of the corner with the named blocks' subcircuits replaced by benches/standins/ (debug only).

    The leaf netlist is rewritten without those blocks and the stand-ins are included instead."""
    if not blocks:
        return c
    text = open(c["netlist"]).read()
    for b in blocks:
        pat = re.compile(rf"(?ims)^\.subckt\s+{re.escape(b)}\s.*?^\.ends\b[^\n]*\n")
        text, n = pat.subn("", text)
        if n != 1:
            raise SimError(f"stand-in {b}: found {n} subcircuits of that name in the leaf netlist")
    path = os.path.join(c["dir"], "cells_with_standins.spice")
    sdir = os.path.join(ROOT, "benches", "standins")
    with open(path, "w") as f:
        f.write(text)
        for h in ("_latch.sp", "_clatch.sp"):
            f.write(f".include '{os.path.join(sdir, h)}'\n")
        for b in blocks:
            f.write(f".include '{os.path.join(sdir, b + '.sp')}'\n")
    d = dict(c)
    d["netlist"] = path
    return d
