"""Tests of the measurement code of benches/slicer_mc.py (bench slicer_mc, row threshold_error).

The bench's own selftest holds known answers for the toggle and crossing searches, the emulation of the
logic's walk, rounding, targets and traffic loop, the error and worst-slicer computation and the output
check, with garbled and missing input that must fail. These tests run it, and add a whole sample on a
synthetic session: slicers whose threshold is a straight line in the code (an offset and an LSB each),
decided without any simulation, where every trained code and error can be worked out in closed form.
"""
import os
import re
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import slicer_mc as mc  # noqa: E402
import spice_run as sr  # noqa: E402

# The known answers below are worked out on these levels (the bench's LEVELS_MV of the CTLE before its
# doublet); every test runs on them, whatever the bench's own levels are.
KNOWN_LEVELS_MV = (-321.60, -108.47, 111.46, 321.02)


@pytest.fixture(autouse=True)
def known_levels(monkeypatch):
    monkeypatch.setattr(mc, "LEVELS_MV", KNOWN_LEVELS_MV)


GAIN = 0.14e-3            # V of the master's output difference per mV of input, as the transistors give


class LineSession:
    """Stands in for slicer_mc.Session: slicer s at code c has the threshold off[s] + lsb[s] (c - 64) mV,
    and its master's output difference is GAIN (vid - threshold). States are read at once."""

    def __init__(self, off, lsb):
        self.off, self.lsb = off, lsb
        self.now = {s: (mc.CODE_MID, 0.0) for s in mc.SLICERS}
        self.gain = {s: 0.14e-3 for s in mc.SLICERS}
        self.drift_mv = 0.0
        self.last_drift, self.last_rows = [], []
        self.t_ns = mc.POWER_UP_NS
        self.states_run = 0

    def thr(self, s, c):
        return self.off[s] + self.lsb[s] * (c - mc.CODE_MID)

    def run(self, states):
        rows = []
        for item in states:
            st, dur = item if isinstance(item, tuple) else (item, None)
            new = dict(self.now)
            new.update({s: (int(c), float(v)) for s, (c, v) in st.items()})
            self.t_ns += dur if dur is not None else mc.duration(self.now, new)
            self.now = new
            rows.append({s: GAIN * (v - self.thr(s, c)) for s, (c, v) in new.items()})
        self.last_rows = rows
        self.last_drift = [{s: 0.0 for s in mc.SLICERS} for _ in rows]
        self.states_run += len(states)
        return rows


def test_bench_selftest():
    mc.selftest()


def test_ideal_slicers_known_answer():
    # every slicer: offset +1 mV, 4.4 mV a code; er with its tdac's fixed offset of ER_OFFSET_UNITS / 2
    # = 26 codes (+114.4 mV), e2 and o2 with +24 codes, e0 and o0 with -24 (OUTER_OFFSET_UNITS / 2), which
    # move their zeros and codes by -24 and +24 and leave their thresholds where they were. Quiet input:
    # e1, o1 and the edge slicers' thr(c) < 0 for c <= 63, so their
    # toggle is 63, zero_f 508 (63.5), rounded zero 64; er's for c <= 37 (thr(37) = -3.4 mV), zero_f 300
    # (37.5), rounded zero 38, zcorr 4. er at the levels: -108.47 mV -> toggle 13 (38 - 109.47 / 4.4 =
    # 13.1), +111.46 -> 63 (63.1), +321.02 -> 110 (110.7); -321.6 lies below code 0 (thr(0) = -166.2).
    # In traffic the estimates dither by a code: lvl1 in -25..-24, lvl2 in 25..26, lvl3 in 72..73 (codes
    # above er's rounded zero); mid settles at 8/8 code (codes 64 or 65), high = (l2 + l3) / 2 in
    # 392..400 (code 113 or 114), low = -high, mirrored about er's zero, in -400..-392 (code 14 or 15).
    units = {s: mc.TDAC_OFFSET_UNITS.get(s, 0) for s in mc.SLICERS}
    assert units == {"e0": -48, "e1": 0, "e2": 48, "ee": 0, "er": 52, "o0": -48, "o1": 0, "o2": 48, "oe": 0}
    off = {s: 1.0 + units[s] / 2 * 4.4 for s in mc.SLICERS}
    lsb = {s: 4.4 for s in mc.SLICERS}
    ses = LineSession(off, lsb)
    fig = mc.sample(ses)
    for s in mc.SLICERS:
        assert fig[f"zero_{s}"] == 63.5 - units[s] / 2, s
        assert abs(fig[f"offset_{s}_mv"] - off[s]) < 1e-9
    assert [fig[f"level_code_{i}"] for i in range(4)] == [-1, 13, 63, 110]
    assert abs(fig["lsb_er_mv"] - 4.4) < 1e-9
    want = mc.wanted_mv()
    # each slicer's error at its worst code, from the codes the traffic loop can take
    for s, k, cands in (("e1", 1, (64, 65)), ("e2", 2, (89, 90)), ("e0", 0, (38, 39)),
                        ("o2", 2, (89, 90)), ("o0", 0, (38, 39))):
        def thr(c):
            return off[s] + 4.4 * (c - 64)
        assert fig[f"code_{s}"] in cands, (s, fig[f"code_{s}"])
        assert abs(fig[f"thr_{s}_mv"] - thr(fig[f"code_{s}"])) < 1e-6
        assert abs(fig[f"err_{s}_mv"] - (thr(fig[f"code_{s}"]) - want[k])) < 1e-6
    # edge slicers at their rounded zero, 64: +1 mV
    for s in mc.EDGE:
        assert fig[f"code_{s}"] == 64 and abs(fig[f"err_{s}_mv"] - 1.0) < 1e-6
    # the worst: e2 at codes 89/90 gives 216.6/221.0 against 216.24, e0 at 38/39 -219.0/-214.6 against -215.04
    worst = max(abs(fig[f"err_{s}_mv"]) for s in list(mc.DATA) + mc.EDGE)
    assert abs(fig["threshold_error_mv"] - worst) < 1e-12
    assert 0.3 < fig["threshold_error_mv"] < 4.9


def test_er_without_offset_extrapolates_both_outer_thresholds():
    # plain slicers, and an er whose range reaches neither outer level (no offset): both outer targets
    # come from the inner spacing at 61/64 of it (rtl/lavrel_pkg.sv, OUTER_SPACING_64), high in
    # 395..403 (code 113 or 114), low in -387..-379 (code 15 or 16)
    off = {s: 1.0 for s in mc.SLICERS}
    lsb = {s: 4.4 for s in mc.SLICERS}
    fig = mc.sample(LineSession(off, lsb))
    assert [fig[f"level_code_{i}"] for i in range(4)] == [-1, 39, 89, 127]
    assert fig["code_e2"] in (113, 114) and fig["code_e0"] in (15, 16), (fig["code_e2"], fig["code_e0"])


def test_outer_spacing_is_the_logic_figure():
    with open(os.path.join(os.path.dirname(HERE), "rtl", "lavrel_pkg.sv")) as f:
        text = f.read()
    m = re.search(r"localparam int OUTER_SPACING_64 = (\d+);", text)
    assert m and int(m.group(1)) == mc.OUTER_SPACING_64


def test_tdac_offsets_are_the_same_in_circuit_model_and_bench():
    # the top's figures (spice/lavrel_rx.py), the generated netlist, the model's package, the bench's deck
    sys.path.insert(0, os.path.join(os.path.dirname(HERE), "spice"))
    import lavrel_rx
    n, o = lavrel_rx.ER_OFFSET_UNITS, lavrel_rx.OUTER_OFFSET_UNITS
    assert n == mc.ER_OFFSET_UNITS and n % 2 == 0 and 40 <= n <= 64 and o % 2 == 0 and 20 <= o <= 64
    net = lavrel_rx.text()
    assert net.count("nofs=") == 5
    for s, u in (("er", n), ("e2", o), ("o2", o), ("e0", -o), ("o0", -o)):
        assert f"th{s}p th{s}n vbn vdd vss tdac nofs={u}\n" in net, s
    with open(os.path.join(os.path.dirname(HERE), "model", "lavrel_model_pkg.sv")) as f:
        pkg = f.read()
    m = re.search(r"localparam int\s+ER_OFFSET_UNITS = (\d+);", pkg)
    assert m and int(m.group(1)) == n
    m = re.search(r"localparam int\s+OUTER_OFFSET_UNITS = (\d+);", pkg)
    assert m and int(m.group(1)) == o
    d = mc.deck("H", "N", 1.2)
    assert d.count(" tdac nofs=") == 5
    for s, u in (("er", n), ("e2", o), ("o2", o), ("e0", -o), ("o0", -o)):
        assert f"thp_{s} thn_{s} vbn vdd vss tdac nofs={u}\n" in d, s


def test_one_slicer_offset_and_lsb_show_where_they_should():
    # o2 with +20 mV of offset, which calibration takes out, and an LSB 3 % steeper or flatter than
    # the others': from code 59.5 (its zero) to 110, 3 % of some 50 codes of 4.4 mV moves its high
    # threshold by about 6.7 mV (6.1 with the zero's half code), up for steeper, down for flatter;
    # e2 beside it does not move. A factor of 2 or a swapped sign shows here.
    off = {s: 1.0 for s in mc.SLICERS}
    off["o2"] = 20.0
    err = {}
    for scale in (1.0, 1.03, 0.97):
        lsb = {s: 4.4 for s in mc.SLICERS}
        lsb["o2"] = 4.4 * scale
        fig = mc.sample(LineSession(off, lsb))
        assert abs(fig["offset_o2_mv"] - 20.0) < 1e-9
        err[scale] = (fig["err_o2_mv"], fig["err_e2_mv"])
    assert 5.0 < err[1.03][0] - err[1.0][0] < 7.5, err
    assert -7.5 < err[0.97][0] - err[1.0][0] < -5.0, err
    assert err[1.03][1] == err[1.0][1] == err[0.97][1]


def test_er_slope_moves_every_data_threshold():
    # er 5 % flatter than the data slicers: its codes per mV are 5 % more, so both outer data
    # thresholds land about 5 % farther out (about +-11 mV), with opposite signs
    off = {s: 1.0 for s in mc.SLICERS}
    lsb = {s: 4.4 for s in mc.SLICERS}
    lsb["er"] = 4.4 / 1.05
    fig = mc.sample(LineSession(off, lsb))
    assert fig["err_e2_mv"] > 6.0 and fig["err_e0_mv"] < -6.0, (fig["err_e2_mv"], fig["err_e0_mv"])
    assert fig["threshold_error_mv"] > 8.0


def test_inner_level_out_of_range_fails():
    # an er whose range is too small for the inner levels (0.5 mV a code): no adaptation, an error
    off = {s: 1.0 for s in mc.SLICERS}
    lsb = {s: 4.4 for s in mc.SLICERS}
    lsb["er"] = 0.5
    with pytest.raises(mc.SearchError):
        mc.sample(LineSession(off, lsb))


def test_slicer_stuck_at_range_end_fails():
    # a slicer whose offset lies beyond its DAC's range: the walk is stuck, which is an error
    off = {s: 1.0 for s in mc.SLICERS}
    off["ee"] = 400.0
    lsb = {s: 4.4 for s in mc.SLICERS}
    with pytest.raises(mc.SearchError):
        mc.sample(LineSession(off, lsb))


def test_garbled_simulation_output_fails(tmp_path):
    p = tmp_path / "vd.txt"
    p.write_text("time a b\n0 1 x\n1 2 3\n")
    with pytest.raises(sr.SimError):
        sr.read_wrdata(str(p), len(mc.SLICERS))
    p.write_text("time " + " ".join(mc.SLICERS) + "\n0 " + " ".join(["0"] * 9) + "\n")
    with pytest.raises(sr.SimError):
        sr.read_wrdata(str(p), len(mc.SLICERS))          # one row only


def test_main_without_signoff_fails(monkeypatch, capsys):
    for k in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"):
        monkeypatch.delenv(k, raising=False)
    monkeypatch.setattr(sys, "argv", ["slicer_mc.py"])
    assert mc.main() != 0


def test_deck_holds_every_slicer_and_an_increasing_grid():
    d = mc.deck("H", "N", 1.2)
    for s in mc.SLICERS:
        assert f"\nxs_{s} inp_{s} inn_{s} ckp ckn outp_{s} outn_{s} thp_{s} thn_{s} vbt vcc vss slicer\n" in d
        assert f"\nxd_{s} " in d
    assert d.count(" gray\n") == 2 and d.count(" dmx12\n") == 3
    grid = [ln for ln in d.splitlines() if ln.startswith("vgrid ")][0]
    times = [float(x[:-1]) for x in grid.split("(")[1].rstrip(")").split()[0::2]]
    assert all(b > a for a, b in zip(times, times[1:]))
    # the power-up's corners (0.05 ns through the ramp and 0.4 ns beyond) and every 5 ns to the first
    # state's start, which ends the deck's grid: each batch adds its own corners by alter
    pu = [round(0.05 * k, 6) for k in range(1, 49)]
    assert times[:len(pu) + 1] == [0.0] + pu
    assert times[len(pu) + 1:] == [5.0, 10.0, 15.0, mc.POWER_UP_NS]
    d2 = mc.deck("H", "N", 1.2, mc.PU_RETRY_CORNER_NS)
    grid2 = [ln for ln in d2.splitlines() if ln.startswith("vgrid ")][0]
    assert grid2.count("n 0") == 1 + 120 + 4


def test_grid_corners_are_the_states_edges_only():
    starts = [20.0, 25.0, 30.0, 70.0]
    g = mc.grid_corners(mc.PU_CORNER_NS, starts, [30.0, 70.0], 110.0)
    assert all(b > a for a, b in zip(g, g[1:]))
    assert g[:48] == mc.grid_corners(mc.PU_CORNER_NS)[:48]
    after = [t for t in g if t >= mc.POWER_UP_NS]
    # every start; a bit edge's end only where a code bit changes (not at 20 and 25 ns); the batch's end
    # and its bit edge
    assert after == [20.0, 25.0, 30.0, 30.1, 70.0, 70.1, 110.0, 110.1]
    # nothing within a state past its start and bit edge: a 40 ns state has no corner of its own
    assert not [t for t in g if 30.1 < t < 70.0]


class FakeNgspice(mc.Session):
    """A Session without ngspice: it records the commands, stops where asked, and writes a vd table
    with time points at each grid corner and every 3 ns between, vd = 1 uV per ns of time."""

    def __init__(self, folder, drop=None):
        self.folder, self.vdd, self.pu_corner_ns = folder, 1.2, mc.PU_CORNER_NS
        self.starts, self.edges, self.lines, self.drop = [], [], [], drop
        self.started = False
        self.t_ns = mc.POWER_UP_NS
        self.now = {s: (mc.CODE_MID, 0.0) for s in mc.SLICERS}
        self.pwl = {f"vid_{s}": [(0.0, 0.0)] for s in mc.SLICERS}
        for s in mc.SLICERS:
            for k in range(7):
                self.pwl[f"vb_{s}_{k}"] = [(0.0, 0.0), (2.0, 1.2 if mc._bit(mc.CODE_MID, k) else 0.0)]
        self.gain = {s: 0.14e-3 for s in mc.SLICERS}
        self.drift_mv, self.last_drift, self.last_rows, self.states_run = 0.0, [], [], 0
        self.stop, self.batches = None, 0
        self.rusage = ("Total iterations = 2555\nTransient iterations = 2555\nTransient timepoints = 774\n"
                       "Accepted timepoints = 752\nRejected timepoints = 22\n")

    def cmd(self, line, check=True):
        self.lines.append(line)
        if line.startswith("stop when time > "):
            self.stop = float(line.split("> ")[1].rstrip("n")) + mc.STOP_EARLY_NS
            return ""
        if line.startswith(("tran", "resume")):
            return "condition met"
        if line == "rusage all":
            return self.rusage
        if line.startswith("print time"):
            return f"time[length(time)-1] = {self.stop * 1e-9:.9e}"
        if line.startswith("wrdata"):
            grid = [ln for ln in self.lines if ln.startswith("alter @vgrid")][-1]
            corners = [float(x[:-1]) for x in grid.split("[")[2].split("]")[0].split()[0::2]]
            ts = sorted({round(t, 6) for t in corners + [k * 3.0 for k in range(1, 700)]
                         if t <= self.stop and t != self.drop})
            with open(os.path.join(self.folder, "vd.txt"), "w") as f:
                f.write("time " + " ".join(mc.SLICERS) + "\n")
                for t in ts:
                    f.write(f"{t * 1e-9:.12e} " + " ".join(f"{1e-6 * t:.12e}" for _ in mc.SLICERS) + "\n")
            return ""
        return ""


def test_session_sets_the_grid_and_reads_each_state_at_its_end(tmp_path):
    ses = FakeNgspice(str(tmp_path))
    r = ses.run([{"e0": (70, 0.0)}, ({"e0": (71, 0.0)}, 5.0), {"e1": (64, 200.0)}])
    grid = [ln for ln in ses.lines if ln.startswith("alter @vgrid")]
    assert len(grid) == 1
    corners = [float(x[:-1]) for x in grid[0].split("[")[2].split("]")[0].split()[0::2]]
    # states 20-40 (6 codes of balance step: 20 ns), 40-45, 45-85 (200 mV: 40 ns, an input step only,
    # no bit edge); the batch ends at 85
    assert [t for t in corners if t >= 20.0] == [20.0, 20.1, 40.0, 40.1, 45.0, 85.0, 85.1]
    assert ses.t_ns == 85.0
    assert [ln for ln in ses.lines if ln.startswith("stop")] == ["stop when time > 84.999n"]
    # each reading is the value at the state's end; the drift is over its last quarter, the start of
    # which lies between time points in the 40 ns state (interpolated there)
    for row, t1 in zip(r, (40.0, 45.0, 85.0)):
        assert all(abs(v - 1e-6 * t1) < 1e-15 for v in row.values())
    for drift, dur in zip(ses.last_drift, (20.0, 5.0, 40.0)):
        assert all(abs(d - 1e-6 * 0.25 * dur / 0.14e-3) < 1e-9 for d in drift.values()), drift
    # a second batch adds its own corners to those of the first
    ses.run([({"e0": (72, 0.0)}, 5.0)])
    grid = [ln for ln in ses.lines if ln.startswith("alter @vgrid")][-1]
    corners = [float(x[:-1]) for x in grid.split("[")[2].split("]")[0].split()[0::2]]
    assert [t for t in corners if t >= 20.0] == [20.0, 20.1, 40.0, 40.1, 45.0, 85.0, 85.1, 90.0, 90.1]


def test_session_cost_is_ngspice_s_count(tmp_path):
    ses = FakeNgspice(str(tmp_path))
    ses.run([{"e0": (70, 0.0)}])
    ses.run([{"e0": (71, 0.0)}])
    assert ses.cost() == {"tran_points": 752, "tran_iterations": 2555, "tran_rejected": 22, "batches": 2}
    ses.rusage = ses.rusage.replace("Accepted timepoints = 752", "Accepted timepoints = n/a")
    with pytest.raises(sr.SimError):
        ses.cost()


def test_session_without_a_time_point_at_a_state_end_fails(tmp_path):
    ses = FakeNgspice(str(tmp_path), drop=40.0)
    with pytest.raises(sr.SimError):
        ses.run([{"e0": (70, 0.0)}, ({"e0": (71, 0.0)}, 5.0)])


class CurvedSession(LineSession):
    """o0's threshold bends away from the line beyond code 72, so that the first estimate of its zero
    (from codes 56, 64 and 72) misses it by some three codes and its zero search takes a second round."""

    def thr(self, s, c):
        t = super().thr(s, c)
        return t + (0.1 * (c - 72) ** 2 if s == "o0" and c > 72 else 0.0)


def test_zero_search_in_a_second_round_returns_to_its_place_in_that_batch():
    off = {s: 1.0 + mc.TDAC_OFFSET_UNITS.get(s, 0) / 2 * 4.4 for s in mc.SLICERS}
    lsb = {s: 4.4 for s in mc.SLICERS}
    ses = CurvedSession(off, lsb)
    batches = []
    run = ses.run

    def logged(states):
        batches.append([dict(x[0] if isinstance(x, tuple) else x) for x in states])
        return run(states)
    ses.run = logged
    fig = mc.sample(ses)
    # batch 1, toggle round 1, o0's second round with its return, the crossings: no batch of o0 alone
    o0_rounds = [b for b in batches if any("o0" in st and st["o0"][1] == 0.0 for st in b)]
    assert len(o0_rounds) == 3, [len(b) for b in batches]
    second = o0_rounds[2]
    place = [st["o0"] for st in batches[1] if "o0" in st][-1]
    assert place[1] < -200.0 and [st["o0"] for st in second if "o0" in st][-1] == place
    assert not any(len(b) == 1 and set(b[0]) == {"o0"} for b in batches)
    true = off["o0"] + 4.4 * (fig["code_o0"] - 64)
    assert abs(fig["thr_o0_mv"] - true) < 1e-6


def test_crossing_estimate_takes_a_quiet_reading_near_balance():
    # a middle slicer at its place (code 63, threshold -1.3 mV, LSB 4.4 mV): code 64 read on the quiet
    # input at vd = -0.9 mV (6.4 mV of threshold with a gain of 0.14 mV/mV: the 64-unit bit's step of
    # 7.7 mV) is estimated from that reading, not 3.1 mV from the mean LSB
    quiet = {62: 0.9e-3, 63: 0.18e-3, 64: -0.896e-3, 72: -5.0e-3}
    assert abs(mc.crossing_estimate(64, 63, -1.3, 4.4, quiet, 0.14e-3) - 6.4) < 1e-9
    # the place's own code, a code not read, and a reading far from balance (code 72: 35.7 mV): the line
    assert mc.crossing_estimate(63, 63, -1.3, 4.4, quiet, 0.14e-3) == -1.3
    assert abs(mc.crossing_estimate(65, 63, -1.3, 4.4, quiet, 0.14e-3) - 7.5) < 1e-9
    assert abs(mc.crossing_estimate(72, 63, -1.3, 4.4, quiet, 0.14e-3) - 38.3) < 1e-9


def test_a_slicer_read_without_settling_does_not_lengthen_a_state():
    # er's outer level at code 0 (-321.6 mV, read without settling) beside an outer data slicer's
    # zero-search code one code on: the state lasts by the data slicer's step; a 64-unit bit's step of
    # the unsettled slicer still makes it MID_NS (the shared vbn line's glitch)
    cur = {"er": (38, 0.0), "o2": (36, 0.0)}
    new = {"er": (0, -321.6), "o2": (35, 0.0)}
    assert mc.duration(cur, new) == mc.SETTLE_NS
    assert mc.duration(cur, new, settle={"o2"}) == mc.STATE_NS
    assert mc.duration({"er": (70, 0.0), "o2": (36, 0.0)}, new, settle={"o2"}) == mc.MID_NS


def test_outer_zero_searches_take_four_codes_and_stay_in_the_first_batch():
    # ideal slicers: in the first toggle round each outer data slicer measures four codes about its
    # zero and moves to its place in the state after them, with er's move to L-1; the state of er's
    # unsettled outer level (the fourth) lasts STATE_NS
    off = {s: 1.0 + mc.TDAC_OFFSET_UNITS.get(s, 0) / 2 * 4.4 for s in mc.SLICERS}
    lsb = {s: 4.4 for s in mc.SLICERS}
    ses = LineSession(off, lsb)
    batches = []
    run = ses.run

    def logged(states):
        batches.append(list(states))
        return run(states)
    ses.run = logged
    mc.sample(ses)
    first = batches[1]
    for s in mc.OUTER:
        seq = [st[0][s] if isinstance(st, tuple) else st[s] for st in first
               if s in (st[0] if isinstance(st, tuple) else st)]
        assert [v for _, v in seq[:4]] == [0.0] * 4 and abs(seq[4][1]) > 200.0, (s, seq)
    assert first[3][1] == mc.STATE_NS and "er" in first[3][0], first[3]
