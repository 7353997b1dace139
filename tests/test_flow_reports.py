import pathlib

import pytest

from flow import reports

CASES = pathlib.Path(__file__).parent / "cases"


def text(name):
    return (CASES / name).read_text()


def test_a_clean_route_counts_the_last_pass_and_the_last_antenna_check():
    assert reports.route_violations(text("flow_drc_empty.rpt"), text("flow_route_clean.log")) == 0


def test_route_violations_add_the_antenna_nets():
    assert reports.route_violations(text("flow_drc_three.rpt"), text("flow_route_dirty.log")) == 3 + 2


def test_a_drc_report_that_disagrees_with_the_log_fails():
    with pytest.raises(reports.ReportError):
        reports.route_violations(text("flow_drc_three.rpt"), text("flow_route_clean.log"))


def test_a_route_log_without_a_count_fails():
    with pytest.raises(reports.ReportError):
        reports.route_violations("", "[INFO ANT-0002] Found 0 net violations.\n")


def test_a_route_log_without_an_antenna_check_fails():
    with pytest.raises(reports.ReportError):
        reports.route_violations("", "[INFO DRT-0199]   Number of violations = 0.\n")


def test_one_corner_gives_its_slacks_in_nanoseconds():
    assert reports.corner_slacks(text("flow_timing_slow.rpt")) == (1.2345, 0.41)


def test_a_negative_slack_keeps_its_sign():
    assert reports.corner_slacks(text("flow_timing_negative.rpt")) == (-0.6246, 0.2669)


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_the_worst_of_both_corners_in_either_order(order):
    corners = [text(f"flow_timing_{corner}.rpt") for corner in order]
    # setup is worst at the slow corner, hold at the fast one
    assert reports.worst_slacks(corners) == (1.2345, 0.1234)


@pytest.mark.parametrize(
    "name", ["flow_timing_garbled.rpt", "flow_timing_picoseconds.rpt", "flow_timing_warning.rpt", "flow_timing_unconstrained.rpt"]
)
def test_a_timing_report_that_cannot_be_trusted_fails(name):
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(text(name))


def test_no_corner_fails():
    with pytest.raises(reports.ReportError):
        reports.worst_slacks([])


def test_power_is_the_larger_corner_in_microwatts():
    # the path report's own "Corner: fast" line comes before the power tables
    assert reports.total_power_uw(text("flow_finish.rpt")) == pytest.approx(780.0)


def test_power_with_a_corner_missing_fails():
    with pytest.raises(reports.ReportError):
        reports.total_power_uw(text("flow_finish_one_corner.rpt"))


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.figures(
            tmp_path / "5_route_drc.rpt",
            CASES / "flow_route_clean.log",
            CASES / "flow_finish.rpt",
            [CASES / "flow_timing_slow.rpt", CASES / "flow_timing_fast.rpt"],
        )


def test_all_four_figures_from_known_reports():
    values = reports.figures(
        CASES / "flow_drc_empty.rpt",
        CASES / "flow_route_clean.log",
        CASES / "flow_finish.rpt",
        [CASES / "flow_timing_fast.rpt", CASES / "flow_timing_slow.rpt"],
    )
    assert values == {
        "route_violations": 0,
        "setup_slack_ns": 1.2345,
        "hold_slack_ns": 0.1234,
        "power_uw": pytest.approx(780.0),
    }
