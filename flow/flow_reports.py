"""flow_reports: readers of the stock flow's and OpenSTA's reports for flow/run_flow.py.

Each reader takes the text of one report (or one marked section of a timing log) and returns its figure,
or raises ReportError: a missing section, an infinite or unparsed slack, a line that matches none of the
forms a report may hold, or two figures where one is expected. Nothing here reads a default in place of
a figure. tests/test_flow_reports.py runs each reader on report excerpts typed into tests/cases/flow/.
"""
import json
import math
import re


class ReportError(Exception):
    """A report or section that is missing, garbled or gives no finite figure."""


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def section(text, name):
    """The lines between `lavrel_begin NAME` and `lavrel_end NAME` (markers the timing script prints)."""
    m = re.search(rf"(?ms)^lavrel_begin {re.escape(name)}\s*\n(.*?)^lavrel_end {re.escape(name)}\s*$", text)
    if not m:
        raise ReportError(f"no section {name} (markers lavrel_begin/lavrel_end {name})")
    return m.group(1)


def _number(s, what):
    try:
        x = float(s)
    except ValueError:
        raise ReportError(f"{what}: {s!r} is no number")
    if not math.isfinite(x):
        raise ReportError(f"{what}: {s!r} is not finite")
    return x


def worst_slack(text, kind):
    """Worst slack (ns) of report_worst_slack -max or -min: one line `worst slack max|min X`. An INF
    (no path was timed), a second figure or any other line raises."""
    if kind not in ("max", "min"):
        raise ValueError(kind)
    found = []
    for line in text.splitlines():
        if not line.strip():
            continue
        m = re.fullmatch(rf"\s*worst slack (?:{kind} )?(\S+)\s*", line)
        if not m:
            raise ReportError(f"worst {kind} slack: unparsed line {line.strip()!r}")
        if m.group(1).lower().lstrip("+-") in ("inf", "infinity"):
            raise ReportError(f"worst {kind} slack is {m.group(1)}: no path was timed")
        found.append(_number(m.group(1), f"worst {kind} slack"))
    if len(found) != 1:
        raise ReportError(f"worst {kind} slack: {len(found)} figures, one expected")
    return found[0]


_CHECK_SETUP = re.compile(r"Warning: There (?:is|are) (\d+) (.+?)\.?\s*$")


def check_setup_issues(text):
    """(count, [(number, what)]) of `check_setup -verbose`: each finding is a line `Warning: There is
    (are) N WHAT.` followed by indented names; count is the sum of the N. An empty section is 0; any
    other line raises."""
    total, found = 0, []
    for line in text.splitlines():
        if not line.strip():
            continue
        m = _CHECK_SETUP.match(line.strip())
        if m:
            n = int(m.group(1))
            total += n
            found.append((n, m.group(2)))
        elif line[:1].isspace() and found:
            continue                         # a name listed under the finding above
        else:
            raise ReportError(f"check_setup: unparsed line {line.strip()!r}")
    return total, found


_DRV_KINDS = {"max slew": "max_slew", "max capacitance": "max_capacitance", "max fanout": "max_fanout"}


def electrical_violations(text):
    """{max_slew, max_capacitance, max_fanout: count} from a section that holds three lines
    `lavrel_drv KIND N` (OpenSTA's violation counts) and the report_check_types -violators tables of the
    same checks. Each count must equal the VIOLATED rows of its table; a missing count, a row outside a
    table, or an unparsed line raises."""
    counts, rows, table = {}, {k: 0 for k in _DRV_KINDS.values()}, None
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        m = re.fullmatch(r"lavrel_drv (max_slew|max_capacitance|max_fanout) (\S+)", s)
        if m:
            if m.group(1) in counts:
                raise ReportError(f"electrical: {m.group(1)} counted twice")
            v = _number(m.group(2), m.group(1))
            if v != int(v) or v < 0:
                raise ReportError(f"electrical: {m.group(1)} count {m.group(2)!r} is no count")
            counts[m.group(1)] = int(v)
        elif s in _DRV_KINDS:
            table = _DRV_KINDS[s]
        elif s.startswith("Pin ") or set(s) == {"-"}:
            if table is None:
                raise ReportError(f"electrical: table line outside a table: {s!r}")
        elif s.endswith("(VIOLATED)"):
            if table is None:
                raise ReportError(f"electrical: violation outside a table: {s!r}")
            rows[table] += 1
        elif table is not None and re.fullmatch(rf"\S+\s+{_NUM}\s+{_NUM}\s+{_NUM}(?:\s+\(MET\))?", s):
            continue                         # a row that is met (only with -verbose)
        else:
            raise ReportError(f"electrical: unparsed line {s!r}")
    miss = [k for k in _DRV_KINDS.values() if k not in counts]
    if miss:
        raise ReportError(f"electrical: no count of {', '.join(miss)}")
    for k in counts:
        if counts[k] != rows[k]:
            raise ReportError(f"electrical: {k}: {counts[k]} counted, {rows[k]} rows in its table")
    return counts


def finish_electrical(report_json_text):
    """{max_slew, max_capacitance, max_fanout: count} from the stock flow's finish metrics (6_report.json)."""
    try:
        data = json.loads(report_json_text)
    except json.JSONDecodeError as ex:
        raise ReportError(f"finish metrics: not JSON ({ex})")
    out = {}
    for kind, key in (("max_slew", "finish__timing__drv__max_slew"),
                      ("max_capacitance", "finish__timing__drv__max_cap"),
                      ("max_fanout", "finish__timing__drv__max_fanout")):
        if key not in data:
            raise ReportError(f"finish metrics: no {key}")
        v = data[key]
        if not isinstance(v, int) or isinstance(v, bool) or v < 0:
            raise ReportError(f"finish metrics: {key} = {v!r} is no count")
        out[kind] = v
    return out


def hold_buffers_inserted(log_texts):
    """Hold buffers that the flow's repairs inserted: the sum of `Inserted N hold buffers.` (RSZ-0032)
    over the logs given ({name: text}). A repair that found violations (RSZ-0046) but gives no count raises;
    `No hold violations found.` (RSZ-0033) is a repair that inserted none, and counts 0."""
    total = 0
    for name, text in log_texts.items():
        hits = re.findall(r"RSZ-0032\]\s+Inserted (\d+) hold buffers", text)
        found = re.findall(r"RSZ-0046\]\s+Found (\d+) endpoints with hold violations", text)
        if found and not hits:
            raise ReportError(f"{name}: a hold repair with no count of its buffers")
        total += sum(int(h) for h in hits)
    return total


def count_line(text, name):
    """The integer N of the one line `NAME N` in a section."""
    hits = re.findall(rf"(?m)^{re.escape(name)}\s+(\S+)\s*$", text)
    if len(hits) != 1:
        raise ReportError(f"{name}: {len(hits)} lines, one expected")
    v = _number(hits[0], name)
    if v != int(v) or v < 0:
        raise ReportError(f"{name}: {hits[0]!r} is no count")
    return int(v)


def total_power_w(text):
    """Total power (W) from the Total row of report_power."""
    hits = re.findall(rf"(?m)^Total\s+({_NUM})\s+({_NUM})\s+({_NUM})\s+(\S+)\s+100\.0%\s*$", text)
    if len(hits) != 1:
        raise ReportError(f"report_power: {len(hits)} Total rows, one expected")
    if not re.search(r"(?m)^Group\s+Internal\s+Switching\s+Leakage\s+Total", text):
        raise ReportError("report_power: no table header")
    w = _number(hits[0][3], "total power")
    if w <= 0:
        raise ReportError(f"report_power: total power {w} W")
    return w


def activity_annotation(text):
    """{source: pins} of report_activity_annotation: one line `SOURCE N` for each source of activity (vcd,
    saif, user, ...) and `unannotated N`. The unannotated line and at least one source must be there."""
    out = {}
    for line in text.splitlines():
        s = line.strip()
        if not s:
            continue
        m = re.fullmatch(r"([A-Za-z_]+)\s+(\d+)", s)
        if not m or m.group(1) in out:
            raise ReportError(f"activity annotation: unparsed line {s!r}")
        out[m.group(1)] = int(m.group(2))
    if "unannotated" not in out or len(out) < 2:
        raise ReportError("activity annotation: no annotated and unannotated counts")
    return out


def clock_latency_ns(text):
    """(min, max) network latency (ns) of the rise edges of report_clock_latency (propagated tree)."""
    m = re.search(rf"(?ms)^rise -> rise\s*\n.*?^\s*({_NUM})\s+({_NUM})\s+latency\s*$", text)
    if not m:
        raise ReportError("clock latency: no rise -> rise latency line")
    lo, hi = _number(m.group(1), "latency min"), _number(m.group(2), "latency max")
    if lo > hi:
        raise ReportError(f"clock latency: min {lo} above max {hi}")
    return lo, hi


def derate_pct(sdc_text):
    """Smallest derate (percent) over early and late, cells and nets, as the timing run wrote its SDC."""
    found = {}
    for m in re.finditer(r"(?m)^\s*set_timing_derate\s+(.*)$", sdc_text):
        args = m.group(1).split()
        nums = [a for a in args if re.fullmatch(_NUM, a)]
        if len(nums) != 1:
            raise ReportError(f"derate: no single value in {m.group(0).strip()!r}")
        value = _number(nums[0], "derate")
        kinds = [k for k in ("-cell_delay", "-net_delay") if k in args] or ["-cell_delay", "-net_delay"]
        for k in kinds:
            if "-early" in args:
                found[("early", k)] = (1.0 - value) * 100.0
            if "-late" in args:
                found[("late", k)] = (value - 1.0) * 100.0
    need = [(e, k) for e in ("early", "late") for k in ("-cell_delay", "-net_delay")]
    missing = [n for n in need if n not in found]
    if missing:
        raise ReportError(f"the timing run has no derate for {missing}")
    return min(found[n] for n in need)


def route_violations(route_json_text=None, drc_rpt_text=None):
    """Violations left by the detailed router: its metrics (5_2_route.json), else its DRC report."""
    if route_json_text is not None:
        try:
            data = json.loads(route_json_text)
        except json.JSONDecodeError as ex:
            raise ReportError(f"route metrics: not JSON ({ex})")
        for key in ("detailedroute__route__drc_errors", "route__drc_errors"):
            if key in data:
                v = data[key]
                if not isinstance(v, int) or v < 0:
                    raise ReportError(f"route metrics: {key} = {v!r}")
                return v
        raise ReportError("route metrics: no drc_errors key")
    if drc_rpt_text is not None:
        return sum(1 for line in drc_rpt_text.splitlines() if line.startswith("violation type"))
    raise ReportError("no detailed-routing violation count (5_2_route.json or 5_route_drc.rpt)")


def cells_and_area(report_json_text):
    """(standard cells, their area in um^2) of the finish metrics (6_report.json)."""
    data = json.loads(report_json_text)
    count = data.get("finish__design__instance__count__stdcell")
    area = data.get("finish__design__instance__area__stdcell")
    if count is None or area is None:
        raise ReportError("no final cell count or area in the finish metrics")
    return int(count), float(area)


# ---- RC corners from the kit's OpenRCX rules (its nominal, maximum and minimum files)

def rcx_tables(text):
    """{(layer, table kind, index): [(distance, coupling, ground, resistance)]} of an OpenRCX rules file."""
    out, key, layer_kind = {}, None, None
    for line in text.splitlines():
        p = line.split()
        if not p:
            continue
        if p[0] == "Metal" and len(p) >= 3:
            if len(p) == 3:
                layer_kind = (int(p[1]), p[2])
                key = None
            else:
                key = (int(p[1]), p[2], int(p[3]))
                out[key] = []
            continue
        if p[0] in ("DIST", "WIDTH", "END"):
            if p[0] == "END":
                key = None
            continue
        if key is not None:
            try:
                if len(p) != 4:
                    raise ValueError
                out[key].append(tuple(float(x) for x in p))
            except ValueError:
                raise ReportError(f"rules: unparsed row {line.strip()!r}")
    if not out:
        raise ReportError("rules: no tables")
    return out


def rc_factors(nominal_text, corner_text, layers, bound):
    """Scale factors (res, coupling, ground) of the kit's corner rules over its nominal rules on the given
    metal layers: for each quantity, the largest ratio over every table row (bound = max) or the smallest
    (bound = min). The two files must hold the same tables at the same distances."""
    if bound not in (max, min):
        raise ValueError("bound is max or min")
    nom, cor = rcx_tables(nominal_text), rcx_tables(corner_text)
    if set(nom) != set(cor):
        raise ReportError("rules: the corner file's tables differ from the nominal file's")
    ratios = {"res": [], "cc": [], "gndc": []}
    for key, rows in nom.items():
        if key[0] not in layers:
            continue
        other = cor[key]
        if len(rows) != len(other):
            raise ReportError(f"rules: table {key} has {len(rows)} rows against {len(other)}")
        for a, b in zip(rows, other):
            if a[0] != b[0]:
                raise ReportError(f"rules: table {key} distances differ ({a[0]} and {b[0]})")
            if a[3] > 0:
                ratios["res"].append(b[3] / a[3])
            if key[1] != "RESOVER":
                if a[1] > 0:
                    ratios["cc"].append(b[1] / a[1])
                if a[2] > 0:
                    ratios["gndc"].append(b[2] / a[2])
    for k, v in ratios.items():
        if not v:
            raise ReportError(f"rules: no {k} entries on layers {sorted(layers)}")
    return {k: bound(v) for k, v in ratios.items()}


def layer_rc_lines(setrc_text):
    """[(layer, resistance, capacitance)] of the `set_layer_rc -layer L -resistance R -capacitance C` lines
    of a platform's setRC.tcl (via lines left out)."""
    out = []
    for m in re.finditer(r"(?m)^\s*set_layer_rc\s+-layer\s+(\S+)\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)\s*$",
                         setrc_text):
        out.append((m.group(1), _number(m.group(2), "resistance"), _number(m.group(3), "capacitance")))
    if not out:
        raise ReportError("setRC: no set_layer_rc -layer lines")
    return out


def wire_rc_lines(setrc_text):
    """{signal|clock: (resistance, capacitance)} of the set_wire_rc lines of a platform's setRC.tcl."""
    out = {}
    for m in re.finditer(r"(?m)^\s*set_wire_rc\s+-(signal|clock)\s+-resistance\s+(\S+)\s+-capacitance\s+(\S+)\s*$",
                         setrc_text):
        out[m.group(1)] = (_number(m.group(2), "resistance"), _number(m.group(3), "capacitance"))
    if set(out) != {"signal", "clock"}:
        raise ReportError("setRC: set_wire_rc -signal and -clock not both found")
    return out
