import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import flow_report as report  # noqa: E402

CASES = ROOT / "tests" / "cases"
STA = (CASES / "flow_sta.rpt").read_text()
SDC = (CASES / "flow_final.sdc").read_text()
DRC = (CASES / "flow_route_drc.rpt").read_text()


# known answers
def test_units_and_slack():
    assert report.time_unit_s(STA) == pytest.approx(1e-12)
    assert report.time_unit_s(" time 1ns\n") == pytest.approx(1e-9)
    assert report.worst_slack(STA, "max") == pytest.approx(37.875)
    assert report.worst_slack(STA, "min") == pytest.approx(46.091)


def test_d8_arrivals_and_latency():
    latest, earliest = report.port_arrivals(STA, "d8_o", 2)
    assert [arrival for arrival, _ in latest] == pytest.approx([268.915, 268.666])
    assert [arrival for arrival, _ in earliest] == pytest.approx([217.457, 217.064])
    assert [latency for _, latency in latest] == pytest.approx([122.187, 122.151])
    assert [latency for _, latency in earliest] == pytest.approx([96.693, 96.705])


def test_path_without_clock_latency():
    first = report.paths(STA)[0]
    assert first["endpoint"] == "u_select.data_o[1]$_DFFE_PN0P_"
    assert first["latency"] is None
    assert first["slack"] == pytest.approx(302.431)


def test_area_cells_power():
    assert report.design_area_um2(STA) == pytest.approx(472.0)
    assert report.cell_count(STA) == 9396 - 5347 - 298
    assert report.total_power_w(STA) == pytest.approx(1.7657e-3)


def test_derate_and_period():
    assert report.derate_pct(SDC) == pytest.approx(5.0)
    assert report.clock_period(SDC, "clk2g_i") == pytest.approx(500.0)
    assert report.clock_period(SDC, "cfg_clk_i") == pytest.approx(10000.0)
    narrow = SDC.replace("-early 0.9500", "-early 0.9700")
    assert report.derate_pct(narrow) == pytest.approx(3.0)
    late_only_cells = SDC + "set_timing_derate -late -cell_delay 1.0200\n"
    assert report.derate_pct(late_only_cells) == pytest.approx(2.0)


def test_route_violations():
    assert report.route_violations(DRC) == 2
    assert report.route_violations("") == 0
    log = ("[INFO DRT-0199]   Number of violations = 759.\n"
           "[INFO DRT-0199]   Number of violations = 2.\n")
    assert report.router_final_count(log) == 2
    with pytest.raises(report.ReportError):
        report.router_final_count("[INFO DRT-0195] Start 0th optimization iteration.\n")


# worst of two, in both orders
@pytest.mark.parametrize("first, second", [("12.500", "-3.250"), ("-3.250", "12.500")])
def test_worst_slack_of_two(first, second):
    text = f"worst slack max {first}\nworst slack max {second}\n"
    assert report.worst_slack(text, "max") == pytest.approx(-3.25)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_latest_and_earliest_of_two_paths(order):
    blocks = STA.split("Startpoint: ")
    header, d8 = blocks[0], blocks[2:6]
    later = d8[0].replace("268.915", "281.500").replace("122.187", "130.000")
    earlier = d8[1].replace("217.457", "201.250")
    pairs = [(d8[0], later), (d8[1], earlier)]
    body = []
    for pair in pairs:
        body += [pair[index] for index in order]
    text = header + "".join("Startpoint: " + block for block in body + d8[2:])
    latest, earliest = report.port_arrivals(text, "d8_o", 2)
    assert latest[0] == pytest.approx((281.5, 130.0))
    assert earliest[0][0] == pytest.approx(201.25)


# missing sections
@pytest.mark.parametrize("line, read", [
    ("worst slack min 46.091\n", lambda text: report.worst_slack(text, "min")),
    (" time 1ps\n", report.time_unit_s),
    ("Design area 472 um^2 45% utilization.\n", report.design_area_um2),
])
def test_missing_line_fails(line, read):
    read(STA)
    with pytest.raises(report.ReportError):
        read(STA.replace(line, ""))


def test_missing_d8_bit_fails():
    with pytest.raises(report.ReportError):
        report.port_arrivals(STA, "d8_o", 3)
    without_min = STA.replace("Path Type: min", "Path Type: max")
    with pytest.raises(report.ReportError):
        report.port_arrivals(without_min, "d8_o", 2)


def test_missing_power_and_cells_fail():
    with pytest.raises(report.ReportError):
        report.total_power_w(STA.split("Group  ")[0])
    with pytest.raises(report.ReportError):
        report.cell_count(STA.replace("  Total                                  9396", "  Sum 9396"))


def test_missing_derate_or_clock_fails():
    with pytest.raises(report.ReportError):
        report.derate_pct(SDC.replace("set_timing_derate -late 1.0500\n", ""))
    with pytest.raises(report.ReportError):
        report.clock_period(SDC, "clk8_i")


# garbled lines
def test_garbled_lines_fail():
    with pytest.raises(report.ReportError):
        report.worst_slack(STA.replace("worst slack max 37.875", "worst slack max 3x.875"), "max")
    with pytest.raises(report.ReportError):
        report.paths(STA.replace("268.915   data arrival time", "268.9l5   data arrival time"))
    with pytest.raises(report.ReportError):
        report.time_unit_s(STA.replace(" time 1ps", " time 1parsec"))
    with pytest.raises(report.ReportError):
        report.route_violations("[ERROR DRT-0000] report cut short\n")
    with pytest.raises(report.ReportError):
        report.derate_pct(SDC.replace("-late 1.0500", "-late 1,05"))


def test_check_setup():
    findings = report.check_setup(STA)
    assert findings == {
        "There are N input ports missing set_input_delay": ["dcc_out_i", "fom_i[0]", "train_ack_i"],
        "There are N unconstrained endpoints": ["u_dcc.u_dcc_out_sync.first_q$_DFF_PN0_/D",
                                                "u_train.u_ack_sync.first_q$_DFF_PN0_/D"],
    }
    clean = "check_setup begin\ncheck_setup end\n"
    assert report.check_setup(clean) == {}
    with pytest.raises(report.ReportError):
        report.check_setup(STA.replace("check_setup end\n", ""))
    with pytest.raises(report.ReportError):
        report.check_setup(STA.replace("Warning: There are 2 unconstrained", "Warn: There are 2 unconstrained"))
