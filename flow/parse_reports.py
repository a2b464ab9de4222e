#!/usr/bin/env python3
# ---------------------------------------------------------------------------------------------------
# parse_reports.py : wake_seq figures from the flow's reports
# ---------------------------------------------------------------------------------------------------
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# The flow's worst slack is printed to 0.0001 ns, the corner report to 0.001 ns.
AGREEMENT_NS = 0.002

# Global density and chip-area coverage rules: met by the chip's fill, not by a block.
DENSITY_RULE = re.compile(r"density|coverage ratio", re.IGNORECASE)

ROUTE_DRC_FIELDS = ("violation type:", "srcs:", "bbox", "congestion information:")


class ReportError(Exception):
    pass


# ===================================================================================================
# slack
# ===================================================================================================

def corner_slack(text):
    """Worst slack (ns) of each corner and check, from corner_slack.tcl's report."""
    sections = {}
    groups = None
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or re.fullmatch(r"Group\s+Slack", stripped) or re.fullmatch(r"-+", stripped):
            continue

        header = re.fullmatch(r"corner (\S+) (\S+)", stripped)
        if header:
            corner, check = header.groups()
            if corner not in CORNERS or check not in CHECKS:
                raise ReportError(f"unknown section: {stripped}")
            if (corner, check) in sections:
                raise ReportError(f"section twice: {stripped}")
            groups = sections[(corner, check)] = []
            continue

        row = re.fullmatch(r"(\S+)\s+(-?\d+\.\d+)", stripped)
        if not row or groups is None:
            raise ReportError(f"unparsed line: {line!r}")
        groups.append(float(row.group(2)))

    slack = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = sections.get((corner, check))
            if not values:
                raise ReportError(f"no {check} slack at the {corner} corner")
            slack[(corner, check)] = min(values)
    return slack


def flow_worst_slack(text):
    """The flow's own worst setup and hold slack over both corners, from 6_report.json."""
    try:
        metrics = json.loads(text)
        return {check: float(metrics[f"finish__timing__{check}__ws"]) for check in CHECKS}
    except (ValueError, KeyError, TypeError) as error:
        raise ReportError(f"final metrics unreadable: {error}") from None


def check_agreement(slack, worst):
    for check in CHECKS:
        own = min(slack[(corner, check)] for corner in CORNERS)
        if abs(own - worst[check]) > AGREEMENT_NS:
            raise ReportError(f"{check}: corner report {own:.3f} ns, flow's worst {worst[check]:.4f} ns")


# ===================================================================================================
# violations
# ===================================================================================================

def router_violations(log_text):
    """Violations left by the detailed router (its last count) and nets left with antenna violations."""
    counts = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", log_text, re.MULTILINE)
    if not counts:
        raise ReportError("route log: no violation count")
    if not re.search(r"^\[INFO DRT-0198\] Complete detail routing\.", log_text, re.MULTILINE):
        raise ReportError("route log: detailed routing not complete")
    antenna = re.findall(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", log_text, re.MULTILINE)
    if not antenna:
        raise ReportError("route log: no antenna check")
    return int(counts[-1]), int(antenna[-1])


def route_drc_entries(text):
    """Entries of the router's DRC report (empty when clean)."""
    entries = 0
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped:
            continue
        if not stripped.startswith(ROUTE_DRC_FIELDS):
            raise ReportError(f"route DRC report: unparsed line: {line!r}")
        if stripped.startswith("violation type:"):
            entries += 1
    return entries


def klayout_markers(text):
    """Markers of the kit's KLayout deck: (rule markers, global density markers)."""
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"KLayout report unreadable: {error}") from None
    categories = database.find("categories")
    items = database.find("items")
    if categories is None or items is None:
        raise ReportError("KLayout report: no categories or items")

    density = set()
    names = set()
    for category in categories.iter("category"):
        name = (category.findtext("name") or "").strip()
        if not name:
            raise ReportError("KLayout report: a rule without a name")
        names.add(name)
        if DENSITY_RULE.search(category.findtext("description") or ""):
            density.add(name)

    rule_markers = density_markers = 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        if name not in names:
            raise ReportError(f"KLayout report: marker of an unknown rule {name!r}")
        if name in density:
            density_markers += 1
        else:
            rule_markers += 1
    return rule_markers, density_markers


# ===================================================================================================
# run
# ===================================================================================================

def read(path):
    try:
        return Path(path).read_text(encoding="utf-8")
    except OSError as error:
        raise ReportError(f"missing report: {error}") from None


def figures(logs, reports):
    logs, reports = Path(logs), Path(reports)

    slack = corner_slack(read(reports / "6_corner_slack.rpt"))
    check_agreement(slack, flow_worst_slack(read(logs / "6_report.json")))

    route, antenna = router_violations(read(logs / "5_2_route.log"))
    entries = route_drc_entries(read(reports / "5_route_drc.rpt"))
    if entries != route:
        raise ReportError(f"router: {route} violations in its log, {entries} in its DRC report")
    rules, density = klayout_markers(read(reports / "6_drc.lyrdb"))

    result = {
        "drc_violations": route + antenna + rules,
        "route_violations": route,
        "antenna_violations": antenna,
        "klayout_violations": rules,
        "density_markers": density,
    }
    for corner in CORNERS:
        for check in CHECKS:
            result[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    return result


def main(arguments):
    if len(arguments) != 2:
        print("usage: parse_reports.py LOGS_DIR REPORTS_DIR", file=sys.stderr)
        return 2
    try:
        result = figures(*arguments)
    except ReportError as error:
        print(f"seq_flow: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value:.3f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
