from pathlib import Path

import pytest

from rotatingtap.flow_reports import (
    ReportError, antenna_violations, check_setup_clean, drc_violations, unrouted_nets, worst_over_corners,
    worst_slacks)

CASES = Path(__file__).parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


# DETAILED ROUTING
def test_drc_records_are_counted():
    assert drc_violations(case("drc_two.rpt")) == 2


def test_empty_drc_report_is_clean():
    assert drc_violations(case("drc_clean.rpt")) == 0


def test_garbled_drc_report_fails():
    with pytest.raises(ReportError):
        drc_violations(case("drc_garbled.rpt"))


def test_details_without_a_record_fail():
    with pytest.raises(ReportError):
        drc_violations("\tbbox = ( 1, 1 ) - ( 2, 2 ) on Layer met1\n")


# TIMING
def test_slacks_known_answer():
    setup, hold = worst_slacks(case("slack.rpt"))
    assert setup == pytest.approx(-0.8862, abs=1e-6)
    assert hold == pytest.approx(0.0237, abs=1e-6)


def test_missing_hold_line_fails():
    with pytest.raises(ReportError):
        worst_slacks(case("slack_no_hold.rpt"))


def test_infinite_slack_fails():
    with pytest.raises(ReportError):
        worst_slacks(case("slack_unconstrained.rpt"))


def test_garbled_slack_fails():
    with pytest.raises(ReportError):
        worst_slacks("worst slack max -0.88.62\nworst slack min 0.0237\n")


def test_repeated_slack_line_fails():
    with pytest.raises(ReportError):
        worst_slacks(case("slack.rpt") + case("slack.rpt"))


def test_worst_over_corners_in_both_orders():
    slow = (-0.4, 0.30)
    fast = (1.2, 0.05)
    assert worst_over_corners({"slow": slow, "fast": fast}) == (-0.4, 0.05)
    assert worst_over_corners({"fast": fast, "slow": slow}) == (-0.4, 0.05)
    assert worst_over_corners({"slow": (0.7, 0.02), "fast": (0.3, 0.09)}) == (0.3, 0.02)


def test_no_corner_fails():
    with pytest.raises(ReportError):
        worst_over_corners({})


def test_constraint_warnings_fail():
    check_setup_clean("")
    with pytest.raises(ReportError):
        check_setup_clean(case("check_unconstrained.rpt"))


# ANTENNAS AND ROUTING
def test_physical_counts_known_answer():
    log = case("physical.log")
    assert antenna_violations(log) == 3
    assert unrouted_nets(log) == 1


def test_physical_counts_missing_fail():
    with pytest.raises(ReportError):
        antenna_violations("OpenROAD 26Q2\n")
    with pytest.raises(ReportError):
        unrouted_nets("[INFO ANT-0002] Found 0 net violations.\n")
