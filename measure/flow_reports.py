"""Figures of the OpenROAD flow's reports and of our own OpenSTA runs on the routed trim_sar."""

import math
import re

from measure import MeasureError

DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.MULTILINE)
ANTENNA_COUNT = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations", re.MULTILINE)
ANTENNA_SUMMARY = re.compile(r"^Number of nets violated: (\d+)\s*$", re.MULTILINE)
DESIGN_AREA = re.compile(r"^Design area ([0-9.]+) um\^2 ", re.MULTILINE)
CELL_ROW = re.compile(r"^  (\S.*?)\s+(\d+)\s+([0-9.]+)\s*$")
SLACK = re.compile(r"^(setup|hold)_slack_ns ([^\s]+)\s*$", re.MULTILINE)

# a slack this large is OpenSTA's infinity: no path was timed
NO_PATH_NS = 1e6


def route_drc(report, log):
    """Routing DRC violations: entries of the detailed router's report, checked against its log.

    The report is empty when the route is clean, so the count the router printed last must agree.
    """
    entries = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise MeasureError("the route log has no 'Number of violations' line of the detailed router")
    if int(counts[-1]) != entries:
        raise MeasureError(f"the DRC report lists {entries} violations but the router's last count is {counts[-1]}")
    return entries


def antenna(report, log):
    """Nets that break the antenna rule after routing, from the last check in the route log.

    The checker's report file is empty when no net breaks the rule, and otherwise ends with its own
    count, which must agree.
    """
    counts = ANTENNA_COUNT.findall(log)
    if not counts:
        raise MeasureError("the route log has no antenna check ('Found N net violations')")
    nets = int(counts[-1])
    summary = ANTENNA_SUMMARY.findall(report)
    if summary:
        if int(summary[-1]) != nets:
            raise MeasureError(f"the antenna report counts {summary[-1]} nets but the log {nets}")
    elif report.strip():
        raise MeasureError("the antenna report has entries but no 'Number of nets violated' line")
    elif nets:
        raise MeasureError(f"the log counts {nets} antenna nets but the antenna report is empty")
    return nets


def design_size(report_log):
    """Standard cells other than fill and taps, and the design area in um^2, from the final report."""
    areas = DESIGN_AREA.findall(report_log)
    if not areas:
        raise MeasureError("the final report has no 'Design area' line")
    start = report_log.rfind("Cell type report:")
    if start < 0:
        raise MeasureError("the final report has no cell type report")
    total = None
    other = 0
    for line in report_log[start:].splitlines()[1:]:
        row = CELL_ROW.match(line)
        if not row:
            break
        kind, count = row.group(1).strip(), int(row.group(2))
        if kind == "Total":
            total = count
        elif kind in ("Fill cell", "Tap cell"):
            other += count
    if total is None:
        raise MeasureError("the cell type report has no Total row")
    return total - other, float(areas[-1])


def sta_slacks(text):
    """Worst setup and hold slack in ns, as printed by one corner's OpenSTA script."""
    found = {}
    for kind, value in SLACK.findall(text):
        if kind in found:
            raise MeasureError(f"{kind} slack printed twice")
        try:
            number = float(value)
        except ValueError:
            raise MeasureError(f"{kind} slack '{value}' is not a number") from None
        if not math.isfinite(number) or abs(number) >= NO_PATH_NS:
            raise MeasureError(f"{kind} slack {value}: no path was timed")
        found[kind] = number
    for kind in ("setup", "hold"):
        if kind not in found:
            raise MeasureError(f"no {kind} slack in the OpenSTA output")
    return found["setup"], found["hold"]


def worst(slacks):
    """Worst (least) slack of each kind over corners: {corner: (setup, hold)} to (setup, hold)."""
    if not slacks:
        raise MeasureError("no corner was timed")
    return min(value[0] for value in slacks.values()), min(value[1] for value in slacks.values())
