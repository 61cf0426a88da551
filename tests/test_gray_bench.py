"""Tests of gray_tb_tran's device-limit lines (benches/gray_tb_tran.sp) against spice/gray.sp.

Every npn13G2 of the gray must be measured on its own nets: base minus collector for the base-collector
bias (a swapped pair or sign would read a forward bias as a reverse one), collector minus emitter for
VCE, and each in its own group (tails, whose base is vbt, apart from the signal path). The inputs must be
driven as the slicer drives them: its slave's rppd load and its slave's current.
"""
import os
import re

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GRAY = os.path.join(ROOT, "spice", "gray.sp")
BENCH = os.path.join(ROOT, "benches", "gray_tb_tran.sp")
SLICER = os.path.join(ROOT, "spice", "slicer.sp")


def _gray_npns():
    """{name: (collector, base, emitter)} of every npn13G2 in the gray subcircuit."""
    out = {}
    for ln in open(GRAY).read().splitlines():
        f = ln.split()
        if len(f) >= 5 and f[0].startswith("xq") and f[5:6] == ["npn13G2"]:
            out[f[0]] = (f[1], f[2], f[3])
    return out


def _bench_net(net, ports):
    """How the bench names a gray net: a port by the bench net it is wired to, an inner net as xdut.NET."""
    if net in ports:
        return ports[net]
    return f"xdut.{net}"


def _bench_ports():
    text = open(BENCH).read()
    sub = [ln.split() for ln in open(GRAY).read().splitlines() if ln.startswith(".subckt gray")][0][2:]
    inst = [ln.split() for ln in text.splitlines() if ln.startswith("xdut ")][0]
    assert inst[-1] == "gray"
    return dict(zip(sub, inst[1:-1]))


def _device_blocks():
    """{device: (bc expression, ce expression, group)} from the bench's control lines."""
    lines = open(BENCH).read().splitlines()
    out = {}
    for i, ln in enumerate(lines):
        m = re.match(r'echo "device (\S+) vbc_v', ln)
        if not m:
            continue
        bc = re.match(r"let d_bc = vecmax\(\((.*)\) \* w - 10 \* \(1 - w\)\)$", lines[i - 2]).group(1)
        ce = re.match(r"let d_ce = vecmax\(\((.*)\) \* w - 10 \* \(1 - w\)\)$", lines[i - 1]).group(1)
        group = re.match(r"if d_bc gt vbc_(\w+)$", lines[i + 1]).group(1)
        assert lines[i + 4] == f"if d_ce gt vce_{group}"
        out[m.group(1)] = (bc, ce, group)
    return out


def test_every_npn_measured_once():
    npns = _gray_npns()
    dev = _device_blocks()
    assert len(npns) == 23
    assert sorted(dev) == sorted(npns)


def test_base_minus_collector_and_collector_minus_emitter():
    ports = _bench_ports()
    dev = _device_blocks()
    for name, (c, b, e) in _gray_npns().items():
        bc, ce, _ = dev[name]
        assert bc == f"v({_bench_net(b, ports)}) - v({_bench_net(c, ports)})", name
        assert ce == f"v({_bench_net(c, ports)}) - v({_bench_net(e, ports)})", name


def test_tails_apart_from_the_signal_path():
    dev = _device_blocks()
    for name, (c, b, e) in _gray_npns().items():
        assert dev[name][2] == ("tl" if b == "vbt" else "sig"), name
    text = open(BENCH).read()
    for fig, var in (("vbc_max_v", "vbc_sig"), ("vbc_tail_max_v", "vbc_tl"), ("vce_max_v", "vce_sig"),
                     ("vce_tail_max_v", "vce_tl")):
        assert f'echo "{fig} = $&{var}"' in text
    assert "let w = (time ge 1n) * (time le 4.2n)" in text


def test_inputs_driven_as_the_slicer():
    text = open(BENCH).read()
    sl = open(SLICER).read()
    rls_w = re.search(r"\.param rls_w=(\S+)", sl).group(1)
    rls_l = re.search(r"\.param rls_l=(\S+)", sl).group(1)
    assert f".param rsl_w={rls_w} rsl_l={rls_l}" in text
    nstail = int(re.search(r"\.param nstail=(\d+)", sl).group(1))
    assert f".param i_sl={nstail * 100 // 1000}.{nstail * 100 % 1000 // 100}m" in text
    for n in ("t0p", "t0n", "t1p", "t1n", "t2p", "t2n"):
        assert f"xrl_{n} vccs {n} 0 rppd w={{rsl_w}} l={{rsl_l}} b=0" in text
        assert re.search(rf"^i{n} {n} 0 pwl\(", text, re.M)
    assert not re.search(r"^r\w+ \w+ t[012][pn] 250$", text, re.M)
