"""Figures of the stock flow, read from its own reports."""

import json
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def metric(path, key):
    """One figure from a stage's metrics report, an error where the file or the key is missing."""
    try:
        value = json.loads(Path(path).read_text())[key]
    except (OSError, ValueError) as error:
        raise ReportError(f"{path}: {error}") from error
    except KeyError as error:
        raise ReportError(f"{path}: no {key}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: {key} is {value!r}")
    return value


def drc_entries(path):
    """Count of violations listed in TritonRoute's DRC report, which is empty when it found none."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise ReportError(str(error)) from error
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def figures(work):
    """Route violations and the worst setup and hold slack over both corners of the flow."""
    work = Path(work)
    logs = work / "logs/sky130hd/trim_ctrl/base"
    reports = work / "reports/sky130hd/trim_ctrl/base"

    violations = metric(logs / "5_2_route.json", "detailedroute__route__drc_errors")
    listed = drc_entries(reports / "5_route_drc.rpt")
    if listed != violations:
        raise ReportError(f"5_route_drc.rpt lists {listed} violations, the route metrics {violations}")

    setup = metric(logs / "6_report.json", "finish__timing__setup__ws")
    hold = metric(logs / "6_report.json", "finish__timing__hold__ws")
    return int(violations), setup, hold


def main(work):
    try:
        violations, setup, hold = figures(work)
    except ReportError as error:
        print(f"flow_reports: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
