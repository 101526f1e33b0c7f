from pathlib import Path

import pytest

from elvnr import flow_reports

CASES = Path(__file__).parent / "cases"


def slacks(name):
    return flow_reports.slacks((CASES / name).read_text(), name)


# detailed router
def test_router_counts_the_report_entries():
    assert flow_reports.router_violations(CASES / "route_drc_three.rpt", CASES / "route_three.log") == 3


def test_router_clean_report_is_empty():
    assert flow_reports.router_violations(CASES / "route_drc_clean.rpt", CASES / "route_clean.log") == 0


def test_router_missing_report_fails():
    with pytest.raises(flow_reports.ReportError, match="missing"):
        flow_reports.router_violations(CASES / "route_drc_absent.rpt", CASES / "route_clean.log")


def test_router_stopped_log_fails():
    with pytest.raises(flow_reports.ReportError, match="no violation count"):
        flow_reports.router_violations(CASES / "route_drc_clean.rpt", CASES / "route_stopped.log")


def test_router_report_and_log_must_agree():
    # an empty report beside a log that counts three is a lost report, not a clean one
    with pytest.raises(flow_reports.ReportError, match="0 entries"):
        flow_reports.router_violations(CASES / "route_drc_clean.rpt", CASES / "route_three.log")
    with pytest.raises(flow_reports.ReportError, match="3 entries"):
        flow_reports.router_violations(CASES / "route_drc_three.rpt", CASES / "route_clean.log")


# antenna check after routing
def test_antenna_takes_the_last_check():
    assert flow_reports.antenna_violations(CASES / "route_three.log") == 1
    assert flow_reports.antenna_violations(CASES / "route_clean.log") == 0


def test_antenna_missing_count_fails():
    with pytest.raises(flow_reports.ReportError, match="no antenna count"):
        flow_reports.antenna_violations(CASES / "route_stopped.log")
    with pytest.raises(flow_reports.ReportError, match="missing"):
        flow_reports.antenna_violations(CASES / "route_absent.log")


# timing
def test_slacks_met():
    found = slacks("sta_met.log")
    assert found == {"setup": 5.2018, "hold": 0.2520, "crossing": 7.4441}
    assert min(found.values()) == 0.2520


def test_slacks_keep_their_sign():
    assert min(slacks("sta_hold_violated.log").values()) == -0.0421
    assert min(slacks("sta_setup_violated.log").values()) == -1.3


def test_slacks_worst_in_either_order():
    # hold is the worst in one sample, setup in the other
    hold_case = slacks("sta_hold_violated.log")
    setup_case = slacks("sta_setup_violated.log")
    assert min(hold_case, key=hold_case.get) == "hold"
    assert min(setup_case, key=setup_case.get) == "setup"


def test_slacks_untimed_fails():
    with pytest.raises(flow_reports.ReportError, match="no timed path"):
        slacks("sta_untimed.log")


def test_slacks_garbled_fails():
    with pytest.raises(flow_reports.ReportError, match="not a number"):
        slacks("sta_garbled.log")


def test_slacks_missing_check_fails():
    with pytest.raises(flow_reports.ReportError, match="no crossing slack"):
        slacks("sta_no_crossing.log")
    with pytest.raises(flow_reports.ReportError, match="no setup slack"):
        flow_reports.slacks("", "empty")


def test_slacks_printed_twice_fails():
    text = (CASES / "sta_met.log").read_text() + "hold_slack_ns = 0.3000\n"
    with pytest.raises(flow_reports.ReportError, match="twice"):
        flow_reports.slacks(text)


# check_setup
def test_setup_clean():
    flow_reports.setup_clean((CASES / "sta_met.log").read_text())


def test_setup_unconstrained_fails():
    with pytest.raises(flow_reports.ReportError, match="2 unconstrained endpoints"):
        flow_reports.setup_clean((CASES / "sta_unconstrained.log").read_text())


def test_setup_cut_short_fails():
    with pytest.raises(flow_reports.ReportError, match="no complete check_setup"):
        flow_reports.setup_clean((CASES / "sta_check_cut.log").read_text())
    with pytest.raises(flow_reports.ReportError, match="no complete check_setup"):
        flow_reports.setup_clean((CASES / "sta_garbled.log").read_text())
