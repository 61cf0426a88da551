#!/usr/bin/env python3
"""flow: lavrel_logic through the kit's stock OpenROAD flow (ORFS at $FLOW_HOME, platform ihp-sg13g2).

What it does: synthesis (yosys-slang), floorplan, placement, clock tree, routing and the final report
by the stock flow with flow/config.mk and flow/constraint.sdc (two corners repaired together, slow and
fast, with a hold margin); then times the routed block with OpenROAD one corner at a time (the slow
library alone, then the fast alone), each on parasitics extracted afresh from the routed block for its
own RC corner, with the 5 % on-chip-variation derate early and late on cells and nets (set in the SDC and
read back here); then the logic's power at the typical library, with the switching activity of the logic
in traffic on the model.

RC corners. The platform gives one set of OpenRCX rules (its rcx_patterns.rules, the flow's nominal) and
one set of layer RC for the estimates before routing (its setRC.tcl); the kit gives OpenRCX rules at its
nominal, maximum and minimum corners ($PDK_ROOT/ihp-sg13g2/libs.tech/librelane/openrcx, ihp-sg13g2.*.magic
.rules). Each corner scales the flow's nominal by the kit's spread on the routing layers Metal2 to Metal5:
the largest ratio of the kit's maximum rules to its nominal ones over every table row, for resistance,
coupling and ground capacitance apart (about 1.17, 1.11 and 1.21), for the slow corner, and the smallest
ratio of its minimum rules (about 0.83, 0.87 and 0.81) for the fast one (flow_reports.rc_factors). So
  slow (maximum RC): extract_parasitics with the platform's rules, then adjust_rc by the maximum factors,
      written to build/flow/6_final_slow.spef and read back;
  fast (minimum RC): the same with the minimum factors, build/flow/6_final_fast.spef;
  typ (power only): the platform's rules unscaled, build/flow/6_final_typ.spef.
The stock flow's own repairs see the same corners: build/flow/layer_rc_corners.tcl (LAYER_PARASITICS_FILE)
gives each of its corners the platform's layer and wire RC times the same factors (capacitance: the larger
of the coupling and ground factors at slow, the smaller at fast; via resistance as the platform's).

Power. tb/model/tb_model.sv runs the logic on the model (benches/model_lane.train: the committed typical
parameters of tests/cases/model_typ, seed 1, 0 ppm, boost 2, training, then POWER_WORDS words of PRBS7
traffic), built by Verilator with tracing of the logic alone, and dumps a VCD of u_logic from the start of
traffic (build/flow/power/). flow/power_activity.py maps it onto the routed netlist's register pins and
ports; OpenSTA reads that (read_vcd -scope tb_model/u_logic) at the typical library on the typical
parasitics and propagates the activity through the gates; report_power gives logic_power_mw. The
activity's sources are the register outputs and the input ports: power_sources_annotated_pct of them carry
the VCD's activity (the rest the tool's defaults), and below POWER_MIN_SOURCES_PCT the bench fails as the
figure would mean little. The vectorless figures (the tool's default activity) at slow and fast are
printed beside it from the timing runs.

Prints, as `name = number`:
    route_violations        violations left by the detailed router (its last iteration)
    derate_pct              the derate found in the timing runs (smallest of early and late, cells and nets)
    setup_slack_slow_ns, hold_slack_slow_ns, setup_slack_fast_ns, hold_slack_fast_ns
                            worst slack of each check at each corner, routed, with the derate and the RC corner
    check_setup_issues      findings of check_setup -verbose, both corners together (unclocked registers,
                            unconstrained endpoints, missing input or output delays, loops, ...)
    electrical_violations   max slew, max capacitance and max fanout violations: the timing runs at slow and
                            fast (report_check_types) and the stock flow's finish report, added up
                            (also electrical_violations_slow, _fast, _finish)
    hold_buffers            hold buffers in the routed block; hold_buffers_inserted: what the flow's
                            repairs logged as inserted (RSZ-0032)
    clock_latency_slow_min_ns, ..._max_ns, clock_latency_fast_min_ns, ..._max_ns
                            the clock tree's insertion delay from the ckw port to the registers
    logic_power_mw          typical library, activity of the logic in traffic (VCD); power_sources_annotated_pct,
                            power_vcd_pins_pct (pins annotated from the VCD of all pins), power_traffic_words
    logic_power_vectorless_slow_mw, logic_power_vectorless_fast_mw
    cell_count, area_um2    standard cells of the final block (fill and tap left out) and their area
    flow_cpu_s              CPU seconds of the stock flow, the timing runs and the power run (children of this
                            script); also orfs_cpu_s, timing_cpu_s, power_cpu_s
How to run: signoff sim signoff/lavrel.toml flow --corner typ (a command bench with no_corners: the flow
times its own two corners), or python3 flow/run_flow.py. Works in build/flow (emptied first). Exits
non-zero when a step fails or a figure can't be read (flow/flow_reports.py: a missing section, an INF or
unparsed slack, a garbled line).
"""
import os
import resource
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
ROOT = HERE.parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(ROOT / "benches"))
import flow_reports as fr      # noqa: E402
import power_activity as pa    # noqa: E402

WORK = ROOT / "build" / "flow"
NICK = "lavrel_logic"
PLATFORM = "ihp-sg13g2"
DERATE = 0.05            # the specification's 5 % on-chip variation
THREADS = 2              # the machine's share of this bench, up to placement and in the timing runs
ROUTE_THREADS = 8        # clock tree, global and detailed routing on: it starts when the lanes are ending; the same routed
#                          block came out as with 2 and 4 threads (see run_orfs); placement keeps 2, as
#                          its parallel loops may place differently with another thread count
ROUTING_LAYERS = range(2, 6)      # Metal2 to Metal5: the platform's MIN_ROUTING_LAYER to MAX_ROUTING_LAYER
POWER_WORDS = 2000                # traffic words dumped for the power figure (6.4 us, 128,000 symbols)
POWER_SEED = 1
POWER_BOOST = 2                   # the typical parameters' best boost (as benches/model_logic.py)
POWER_MIN_SOURCES_PCT = 90.0      # register outputs and input ports that must carry the VCD's activity
SCOPE = ("tb_model", "u_logic")
# Settings of the platform's config.mk that flow/config.mk cannot change (the platform's file is read after
# it and assigns them outright), given on make's command line: MATCH_CELL_FOOTPRINT = 1 there lets the
# timing repairs resize a cell only to one of the same outline, so a weak AOI or OAI gate on the slow
# corner's worst paths cannot be sized up (docs/failures.md, The flow's setup repair).
PLATFORM_OVERRIDES = ["MATCH_CELL_FOOTPRINT=0"]


class FlowError(Exception):
    pass


def flow_home():
    fh = os.environ.get("FLOW_HOME")
    if not fh or not (Path(fh) / "Makefile").exists():
        raise FlowError("FLOW_HOME does not name the stock OpenROAD flow (no Makefile there)")
    return Path(fh)


def kit_rules(name):
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    p = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "librelane" / "openrcx" / f"ihp-sg13g2.{name}.magic.rules"
    if not p.is_file():
        raise FlowError(f"missing the kit's RC rules {p}")
    return p.read_text()


def rc_corners():
    """{slow: factors, fast: factors} of the kit's maximum and minimum rules over its nominal ones."""
    nom = kit_rules("nom")
    return {"slow": fr.rc_factors(nom, kit_rules("max"), ROUTING_LAYERS, max),
            "fast": fr.rc_factors(nom, kit_rules("min"), ROUTING_LAYERS, min)}


def write_layer_rc(fh, factors):
    """The flow's LAYER_PARASITICS_FILE: the platform's setRC.tcl scaled for each corner."""
    text = (fh / "platforms" / PLATFORM / "setRC.tcl").read_text()
    layers, wires = fr.layer_rc_lines(text), fr.wire_rc_lines(text)
    vias = [ln.strip() for ln in text.splitlines() if ln.strip().startswith("set_layer_rc -via")]
    out = ["# Layer and wire RC of each corner for the stock flow's estimates: the platform's setRC.tcl",
           "# scaled by the kit's RC spread (written by flow/run_flow.py; see its docstring)."]
    for corner, f in factors.items():
        cap = (max if corner == "slow" else min)(f["cc"], f["gndc"])
        out.append(f"# {corner}: resistance x {f['res']:.4f}, capacitance x {cap:.4f}")
        for layer, r, c in layers:
            out.append(f"set_layer_rc -corner {corner} -layer {layer} -resistance {r * f['res']:.6e} "
                       f"-capacitance {c * cap:.6e}")
        for kind, (r, c) in wires.items():
            out.append(f"set_wire_rc -corner {corner} -{kind} -resistance {r * f['res']:.6e} -capacitance {c * cap:.6e}")
        for v in vias:
            out.append(f"{v} -corner {corner}")
    path = WORK / "layer_rc_corners.tcl"
    path.write_text("\n".join(out) + "\n")
    return path


def children_cpu():
    ru = resource.getrusage(resource.RUSAGE_CHILDREN)
    return ru.ru_utime + ru.ru_stime


def run_orfs(fh, layer_rc):
    """The stock flow in two parts: synthesis to placement on THREADS, then clock tree, global and detailed
    routing to the final report on ROUTE_THREADS (NUM_CORES of each part; the pin access of global routing
    took 444 s of wall time on 2 threads in the flow of run 8). The detailed router's result did not depend
    on its thread count here: from the same globally routed block, 2, 4 and 8 threads gave the same
    violations at every iteration, the same DEF and the same timing at both corners (docs/failures.md,
    Logic flow)."""
    env = dict(os.environ)
    env.update({"LAVREL_ROOT": str(ROOT), "WORK_HOME": str(WORK), "NUM_CORES": str(THREADS),
                "DESIGN_CONFIG": str(ROOT / "flow" / "config.mk"), "LAYER_PARASITICS_FILE": str(layer_rc)})
    log_dir = WORK / "logs" / PLATFORM / NICK / "base"
    res_dir = WORK / "results" / PLATFORM / NICK / "base"
    with open(WORK / "orfs.log", "w") as log:
        for target, threads in ((res_dir / "3_place.odb", THREADS), (log_dir / "6_report.log", ROUTE_THREADS)):
            env["NUM_CORES"] = str(threads)
            cmd = ["make", "-C", str(fh), f"DESIGN_CONFIG={env['DESIGN_CONFIG']}", f"WORK_HOME={WORK}",
                   f"NUM_CORES={threads}", *PLATFORM_OVERRIDES, str(target)]
            log.flush()
            p = subprocess.run(cmd, env=env, stdout=log, stderr=subprocess.STDOUT)
            if p.returncode != 0:
                log.flush()
                tail = (WORK / "orfs.log").read_text().splitlines()[-30:]
                raise FlowError("the stock flow failed (build/flow/orfs.log):\n" + "\n".join(tail))
    env["NUM_CORES"] = str(THREADS)
    return env


def run_openroad(env, name, tcl_text):
    tcl = WORK / f"{name}.tcl"
    tcl.write_text(tcl_text)
    out = WORK / f"{name}.log"
    with open(out, "w") as log:
        p = subprocess.run(["openroad", "-no_init", "-no_splash", "-exit", "-threads", str(THREADS), str(tcl)],
                           stdout=log, stderr=subprocess.STDOUT, env=env)
    text = out.read_text()
    if p.returncode != 0:
        raise FlowError(f"{name} failed (build/flow/{name}.log)")
    return text


def load_tcl(fh, libs, spef_name, factors):
    """Read the routed block, one corner's library and the SDC; extract its parasitics (scaled when
    factors are given), write and read them back; propagate the clock."""
    res = WORK / "results" / PLATFORM / NICK / "base"
    rules = fh / "platforms" / PLATFORM / "rcx_patterns.rules"
    adjust = "" if factors is None else (
        f"adjust_rc -res_factor {factors['res']:.6f} -cc_factor {factors['cc']:.6f} -gndc_factor {factors['gndc']:.6f}\n")
    return f"""read_db {res / '6_final.odb'}
read_liberty {' '.join(str(x) for x in libs)}
read_sdc {ROOT / 'flow' / 'constraint.sdc'}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file {rules}
{adjust}write_spef {WORK / spef_name}
read_spef {WORK / spef_name}
set_propagated_clock [all_clocks]
"""


def sta_corner(env, fh, corner, libs, factors):
    """Timing of the routed block at one corner: slacks, check_setup, electrical checks, tree latency,
    hold buffers, vectorless power; the registers of the netlist (for the activity mapping)."""
    regs = WORK / "registers.txt"
    tcl = f"""# Timing of the routed lavrel_logic at the {corner} corner, its own RC corner, the SDC's derate.
{load_tcl(fh, libs, f'6_final_{corner}.spef', factors)}
puts "lavrel_begin setup"
report_worst_slack -max -digits 4
puts "lavrel_end setup"
puts "lavrel_begin hold"
report_worst_slack -min -digits 4
puts "lavrel_end hold"
puts "lavrel_begin check_setup"
check_setup -verbose
puts "lavrel_end check_setup"
puts "lavrel_begin electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "lavrel_drv max_slew [sta::max_slew_violation_count]"
puts "lavrel_drv max_capacitance [sta::max_capacitance_violation_count]"
puts "lavrel_drv max_fanout [sta::max_fanout_violation_count]"
puts "lavrel_end electrical"
puts "lavrel_begin latency"
report_clock_latency -digits 4
puts "lavrel_end latency"
puts "lavrel_begin hold_cells"
puts "hold_cells [llength [get_cells -quiet hold*]]"
puts "lavrel_end hold_cells"
puts "lavrel_begin power"
report_power -digits 4
puts "lavrel_end power"
set f [open {regs} w]
foreach c [all_registers -cells] {{
  set outs {{}}
  foreach p [get_pins -of_objects $c -filter "direction==output"] {{ lappend outs [get_property $p lib_pin_name] }}
  puts $f "[get_full_name $c] $outs"
}}
close $f
report_checks -path_delay max -digits 4 -group_path_count 5 -fields {{slew cap fanout}}
report_checks -path_delay min -digits 4 -group_path_count 5
write_sdc {WORK / f'timed_{corner}.sdc'}
"""
    text = run_openroad(env, f"sta_{corner}", tcl)
    try:
        n_issues, issues = fr.check_setup_issues(fr.section(text, "check_setup"))
        out = {
            "setup": fr.worst_slack(fr.section(text, "setup"), "max"),
            "hold": fr.worst_slack(fr.section(text, "hold"), "min"),
            "check_setup": n_issues, "issues": issues,
            "electrical": fr.electrical_violations(fr.section(text, "electrical")),
            "latency": fr.clock_latency_ns(fr.section(text, "latency")),
            "hold_cells": fr.count_line(fr.section(text, "hold_cells"), "hold_cells"),
            "power_w": fr.total_power_w(fr.section(text, "power")),
            "derate": fr.derate_pct((WORK / f"timed_{corner}.sdc").read_text()),
        }
    except fr.ReportError as ex:
        raise FlowError(f"timing at {corner} (build/flow/sta_{corner}.log): {ex}")
    for n, what in issues:
        print(f"# check_setup at {corner}: {n} {what}")
    return out


def read_registers():
    """[(instance, [(output pin, inverted)])] of the registers list that the slow timing run wrote."""
    out = []
    for line in (WORK / "registers.txt").read_text().splitlines():
        p = line.split()
        if len(p) < 2:
            raise FlowError(f"build/flow/registers.txt: garbled line {line!r}")
        out.append((p[0], [(pin, pin.endswith("_N")) for pin in p[1:]]))
    if not out:
        raise FlowError("build/flow/registers.txt: no register")
    return out


def traffic_vcd():
    """The logic on the model in traffic, its VCD mapped onto the netlist's register pins: (path of the pin
    VCD, registers mapped, registers left out, figures of the model run)."""
    import model_lane as ml
    import model_sim as ms
    folder = WORK / "power"
    folder.mkdir(parents=True, exist_ok=True)
    params = ROOT / "tests" / "cases" / "model_typ"
    if not (params / "fe.par").is_file():
        raise FlowError(f"missing the committed model parameters in {params}")
    rtl_vcd = folder / "u_logic.vcd"
    try:
        exe, _ = ms.build(str(folder / "build"), "tb_model", trace=True)
        figs, _, _ = ml.train(str(params), str(folder), seed=POWER_SEED, exe=exe, traffic_words=POWER_WORDS,
                              extra={"vcd": str(rtl_vcd)}, tag="traffic", boost=POWER_BOOST)
    except ms.ModelError as ex:
        raise FlowError(f"the power run on the model failed: {ex}")
    if figs.get("trained") != 1 or figs.get("traffic_errors", 1) != 0:
        raise FlowError(f"the power run did not train or made errors (build/flow/power/traffic.log)")
    if not rtl_vcd.is_file():
        raise FlowError("the power run wrote no VCD")
    pin_vcd = folder / "pins.vcd"
    try:
        with open(rtl_vcd) as src, open(pin_vcd, "w") as out:
            mapped, missed, span = pa.write_pin_vcd(src, SCOPE, read_registers(), out)
    except pa.ActivityError as ex:
        raise FlowError(f"activity mapping: {ex}")
    return pin_vcd, mapped, missed, figs


def power_typ(env, fh, pin_vcd, n_registers):
    lib = fh / "platforms" / PLATFORM / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"
    tcl = f"""# Power of the routed lavrel_logic at the typical library, activity of the logic in traffic.
{load_tcl(fh, [lib], '6_final_typ.spef', None)}
read_vcd -scope {'/'.join(SCOPE)} {pin_vcd}
puts "lavrel_begin annotation"
report_activity_annotation
puts "lavrel_end annotation"
puts "lavrel_begin power"
report_power -digits 4
puts "lavrel_end power"
set n 0
foreach p [all_inputs] {{ incr n }}
puts "lavrel_begin inputs"
puts "inputs $n"
puts "lavrel_end inputs"
"""
    text = run_openroad(env, "power_typ", tcl)
    try:
        ann = fr.activity_annotation(fr.section(text, "annotation"))
        watts = fr.total_power_w(fr.section(text, "power"))
        n_inputs = fr.count_line(fr.section(text, "inputs"), "inputs")
    except fr.ReportError as ex:
        raise FlowError(f"power at typ (build/flow/power_typ.log): {ex}")
    if "vcd" not in ann:
        raise FlowError("power at typ: no pin annotated from the VCD")
    pins = sum(ann.values())
    return watts, ann["vcd"], pins, n_inputs


def main():
    fh = flow_home()
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    try:
        factors = rc_corners()
    except fr.ReportError as ex:
        raise FlowError(f"RC corners: {ex}")
    layer_rc = write_layer_rc(fh, factors)
    c0 = children_cpu()
    env = run_orfs(fh, layer_rc)
    c1 = children_cpu()
    plat = fh / "platforms" / PLATFORM / "lib"
    slow = sta_corner(env, fh, "slow", [plat / "sg13g2_stdcell_slow_1p08V_125C.lib"], factors["slow"])
    fast = sta_corner(env, fh, "fast", [plat / "sg13g2_stdcell_fast_1p32V_m40C.lib"], factors["fast"])
    c2 = children_cpu()
    logs = WORK / "logs" / PLATFORM / NICK / "base"
    try:
        rpt = WORK / "reports" / PLATFORM / NICK / "base" / "5_route_drc.rpt"
        viol = fr.route_violations((logs / "5_2_route.json").read_text() if (logs / "5_2_route.json").exists() else None,
                                   rpt.read_text() if rpt.exists() else None)
        finish_json = (logs / "6_report.json").read_text()
        finish = fr.finish_electrical(finish_json)
        count, area = fr.cells_and_area(finish_json)
        inserted = fr.hold_buffers_inserted({p.name: p.read_text() for p in sorted(logs.glob("*.log"))})
    except (fr.ReportError, OSError) as ex:
        raise FlowError(f"the stock flow's reports: {ex}")
    pin_vcd, mapped, missed, figs = traffic_vcd()
    watts, vcd_pins, all_pins, n_inputs = power_typ(env, fh, pin_vcd, mapped)
    c3 = children_cpu()
    n_regs = len(read_registers())
    # the activity's sources: every register output pin and every input port (ckw and rst_n among them,
    # all dumped as ports of u_logic)
    n_reg_pins = sum(len(p) for _, p in read_registers())
    missed_pins = sum(len(p) for inst, p in read_registers() if inst in set(missed))
    sources_pct = 100.0 * (n_reg_pins - missed_pins + n_inputs) / (n_reg_pins + n_inputs)
    derate = min(slow["derate"], fast["derate"])
    e_slow, e_fast = sum(slow["electrical"].values()), sum(fast["electrical"].values())
    e_finish = sum(finish.values())
    for k in ("max_slew", "max_capacitance", "max_fanout"):
        print(f"# electrical {k}: slow {slow['electrical'][k]}, fast {fast['electrical'][k]}, finish report {finish[k]}")
    for c, f in factors.items():
        print(f"# RC corner {c}: res x {f['res']:.4f}, coupling x {f['cc']:.4f}, ground x {f['gndc']:.4f}")
    print(f"# power: {mapped} of {n_regs} registers mapped from the VCD ({len(missed)} left out: "
          f"{', '.join(missed[:5])}{' ...' if len(missed) > 5 else ''})")
    print(f"route_violations = {viol}")
    print(f"derate_pct = {derate:.2f}")
    print(f"setup_slack_slow_ns = {slow['setup']:.4f}")
    print(f"hold_slack_slow_ns = {slow['hold']:.4f}")
    print(f"setup_slack_fast_ns = {fast['setup']:.4f}")
    print(f"hold_slack_fast_ns = {fast['hold']:.4f}")
    print(f"check_setup_issues = {slow['check_setup'] + fast['check_setup']}")
    print(f"electrical_violations_slow = {e_slow}")
    print(f"electrical_violations_fast = {e_fast}")
    print(f"electrical_violations_finish = {e_finish}")
    print(f"electrical_violations = {e_slow + e_fast + e_finish}")
    print(f"hold_buffers = {slow['hold_cells']}")
    print(f"hold_buffers_inserted = {inserted}")
    print(f"clock_latency_slow_min_ns = {slow['latency'][0]:.4f}")
    print(f"clock_latency_slow_max_ns = {slow['latency'][1]:.4f}")
    print(f"clock_latency_fast_min_ns = {fast['latency'][0]:.4f}")
    print(f"clock_latency_fast_max_ns = {fast['latency'][1]:.4f}")
    print(f"logic_power_mw = {watts * 1e3:.3f}")
    print(f"logic_power_vectorless_slow_mw = {slow['power_w'] * 1e3:.3f}")
    print(f"logic_power_vectorless_fast_mw = {fast['power_w'] * 1e3:.3f}")
    print(f"power_sources_annotated_pct = {sources_pct:.2f}")
    print(f"power_vcd_pins_pct = {100.0 * vcd_pins / all_pins:.2f}")
    print(f"power_traffic_words = {POWER_WORDS}")
    print(f"cell_count = {count}")
    print(f"area_um2 = {area:.1f}")
    print(f"orfs_cpu_s = {c1 - c0:.1f}")
    print(f"timing_cpu_s = {c2 - c1:.1f}")
    print(f"power_cpu_s = {c3 - c2:.1f}")
    print(f"flow_cpu_s = {children_cpu():.1f}")
    if sources_pct < POWER_MIN_SOURCES_PCT:
        raise FlowError(f"only {sources_pct:.1f} % of the register outputs and inputs carry the VCD's activity "
                        f"(at least {POWER_MIN_SOURCES_PCT:g} % asked): logic_power_mw would mean little")


if __name__ == "__main__":
    try:
        main()
    except FlowError as ex:
        print(f"flow: FAILED: {ex}", file=sys.stderr)
        sys.exit(1)
