#!/usr/bin/env python3
"""flow: lavrel_logic through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2).

What it does: synthesis (yosys-slang), floorplan, placement, clock tree, routing and the final report
by the stock flow with flow/config.mk and flow/constraint.sdc (two corners repaired together, slow and
fast, with a hold margin); then times the routed block with OpenROAD one corner at a time (the slow
library alone, then the fast alone), on the flow's extracted parasitics (6_final.spef), with the 5 %
on-chip-variation derate early and late on cells and nets (set in the SDC and checked here).
Prints, as `name = number`:
    route_violations        violations left by the detailed router (its last iteration)
    derate_pct              the derate found in the timing run (smallest of early and late, cells and nets)
    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                            worst slack of each check at each corner, routed, with the derate
    cell_count, area_um2    standard cells of the final block (fill and tap left out) and their area
    flow_cpu_s              CPU seconds of the stock flow and the timing runs (children of this script)
How to run: signoff sim signoff/lavrel.toml flow --corner typ (a command bench with no_corners: the flow
times its own two corners), or python3 flow/run_flow.py. Works in build/flow (emptied first). Exits
non-zero when a step fails or a figure can't be read.
"""
import json
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build" / "flow"
NICK = "lavrel_logic"
PLATFORM = "ihp-sg13g2"
DERATE = 0.05            # the specification's 5 % on-chip variation
THREADS = 2              # the machine's share of this bench, up to global routing and in the timing runs
ROUTE_THREADS = 8        # detailed routing on: it starts when the lanes are ending, and the same routed
#                          block came out as with 2 and 4 threads (see run_orfs); placement keeps 2, as
#                          its parallel loops may place differently with another thread count


class FlowError(Exception):
    pass


def flow_home():
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not name the stock OpenROAD flow (no Makefile there)")
    return Path(fh)


def run_orfs(fh):
    """The stock flow in two parts: synthesis to global routing on THREADS, then detailed routing to the
    final report on ROUTE_THREADS (NUM_CORES of each part). The detailed router's result did not depend
    on its thread count here: from the same globally routed block, 2, 4 and 8 threads gave the same
    violations at every iteration, the same DEF and the same timing at both corners (docs/failures.md,
    Logic flow)."""
    env = dict(os.environ)
    env.update({"LAVREL_ROOT": str(ROOT), "WORK_HOME": str(WORK), "NUM_CORES": str(THREADS),
                "DESIGN_CONFIG": str(ROOT / "flow" / "config.mk")})
    log_dir = WORK / "logs" / PLATFORM / NICK / "base"
    res_dir = WORK / "results" / PLATFORM / NICK / "base"
    with open(WORK / "orfs.log", "w") as log:
        for target, threads in ((res_dir / "5_1_grt.odb", THREADS), (log_dir / "6_report.log", ROUTE_THREADS)):
            env["NUM_CORES"] = str(threads)
            cmd = ["make", "-C", str(fh), f"DESIGN_CONFIG={env['DESIGN_CONFIG']}", f"WORK_HOME={WORK}",
                   f"NUM_CORES={threads}", str(target)]
            log.flush()
            p = subprocess.run(cmd, env=env, stdout=log, stderr=subprocess.STDOUT)
            if p.returncode != 0:
                log.flush()
                tail = (WORK / "orfs.log").read_text().splitlines()[-30:]
                raise FlowError("the stock flow failed (build/flow/orfs.log):\n" + "\n".join(tail))
    env["NUM_CORES"] = str(THREADS)
    return env


def sta_corner(env, corner, libs):
    res = WORK / "results" / PLATFORM / NICK / "base"
    tcl = WORK / f"sta_{corner}.tcl"
    tcl.write_text("""# Timing of the routed lavrel_logic at one corner, with the derate of the SDC.
read_db {odb}
read_liberty {libs}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
puts "lavrel_setup_begin"
report_worst_slack -max -digits 4
puts "lavrel_hold_begin"
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 4 -group_path_count 5
report_checks -path_delay min -digits 4 -group_path_count 5
write_sdc {work}/timed_{corner}.sdc
exit
""".format(odb=res / "6_final.odb", libs=" ".join(str(x) for x in libs), sdc=ROOT / "flow" / "constraint.sdc",
           spef=res / "6_final.spef", work=WORK, corner=corner))
    out = WORK / f"sta_{corner}.log"
    with open(out, "w") as log:
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(tcl)],
                           stdout=log, stderr=subprocess.STDOUT, env=env)
    text = out.read_text()
    if p.returncode != 0:
        raise FlowError(f"timing at {corner} failed (build/flow/sta_{corner}.log)")
    setup = re.search(r"^lavrel_setup_begin\s*\nworst slack (?:max )?(\S+)", text, re.M)
    hold = re.search(r"^lavrel_hold_begin\s*\nworst slack (?:min )?(\S+)", text, re.M)
    if not setup or not hold:
        raise FlowError(f"timing at {corner}: no worst slack in build/flow/sta_{corner}.log")
    sdc_text = (WORK / f"timed_{corner}.sdc").read_text()
    return float(setup.group(1)), float(hold.group(1)), sdc_text


def derate_of(sdc_text):
    """Smallest derate (percent) over early and late, cells and nets, as the timing run holds them."""
    found = {}
    for m in re.finditer(r"set_timing_derate\s+(.*)", sdc_text):
        args = m.group(1).split()
        value = float(args[-1])
        early = "-early" in args
        late = "-late" in args
        kinds = [k for k in ("-cell_delay", "-net_delay") if k in args] or ["-cell_delay", "-net_delay"]
        for k in kinds:
            if early:
                found[("early", k)] = (1.0 - value) * 100.0
            if late:
                found[("late", k)] = (value - 1.0) * 100.0
    need = [(e, k) for e in ("early", "late") for k in ("-cell_delay", "-net_delay")]
    missing = [n for n in need if n not in found]
    if missing:
        raise FlowError(f"the timing run has no derate for {missing}")
    return min(found[n] for n in need)


def route_violations():
    logs = WORK / "logs" / PLATFORM / NICK / "base"
    js = logs / "5_2_route.json"
    if js.exists():
        data = json.loads(js.read_text())
        for key in ("detailedroute__route__drc_errors", "route__drc_errors"):
            if key in data:
                return int(data[key])
    rpt = WORK / "reports" / PLATFORM / NICK / "base" / "5_route_drc.rpt"
    if rpt.exists():
        return sum(1 for line in rpt.read_text().splitlines() if line.startswith("violation type"))
    raise FlowError("no detailed-routing violation count (5_2_route.json or 5_route_drc.rpt)")


def cells_and_area():
    logs = WORK / "logs" / PLATFORM / NICK / "base" / "6_report.json"
    if logs.exists():
        data = json.loads(logs.read_text())
        count = data.get("finish__design__instance__count__stdcell")
        area = data.get("finish__design__instance__area__stdcell")
        if count is not None and area is not None:
            return int(count), float(area)
    raise FlowError("no final cell count or area in 6_report.json")


def main():
    fh = flow_home()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    env = run_orfs(fh)
    plat = fh / "platforms" / PLATFORM / "lib"
    slow = [plat / "sg13g2_stdcell_slow_1p08V_125C.lib"]
    fast = [plat / "sg13g2_stdcell_fast_1p32V_m40C.lib"]
    s_setup, s_hold, s_sdc = sta_corner(env, "slow", slow)
    f_setup, f_hold, f_sdc = sta_corner(env, "fast", fast)
    derate = min(derate_of(s_sdc), derate_of(f_sdc))
    viol = route_violations()
    count, area = cells_and_area()
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"route_violations = {viol}")
    print(f"derate_pct = {derate:.2f}")
    print(f"setup_slack_slow_ns = {s_setup:.4f}")
    print(f"hold_slack_slow_ns = {s_hold:.4f}")
    print(f"setup_slack_fast_ns = {f_setup:.4f}")
    print(f"hold_slack_fast_ns = {f_hold:.4f}")
    print(f"cell_count = {count}")
    print(f"area_um2 = {area:.1f}")
    print(f"flow_cpu_s = {ru.ru_utime + ru.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as ex:
        print(f"flow: FAILED: {ex}", file=sys.stderr)
        sys.exit(1)
