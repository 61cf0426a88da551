"""lane_soa: the npn13G2 device limits of the lane (benches/lane.py), from saved terminal voltages.

The lane's deck saves the collector, base and emitter node of every npn13G2 of lavrel_rx, found by
flattening the netlists that the deck includes (the cells' netlist that signoff supplies, with the
extracted PI, and spice/lavrel_rx.sp), and writes those vectors unlinearised, at every time point of the
run, in ngspice's binary raw format (lane_soa.raw). benches/lane.py then prints, over its window:
    vce_max_v       largest collector-emitter voltage, V(c) - V(e), of any npn13G2
    vbc_fwd_max_v   largest forward base-collector bias, V(b) - V(c), of any npn13G2
each with its device (its instance path in the netlist, its nodes) and time, on a 'lane:' line. The
terminals are those of the kit's npn13G2 subcircuit, whose VBIC device connects to them directly: the
same voltages that the block benches read (benches/slicer_tb_tran.py, benches/dmx12_tb_tran.py).

Why saved voltages, not ngspice's own device-limit check: ngspice compares each VBIC device with its
card's vbe_max, vbc_max and vce_max (the kit's card: vce_max 1.6 V, vbc_max 5.1 V of reverse bias) and
prints a warning at a crossing, a few per model; it gives neither the largest value nor its device, takes
in the power-up, and has no limit for forward base-collector bias at all. The saved voltages cost the
lane 1265 more saved vectors (1302 devices) and a raw file of 159 MB. Its CPU: the lane at typ with them
took 2071.1 CPU s of transient (signoff sim signoff/lavrel.toml lane --corner typ, on commit c441178, the
same netlist as run 19), against 2070.1 s without them in run 19 (the .ci/run of 7987a72); in run 20 (the
.ci/run of 5d10929, whose netlist also changed) 2236 / 2011 / 2659 / 3307 s at typ / slow / slow_cold /
fast against run 19's 2070 / 1828 / 2417 / 2869 s, the saves and the netlist's changes not split. ngspice's
device evaluation, 84 % of the lane's time, is the same either way.
"""
import os
import re

import numpy as np

# Kit devices the project's netlists instantiate as subcircuits; every other instance must resolve to a
# subcircuit of the netlists read, or the flattening stops (a block left out would hide its devices).
KIT_CELLS = {"npn13g2", "rppd", "rhigh", "rsil", "cap_cmim", "sg13_lv_nmos", "sg13_lv_pmos",
             "diodevdd_2kv", "diodevss_2kv", "diodevdd_4kv", "diodevss_4kv"}
NPN = "npn13g2"
GROUND = {"0", "gnd"}


class SoaError(Exception):
    """The netlists or the saved vectors do not give every device's terminals."""


def _logical_lines(text):
    """Netlist lines with continuations joined and comments removed."""
    out = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise SoaError(f"a continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return out


def read_subckts(paths):
    """{name: (ports, [(instance, nodes, cell)])} of every .subckt in the files (names in lower case)."""
    subs = {}
    for path in paths:
        if not os.path.isfile(path):
            raise SoaError(f"missing netlist {path}")
        cur = None
        for line in _logical_lines(open(path, errors="replace").read()):
            w = line.lower().split()
            if w[0] == ".subckt":
                ports = [t for t in w[2:] if "=" not in t]
                cur = (w[1], ports, [])
            elif w[0] == ".ends":
                if cur is None:
                    raise SoaError(f"{path}: .ends without .subckt")
                subs[cur[0]] = (cur[1], cur[2])
                cur = None
            elif cur is not None and w[0].startswith("x"):
                plain = [t for t in w[1:] if "=" not in t]
                if not plain:
                    raise SoaError(f"{path}: instance {w[0]} has no cell")
                cur[2].append((w[0], plain[:-1], plain[-1]))
        if cur is not None:
            raise SoaError(f"{path}: .subckt {cur[0]} has no .ends")
    return subs


def npn_devices(subs, cell, inst, nodes):
    """[(path, c, b, e, block)] of every npn13G2 under instance `inst` of `cell`, whose ports connect to the
    deck's `nodes`; node names as ngspice names them in the flat circuit (inst.sub.node, lower case); block
    is the subcircuit that holds the device."""
    cell = cell.lower()
    if cell not in subs:
        raise SoaError(f"no subcircuit {cell}")
    ports, body = subs[cell]
    if len(ports) != len(nodes):
        raise SoaError(f"{inst}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    where = dict(zip(ports, [n.lower() for n in nodes]))

    def flat(n):
        if n in GROUND:
            return "0"
        return where.get(n, f"{inst}.{n}")

    out = []
    for name, pins, sub in body:
        path = f"{inst}.{name}"
        if sub == NPN:
            if len(pins) < 3:
                raise SoaError(f"{path}: an npn13G2 with {len(pins)} nodes")
            out.append((path, flat(pins[0]), flat(pins[1]), flat(pins[2]), cell))
        elif sub.startswith(NPN):
            raise SoaError(f"{path}: {sub} is not read (only npn13G2's card limits are known here)")
        elif sub in subs:
            out.extend(npn_devices(subs, sub, path, [flat(p) for p in pins]))
        elif sub not in KIT_CELLS:
            raise SoaError(f"{path}: cell {sub} is neither a subcircuit read nor a kit device")
    return out


def save_lines(devices, per_line=40):
    """.save lines for every terminal node of the devices (ground left out)."""
    nodes = sorted({n for d in devices for n in d[1:4] if n != "0"})
    return "".join(".save " + " ".join(f"v({n})" for n in nodes[i:i + per_line]) + "\n"
                   for i in range(0, len(nodes), per_line))


def read_raw(path):
    """(time, {vector name: array}) of an ngspice binary raw file of real vectors, the scale first."""
    if not os.path.isfile(path):
        raise SoaError(f"missing simulation output {path}")
    with open(path, "rb") as f:
        blob = f.read()
    mark = blob.find(b"Binary:\n")
    if mark < 0:
        raise SoaError(f"{path}: not a binary raw file")
    head = blob[:mark].decode(errors="replace")
    if not re.search(r"^Flags:\s*real", head, re.M):
        raise SoaError(f"{path}: not real data")
    nv = int(re.search(r"^No\. Variables:\s*(\d+)", head, re.M).group(1))
    npt = int(re.search(r"^No\. Points:\s*(\d+)", head, re.M).group(1))
    if "\nVariables:\n" not in head:
        raise SoaError(f"{path}: no list of variables")
    names = re.findall(r"^[ \t]+\d+[ \t]+(\S+)[ \t]+\S+", head.split("\nVariables:\n", 1)[1], re.M)
    if len(names) != nv:
        raise SoaError(f"{path}: {len(names)} variable names for {nv} variables")
    data = np.frombuffer(blob, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if data.size < nv * npt:
        raise SoaError(f"{path}: {data.size} values for {npt} points of {nv} variables")
    a = data[:nv * npt].reshape(npt, nv)
    if not np.all(np.isfinite(a)):
        raise SoaError(f"{path}: non-finite values")
    return a[:, 0], {n.lower(): a[:, i] for i, n in enumerate(names)}


def limits(t, vectors, devices, t_lo, t_hi):
    """Largest V(c) - V(e) and V(b) - V(c) of the devices over t_lo <= t <= t_hi.
    vectors: {'v(node)': array over t}; ground is 0 V. Returns {'vce': (value, device, time),
    'vbc_fwd': (...)}; a device's node with no vector raises."""
    m = (t >= t_lo) & (t <= t_hi)
    if not np.any(m):
        raise SoaError(f"no time point within {t_lo:.4e} to {t_hi:.4e} s")
    zero = np.zeros(np.count_nonzero(m))

    def v(node):
        if node == "0":
            return zero
        key = f"v({node})"
        if key not in vectors:
            raise SoaError(f"no saved vector {key}")
        return vectors[key][m]

    tm = t[m]
    best = {"vce": None, "vbc_fwd": None}
    for dev in devices:
        c, b, e = dev[1:4]
        vc = v(c)
        for key, x in (("vce", vc - v(e)), ("vbc_fwd", v(b) - vc)):
            i = int(np.argmax(x))
            if best[key] is None or x[i] > best[key][0]:
                best[key] = (float(x[i]), dev, float(tm[i]))
    if best["vce"] is None:
        raise SoaError("no npn13G2 device to judge")
    return best
