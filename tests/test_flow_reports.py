import json

import pytest

from flow import flow_reports

DRC = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.1, 2.1 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3
\tbbox = ( 3.0, 2.0 ) - ( 3.1, 2.1 ) on Layer met2
"""


def write_run(work, drc=DRC, route=None, finish=None):
    logs = work / "logs/sky130hd/trim_ctrl/base"
    reports = work / "reports/sky130hd/trim_ctrl/base"
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    route = {"detailedroute__route__drc_errors": 2} if route is None else route
    finish = {"finish__timing__setup__ws": -0.12, "finish__timing__hold__ws": 0.034} if finish is None else finish
    (logs / "5_2_route.json").write_text(json.dumps(route))
    (logs / "6_report.json").write_text(json.dumps(finish))
    if drc is not None:
        (reports / "5_route_drc.rpt").write_text(drc)


def test_figures_printed_in_order(tmp_path, capsys):
    write_run(tmp_path)
    assert flow_reports.main(tmp_path) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 2", "setup_slack_ns = -0.120", "hold_slack_ns = 0.034"]


def test_clean_route_has_an_empty_report(tmp_path):
    write_run(tmp_path, drc="", route={"detailedroute__route__drc_errors": 0})
    assert flow_reports.figures(tmp_path) == (0, -0.12, 0.034)


@pytest.mark.parametrize("change", [
    {"drc": None},
    {"drc": ""},
    {"finish": {"finish__timing__setup__ws": 0.5}},
    {"finish": {"finish__timing__setup__ws": "N/A", "finish__timing__hold__ws": 0.1}},
    {"route": {}},
])
def test_missing_or_unreadable_figure_fails(tmp_path, capsys, change):
    write_run(tmp_path, **change)
    assert flow_reports.main(tmp_path) == 1
    assert capsys.readouterr().out == ""
