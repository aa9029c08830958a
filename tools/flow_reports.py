# ----------------------------------------------------------------------------
# flow_reports.py   slack and routing figures from flow reports
# ----------------------------------------------------------------------------

import math
import re


class FlowReportError(Exception):
    """A report is missing, cut short or holds a line that cannot be read."""


# ----------------------------------------------------------------------------
# Timing report of one corner
# ----------------------------------------------------------------------------

SLACK_LINE      = re.compile(r"^worst slack (max|min) (\S+)\s*$")
UNANNOTATED     = re.compile(r"^unannotated_driven_nets (\S+)\s*$")
CHECK_BEGIN     = "check_setup begin"
CHECK_END       = "check_setup end"
REPORT_END      = "timing report end"


def _number(text, what):
    # OpenSTA prints INF, or a huge slack, where no path is constrained
    try:
        value = float(text)
    except ValueError:
        raise FlowReportError(f"{what}: '{text}' is not a number") from None
    if not math.isfinite(value) or abs(value) > 1e3:
        raise FlowReportError(f"{what}: {text} means no constrained path")
    return value


def read_corner_timing(text):
    """Worst setup and hold slack in ns from the timing log of one corner."""
    lines = [line.strip() for line in text.splitlines()]
    if REPORT_END not in lines:
        raise FlowReportError("timing report cut short (no end marker)")

    # Constraint check
    if CHECK_BEGIN not in lines or CHECK_END not in lines:
        raise FlowReportError("no constraint check in the timing report")
    complaints = [line for line in lines[lines.index(CHECK_BEGIN) + 1:lines.index(CHECK_END)]
                  if line]
    if complaints:
        raise FlowReportError("constraints incomplete: " + "; ".join(complaints))

    # Parasitic annotation
    counts = [match.group(1) for match in map(UNANNOTATED.match, lines) if match]
    if len(counts) != 1:
        raise FlowReportError(f"{len(counts)} annotation counts, expected one")
    if counts[0] != "0":
        raise FlowReportError(f"{counts[0]} driven nets lack routed parasitics")

    # Worst slacks
    slacks = {}
    for line in lines:
        match = SLACK_LINE.match(line)
        if not match:
            continue
        kind = "setup" if match.group(1) == "max" else "hold"
        if kind in slacks:
            raise FlowReportError(f"two worst {kind} slacks in one report")
        slacks[kind] = _number(match.group(2), f"worst {kind} slack")
    for kind in ("setup", "hold"):
        if kind not in slacks:
            raise FlowReportError(f"no worst {kind} slack in the timing report")
    return slacks


def worst_over_corners(corners):
    """Least setup and least hold slack over a mapping of corner to slacks."""
    if not corners:
        raise FlowReportError("no corner timed")
    return {kind: min(slacks[kind] for slacks in corners.values())
            for kind in ("setup", "hold")}


# ----------------------------------------------------------------------------
# Detailed routing log
# ----------------------------------------------------------------------------

VIOLATIONS_LINE = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ROUTE_DONE      = "[INFO DRT-0198] Complete detail routing."


def read_route_violations(text):
    """Violations left after the last iteration of detailed routing."""
    counts = []
    done = -1
    for number, line in enumerate(text.splitlines()):
        match = VIOLATIONS_LINE.search(line)
        if match:
            counts.append((number, match.group(1)))
        if line.strip() == ROUTE_DONE:
            done = number
    if not counts:
        raise FlowReportError("no violation count in the routing log")

    # A rerouting pass after antenna repair prints counts of its own, so the
    # last count stands only if a completed routing follows it.
    last_line, last_count = counts[-1]
    if done < last_line:
        raise FlowReportError("detailed routing did not complete after its last count")
    if not last_count.isdigit():
        raise FlowReportError(f"violation count '{last_count}' is not a whole number")
    return int(last_count)
