"""The top's clock buffers and clock wire loads (spice/lavrel_rx.py) and the benches that copy them.

ckbuf_tb_tran (a deck) and the PI bench load each clock buffer as the top does: the same pull-down tail
(m_pd) and the same estimated wire loads. These tests hold the copies equal to the generator, check the
wire loads' route lengths on nets whose fan-out is known, and check that a net reaching a cell with no
pitch fails rather than getting no wire.
"""
import os
import re
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "spice"))
sys.path.insert(0, os.path.join(ROOT, "benches"))

import lavrel_rx  # noqa: E402


def test_generated_file_is_current():
    with open(os.path.join(ROOT, "spice", "lavrel_rx.sp")) as f:
        assert f.read() == lavrel_rx.text()


def test_known_fan_outs():
    w = lavrel_rx.clock_wire_loads(lavrel_rx.text())
    # ckde: the four even slicers (e0, e1, e2, er) and div2 #1
    assert w["ckde"][0] == {"slicer": 4, "div2": 1}
    assert w["ckde"][1] == 4 * 40 + 50
    # k25e: four first-level dmx12 (streams 0, 1, 4, 6) and div2 #2; k25o: three (streams 2, 3, 5)
    assert w["k25e"][0] == {"dmx12": 4, "div2i": 1}
    assert w["k25o"][0] == {"dmx12": 3}
    # k125a: eight second-level dmx12 (streams 0 to 3) and two clock cml2cmos; k125b: six and two
    assert w["k125a"][0] == {"dmx12": 8, "cml2cmos": 2}
    assert w["k125a"][1] == 500
    assert w["k125b"][0] == {"dmx12": 6, "cml2cmos": 2}
    # the data PI drives two ckbufs, the edge PI one; the driver itself is not counted
    assert w["pid"][0] == {"ckbuf": 2}
    assert w["pie"][0] == {"ckbuf": 1}
    assert abs(w["k125a"][2] - 100e-15) < 1e-18


def test_cmim_side():
    for c_f in (10e-15, 42e-15, 100e-15):
        a = lavrel_rx.cmim_side_um(c_f)
        c = lavrel_rx.CMIM_F_PER_UM2 * a * a + 4 * lavrel_rx.CMIM_F_PER_UM * a
        assert abs(c - c_f) / c_f < 0.01, (c_f, a, c)
    assert lavrel_rx.cmim_side_um(42e-15) < lavrel_rx.cmim_side_um(50e-15)


def test_every_clock_net_has_its_wire_on_both_sides():
    text = lavrel_rx.text()
    lines = text.splitlines()
    for net in lavrel_rx.WIRE_NETS:
        for s in ("p", "n"):
            k = next(i for i, ln in enumerate(lines) if ln.startswith(f"xcw_{net}_{s} "))
            assert lines[k].split()[1:4] == [f"{net}_{s}", "vss", "cap_cmim"], lines[k]
            assert lines[k - 1].startswith("* estimated wire load:"), lines[k - 1]
    # no ideal capacitor in the top
    assert not [ln for ln in lines if re.match(r"^c\w*\s", ln, re.I)]


def test_ckbuf_instances_carry_their_m_pd_and_level_shift():
    inst = {n: (nodes, cell) for n, nodes, cell in lavrel_rx.instances(lavrel_rx.text())}
    text = lavrel_rx.text()
    assert sorted(lavrel_rx.CKBUF_M_PD) == sorted(lavrel_rx.CKBUF_LS)
    for tag, m in lavrel_rx.CKBUF_M_PD.items():
        assert f"xckb_{tag}" in inst
        line = next(ln for ln in text.splitlines() if ln.startswith(f"xckb_{tag} "))
        assert line.endswith(f" ckbuf m_pd={m} ls={lavrel_rx.CKBUF_LS[tag]}"), line
    # the buffers that clock the slicers give the slicer clock level, the others L2
    slicer_clocks = {nodes[2].rsplit("_", 1)[0] for nodes, cell in inst.values() if cell == "slicer"}
    for name, (nodes, cell) in inst.items():
        if cell == "ckbuf":
            tag = name[len("xckb_"):]
            assert lavrel_rx.CKBUF_LS[tag] == (1 if nodes[2].rsplit("_", 1)[0] in slicer_clocks else 0), name


def test_ckbuf_bench_copies_the_top():
    with open(os.path.join(ROOT, "benches", "ckbuf_tb_tran.sp")) as f:
        deck = f.read()
    par = dict(re.findall(r"(\w+)=([\w.]+)", " ".join(ln for ln in deck.splitlines() if ln.startswith(".param"))))
    m = lavrel_rx.CKBUF_M_PD
    assert m["25e"] == m["25o"] and m["125a"] == m["125b"]
    assert int(par["m_pd5"]) == m["de"]
    assert int(par["m_pd25"]) == m["25e"]
    assert int(par["m_pd125"]) == m["125a"]
    assert int(par["ls5"]) == lavrel_rx.CKBUF_LS["de"]
    assert "xdut25 " in deck and "xdut125 " in deck and not lavrel_rx.CKBUF_LS["25e"] and not lavrel_rx.CKBUF_LS["125a"]
    w = lavrel_rx.clock_wire_loads(lavrel_rx.text())
    for key, net in (("cw5", "ckde"), ("cw25", "k25e"), ("cw125", "k125a")):
        assert par[key] == f"{w[net][3]:g}u", (key, par[key], w[net][3])



def test_div2_bench_clocks_its_5ghz_divider_as_ckde():
    """div2_tb_tran's 5 GHz divider sits behind a ckbuf with the top's xckb_de m_pd and level shift."""
    with open(os.path.join(ROOT, "benches", "div2_tb_tran.sp")) as f:
        line = next(ln for ln in f.read().splitlines() if ln.startswith("xcb5 "))
    w = line.split(";")[0].split()
    assert w[-3:] == ["ckbuf", f"m_pd={lavrel_rx.CKBUF_M_PD['de']}", f"ls={lavrel_rx.CKBUF_LS['de']}"], line


def test_ckbuf_bench_copies_the_dividers():
    """The bench's two dividers are the top's: the same cells (div2 #2 a div2i) on the same nets."""
    with open(os.path.join(ROOT, "benches", "ckbuf_tb_tran.sp")) as f:
        deck = f.read()
    top = {ln.split()[0]: ln.split() for ln in lavrel_rx.text().splitlines() if ln.startswith("xdiv")}
    bench = {ln.split()[0]: ln.split() for ln in deck.splitlines() if ln.startswith("xdiv")}
    assert sorted(top) == sorted(bench) == ["xdiv1", "xdiv2"]
    for name in top:
        # the same nets (the bench's ground is 0) and the same cell
        assert [("0" if w == "vss" else w) for w in top[name]] == bench[name], (top[name], bench[name])
    assert top["xdiv1"][-1] == "div2" and top["xdiv2"][-1] == "div2i"

def test_unknown_cell_on_a_clock_net_fails():
    body = ("xckb_de pid_p pid_n ckde_p ckde_n vbt vcc vss ckbuf m_pd=16\n"
            "xfoo ckde_p ckde_n vcc vss foo\n")
    saved = lavrel_rx.WIRE_NETS
    try:
        lavrel_rx.WIRE_NETS = ["ckde"]
        with pytest.raises(ValueError):
            lavrel_rx.clock_wire_loads(body)
        lavrel_rx.WIRE_NETS = ["cke"]
        with pytest.raises(ValueError):          # a net that reaches nothing
            lavrel_rx.clock_wire_loads(body)
    finally:
        lavrel_rx.WIRE_NETS = saved


def test_cml2cmos_kinds_carry_their_input_level():
    """Each cml2cmos of the top carries the lvl of its input (spice/cml2cmos.sp): the data converters, on the
    second-level dmx12 outputs (L1), lvl=1; the clock converters, on the 1.25 GHz ckbufs' outputs (L2), lvl=2."""
    lines = [ln for ln in lavrel_rx.text().splitlines() if ln.startswith("xc2c_")]
    assert len(lines) == 28 + lavrel_rx.N_CK_CONV
    for ln in lines:
        w = ln.split()
        if w[0].startswith("xc2c_ck"):
            assert w[1].startswith(("k125a_", "k125b_")) and w[-1] == f"lvl={lavrel_rx.C2C_LVL_CLOCK}", ln
        else:
            assert w[1].startswith("b") and w[-1] == f"lvl={lavrel_rx.C2C_LVL_DATA}", ln
    assert (lavrel_rx.C2C_LVL_DATA, lavrel_rx.C2C_LVL_CLOCK) == (1, 2)


def test_benches_give_each_cml2cmos_its_kind():
    """The benches that hold cml2cmos give each the lvl of its input as in the top: clock duts on a ckbuf or
    an L2 follower lvl=2, data duts lvl=1; and cml2cmos_tb_tran's ckbuf and wire are the top's k125a ones."""
    def c2c(path):
        with open(os.path.join(ROOT, path)) as f:
            return [ln for ln in f.read().splitlines() if re.match(r"^\s*'?x\w+ .*cml2cmos", ln)]
    for ln in c2c("benches/ckbuf_tb_tran.sp"):
        assert ln.endswith(" cml2cmos lvl=2"), ln
    for ln in c2c("benches/dmx12_tb_tran.py"):
        assert "cml2cmos lvl=1" in ln, ln
    with open(os.path.join(ROOT, "benches", "cml2cmos_tb_tran.sp")) as f:
        deck = f.read()
    duts = {ln.split()[0]: ln for ln in deck.splitlines() if re.match(r"^x\w+ .* cml2cmos", ln)}
    assert sorted(duts) == ["xclk_a", "xclk_b", "xclk_m", "xdat"]
    for name, ln in duts.items():
        assert ln.endswith(" lvl=1" if name == "xdat" else " lvl=2"), ln
    par = dict(re.findall(r"(\w+)=([\w.]+)", " ".join(ln for ln in deck.splitlines() if ln.startswith(".param"))))
    assert int(par["m_pd125"]) == lavrel_rx.CKBUF_M_PD["125a"]
    w = lavrel_rx.clock_wire_loads(lavrel_rx.text())
    assert par["cw125"] == f"{w['k125a'][3]:g}u"
