#!/usr/bin/env python3
"""Writes docs/datasheet.md, the Lavrel receive slice's datasheet, from the tables of a signoff run.

Usage: python3 docs/datasheet.py RUN_DIR COMMIT   (make datasheet RUN=build/signoff COMMIT=<hash>)
RUN_DIR holds the folders that `signoff run` leaves, lavrel/ and pi/ (their spec/values.csv, and the flow bench's
printed figures, lavrel/spec/flow/*/command.log); COMMIT names the
commit that run checked, for the datasheet's statement of where its figures come from. The limits are read from
the locked limits files (signoff/*.limits.toml); the register map from docs/logic.md; the jitter-tolerance
points from docs/jtol_typ.csv (make jtol); the margins under the stress set from docs/stress.md (make stress).
Every input must be there: a missing file, row or corner fails.
"""
import csv
import glob
import os
import re
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
OUT = os.path.join(ROOT, "docs", "datasheet.md")
CORNERS = ["typ", "slow", "slow_cold", "fast"]
SOURCE = {"schematic": "schematic", "layout": "extracted layout", "model": "model"}
LINE_RATE_GBPS = 20.0     # the slice's data rate, the specification's 20 Gb/s (10 GBd PAM4)


class DatasheetError(RuntimeError):
    """An input that is missing or garbled."""


def read_values(path):
    """{row: {corner: (value, netlist)}} from a signoff spec/values.csv."""
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {path}: run signoff run first")
    out = {}
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows or not {"row", "where", "value", "unit", "netlist"} <= set(rows[0]):
        raise DatasheetError(f"{path}: not a signoff values table")
    for r in rows:
        try:
            v = float(r["value"])
        except ValueError:
            raise DatasheetError(f"{path}: row {r['row']} at {r['where']}: value {r['value']!r} is no number")
        row = out.setdefault(r["row"], {})
        where, n = r["where"], 1
        while where in row:                 # a statistic's row gives two values a place: keep both
            n += 1
            where = f"{r['where']} ({n})"
        row[where] = (v, r["netlist"])
    return out


def read_limits(path):
    """(corners, [spec rows]) of a locked limits file."""
    with open(path, "rb") as f:
        d = tomllib.load(f)
    return d.get("corner", []), d.get("spec", [])


def limit_text(s):
    if "min" in s and "max" in s:
        return f"{s['min']:g} to {s['max']:g}"
    return f">= {s['min']:g}" if "min" in s else f"<= {s['max']:g}"


def row_line(s, vals):
    """One line of the electrical characteristics: min, typ, max over the corners it was run at."""
    got = vals.get(s["name"])
    if not got:
        return f"| {s['about']} | {limit_text(s)} | not measured | | | {s.get('unit', '')} | |"
    # a row run on samples (slicer_mc: "typ sample 3") counts each corner's worst sample; a statistic's row
    # (slicer_range: "typ, 3sigma of 30 samples") gives its figure and its other bound, and the worse counts
    worst = max if "max" in s else min
    per = {}
    for where, (x, _) in got.items():
        corner = where.split()[0].rstrip(",")
        if corner not in CORNERS:
            raise DatasheetError(f"row {s['name']}: unknown place {where!r}")
        per[corner] = x if corner not in per else worst(per[corner], x)
    v = [per[c] for c in CORNERS if c in per]
    typ = per.get("typ")
    src = sorted({SOURCE.get(got[c][1], got[c][1]) for c in got})
    # the netlist column names what the model's parameters were measured on: a model row says so first
    if s["about"].endswith("(model)"):
        src = ["model, its parameters from the " + " and ".join(src)]
    elif s["about"].endswith("(model against transistors)"):
        src = ["model against the " + " and ".join(src)]
    lo, hi = min(v), max(v)
    ok = all((("min" not in s) or x >= s["min"]) and (("max" not in s) or x <= s["max"]) for x in v)
    status = ("met" if ok else "missed") + (" (stretch)" if s.get("stretch") else "")
    t = f"{typ:.4g}" if typ is not None else "-"
    where = ", ".join(c for c in CORNERS if c in per)
    return (f"| {s['about']} | {limit_text(s)} | {lo:.4g} | {t} | {hi:.4g} | {s.get('unit', '')} | "
            f"{status}; {', '.join(src)}; {where} |")


def bench_figures(run_dir, bench):
    """{name: value} that a command bench printed in a signoff run (RUN_DIR/lavrel/spec/BENCH/*/command.log,
    one folder: a bench with no corners). A missing log, a figure printed twice or a garbled one fails."""
    folder = os.path.join(run_dir, "lavrel", "spec", bench)
    logs = sorted(glob.glob(os.path.join(folder, "*", "command.log")))
    if len(logs) != 1:
        raise DatasheetError(f"{folder}: {len(logs)} command logs of bench {bench}, one expected")
    out = {}
    for line in open(logs[0], errors="replace"):
        m = re.fullmatch(r"\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*", line)
        if not m:
            continue
        try:
            v = float(m.group(2))
        except ValueError:
            raise DatasheetError(f"{logs[0]}: figure {m.group(1)} is {m.group(2)!r}")
        if m.group(1) in out:
            raise DatasheetError(f"{logs[0]}: figure {m.group(1)} printed twice")
        out[m.group(1)] = v
    return out


def energy_lines(vals, flow, commit):
    """The energy per bit of the slice without and with its logic: the slice's from the lane's energy row
    at typ, the logic's from the flow bench's logic_power_mw (typical library, activity of traffic on the
    model) over the line rate."""
    got = vals.get("energy", {}).get("typ")
    if got is None:
        raise DatasheetError("no energy row at typ in the run's table")
    for k in ("logic_power_mw", "logic_power_vectorless_slow_mw", "logic_power_vectorless_fast_mw",
              "power_sources_annotated_pct", "power_traffic_words"):
        if k not in flow:
            raise DatasheetError(f"the flow bench printed no {k}")
    slice_pj, src = got
    logic_pj = flow["logic_power_mw"] / LINE_RATE_GBPS      # mW / (Gb/s) = pJ/bit
    return ["| part | energy per data bit | from |", "|---|---|---|",
            f"| slice without the logic | {slice_pj:.3g} pJ/bit | row energy at typ (the lane: vcc and vdd of every "
            f"block, {SOURCE.get(src, src)}), signoff run of commit {commit} |",
            f"| logic (lavrel_logic) | {logic_pj:.3g} pJ/bit ({flow['logic_power_mw']:.4g} mW at "
            f"{LINE_RATE_GBPS:g} Gb/s) | flow bench of the same run: the routed netlist at the typical library "
            f"(1.2 V, 25 C), typical parasitics, activity of {flow['power_traffic_words']:.0f} words of PRBS7 "
            f"traffic of the logic on the model (VCD; {flow['power_sources_annotated_pct']:.1f} % of its register "
            f"outputs and inputs annotated); vectorless {flow['logic_power_vectorless_slow_mw']:.4g} mW at slow, "
            f"{flow['logic_power_vectorless_fast_mw']:.4g} mW at fast |",
            f"| slice with the logic | {slice_pj + logic_pj:.3g} pJ/bit | the sum of the two |"]


def register_map():
    text = open(os.path.join(ROOT, "docs", "logic.md")).read()
    m = re.search(r"(?s)## Register map[^\n]*\n(.*?)\n## ", text)
    if not m:
        raise DatasheetError("docs/logic.md has no register map section")
    return m.group(1).strip()


def jtol_points():
    path = os.path.join(ROOT, "docs", "jtol_typ.csv")
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {path}: run make jtol")
    lines = [ln for ln in open(path) if not ln.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows or "jtol_uipp" not in rows[0]:
        raise DatasheetError(f"{path}: no jitter-tolerance table")
    out = ["| frequency | offset | tolerance at est. 1e-12 (UIpp) | error-free on the decisions (UIpp) | mask (UIpp) |",
           "|---|---|---|---|---|"]
    for r in rows:
        b = r.get("jtol_bound", "")
        # above 1 MHz the specification sets no mask (benches/model_jtol.py writes it empty)
        mask = f"{float(r['mask_uipp']):.3g}" if r["mask_uipp"] else "none"
        out.append(f"| {float(r['freq_hz']) / 1e6:g} MHz | {r['ppm']} ppm | {b}{float(r['jtol_uipp']):.3g} | "
                   f"{r.get('errfree_bound', '')}{float(r['jtol_errfree_uipp']):.3g} | {mask} |")
    return "\n".join(out)


def stress_lines():
    """The stress set's margins beside PRBS7's, per corner, from the table of docs/stress.md."""
    path = os.path.join(ROOT, "docs", "stress.md")
    if not os.path.isfile(path):
        raise DatasheetError(f"missing {path}: run make stress")
    lines = open(path).read().splitlines()
    made = [ln for ln in lines if ln.startswith("Generated by benches/model_stress.py")]
    if not made:
        raise DatasheetError(f"{path}: no generator line")
    m = re.search(r"on commit (\w+)", made[0])
    rows = {}
    for ln in lines:
        cells = [c.strip() for c in ln.strip().strip("|").split("|")]
        if len(cells) != 10 or cells[0] in ("corner", "") or cells[0].startswith("---"):
            continue
        try:
            r = {"case": cells[1], "ppm": cells[2], "trained": int(cells[3]), "errors": int(cells[4]),
                 "est": float(cells[5]), "q": float(cells[6]), "miss": cells[9] == "MISS"}
        except ValueError as ex:
            raise DatasheetError(f"{path}: unparsed row {ln!r}") from ex
        rows.setdefault(cells[0], []).append(r)
    if not rows or any(not any(r["case"] == "prbs7" for r in v) for v in rows.values()):
        raise DatasheetError(f"{path}: no table with PRBS7 reference rows")
    out = [f"Logic on the model (committed parameters at each corner), trained on PRBS7, then the stress set's "
           f"traffic (runs of each level, mixes that are not balanced, short patterns; tests/cases/stress/set.csv) "
           f"at +-200 ppm with 1.32 ps rms random jitter; `make stress`"
           + (f" on commit {m.group(1)}" if m else "") + ", model. Estimated error rates are the margin "
           "monitor's, with the noise and jitter the model assumes. The full table: docs/stress.md.", "",
           "| corner | PRBS7: worst est. BER | PRBS7: least margin / sigma | stress set: worst est. BER | "
           "stress set: least margin / sigma | stress set: errors | cases missed (est. above 1e-12 or an error) |",
           "|---|---|---|---|---|---|---|"]
    for corner, v in rows.items():
        p = [r for r in v if r["case"] == "prbs7"]
        st = [r for r in v if r["case"] != "prbs7"]
        if not st:
            raise DatasheetError(f"{path}: {corner}: no stress case")
        missed = sorted({f"{r['case']} ({r['ppm']} ppm, {r['est']:.1e})" for r in st if r["miss"]})
        out.append(f"| {corner} | {max(r['est'] for r in p):.1e} | {min(r['q'] for r in p):.2f} | "
                   f"{max(r['est'] for r in st):.1e} | {min(r['q'] for r in st):.2f} | "
                   f"{sum(max(r['errors'], 0) for r in st)} | {', '.join(missed) if missed else 'none'} |")
    return out


def text(run_dir, commit):
    corners, specs = read_limits(os.path.join(ROOT, "signoff", "lavrel.limits.toml"))
    _, pi_specs = read_limits(os.path.join(ROOT, "signoff", "pi.limits.toml"))
    vals = read_values(os.path.join(run_dir, "lavrel", "spec", "values.csv"))
    pi_vals = read_values(os.path.join(run_dir, "pi", "spec", "values.csv"))
    if {c["name"] for c in corners} != set(CORNERS):
        raise DatasheetError("the locked corners are not typ, slow, slow_cold and fast")
    o = ["<!-- Generated by docs/datasheet.py from a signoff run: do not edit; rerun make datasheet. -->",
         "# Lavrel: 20 Gb/s PAM4 receive slice, IHP SG13G2",
         "",
         f"Figures from `signoff run signoff/lavrel.toml` and `signoff run signoff/pi.toml` at commit {commit}, each "
         "marked with its source: schematic (estimated wire loads), extracted layout, or model (the real-number "
         "model, its parameters from block simulations of the schematics at the same corner). A transient of "
         "a few hundred symbols proves no low error rate: error rates from the model are estimates with the "
         "noise and jitter that it assumes. No compliance with a standard is claimed.",
         "",
         "## Operating conditions",
         "",
         "| corner | process | vcc (CML) | vdd (CMOS) | temperature | resistors, capacitors, HBT |",
         "|---|---|---|---|---|---|"]
    for c in corners:
        o.append(f"| {c['name']} | {c['process']} | {c['params']['vcc']:g} V | {c['vdd']:g} V | {c['temp']:g} C | "
                 f"{c.get('res', 'typ')}, {c.get('cap', 'typ')}, {c.get('hbt', 'typ')} |")
    o += ["", "Input: PAM4 at 10 GBd from a 50 ohm, 800 mVppd transmitter through the project's channel model "
          "(7 dB at 5 GHz); I and Q at 5 GHz from the host, Q lagging I by 90 deg: sines of 150 mV peak per side "
          "about 1.7 V, each side behind 50 ohm, the drive of bench pi, for which the PI rows hold (a square drive "
          "with fast edges gives a larger INL); 100 uA reference current.", "",
          "## Electrical characteristics", "",
          "| characteristic | limit | min | typ | max | unit | status; source; corners |",
          "|---|---|---|---|---|---|---|"]
    for s in specs:
        o.append(row_line(s, vals))
    for s in pi_specs:
        o.append(row_line(s, pi_vals))
    o += ["", "## Energy per bit", "", *energy_lines(vals, bench_figures(run_dir, "flow"), commit)]
    o += ["", "## Jitter tolerance", "",
          "Logic on the model at typical parameters, 1.32 ps rms random jitter, +-200 ppm, against the project's "
          "own mask (0.7 UIpp at 1 MHz, rising 20 dB a decade below); `make jtol`.", "",
          jtol_points(), "", "![jitter tolerance](jtol_typ.png)", "",
          "## Margins under traffic that is not PRBS7", "", *stress_lines(), "",
          "## Typical curves", "",
          "![channel loss](channel_loss.png)", "", "![eye at the slicer inputs, front end, typ](eye_frontend_typ.png)", "",
          "![training trace](train_trace_typ.png)", "", "![drawn data PI](layout_pi.png)", "",
          "## Features", "",
          "- 50 ohm rppd termination per side; kit ESD diodes and pad capacitance.",
          "- One-stage CTLE of emitter-degenerated npn13G2 pairs, 2-bit boost (register CTRL.boost).",
          "- Half-rate sampling: per phase three data slicers and a zero-threshold edge slicer, plus a roaming "
          "error slicer on the even phase; each with a 7-bit threshold DAC.",
          "- Clock recovery: two 64-code phase interpolators (the edge 16 codes after the data), half-rate "
          "Alexander detector on symmetric transitions, majority vote per word, proportional-plus-integral "
          "filter with a fractional phase accumulator.",
          "- Threshold adaptation: offset calibration of every slicer with the line quiet, then a sign-sign loop "
          "on the error slicer that keeps the data thresholds at the level midpoints in traffic.",
          "- CML 1:4 and CMOS 1:4 demultiplexing to 112 bits at 312.5 MHz; the logic's last 1:2 gives a word "
          "of 64 symbols (128 data, 64 edge, 32 error bits) at 156.25 MHz.",
          "- PRBS7 generator and checker; sequencer with time-outs and flags; register port.",
          "", "## Register map", "", register_map(), ""]
    return "\n".join(o)


def main(argv):
    if len(argv) != 3:
        raise DatasheetError("usage: datasheet.py RUN_DIR COMMIT")
    body = text(argv[1], argv[2])
    with open(OUT, "w") as f:
        f.write(body)
    print(f"wrote {os.path.relpath(OUT, ROOT)}")


if __name__ == "__main__":
    try:
        main(sys.argv)
    except (DatasheetError, OSError, KeyError, tomllib.TOMLDecodeError) as ex:
        print(f"datasheet: FAILED: {ex}", file=sys.stderr)
        sys.exit(1)
