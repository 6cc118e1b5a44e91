# ----------------------------------------------------------------------------
# test_flow.py  report parsers of the rct_ctrl flow
# ----------------------------------------------------------------------------
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "flow")
sys.path.insert(0, os.path.join(ROOT, "flow"))

from run_flow import ReportError, parse_derate, parse_route, parse_timing  # noqa: E402


def case(name):
    with open(os.path.join(CASES, name)) as stream:
        return stream.read()


# ---------------------------------------------------------------- timing
def test_timing_slacks():
    slacks = parse_timing(case("timing_slow.rpt"), "slow")
    assert slacks == {"setup": pytest.approx(3.8135), "hold": pytest.approx(0.3810)}


def test_timing_of_other_corner_refused():
    with pytest.raises(ReportError, match="corner"):
        parse_timing(case("timing_slow.rpt"), "fast")


def test_timing_stopped_before_hold():
    with pytest.raises(ReportError, match="hold"):
        parse_timing(case("timing_no_hold.rpt"), "fast")


def test_timing_garbled_slack():
    with pytest.raises(ReportError, match="not a number"):
        parse_timing(case("timing_garbled_slack.rpt"), "fast")


def test_timing_unconstrained_outputs():
    with pytest.raises(ReportError, match="missing set_output_delay"):
        parse_timing(case("timing_unconstrained.rpt"), "fast")


def test_timing_infinite_slack():
    with pytest.raises(ReportError, match="not finite"):
        parse_timing(case("timing_infinite.rpt"), "fast")


def test_timing_empty_report():
    with pytest.raises(ReportError):
        parse_timing("", "slow")


# ---------------------------------------------------------------- derate
def test_derate_on_cells_and_nets_together():
    assert parse_derate(case("applied_joint.sdc")) == pytest.approx(5.0)


def test_derate_smallest_of_four():
    assert parse_derate(case("applied_split.sdc")) == pytest.approx(5.0)
    text = case("applied_split.sdc").replace("-late 1.0500", "-late 1.0300")
    assert parse_derate(text) == pytest.approx(3.0)


@pytest.mark.parametrize("name, smallest", [("applied_early_cell_least.sdc", 3.0),
                                            ("applied_early_net_least.sdc", 2.0),
                                            ("applied_joint_early_least.sdc", 4.0)])
def test_derate_smallest_on_the_early_side(name, smallest):
    """Fails if the early derates are ignored. The early lines come first in
    one case and last in the others."""
    assert parse_derate(case(name)) == pytest.approx(smallest)


def test_derate_missing_on_nets():
    with pytest.raises(ReportError, match="net delays"):
        parse_derate(case("applied_cells_only.sdc"))


def test_derate_absent():
    with pytest.raises(ReportError):
        parse_derate("current_design rct_ctrl\n")


# ---------------------------------------------------------------- route
def test_route_clean():
    assert parse_route(case("route_drc_clean.rpt"), case("route_log_clean.log")) == 0


def test_route_two_violations():
    assert parse_route(case("route_drc_two.rpt"), case("route_log_two.log")) == 2


def test_route_report_and_log_disagree():
    with pytest.raises(ReportError, match="lists 0 violations"):
        parse_route(case("route_drc_clean.rpt"), case("route_log_two.log"))


def test_route_stopped_router():
    with pytest.raises(ReportError, match="no violation count"):
        parse_route(case("route_drc_clean.rpt"), case("route_log_stopped.log"))


def test_route_garbled_report():
    text = case("route_drc_two.rpt").replace("violation type: Short", "violaton Short")
    with pytest.raises(ReportError, match="unparsed DRC line"):
        parse_route(text, case("route_log_two.log"))
