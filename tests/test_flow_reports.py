"""Tests of the flow's report readers (flow/flow_reports.py) and of the activity mapping (flow/power_activity.py)
on report excerpts typed into tests/cases/flow/: a known answer, an INF, a missing section, a garbled line."""
import io
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "flow"))
CASES = os.path.join(HERE, "cases", "flow")

import flow_reports as fr      # noqa: E402
import power_activity as pa    # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as f:
        return f.read()


def test_worst_slack_known_answer():
    text = case("timing_ok.log")
    assert fr.worst_slack(fr.section(text, "setup"), "max") == pytest.approx(0.1970)
    assert fr.worst_slack(fr.section(text, "hold"), "min") == pytest.approx(0.0961)


def test_worst_slack_inf_fails():
    text = case("timing_inf.log")
    with pytest.raises(fr.ReportError, match="no path"):
        fr.worst_slack(fr.section(text, "setup"), "max")
    with pytest.raises(fr.ReportError, match="no path"):
        fr.worst_slack(fr.section(text, "hold"), "min")


def test_worst_slack_missing_or_garbled_fails():
    with pytest.raises(fr.ReportError, match="no section"):
        fr.section(case("timing_inf.log"), "check_setup")
    with pytest.raises(fr.ReportError, match="0 figures"):
        fr.worst_slack(fr.section(case("timing_no_hold.log"), "hold"), "min")
    g = case("timing_garbled.log")
    with pytest.raises(fr.ReportError, match="unparsed"):
        fr.worst_slack(fr.section(g, "setup"), "max")
    with pytest.raises(fr.ReportError, match="no number"):
        fr.worst_slack(fr.section(g, "hold"), "min")


def test_check_setup_counts():
    assert fr.check_setup_issues(fr.section(case("timing_ok.log"), "check_setup")) == (0, [])
    n, found = fr.check_setup_issues(fr.section(case("check_setup_issues.log"), "check_setup"))
    assert n == 3
    assert found == [(1, "input port missing set_input_delay"), (2, "unconstrained endpoints")]
    with pytest.raises(fr.ReportError, match="unparsed"):
        fr.check_setup_issues(fr.section(case("timing_garbled.log"), "check_setup"))


def test_electrical_counts_and_tables():
    assert fr.electrical_violations(fr.section(case("timing_ok.log"), "electrical")) == \
        {"max_slew": 0, "max_capacitance": 0, "max_fanout": 0}
    assert fr.electrical_violations(fr.section(case("electrical_violations.log"), "electrical")) == \
        {"max_slew": 1, "max_capacitance": 0, "max_fanout": 2}
    with pytest.raises(fr.ReportError, match="rows in its table"):
        fr.electrical_violations(fr.section(case("electrical_mismatch.log"), "electrical"))
    with pytest.raises(fr.ReportError, match="no number"):
        fr.electrical_violations(fr.section(case("timing_garbled.log"), "electrical"))
    with pytest.raises(fr.ReportError, match="no count"):
        fr.electrical_violations("lavrel_drv max_slew 0\n")


def test_finish_electrical():
    assert fr.finish_electrical(case("finish_report.json")) == {"max_slew": 0, "max_capacitance": 0, "max_fanout": 1}
    with pytest.raises(fr.ReportError, match="max_fanout"):
        fr.finish_electrical(case("finish_report_nofanout.json"))
    with pytest.raises(fr.ReportError, match="not JSON"):
        fr.finish_electrical("{ finish")
    assert fr.cells_and_area(case("finish_report.json")) == (13310, pytest.approx(171234.5))


def test_hold_buffers():
    assert fr.hold_buffers_inserted({"cts": case("cts_hold.log"), "grt": case("grt_hold.log")}) == 451
    assert fr.hold_buffers_inserted({"place": "nothing here\n"}) == 0
    none_found = "repair_timing -setup_margin 0.05 -hold_margin 0.1\n[INFO RSZ-0033] No hold violations found.\n"
    assert fr.hold_buffers_inserted({"cts": case("cts_hold.log"), "grt": none_found}) == \
        fr.hold_buffers_inserted({"cts": case("cts_hold.log")})
    with pytest.raises(fr.ReportError, match="no count"):
        fr.hold_buffers_inserted({"grt": case("grt_hold_nocount.log")})
    assert fr.count_line(fr.section(case("timing_ok.log"), "hold_cells"), "hold_cells") == 434
    with pytest.raises(fr.ReportError):
        fr.count_line("hold_cells\n", "hold_cells")


def test_power_annotation_latency():
    text = case("power.log")
    assert fr.total_power_w(fr.section(text, "power")) == pytest.approx(7.33e-2)
    assert fr.activity_annotation(fr.section(text, "annotation")) == {"vcd": 3712, "unannotated": 44137}
    assert fr.clock_latency_ns(fr.section(text, "latency")) == (pytest.approx(0.7741), pytest.approx(0.9818))
    bad = case("power_garbled.log")
    with pytest.raises(fr.ReportError):
        fr.total_power_w(fr.section(bad, "power"))
    with pytest.raises(fr.ReportError, match="annotated and unannotated"):
        fr.activity_annotation(fr.section(bad, "annotation"))
    with pytest.raises(fr.ReportError, match="rise"):
        fr.clock_latency_ns("Clock ckw\n")


def test_derate():
    assert fr.derate_pct(case("timed.sdc")) == pytest.approx(5.0)
    with pytest.raises(fr.ReportError, match="net_delay"):
        fr.derate_pct(case("timed_no_net.sdc"))


def test_route_violations():
    assert fr.route_violations('{"detailedroute__route__drc_errors": 0}') == 0
    assert fr.route_violations(None, "violation type: Short\nviolation type: Cut\n") == 2
    with pytest.raises(fr.ReportError):
        fr.route_violations('{"other": 1}')
    with pytest.raises(fr.ReportError):
        fr.route_violations()


def test_rc_factors_known_answer():
    nom, mx = case("rules_nom.rules"), case("rules_max.rules")
    f = fr.rc_factors(nom, mx, range(2, 6), max)
    assert f["res"] == pytest.approx(1.17)           # 0.000585 / 0.000500 and 0.000290 / 0.000250 = 1.16
    assert f["cc"] == pytest.approx(1.10)            # 0.000440 / 0.000400
    assert f["gndc"] == pytest.approx(1.20)          # 0.000012 / 0.000010 (0.000055 / 0.000050 = 1.1)
    lo = fr.rc_factors(nom, mx, range(2, 6), min)
    assert lo["res"] == pytest.approx(1.16) and lo["gndc"] == pytest.approx(1.10)
    assert fr.rc_factors(nom, mx, range(1, 2), max)["cc"] == pytest.approx(2.0)   # Metal1 alone


def test_rc_factors_garbled_or_mismatched_fails():
    nom = case("rules_nom.rules")
    with pytest.raises(fr.ReportError):
        fr.rc_factors(nom, case("rules_max_short.rules"), range(2, 6), max)
    with pytest.raises(fr.ReportError):
        fr.rc_factors(nom, case("rules_max_garbled.rules"), range(2, 6), max)
    with pytest.raises(fr.ReportError, match="no res"):
        fr.rc_factors(nom, case("rules_max.rules"), range(6, 8), max)


def test_setrc_lines():
    assert fr.layer_rc_lines(case("setRC.tcl")) == [("Metal1", pytest.approx(8.54576e-3), pytest.approx(1e-10)),
                                                     ("Metal2", pytest.approx(2.53519e-3), pytest.approx(1.69121e-4))]
    assert fr.wire_rc_lines(case("setRC.tcl"))["clock"] == (pytest.approx(2.48603e-3), pytest.approx(1.44812e-4))
    with pytest.raises(fr.ReportError):
        fr.layer_rc_lines("set_layer_rc -via Via1 -resistance 2.0E-3\n")


def test_register_bit_names():
    assert pa.register_bit("u_lf.acc[10]$_DFFE_PN0P_") == (("u_lf",), "acc", 10)
    assert pa.register_bit("g_walk[0].u_walk.avg_r$_DFF_PN0_") == (("g_walk[0]", "u_walk"), "avg_r", None)
    assert pa.register_bit("boost[1]$_DFF_PN1_") == ((), "boost", 1)
    assert pa.register_bit("hold123") is None
    assert pa.register_bit("clkbuf_0_ckw") is None


# A few words of a VCD of the logic as the model bench's trace build writes it (scopes, vectors, a
# register in a generate block), typed in here as a string: no waveform file is committed.
RTL_VCD = """$version Generated by VerilatedVcd $end
$timescale 1fs $end
 $scope module tb_model $end
  $scope module u_logic $end
   $var wire 1 ! ckw $end
   $var wire 4 " dwi [3:0] $end
   $scope module u_lf $end
    $var wire 16 # acc [15:0] $end
   $upscope $end
   $scope module g_walk[0] $end
    $scope module u_walk $end
     $var wire 1 $ avg_r $end
    $upscope $end
   $upscope $end
  $upscope $end
 $upscope $end
$enddefinitions $end


#0
0!
b0000 "
b0000010000000000 #
0$
#1600000
1!
b101 "
b1000000000000000 #
1$
#3200000
0!
#4800000
1!
b0000010000000001 #
0$
#6400000
0!
"""


def test_pin_vcd_maps_register_bits():
    regs = [("u_lf.acc[10]$_DFFE_PN0P_", [("Q", False)]), ("u_lf.acc[15]$_DFFE_PN0P_", [("Q", False), ("Q_N", True)]),
            ("g_walk[0].u_walk.avg_r$_DFF_PN0_", [("Q", False)]), ("u_gone.x$_DFF_PN0_", [("Q", False)])]
    out = io.StringIO()
    with io.StringIO(RTL_VCD) as f:
        n, missed, span = pa.write_pin_vcd(f, ("tb_model", "u_logic"), regs, out)
    assert n == 3 and missed == ["u_gone.x$_DFF_PN0_"] and span == 6400000
    text = out.getvalue()
    vars_, _ = pa.read_header(text.splitlines(True))
    q10 = vars_[(("tb_model", "u_logic", "u_lf.acc[10]$_DFFE_PN0P_"), "Q")][0]
    q15 = vars_[(("tb_model", "u_logic", "u_lf.acc[15]$_DFFE_PN0P_"), "Q")][0]
    q15n = vars_[(("tb_model", "u_logic", "u_lf.acc[15]$_DFFE_PN0P_"), "Q_N")][0]
    assert (("tb_model", "u_logic"), "ckw") in vars_ and (("tb_model", "u_logic"), "dwi") in vars_
    lines = text.splitlines()
    body = lines[lines.index("$enddefinitions $end") + 1:]
    # acc[10] is 1, then 0 at 1.6 ns, then 1 at 4.8 ns; acc[15] 0, 1 at 1.6 ns, 0 at 4.8 ns; Q_N inverted
    assert [ln for ln in body if ln.endswith(q10) and ln[1:] == q10] == [f"1{q10}", f"0{q10}", f"1{q10}"]
    assert [ln for ln in body if ln[1:] == q15] == [f"0{q15}", f"1{q15}", f"0{q15}"]
    assert [ln for ln in body if ln[1:] == q15n] == [f"1{q15n}", f"0{q15n}", f"1{q15n}"]


def test_pin_vcd_without_clock_or_match_fails():
    with io.StringIO(RTL_VCD) as f:
        with pytest.raises(pa.ActivityError, match="ckw"):
            pa.write_pin_vcd(f, ("tb_model",), [], io.StringIO())
    with io.StringIO(RTL_VCD) as f:
        with pytest.raises(pa.ActivityError, match="no register"):
            pa.write_pin_vcd(f, ("tb_model", "u_logic"), [("u_gone.x$_DFF_PN0_", [("Q", False)])], io.StringIO())
    with pytest.raises(pa.ActivityError, match="enddefinitions"):
        pa.write_pin_vcd(io.StringIO("$scope module a $end\n"), ("a",), [], io.StringIO())


def test_unpacked_array_bits_map_as_synthesis_flattens_them():
    # logic [2:0] th [2]: the netlist's th[k] is element 1 - k // 3, bit k % 3 (element 0 at the top)
    vars_ = {(("t",), "th[0]"): ("a", 3, 2, 0, "wire"), (("t",), "th[1]"): ("b", 3, 2, 0, "wire")}
    m, missed = pa.map_registers(vars_, ("t",), [("th[4]$_DFF_PN0_", [("Q", False)]),
                                                 ("th[1]$_DFF_PN0_", [("Q", False)]),
                                                 ("th[6]$_DFF_PN0_", [("Q", False)])])
    assert m[("th[4]$_DFF_PN0_", "Q")] == ("a", 1, False)
    assert m[("th[1]$_DFF_PN0_", "Q")] == ("b", 1, False)
    assert missed == ["th[6]$_DFF_PN0_"]
