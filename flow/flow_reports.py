"""Figures of the stock flow, read from its own reports."""

import re
import sys
from pathlib import Path


class ReportError(Exception):
    pass


def route_violations(text):
    """Count of violations in TritonRoute's DRC report (5_route_drc.rpt)."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def worst_slacks(text):
    """Setup and hold worst slack in ns from the finish report's report_worst_slack section.

    OpenSTA's report_worst_slack takes the worst over every corner of the session.
    """
    match = re.search(r"^finish report_worst_slack\n-+\n(.*?)\n=+", text, re.S | re.M)
    if not match:
        raise ReportError("no report_worst_slack section")
    slacks = {}
    for line in match.group(1).splitlines():
        found = re.fullmatch(r"worst slack (max|min) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line.strip())
        if found:
            slacks[found.group(1)] = float(found.group(2))
        elif line.strip():
            raise ReportError(f"unparsed line: {line!r}")
    if set(slacks) != {"max", "min"}:
        raise ReportError(f"worst slack lines missing, found {sorted(slacks)}")
    return slacks["max"], slacks["min"]


def main(reports):
    reports = Path(reports)
    try:
        drc = (reports / "5_route_drc.rpt").read_text()
        finish = (reports / "6_finish.rpt").read_text()
        violations = route_violations(drc)
        setup, hold = worst_slacks(finish)
    except (OSError, ReportError) as error:
        print(f"flow_reports: {error}", file=sys.stderr)
        return 1
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.3f}")
    print(f"hold_slack_ns = {hold:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
