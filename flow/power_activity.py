"""power_activity: the logic's switching activity in traffic, from an RTL VCD to the pins of the routed netlist.

The model's bench (tb/model/tb_model.sv with +vcd) dumps the RTL signals of u_logic. The routed netlist is
flat, its registers named by synthesis after the RTL register bit they hold (`u_lf.acc[10]$_DFFE_PN0P_` holds
bit 10 of acc in instance u_lf), so OpenSTA's read_vcd finds the ports in that VCD but none of its inner
signals. write_pin_vcd writes a second VCD in which each register of the netlist that names an RTL bit is a
scope of its own holding its output pins (Q, and Q_N inverted), beside the ports of u_logic as they were
dumped; OpenSTA then propagates the activity from these pins through the gates. A register whose name
names no dumped bit (one that synthesis made or merged) is left out and counted.
"""
import re


class ActivityError(Exception):
    """A VCD that is missing, garbled or holds nothing that maps onto the netlist."""


_VAR = re.compile(r"\$var\s+(\S+)\s+(\d+)\s+(\S+)\s+(\S+)(?:\s+\[(-?\d+)(?::(-?\d+))?\])?\s+\$end")


def read_header(lines):
    """(vars, index of the first line after $enddefinitions) of a VCD given as a list of lines. vars maps
    (scope tuple, name) to (id code, width, msb, lsb, kind)."""
    scope, out = [], {}
    for i, line in enumerate(lines):
        s = line.strip()
        if s.startswith("$scope"):
            p = s.split()
            if len(p) < 4 or p[-1] != "$end":
                raise ActivityError(f"vcd: garbled scope line {s!r}")
            scope.append(p[2])
        elif s.startswith("$upscope"):
            if not scope:
                raise ActivityError("vcd: $upscope without a scope")
            scope.pop()
        elif s.startswith("$var"):
            m = _VAR.match(s)
            if not m:
                raise ActivityError(f"vcd: garbled var line {s!r}")
            kind, width, code, name = m.group(1), int(m.group(2)), m.group(3), m.group(4)
            msb = int(m.group(5)) if m.group(5) is not None else width - 1
            lsb = int(m.group(6)) if m.group(6) is not None else (msb if m.group(5) is not None else 0)
            out[(tuple(scope), name)] = (code, width, msb, lsb, kind)
        elif s.startswith("$enddefinitions"):
            return out, i + 1
    raise ActivityError("vcd: no $enddefinitions")


def register_bit(instance):
    """(scope tuple, signal, bit or None) that a register's instance name names, or None. The name is the
    RTL bit with synthesis's cell suffix: `g_walk[0].u_walk.bits_0[4]$_DFF_PN0_`."""
    m = re.fullmatch(r"(.+?)\$_[A-Z0-9]+(?:_[A-Z0-9]+)*_", instance)
    if not m:
        return None
    parts = m.group(1).split(".")
    last = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_$]*)(?:\[(\d+)\])?", parts[-1])
    if not last:
        return None
    bit = int(last.group(2)) if last.group(2) is not None else None
    return tuple(parts[:-1]), last.group(1), bit


def _unpacked_bit(vars_, scope, sig, k):
    """(id code, bit position) of bit k of an unpacked array `logic [W-1:0] sig [N]` as synthesis flattens it
    (element 0 at the most significant end: k = (N - 1 - e) W + b), which the VCD dumps as one var a
    element, sig[0] .. sig[N-1]; None when the VCD holds no such array or k lies outside it."""
    elems = []
    while (scope, f"{sig}[{len(elems)}]") in vars_:
        elems.append(vars_[(scope, f"{sig}[{len(elems)}]")])
    if not elems or len({e[1] for e in elems}) != 1:
        return None
    w = elems[0][1]
    e, b = len(elems) - 1 - k // w, k % w
    if e < 0:
        return None
    code, _, msb, lsb, _ = elems[e]
    return code, (b if msb >= lsb else w - 1 - b)


def map_registers(vars_, top, registers):
    """{(instance, pin): (id code, bit position from the right, inverted)} for each register output that
    names a dumped bit; registers is [(instance, [(pin, inverted)])]; top the scope tuple of u_logic.
    Returns (mapping, [instances left out])."""
    mapping, missed = {}, []
    for inst, pins in registers:
        rb = register_bit(inst)
        hit = None
        if rb is not None:
            sub, sig, bit = rb
            v = vars_.get((top + sub, sig))
            if v is not None and v[4] in ("wire", "reg", "logic", "bit"):
                code, width, msb, lsb = v[:4]
                if bit is None and width == 1:
                    hit = (code, 0)
                elif bit is not None and min(msb, lsb) <= bit <= max(msb, lsb):
                    hit = (code, (bit - lsb) if msb >= lsb else (lsb - bit))
            elif v is None and bit is not None:
                hit = _unpacked_bit(vars_, top + sub, sig, bit)
        if hit is None:
            missed.append(inst)
            continue
        for pin, inv in pins:
            mapping[(inst, pin)] = (hit[0], hit[1], inv)
    return mapping, missed


def write_pin_vcd(src, top, registers, out):
    """Write to the file object out a VCD with the ports of scope `top` (a tuple) and the register pins of
    map_registers; src is the RTL VCD as an iterable of lines (an open file). Returns (registers mapped,
    [instances left out], the dump's duration in its time unit)."""
    src = iter(src)
    header = []
    for line in src:
        header.append(line)
        if "$enddefinitions" in line:
            break
    vars_, body = read_header(header)
    ports = {name: v for (sc, name), v in vars_.items() if sc == top}
    if "ckw" not in ports:
        raise ActivityError(f"vcd: no ckw in scope {'.'.join(top)}")
    mapping, missed = map_registers(vars_, top, registers)
    if not mapping:
        raise ActivityError("vcd: no register of the netlist names a dumped bit")
    timescale = next((ln.strip() for ln in header if "$timescale" in ln and "$end" in ln), None)
    if timescale is None:
        ts = [header[i + 1].strip() for i in range(len(header) - 1) if header[i].strip() == "$timescale"]
        if not ts:
            raise ActivityError("vcd: no $timescale")
        timescale = f"$timescale {ts[0]} $end"
    # new id codes: ports keep theirs; register pins take fresh ones
    used = {v[0] for v in vars_.values()}
    fresh = (f"r{n}" for n in range(10 ** 9))
    pin_code = {}
    by_src = {}
    for key, (code, pos, inv) in sorted(mapping.items()):
        c = next(fresh)
        while c in used:
            c = next(fresh)
        pin_code[key] = c
        by_src.setdefault(code, []).append((pos, inv, c))
    port_codes = {v[0] for v in ports.values()}
    out.write("$version lavrel flow/power_activity.py $end\n")
    out.write(timescale + "\n")
    for s in top:
        out.write(f"$scope module {s} $end\n")
    for name, (code, width, msb, lsb, kind) in sorted(ports.items()):
        rng = f" [{msb}:{lsb}]" if width > 1 else ""
        out.write(f"$var wire {width} {code} {name}{rng} $end\n")
    insts = {}
    for (inst, pin), c in pin_code.items():
        insts.setdefault(inst, []).append((pin, c))
    for inst in sorted(insts):
        out.write(f"$scope module {inst} $end\n")
        for pin, c in sorted(insts[inst]):
            out.write(f"$var wire 1 {c} {pin} $end\n")
        out.write("$upscope $end\n")
    for _ in top:
        out.write("$upscope $end\n")
    out.write("$enddefinitions $end\n")
    value = {}
    t_first = t_last = None
    for line in src:
        s = line.strip()
        if not s or s.startswith("$"):
            continue                         # $dumpvars / $end markers
        if s[0] == "#":
            try:
                t = int(s[1:])
            except ValueError:
                raise ActivityError(f"vcd: garbled time {s!r}")
            t_first = t if t_first is None else t_first
            t_last = t
            out.write(s + "\n")
            continue
        if s[0] in "bB":
            parts = s.split()
            if len(parts) != 2:
                raise ActivityError(f"vcd: garbled vector change {s!r}")
            bits, code = parts[0][1:], parts[1]
        elif s[0] in "rR":
            continue                         # a real (none expected in the logic)
        else:
            bits, code = s[0], s[1:]
        if code in port_codes:
            out.write(s + "\n")
        for pos, inv, c in by_src.get(code, ()):
            b = bits[-1 - pos] if pos < len(bits) else (bits[0] if bits[0] in "xzXZ" else "0")
            if b in "01" and inv:
                b = "1" if b == "0" else "0"
            if value.get(c) != b:
                value[c] = b
                out.write(f"{b}{c}\n")
    if t_first is None or t_last <= t_first:
        raise ActivityError("vcd: no time span in the dump")
    return len(insts), missed, t_last - t_first
