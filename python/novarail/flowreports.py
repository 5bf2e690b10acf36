"""Readers of the OpenROAD flow's reports: router and antenna violations, KLayout DRC, STA slack."""

import math
import re
import xml.etree.ElementTree as ElementTree

from .errors import MeasureError

ROUTER_VIOLATIONS = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$")
ROUTER_DONE = "[INFO DRT-0198] Complete detail routing."
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$")
STA_RESULT = re.compile(r"^sta result (\S+) (endpoints|setup|hold) (\S+)\s*$")


def router_violations(log_text, report_text) -> int:
    """Violations left by the detailed router: the last count of its log, which its report must list."""
    counts = [int(match.group(1)) for line in log_text.splitlines() if (match := ROUTER_VIOLATIONS.search(line))]
    if ROUTER_DONE not in log_text:
        raise MeasureError("the detailed routing log does not report the end of routing")
    if not counts:
        raise MeasureError("the detailed routing log gives no violation count")
    listed = sum(1 for line in report_text.splitlines() if line.startswith("violation type:"))
    if listed != counts[-1]:
        raise MeasureError(f"the detailed router counts {counts[-1]} violations but its report lists {listed}")
    return counts[-1]


def antenna_violations(text) -> int:
    counts = [int(match.group(1)) for line in text.splitlines() if (match := ANTENNA_NETS.search(line))]
    if len(counts) != 1:
        raise MeasureError(f"the antenna check printed {len(counts)} net violation counts, one is needed")
    return counts[0]


def drc_errors(text) -> dict[str, int]:
    """Markers of a KLayout report database, counted by rule."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasureError(f"the DRC report is not a KLayout report database: {error}") from None
    if root.tag != "report-database":
        raise MeasureError(f"the DRC report's root is {root.tag}, not report-database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or items is None:
        raise MeasureError("the DRC report has no categories or no items section")
    rules = {category.findtext("name", "").strip("'") for category in categories.iter("category")}
    if not rules:
        raise MeasureError("the DRC report lists no rules, so no rule was run")
    counts = {}
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").strip("'")
        if not rule:
            raise MeasureError("a DRC marker has no rule")
        counts[rule] = counts.get(rule, 0) + 1
    return counts


def sta_slack(text, corner) -> dict[str, float]:
    """Setup and hold slack (ns) that flow/sta.tcl printed for one corner."""
    values = {}
    for line in text.splitlines():
        match = STA_RESULT.match(line.strip())
        if not match:
            continue
        if match.group(1) != corner:
            raise MeasureError(f"the {corner} timing report holds a result of corner {match.group(1)}")
        name, value = match.group(2), match.group(3)
        if name in values:
            raise MeasureError(f"the {corner} timing report gives {name} twice")
        try:
            values[name] = float(value)
        except ValueError:
            raise MeasureError(f"the {corner} {name} result {value!r} is not a number") from None
        if not math.isfinite(values[name]):
            raise MeasureError(f"the {corner} {name} result is {value}, so nothing is timed")
    missing = [name for name in ("endpoints", "setup", "hold") if name not in values]
    if missing:
        raise MeasureError(f"the {corner} timing report has no {' or '.join(missing)} result")
    if values["endpoints"] < 1:
        raise MeasureError(f"the {corner} timing report has no timed endpoint")
    return {"setup": values["setup"], "hold": values["hold"]}


def worst_slack(slacks) -> float:
    return min(slacks["setup"], slacks["hold"])
