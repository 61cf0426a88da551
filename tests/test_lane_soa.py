"""Tests of benches/lane_soa.py, the lane's npn13G2 device limits: the flattened terminals of every device,
the raw file's vectors, and the largest VCE and forward VBC with their device, on known answers."""
import os
import subprocess
import sys

import numpy as np
import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import lane_soa  # noqa: E402

CASES = os.path.join(HERE, "cases", "lane_soa")
NETS = [os.path.join(CASES, "blocks.sp"), os.path.join(CASES, "top.sp")]
TOP_NODES = ["pa", "pb", "oy", "oz", "vbt", "vcca", "0"]


def devices():
    return lane_soa.npn_devices(lane_soa.read_subckts(NETS), "top", "xdut", TOP_NODES)


def test_every_device_with_its_flat_nodes():
    d = {x[0]: x[1:] for x in devices()}
    assert len(d) == 6
    # first stage's pair: inputs are the top's pins, collectors the nodes between the stages
    assert d["xdut.xs1.xp.xq1"] == ("xdut.n", "pa", "xdut.xs1.t", "pair")
    assert d["xdut.xs1.xp.xq2"] == ("xdut.m", "pb", "xdut.xs1.t", "pair")     # continuation line joined
    assert d["xdut.xs2.xp.xq2"] == ("oy", "xdut.n", "xdut.xs2.t", "pair")
    assert d["xdut.xs2.xqt"] == ("xdut.xs2.t", "vbt", "xdut.xs2.et", "stage")


def test_save_lines_name_each_node_once_without_ground():
    text = lane_soa.save_lines(devices(), per_line=3)
    nodes = [w[2:-1] for line in text.splitlines() for w in line.split()[1:]]
    assert len(nodes) == len(set(nodes)) and "0" not in nodes
    assert all(line.startswith(".save ") and len(line.split()) <= 4 for line in text.splitlines())
    assert set(nodes) == {"pa", "pb", "oy", "oz", "vbt", "xdut.m", "xdut.n", "xdut.xs1.t", "xdut.xs2.t",
                          "xdut.xs1.et", "xdut.xs2.et"}


def test_an_unknown_cell_stops_the_flattening(tmp_path):
    p = tmp_path / "bad.sp"
    p.write_text(".subckt top a b y z vbt vcc vss\nxs1 a b y z vbt vcc vss nostage\n.ends top\n")
    with pytest.raises(lane_soa.SoaError, match="nostage"):
        lane_soa.npn_devices(lane_soa.read_subckts([str(p)]), "top", "xdut", TOP_NODES)


def test_a_missing_netlist_fails(tmp_path):
    with pytest.raises(lane_soa.SoaError, match="missing netlist"):
        lane_soa.read_subckts([str(tmp_path / "none.sp")])


T = np.linspace(0.0, 10e-9, 101)
LO, HI = 2e-9, 8e-9
DEV_OVER = ("xdut.over", "c1", "b1", "e1", "blk")     # VCE 1.7 V at 5 ns, VBC 0.45 V at 6 ns
DEV_UNDER = ("xdut.under", "c2", "b2", "0", "blk")    # VCE 1.2 V, VBC 0.1 V; emitter at ground


def vectors(spike_outside=False):
    ve1 = np.full(T.size, 0.2)
    vc1 = ve1 + 1.0 + 0.7 * (np.abs(T - 5e-9) < 1e-12)
    vb1 = vc1 - 0.5 + 0.95 * (np.abs(T - 6e-9) < 1e-12)
    vc2 = np.full(T.size, 1.2)
    if spike_outside:
        vc2[np.abs(T - 1e-9) < 1e-12] = 3.0          # outside the window: not judged
    vb2 = vc2 + 0.1
    return {"v(c1)": vc1, "v(b1)": vb1, "v(e1)": ve1, "v(c2)": vc2, "v(b2)": vb2}


@pytest.mark.parametrize("order", [(DEV_OVER, DEV_UNDER), (DEV_UNDER, DEV_OVER)])
def test_the_worst_device_in_either_order(order):
    best = lane_soa.limits(T, vectors(spike_outside=True), list(order), LO, HI)
    v, dev, t = best["vce"]
    assert v == pytest.approx(1.7) and dev[0] == "xdut.over" and t == pytest.approx(5e-9)
    v, dev, t = best["vbc_fwd"]
    assert v == pytest.approx(0.45) and dev[0] == "xdut.over" and t == pytest.approx(6e-9)


def test_under_the_limit_alone():
    best = lane_soa.limits(T, vectors(), [DEV_UNDER], LO, HI)
    assert best["vce"][0] == pytest.approx(1.2) and best["vbc_fwd"][0] == pytest.approx(0.1)


def test_a_missing_vector_fails():
    vec = vectors()
    del vec["v(b1)"]
    with pytest.raises(lane_soa.SoaError, match=r"v\(b1\)"):
        lane_soa.limits(T, vec, [DEV_UNDER, DEV_OVER], LO, HI)


def test_an_empty_window_fails():
    with pytest.raises(lane_soa.SoaError, match="no time point"):
        lane_soa.limits(T, vectors(), [DEV_OVER], 20e-9, 30e-9)


def test_reads_the_raw_file_that_ngspice_writes(tmp_path):
    deck = ("* lane_soa test: a raw file\n.subckt inner a b\nr1 a m 1k\nr2 m b 1k\n.ends\n"
            "v1 n1 0 pwl(0 0 1n 2)\nxi n1 0 inner\n.save v(n1) v(xi.m)\n"
            ".control\ntran 10p 1n\nset filetype=binary\nwrite t.raw\n.endc\n.end\n")
    (tmp_path / "t.sp").write_text(deck)
    subprocess.run(["ngspice", "-b", "t.sp"], cwd=tmp_path, check=True, capture_output=True)
    t, vec = lane_soa.read_raw(str(tmp_path / "t.raw"))
    assert set(vec) == {"time", "v(n1)", "v(xi.m)"}
    assert t[-1] == pytest.approx(1e-9)
    assert np.allclose(vec["v(xi.m)"], vec["v(n1)"] / 2, atol=1e-6)
    best = lane_soa.limits(t, vec, [("xq", "n1", "xi.m", "0", "blk")], 0.0, 1e-9)
    assert best["vce"][0] == pytest.approx(2.0, abs=1e-6) and best["vbc_fwd"][0] == pytest.approx(0.0, abs=1e-6)


def test_a_cut_raw_file_fails(tmp_path):
    p = tmp_path / "cut.raw"
    p.write_bytes(b"Title: x\nFlags: real\nNo. Variables: 2\nNo. Points: 10\nVariables:\n"
                  b"\t0\ttime\ttime\n\t1\tv(a)\tvoltage\nBinary:\n" + np.zeros(5).tobytes())
    with pytest.raises(lane_soa.SoaError, match="values for 10 points"):
        lane_soa.read_raw(str(p))
