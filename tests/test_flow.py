import pathlib

import pytest

from benches import flow

CASES = pathlib.Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# ROUTING

def test_clean_route_after_antenna_repair():
    figures = flow.routing_figures(case("route_clean.log"), case("drc_clean.rpt"), case("layout.log"))
    assert figures["routing_drc"] == 0
    assert figures["antenna_nets"] == 0 and figures["antenna_pins"] == 0
    assert figures["violations"] == 0
    assert figures["cells"] == 3235
    assert figures["core_area_um2"] == pytest.approx(83555.136)


def test_violations_add_drc_antennas_and_opens():
    figures = flow.routing_figures(case("route_dirty.log"), case("drc_two.rpt"),
                                   case("layout_antenna.log"))
    assert figures["routing_drc"] == 2
    assert figures["unrouted_nets"] == 1
    assert figures["violations"] == 2 + 2 + 1


def test_antennas_take_the_worse_of_flow_and_final_check():
    flow_worse = flow.routing_figures(case("route_dirty.log"), case("drc_two.rpt"), case("layout.log"))
    final_worse = flow.routing_figures(case("route_clean.log"), case("drc_clean.rpt"),
                                       case("layout_antenna.log"))
    assert (flow_worse["antenna_nets"], flow_worse["antenna_pins"]) == (1, 3)
    assert (final_worse["antenna_nets"], final_worse["antenna_pins"]) == (2, 2)


def test_drc_report_must_agree_with_router_count():
    with pytest.raises(flow.FlowError, match="report lists 2"):
        flow.routing_figures(case("route_clean.log"), case("drc_two.rpt"), case("layout.log"))


@pytest.mark.parametrize("route, report, layout", [
    ("route_unfinished.log", "drc_clean.rpt", "layout.log"),
    ("route_clean.log", "drc_garbled.rpt", "layout.log"),
    ("route_clean.log", "drc_clean.rpt", "timing_slow.log"),
])
def test_unfinished_or_garbled_routing_reports_fail(route, report, layout):
    with pytest.raises(flow.FlowError):
        flow.routing_figures(case(route), case(report), case(layout))


def test_empty_route_log_fails():
    with pytest.raises(flow.FlowError):
        flow.router_violations("")
    with pytest.raises(flow.FlowError):
        flow.antenna_violations("[INFO DRT-0198] Complete detail routing.\n")


# TIMING

def test_slacks_and_periods():
    figures = flow.timing_figures({"slow": case("timing_slow.log"), "fast": case("timing_fast.log")})
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.4213)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2871)
    assert figures["setup_slack_fast_ns"] == pytest.approx(4.9075)
    assert figures["worst_slack_ns"] == pytest.approx(0.0962)
    assert figures["period_ref_clk_ns"] == 10.0 and figures["period_fdiv_ns"] == 8.0


def test_worst_slack_in_both_orders():
    slow, fast = case("timing_slow.log"), case("timing_fast.log")
    forward = flow.timing_figures({"slow": slow, "fast": fast})
    swapped = flow.timing_figures({"slow": fast, "fast": slow})
    assert forward["worst_slack_ns"] == swapped["worst_slack_ns"] == pytest.approx(0.0962)
    assert flow.worst_corner({"slow": {"setup": -0.3, "hold": 0.2}, "fast": {"setup": 1.0, "hold": 0.1}}) \
        == (-0.3, "slow", "setup")
    assert flow.worst_corner({"slow": {"setup": 1.0, "hold": 0.1}, "fast": {"setup": -0.3, "hold": 0.2}}) \
        == (-0.3, "fast", "setup")


@pytest.mark.parametrize("name", ["timing_garbled.log", "timing_unconstrained.log", "layout.log"])
def test_garbled_or_incomplete_timing_fails(name):
    with pytest.raises(flow.FlowError):
        flow.timing_figures({"slow": case(name), "fast": case("timing_fast.log")})


def test_negative_slack_is_kept():
    report = case("timing_slow.log").replace("worst slack max 0.4213", "worst slack max -0.3210")
    figures = flow.timing_figures({"slow": report, "fast": case("timing_fast.log")})
    assert figures["worst_slack_ns"] == pytest.approx(-0.321)


def test_flow_variables():
    output = "\n".join(f"{name}: /some/{name.lower()}" for name in flow.VARIABLES)
    assert flow.flow_variables(output)["SLOW_LIB_FILES"] == "/some/slow_lib_files"
    with pytest.raises(flow.FlowError, match="FAST_RCX_RULES"):
        flow.flow_variables(output.replace("FAST_RCX_RULES: /some/fast_rcx_rules", "FAST_RCX_RULES: "))
