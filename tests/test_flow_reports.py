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


CORNERS = ("slow_cold", "slow_hot", "fast_cold", "fast_hot")
TIMING = {
    "slow_cold": "flow_timing_slow_cold.rpt",
    "slow_hot": "flow_timing_slow.rpt",
    "fast_cold": "flow_timing_fast.rpt",
    "fast_hot": "flow_timing_fast_hot.rpt",
}


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_the_worst_of_four_corners_in_either_order(order):
    reports_by_corner = {corner: text(TIMING[corner]) for corner in order}
    # setup is worst slow and cold, hold fast and hot
    setup, hold, pairs = reports.worst_slacks(reports_by_corner, order)
    assert (setup, hold) == (0.8765, 0.0987)
    assert pairs["slow_hot"] == (1.2345, 0.41)


@pytest.mark.parametrize("order", [("slow_hot", "fast_cold"), ("fast_cold", "slow_hot")])
def test_the_worst_of_two_corners_in_either_order(order):
    reports_by_corner = {corner: text(TIMING[corner]) for corner in order}
    assert reports.worst_slacks(reports_by_corner, order)[:2] == (1.2345, 0.1234)


def test_a_negative_corner_is_the_worst():
    reports_by_corner = {corner: text(TIMING[corner]) for corner in CORNERS}
    reports_by_corner["slow_hot"] = text("flow_timing_negative.rpt")
    assert reports.worst_slacks(reports_by_corner, CORNERS)[:2] == (-0.6246, 0.0987)


@pytest.mark.parametrize("dropped", CORNERS)
def test_a_missing_corner_fails(dropped):
    reports_by_corner = {corner: text(TIMING[corner]) for corner in CORNERS if corner != dropped}
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(reports_by_corner, CORNERS)


def test_a_corner_the_flow_does_not_time_fails():
    reports_by_corner = {corner: text(TIMING[corner]) for corner in CORNERS}
    with pytest.raises(reports.ReportError):
        reports.worst_slacks(reports_by_corner, CORNERS[:3])


@pytest.mark.parametrize(
    "name", ["flow_timing_garbled.rpt", "flow_timing_picoseconds.rpt", "flow_timing_warning.rpt", "flow_timing_unconstrained.rpt"]
)
def test_a_timing_report_that_cannot_be_trusted_fails(name):
    with pytest.raises(reports.ReportError):
        reports.corner_slacks(text(name))


def test_no_corner_fails():
    with pytest.raises(reports.ReportError):
        reports.worst_slacks({}, ())


def test_power_is_the_larger_corner_in_microwatts():
    # the path report's own "Corner: fast" line comes before the power tables
    assert reports.total_power_uw(text("flow_finish.rpt"), ("slow", "fast")) == pytest.approx(780.0)


@pytest.mark.parametrize("order", [CORNERS, CORNERS[::-1]])
def test_power_is_the_largest_of_four_corners(order):
    assert reports.total_power_uw(text("flow_finish_four.rpt"), order) == pytest.approx(821.0)


def test_power_with_a_corner_missing_fails():
    with pytest.raises(reports.ReportError):
        reports.total_power_uw(text("flow_finish_one_corner.rpt"), ("slow", "fast"))
    with pytest.raises(reports.ReportError):
        reports.total_power_uw(text("flow_finish.rpt"), CORNERS)


@pytest.mark.parametrize("items", [["slow_cold"], ["=x.rpt"], ["slow_cold=a.rpt", "slow_cold=b.rpt"]])
def test_garbled_timing_arguments_fail(items):
    with pytest.raises(reports.ReportError):
        reports.timing_paths(items)


def timing_arguments():
    return [f"{corner}={CASES / TIMING[corner]}" for corner in CORNERS]


def test_a_missing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.figures(
            tmp_path / "5_route_drc.rpt",
            CASES / "flow_route_clean.log",
            CASES / "flow_finish_four.rpt",
            timing_arguments(),
            CORNERS,
        )


def test_a_missing_timing_report_fails(tmp_path):
    with pytest.raises(reports.ReportError):
        reports.figures(
            CASES / "flow_drc_empty.rpt",
            CASES / "flow_route_clean.log",
            CASES / "flow_finish_four.rpt",
            timing_arguments()[:3] + [f"fast_hot={tmp_path / 'timing_fast_hot.rpt'}"],
            CORNERS,
        )


def test_all_figures_from_known_reports():
    values = reports.figures(
        CASES / "flow_drc_empty.rpt",
        CASES / "flow_route_clean.log",
        CASES / "flow_finish_four.rpt",
        timing_arguments()[::-1],
        CORNERS,
    )
    assert values["route_violations"] == 0
    assert values["setup_slack_ns"] == 0.8765
    assert values["hold_slack_ns"] == 0.0987
    assert values["power_uw"] == pytest.approx(821.0)
    assert values["setup_slack_fast_cold_ns"] == 2.5
    assert values["hold_slack_slow_cold_ns"] == 0.3456
    assert len(values) == 4 + 2 * len(CORNERS)
