import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(os.path.dirname(HERE), "benches"))

import flow  # noqa: E402

CASES = os.path.join(HERE, "cases")

# A register-to-output path as (pin, edge, delay in ns, cell), without derate
PLAIN = [
    ("test_clk", "^", 0.045575, "(in)"),
    ("clkbuf_0_test_clk/A", "^", 0.0, "(sky130_fd_sc_hd__clkbuf_8)"),
    ("clkbuf_0_test_clk/X", "^", 0.219824, "(sky130_fd_sc_hd__clkbuf_8)"),
    ("clkbuf_1_0__f_test_clk/A", "^", 0.000225, "(sky130_fd_sc_hd__clkbuf_8)"),
    ("clkbuf_1_0__f_test_clk/X", "^", 0.272908, "(sky130_fd_sc_hd__clkbuf_8)"),
    ("test_mode$_DFFE_PN0P_/CLK", "^", 0.001014, "(sky130_fd_sc_hd__dfrtp_1)"),
    ("test_mode$_DFFE_PN0P_/Q", "v", 0.855599, "(sky130_fd_sc_hd__dfrtp_1)"),
    ("output6/A", "v", 0.000322, "(sky130_fd_sc_hd__clkdlybuf4s15_1)"),
    ("output6/X", "v", 0.465383, "(sky130_fd_sc_hd__clkdlybuf4s15_1)"),
    ("test_mode", "v", 0.000350, "(out)"),
]
CELL_NS = 0.219824 + 0.272908 + 0.855599 + 0.465383
NET_NS = 0.000225 + 0.001014 + 0.000322 + 0.000350


def scaled(points, cell, net):
    """The path with its cell and net delays multiplied, the outside driver by the cell factor."""
    result = []
    previous = None
    for index, (pin, edge, delay, where) in enumerate(points):
        instance = pin.rpartition("/")[0] if "/" in pin else None
        factor = cell if index == 0 or (instance is not None and instance == previous) else net
        result.append((pin, edge, delay * factor, where))
        previous = instance
    return result


def report(points, path_type="max"):
    """A path in the layout of OpenSTA's report_checks -format full_clock_expanded -fields {input}."""
    lines = [
        "Startpoint: test_mode$_DFFE_PN0P_",
        "            (rising edge-triggered flip-flop clocked by test_clk)",
        "Endpoint: test_mode (output port clocked by test_clk)",
        "Path Group: test_clk",
        f"Path Type: {path_type}",
        "",
        "      Delay        Time   Description",
        "-----------------------------------------------------------------",
        "   0.000000    0.000000   clock test_clk (rise edge)",
        "   0.000000    0.000000   clock source latency",
    ]
    time = 0.0
    for pin, edge, delay, where in points:
        time += delay
        lines.append(f"{delay:11.9f} {time:11.9f} {edge} {pin} {where}")
    lines += [
        f"            {time:11.9f}   data arrival time",
        "",
        " 100.000000  100.000000   clock test_clk (rise edge)",
        "   0.000000  100.000000   clock network delay (propagated)",
        " -30.000000   70.000000   output external delay",
        "              70.000000   data required time",
        "-----------------------------------------------------------------",
        f"{70.0 - time:11.6f}   slack (MET)",
        "",
    ]
    return "\n".join(lines)


def timing_log(setup="68.0457", hold="0.2837", late=1.05, early=0.95, setup_check=""):
    return "\n".join([
        "[INFO RCX-0443] 98 nets finished",
        "== slack",
        f"worst slack max {setup}",
        f"worst slack min {hold}",
        "== setup check",
        setup_check,
        "== paths",
        "Startpoint: rst_n (input port clocked by test_clk)",
        "== late derated",
        report(scaled(PLAIN, late, late)),
        "== early derated",
        report(scaled(PLAIN, early, early), "min"),
        "== late plain",
        report(PLAIN),
        "== early plain",
        report(PLAIN, "min"),
        "== end",
    ])


def read_case(name):
    with open(os.path.join(CASES, name)) as handle:
        return handle.read()


# ROUTING

def test_route_counts_the_final_report():
    assert flow.route_violations(read_case("flow_route_drc.rpt"), read_case("flow_route_three.log")) == 3


def test_route_clean_takes_the_last_count_after_larger_ones():
    assert flow.route_violations("", read_case("flow_route_clean.log")) == 0


def test_route_takes_the_last_count_after_a_smaller_one():
    log = read_case("flow_route_clean.log").replace(
        "[INFO DRT-0198]", "[INFO DRT-0199]   Number of violations = 3.\n[INFO DRT-0198]")
    assert flow.route_violations(read_case("flow_route_drc.rpt"), log) == 3


def test_route_report_and_log_must_agree():
    with pytest.raises(flow.FlowError):
        flow.route_violations(read_case("flow_route_drc.rpt"), read_case("flow_route_clean.log"))
    with pytest.raises(flow.FlowError):
        flow.route_violations("", read_case("flow_route_three.log"))


@pytest.mark.parametrize("report", [
    "violation type: Short\n",
    "violation type: Short\n\tsrcs: net:a net:b\n",
    "Number of violations: 0\n",
    "violation type: Short\n\tbbox = (1.0, 2.0) - (1.5, 2.5) on Layer\n",
])
def test_route_refuses_a_garbled_report(report):
    log = read_case("flow_route_three.log").replace("= 3.", "= 1.")
    with pytest.raises(flow.FlowError):
        flow.route_violations(report, log)


@pytest.mark.parametrize("log", [
    "",
    "[INFO DRT-0198] Complete detail routing.\n",
    "[INFO DRT-0199]   Number of violations = 0.\n",
])
def test_route_refuses_an_incomplete_log(log):
    with pytest.raises(flow.FlowError):
        flow.route_violations("", log)


def test_missing_report_fails(tmp_path):
    with pytest.raises(flow.FlowError):
        flow.read_text(str(tmp_path / "5_route_drc.rpt"))


# SLACK

def test_corner_known_answer():
    setup, hold, derates = flow.corner_figures(timing_log())
    assert setup == pytest.approx(68.0457)
    assert hold == pytest.approx(0.2837)
    assert sorted(derates) == ["early cell", "early net", "late cell", "late net"]
    for value in derates.values():
        assert value == pytest.approx(5.0, abs=1e-3)


def test_negative_slack_is_read_with_its_sign():
    setup, hold, _ = flow.corner_figures(timing_log(setup="-1.2500", hold="-0.0300"))
    assert setup == pytest.approx(-1.25)
    assert hold == pytest.approx(-0.03)


@pytest.mark.parametrize("setup, hold", [("INF", "0.2837"), ("68.0457", "nan"), ("68.0457", "abc")])
def test_slack_that_is_no_number_fails(setup, hold):
    with pytest.raises(flow.FlowError):
        flow.corner_figures(timing_log(setup=setup, hold=hold))


@pytest.mark.parametrize("section", flow.STA_SECTIONS)
def test_missing_section_fails(section):
    log = timing_log().replace(f"== {section}\n", "").replace(f"== {section}", "")
    with pytest.raises(flow.FlowError):
        flow.corner_figures(log)


def test_missing_slack_line_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(timing_log().replace("worst slack min 0.2837\n", ""))


def test_setup_check_message_fails():
    with pytest.raises(flow.FlowError):
        flow.corner_figures(timing_log(setup_check="Warning: There is 1 unconstrained endpoint."))


def test_crashed_session_fails():
    log = timing_log()
    with pytest.raises(flow.FlowError):
        flow.corner_figures(log[: log.index("== early plain")] + "Signal 11 received\n")


# DERATE

def test_derate_of_cells_and_nets_apart():
    derate = flow.applied_derate(report(scaled(PLAIN, 1.05, 1.10)), report(PLAIN), late=True)
    assert derate["cell"] == pytest.approx(5.0, abs=1e-3)
    assert derate["net"] == pytest.approx(10.0, abs=1e-2)


def test_derate_missing_on_nets_reads_zero():
    derate = flow.applied_derate(report(scaled(PLAIN, 1.05, 1.0)), report(PLAIN), late=True)
    assert derate["net"] == pytest.approx(0.0, abs=1e-2)


def test_derate_of_the_wrong_sign_reads_negative():
    derate = flow.applied_derate(report(scaled(PLAIN, 1.05, 1.05)), report(PLAIN), late=False)
    assert derate["cell"] == pytest.approx(-5.0, abs=1e-3)


def test_derate_sums_leave_out_the_outside_driver():
    cell, net = flow.delay_sums(PLAIN)
    assert cell == pytest.approx(CELL_NS)
    assert net == pytest.approx(NET_NS)


def test_derate_of_different_paths_fails():
    other = [(pin.replace("output6", "output5"), edge, delay, where) for pin, edge, delay, where in PLAIN]
    with pytest.raises(flow.FlowError):
        flow.applied_derate(report(scaled(other, 1.05, 1.05)), report(PLAIN), late=True)


@pytest.mark.parametrize("change", [
    ("v output6/X", "output6/X"),
    ("   0.000000    0.000000   clock source latency", "  30.000000   30.000000 ^ input external delay"),
    ("data arrival time", "data time"),
    ("Startpoint:", "Start:"),
    ("Delay        Time", "Delay  Slew  Time"),
])
def test_derate_refuses_a_garbled_path(change):
    text = report(PLAIN).replace(*change)
    with pytest.raises(flow.FlowError):
        flow.applied_derate(report(scaled(PLAIN, 1.05, 1.05)), text, late=True)


def test_derate_refuses_a_path_from_a_register_pin():
    with pytest.raises(flow.FlowError):
        flow.delay_sums(PLAIN[5:])


def test_derate_needs_the_input_pins():
    cells = [point for point in PLAIN if point[0].endswith("/X") or point[3] == "(in)"]
    with pytest.raises(flow.FlowError):
        flow.applied_derate(report(scaled(cells, 1.05, 1.05)), report(cells), late=True)


# WORST

def test_smallest_derate_in_both_orders():
    assert flow.smallest([5.0, 4.2]) == 4.2
    assert flow.smallest([4.2, 5.0]) == 4.2


def test_smallest_of_nothing_fails():
    with pytest.raises(flow.FlowError):
        flow.smallest([])


def test_worst_corner_derate_in_both_orders():
    slow = flow.corner_figures(timing_log(late=1.05, early=0.95))[2]
    fast = flow.corner_figures(timing_log(late=1.04, early=0.95))[2]
    assert flow.smallest(list(slow.values()) + list(fast.values())) == pytest.approx(4.0, abs=1e-3)
    assert flow.smallest(list(fast.values()) + list(slow.values())) == pytest.approx(4.0, abs=1e-3)


# RECORDED RUN

def test_recorded_slow_corner():
    setup, hold, derates = flow.corner_figures(read_case("flow_sta_slow.log"))
    assert setup == pytest.approx(68.0457)
    assert hold == pytest.approx(0.9153)
    for value in derates.values():
        assert value == pytest.approx(5.0, abs=0.01)
