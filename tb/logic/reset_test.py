#!/usr/bin/env python3
"""reset: the reset test of lavrel_logic in Icarus (tb/logic/tb_reset.sv).

Resets the logic from an unknown power-up state and examines every output bit for x or z: before the
first clock edge, through 8 edges of reset and 200 edges after its release with known inputs. Prints
    checked_outputs   output bits examined (the block's whole output width)
    unknown_outputs   output bits found unknown at least once
How to run: signoff sim signoff/lavrel.toml reset --corner typ (a command bench with no_corners: Icarus
has no corner), or python3 tb/logic/reset_test.py [--strict] (--strict also exits 1 on any unknown bit).
Works in $SIGNOFF_DIR, or build/reset; exits non-zero when the simulation can't be built or run or
its figures are missing.
"""
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def main():
    wd = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else ROOT / "build" / "reset"
    wd.mkdir(parents=True, exist_ok=True)
    rtl = [ROOT / "rtl" / "lavrel_pkg.sv"] + sorted(p for p in (ROOT / "rtl").glob("*.sv")
                                                    if p.name != "lavrel_pkg.sv")
    srcs = [ROOT / "tb" / "logic" / "timescale.sv"] + rtl + [ROOT / "tb" / "logic" / "tb_reset.sv"]
    vvp = wd / "tb_reset.vvp"
    p = subprocess.run(["iverilog", "-g2012", "-o", str(vvp), "-s", "tb_reset"] + [str(s) for s in srcs],
                       cwd=ROOT, capture_output=True, text=True)
    if p.returncode != 0:
        sys.exit("reset: iverilog failed:\n" + p.stdout + p.stderr)
    r = subprocess.run(["vvp", "-n", str(vvp)], cwd=ROOT, capture_output=True, text=True)
    (wd / "tb_reset.log").write_text(r.stdout + r.stderr)
    if r.returncode != 0:
        sys.exit(f"reset: vvp failed (exit {r.returncode}); see {wd / 'tb_reset.log'}")
    checked = re.findall(r"^checked_outputs = (\d+)$", r.stdout, re.M)
    unknown = re.findall(r"^unknown_outputs = (\d+)$", r.stdout, re.M)
    if len(checked) != 1 or len(unknown) != 1:
        sys.exit(f"reset: the bench printed no single checked_outputs and unknown_outputs; see {wd / 'tb_reset.log'}")
    for line in r.stdout.splitlines():
        if line.startswith("tb_reset:"):
            print(line)
    print(f"checked_outputs = {checked[0]}")
    print(f"unknown_outputs = {unknown[0]}")
    if int(checked[0]) == 0:
        sys.exit("reset: no output bit was examined")
    if "--strict" in sys.argv and int(unknown[0]) > 0:
        sys.exit(1)


if __name__ == "__main__":
    main()
