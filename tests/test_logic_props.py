"""Each concurrent property of lavrel_logic fires on a bug planted for it.

The properties (rtl/lavrel_logic.sv, under `ifndef SYNTHESIS`) run in Verilator 5 with --assert; Icarus 13
does not run concurrent assertions. For each property a deliberate-bug patch (tests/faults/logic_prop_*.patch,
its first lines say what it plants) is applied to a copy of rtl/, tables/ and tb/logic/ under build/; the
copy's tb/logic/tb_loop.sv is built by Verilator as tb/logic/run_logic.py builds it (its vl_ cases) and run
on its nominal case with Verilator's error limit raised, so that every failing property is reported. The test
passes when the property named for the patch is among those reported. The unpatched copy, built the same
way, reports none (test_no_property_fires_unpatched). One Verilator build each (about 30 s at -O0).
"""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tb" / "logic"))
import run_logic  # noqa: E402

BUILD = ROOT / "build" / "test_logic_props"
FAULTS = ROOT / "tests" / "faults"
# patch -> the property that must fire
CASES = {
    "logic_prop_pi_step.patch": "a_pi_step",
    "logic_prop_edge_pins.patch": "a_edge_pins",
    "logic_prop_pi_pins.patch": "a_pi_pins_in_table",
    "logic_prop_cal_blank.patch": "a_cal_th_still",
    "logic_prop_cal_partner.patch": "a_cal_partner",
    "logic_prop_roam_settle.patch": "a_roam_th_still",
}
PROPS = sorted(set(CASES.values()))


def copy_tree(dest):
    """rtl/, tables/ and tb/logic/ of the project into dest (a fresh folder)."""
    if dest.exists():
        shutil.rmtree(dest)
    dest.mkdir(parents=True)
    for sub in ("rtl", "tables", os.path.join("tb", "logic")):
        shutil.copytree(ROOT / sub, dest / sub)
    return dest


def fired(root, wd):
    """Build root's tb_loop with Verilator, run its nominal case; the properties reported failing."""
    exe = run_logic.compile_verilator("tb_loop", ["slice_bm.sv"], wd, root=root)
    rc, out = run_logic.run_verilator(exe, ["+verilator+error+limit+100000"], wd / "tb_loop.log", root=root)
    props = {p for p in PROPS if f"Assertion failed in tb_loop.dut.{p}:" in out}
    done = "failures = " in out
    return props, rc, done, out


def test_each_property_has_a_fault():
    """Every property of the logic is named by one patch, and every patch says it is a deliberate bug."""
    text = (ROOT / "rtl" / "lavrel_logic.sv").read_text()
    declared = {ln.split(":")[0].strip() for ln in text.splitlines()
                if ": assert property" in ln}
    assert declared == set(PROPS), declared
    for patch in CASES:
        first = (FAULTS / patch).read_text().splitlines()[0]
        assert first.startswith("Deliberate test bug:"), (patch, first)


def test_no_property_fires_unpatched():
    root = copy_tree(BUILD / "unpatched" / "tree")
    props, rc, done, out = fired(root, BUILD / "unpatched")
    assert not props, props
    assert rc == 0 and done, out[-2000:]
    assert "failures = 0" in out


@pytest.mark.parametrize("patch", sorted(CASES))
def test_property_fires_on_its_fault(patch):
    if shutil.which("patch") is None:
        pytest.fail("patch is not installed: the fault can't be planted")
    name = patch[:-len(".patch")]
    root = copy_tree(BUILD / name / "tree")
    p = subprocess.run(["patch", "-p1", "--no-backup-if-mismatch", "-i", str(FAULTS / patch)],
                       cwd=root, capture_output=True, text=True)
    assert p.returncode == 0, p.stdout + p.stderr
    props, rc, done, out = fired(root, BUILD / name)
    assert CASES[patch] in props, (sorted(props), out[-2000:])
