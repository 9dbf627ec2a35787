import json
import math
import re
from pathlib import Path

from numsense import InputError, MeasureError

ROUTE_METRIC = "detailedroute__route__drc_errors"
SLACK_LIMIT_NS = 1e3   # OpenSTA prints about 1e30 when no path is constrained

_VIOLATION = re.compile(r"violation type:\s*\S")
_SOURCES = re.compile(r"srcs:")
_BOX = re.compile(r"bbox = \(\s*-?[\d.]+,\s*-?[\d.]+\)\s*-\s*\(\s*-?[\d.]+,\s*-?[\d.]+\) on Layer \S+$")
_SLACK = re.compile(r"worst slack (max|min)\s+(\S+)$")
_MISSING = re.compile(r"unannotated loaded drivers\s+(\S+)$")


def _read_text(path):
    path = Path(path)
    if not path.is_file():
        raise InputError(f"{path}: no such file")
    return path.read_text(errors="replace")


def count_route_violations(path):
    """Violations in a detailed-route DRC report. An empty report is a clean route."""
    count = 0
    lines_left = 0
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        if _VIOLATION.match(text):
            if lines_left:
                raise InputError(f"{path}:{number}: violation before the last one ended")
            count += 1
            lines_left = 2
        elif lines_left == 2 and _SOURCES.match(text):
            lines_left = 1
        elif lines_left and _BOX.match(text):
            lines_left = 0
        else:
            raise InputError(f"{path}:{number}: not part of a violation: {text!r}")
    if lines_left:
        raise InputError(f"{path}: last violation has no bbox")
    return count


def read_route_metric(path):
    """The flow's own count of detailed-route violations at the end, from its metrics file."""
    try:
        metrics = json.loads(_read_text(path))
    except json.JSONDecodeError as error:
        raise InputError(f"{path}: {error}") from None
    value = metrics.get(ROUTE_METRIC) if isinstance(metrics, dict) else None
    if isinstance(value, bool) or not isinstance(value, int) or value < 0:
        raise InputError(f"{path}: no count under {ROUTE_METRIC}")
    return value


def route_violations(report, metrics):
    """Violations at the end of detailed routing, where the report and the metric agree."""
    counted = count_route_violations(report)
    recorded = read_route_metric(metrics)
    if counted != recorded:
        raise MeasureError(f"{report} lists {counted} violations, {metrics} records {recorded}")
    return counted


def read_slack_summary(path):
    """Setup and hold slack in ns from one corner's summary.

    The summary holds OpenSTA's two worst-slack lines and the count of loaded drivers without
    parasitics, which must be 0.
    """
    found = {}
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        text = line.strip()
        if not text:
            continue
        slack = _SLACK.match(text)
        missing = _MISSING.match(text)
        if slack:
            key, field = slack.group(1), slack.group(2)
        elif missing:
            key, field = "missing", missing.group(1)
        else:
            raise InputError(f"{path}:{number}: not a summary line: {text!r}")
        if key in found:
            raise InputError(f"{path}:{number}: second {key} line")
        try:
            found[key] = float(field)
        except ValueError:
            raise InputError(f"{path}:{number}: not a number: {field!r}") from None
        if not math.isfinite(found[key]):
            raise InputError(f"{path}:{number}: not finite: {field!r}")
    for key in ("max", "min", "missing"):
        if key not in found:
            raise InputError(f"{path}: no {key} line")
    if found["missing"] != 0:
        raise MeasureError(f"{path}: {found['missing']:g} loaded drivers have no parasitics")
    for key in ("max", "min"):
        if abs(found[key]) >= SLACK_LIMIT_NS:
            raise MeasureError(f"{path}: worst {key} slack {found[key]:g} ns, no constrained path")
    return found["max"], found["min"]


def check_setup_clean(path):
    """check_setup writes nothing for a fully constrained design."""
    lines = [line.strip() for line in _read_text(path).splitlines() if line.strip()]
    if lines:
        raise MeasureError(f"{path}: {lines[0]}")


def session_clean(path):
    """A timing session's log without a warning or an error (an SDC name that matches nothing, for one)."""
    for number, line in enumerate(_read_text(path).splitlines(), start=1):
        if re.search(r"\b(warning|error)\b", line, re.IGNORECASE):
            raise MeasureError(f"{path}:{number}: {line.strip()}")


def worst_slacks(summaries):
    """Worst setup and hold slack over the corners, from {corner: summary file}."""
    if not summaries:
        raise InputError("no corners")
    slacks = {corner: read_slack_summary(path) for corner, path in summaries.items()}
    setup = min(value[0] for value in slacks.values())
    hold = min(value[1] for value in slacks.values())
    return setup, hold
