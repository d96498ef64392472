"""Violations, slack and area of a trim search from the OpenROAD flow's reports."""

import json
import math
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

DESIGN = "lipcom_trim"
PLATFORM = "ihp-sg13g2"
FLOW_PATH = Path(PLATFORM) / DESIGN / "base"
CORNERS = ("slow", "fast")

# The kit's global density and fill-coverage rules. They hold for a whole chip
# after its fill, over 800 um tiles, and a block of 125 um with no Activ or
# GatPoly fill can't meet them alone. Their markers are printed apart from the
# violations.
DENSITY_RULES = frozenset(
    ["AFil.g/g1", "AFil.g2/g3", "GFil.g", "TM1.c/d", "TM2.c/d", "LBE.i"]
    + [f"M{layer}.j/k" for layer in range(1, 6)]
    + [f"M{layer}Fil.h/k" for layer in range(1, 6)]
)


class ReportError(Exception):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise ReportError(f"{path}: {error}") from error


def read_metrics(path, keys):
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise ReportError(f"{path}: {error}") from error
    values = {}
    for key in keys:
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ReportError(f"{path}: no number under {key}")
        values[key] = value
    return values


def count(value, what):
    if value != int(value) or value < 0:
        raise ReportError(f"{what} is no count: {value}")
    return int(value)


def route_violations(path):
    """Detailed-route markers left after the last iteration, and nets that break the antenna rule."""
    metrics = read_metrics(path, ["detailedroute__route__drc_errors",
                                  "detailedroute__antenna__violating__nets"])
    return (count(metrics["detailedroute__route__drc_errors"], "route markers"),
            count(metrics["detailedroute__antenna__violating__nets"], "antenna nets"))


def drc_markers(path):
    """Markers of the kit's KLayout deck, as (other rules, global density rules)."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: {error}") from error
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or len(categories) == 0 or items is None:
        raise ReportError(f"{path}: no rule categories or no item list, the deck did not finish")

    other, density = 0, 0
    for item in items.findall("item"):
        category = item.findtext("category")
        if not category:
            raise ReportError(f"{path}: a marker without a rule")
        if category.strip("'") in DENSITY_RULES:
            density += 1
        else:
            other += 1
    return other, density


def corner_slack(path):
    """Worst setup and hold slack over the corners, from lines 'CORNER setup|hold NS'."""
    slack = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s+(setup|hold)\s+(\S+)\s*", line)
        try:
            value = float(match.group(3)) if match else math.nan
        except ValueError:
            value = math.nan
        # OpenSTA gives a huge slack where no path is timed.
        if not math.isfinite(value) or abs(value) > 1e6:
            raise ReportError(f"{path}:{number}: unread line {line!r}")
        key = (match.group(1), match.group(2))
        if key in slack:
            raise ReportError(f"{path}:{number}: {key[0]} {key[1]} given twice")
        slack[key] = value

    missing = [f"{corner} {check}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    setup = min(slack[corner, "setup"] for corner in CORNERS)
    hold = min(slack[corner, "hold"] for corner in CORNERS)
    return setup, hold


def main(work, design=DESIGN):
    flow_path = Path(PLATFORM) / design / "base"
    logs = Path(work) / "logs" / flow_path
    reports = Path(work) / "reports" / flow_path

    route, antenna = route_violations(logs / "5_2_route.json")
    drc, density = drc_markers(reports / "6_drc.lyrdb")
    setup, hold = corner_slack(reports / "6_corner_slack.rpt")
    area = read_metrics(logs / "6_report.json", ["finish__design__die__area",
                                                  "finish__design__core__area",
                                                  "finish__design__instance__area__stdcell",
                                                  "finish__design__instance__count__stdcell"])

    # Violations count the router's markers, the antenna nets and the markers of
    # the kit's minimal KLayout deck outside the density rules.
    print(f"violations = {route + antenna + drc}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_markers = {route}")
    print(f"antenna_nets = {antenna}")
    print(f"drc_markers = {drc}")
    print(f"density_rule_markers = {density}")
    print(f"die_area_um2 = {area['finish__design__die__area']:.1f}")
    print(f"core_area_um2 = {area['finish__design__core__area']:.1f}")
    print(f"cell_area_um2 = {area['finish__design__instance__area__stdcell']:.1f}")
    print(f"cell_count = {count(area['finish__design__instance__count__stdcell'], 'cells')}")


if __name__ == "__main__":
    if len(sys.argv) not in (2, 3):
        sys.exit("usage: flow_figures.py WORK_HOME [DESIGN_NAME]")
    try:
        main(*sys.argv[1:])
    except ReportError as error:
        print(f"flow figures failed: {error}", file=sys.stderr)
        sys.exit(1)
