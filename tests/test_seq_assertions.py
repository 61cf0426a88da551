"""The training sequencer's assertions (rtl/lavrel_seq.sv) run, pass on the design and fire on planted bugs.

The bench is tb/logic/tb_seq.sv (the sequencer alone, its inputs driven against the state table). The
assertions a_seq_trans, a_retrain_traffic and a_retrain_flagged are concurrent properties in Verilator
5 and immediate assertions on the last cycle's values in Icarus 13 (which has no concurrent assertions);
both simulators run here. Each planted bug of tests/faults/ (its first lines say it is a deliberate test
bug) is applied to a copy of the sources with `patch`, and the assertion it aims at must fire, named in
Verilator's message (`Assertion failed in tb_seq.dut.<name>`) and by its own message in Icarus'.
A missing simulator, a patch that does not apply, a build that fails or a run that prints no
`failures` line fails the test. Outputs stay under build/test_seq_assertions.
"""
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
BUILD = os.path.join(ROOT, "build", "test_seq_assertions")
SRCS = ["tb/logic/timescale.sv", "rtl/lavrel_pkg.sv", "rtl/lavrel_seq.sv", "tb/logic/tb_seq.sv"]
# the message each assertion prints (rtl/lavrel_seq.sv), the same in both simulators
MESSAGES = {
    "a_seq_trans": "lavrel_seq: illegal transition",
    "a_retrain_traffic": "lavrel_seq: a LOS or LOL event recorded on the move",
    "a_retrain_flagged": "lavrel_seq: TRAFFIC -> IDLE without the host and with no LOS or LOL flag",
}
# planted bug -> the assertions that must fire
FAULTS = {
    "seq_skip_wait": ["a_seq_trans"],
    "seq_retrain_lock": ["a_retrain_traffic", "a_seq_trans"],
    "seq_retrain_unflagged": ["a_retrain_flagged"],
}


def copy_sources(name, patch=None):
    """A copy of the bench's sources under build/, the planted bug applied to it."""
    d = os.path.join(BUILD, name)
    if os.path.isdir(d):
        shutil.rmtree(d)
    for s in SRCS:
        os.makedirs(os.path.join(d, os.path.dirname(s)), exist_ok=True)
        shutil.copy(os.path.join(ROOT, s), os.path.join(d, s))
    if patch:
        assert shutil.which("patch"), "patch is not installed"
        p = subprocess.run(["patch", "-p1", "--batch", "--forward", "-i",
                            os.path.join(ROOT, "tests", "faults", patch + ".patch")],
                           cwd=d, capture_output=True, text=True)
        assert p.returncode == 0, f"{patch} does not apply:\n{p.stdout}{p.stderr}"
    return d


def run_verilator(d):
    assert shutil.which("verilator"), "verilator is not installed"
    b = subprocess.run(["verilator", "--binary", "--timing", "--assert", "--build-jobs", "1", "-Wno-fatal",
                        "-Wno-lint", "-Wno-style", "--top-module", "tb_seq", "-Mdir", "obj", "-o", "tb_seq"]
                       + SRCS, cwd=d, capture_output=True, text=True)
    assert b.returncode == 0, "verilator build failed:\n" + (b.stdout + b.stderr)[-3000:]
    # every failing assertion reported (the default stops at the first)
    r = subprocess.run([os.path.join(d, "obj", "tb_seq"), "+quick", "+verilator+error+limit+100"],
                       cwd=d, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


def run_icarus(d):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog is not installed"
    b = subprocess.run(["iverilog", "-g2012", "-o", "tb_seq.vvp", "-s", "tb_seq"] + SRCS,
                       cwd=d, capture_output=True, text=True)
    assert b.returncode == 0, "iverilog build failed:\n" + b.stdout + b.stderr
    r = subprocess.run(["vvp", "-n", "tb_seq.vvp", "+quick"], cwd=d, capture_output=True, text=True)
    return r.returncode, r.stdout + r.stderr


RUNNERS = {"verilator": run_verilator, "icarus": run_icarus}


def failures_of(out):
    m = re.findall(r"^failures = (\d+)$", out, re.M)
    return int(m[0]) if len(m) == 1 else None


def fired(sim, out, name):
    if sim == "verilator":
        return f"Assertion failed in tb_seq.dut.{name}:" in out
    return re.search(r"^ERROR: .*" + re.escape(MESSAGES[name]), out, re.M) is not None


@pytest.mark.parametrize("sim", ["verilator", "icarus"])
def test_design_passes(sim):
    """The design: the bench's checks pass and no assertion fires."""
    rc, out = RUNNERS[sim](copy_sources(f"design_{sim}"))
    assert rc == 0, out[-3000:]
    assert failures_of(out) == 0, out[-3000:]
    for name in MESSAGES:
        assert not fired(sim, out, name), f"{name} fired on the design:\n{out[-3000:]}"
    assert "Assertion failed" not in out and not re.search(r"^ERROR", out, re.M), out[-3000:]


@pytest.mark.parametrize("sim", ["verilator", "icarus"])
@pytest.mark.parametrize("fault", sorted(FAULTS))
def test_planted_bug_fires(sim, fault):
    """Each planted bug: the assertions it aims at fire."""
    with open(os.path.join(ROOT, "tests", "faults", fault + ".patch")) as f:
        assert f.readline().startswith("Deliberate test bug"), "a planted bug's first line must say so"
    _, out = RUNNERS[sim](copy_sources(f"{fault}_{sim}", fault))
    for name in FAULTS[fault]:
        assert fired(sim, out, name), f"{fault}: {name} did not fire in {sim}:\n{out[-3000:]}"
