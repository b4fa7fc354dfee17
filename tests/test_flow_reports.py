import pytest

from flow import flow_reports

FINISH = """
==========================================================================
finish report_wns
--------------------------------------------------------------------------
wns max -0.12

==========================================================================
finish report_worst_slack
--------------------------------------------------------------------------
worst slack max -0.12
worst slack min 0.034

==========================================================================
finish report_clock_min_period
--------------------------------------------------------------------------
"""

DRC = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3
\tbbox = ( 3.0, 2.0 ) - ( 3.1, 2.1 ) on Layer met2
"""


def test_worst_slacks_read_setup_then_hold():
    assert flow_reports.worst_slacks(FINISH) == (-0.12, 0.034)


def test_missing_hold_line_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slacks(FINISH.replace("worst slack min 0.034\n", ""))


def test_unparsed_slack_line_fails():
    with pytest.raises(flow_reports.ReportError):
        flow_reports.worst_slacks(FINISH.replace("0.034", "INF"))


def test_route_violations_counted_per_entry():
    assert flow_reports.route_violations(DRC) == 2
    assert flow_reports.route_violations("") == 0


def test_missing_report_exits_nonzero(tmp_path, capsys):
    (tmp_path / "6_finish.rpt").write_text(FINISH)
    assert flow_reports.main(tmp_path) == 1
    (tmp_path / "5_route_drc.rpt").write_text(DRC)
    assert flow_reports.main(tmp_path) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2", "setup_slack_ns = -0.120", "hold_slack_ns = 0.034"]
