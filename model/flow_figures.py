# ============================================================================
#  flow_figures.py         routing and slack figures of the trim_sar flow
# ============================================================================
"""Print route_violations, setup_slack_ns and hold_slack_ns from the flow's reports."""

import math
import re
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path
from xml.etree import ElementTree

CORNERS = ("slow", "fast")

CORNER_LINE = re.compile(r"corner\s+(\S+)\s+setup_ns\s+(\S+)\s+hold_ns\s+(\S+)\s*$")
ANTENNA_LINE = re.compile(r"antenna_nets\s+(\S+)\s*$")
VIOLATION_LINE = re.compile(r"^\s*violation type:", re.IGNORECASE)
QUOTED_NAME = re.compile(r"'([^']*)'")

# One rule of each group that run.sh asks of run_drc.py.  The density deck
# declares its rules only where it finds a violation, so run.sh checks its log.
TOP_CELL = "trim_sar"
GROUP_RULES = {"main, front end": "Act.a", "main, back end": "M1.b",
               "extra": "LU.a", "antenna": "Ant.a"}


class ReportError(ValueError):
    """A flow report is missing or cannot be read."""


@dataclass
class Slack:
    setup: float
    hold: float


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: no such file")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise ReportError(f"{path}: unreadable ({error})") from None


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{where}: '{text}' is not a number") from None
    if not math.isfinite(value):
        raise ReportError(f"{where}: {text}")
    return value


# ----------------------------------------------------------------------------
#  Detailed-route DRC report
# ----------------------------------------------------------------------------

def route_violations(path):
    """Count the markers of the detailed router's DRC report; an empty report has none."""
    text = read_text(path)
    lines = [line for line in text.splitlines() if line.strip()]
    count = sum(1 for line in lines if VIOLATION_LINE.match(line))
    if lines and count == 0:
        raise ReportError(f"{path}: text but no violation records")
    return count


# ----------------------------------------------------------------------------
#  KLayout DRC report of the kit's deck
# ----------------------------------------------------------------------------

def category_path(text):
    """Category of an item as a tuple of names: 'M1.b' or 'A'.'B', quotes optional."""
    text = (text or "").strip()
    names = QUOTED_NAME.findall(text)
    if names and QUOTED_NAME.sub("", text).replace(".", "") == "":
        return tuple(names)
    return (text,)


def declared_rules(element, parent=()):
    """Every category path under an element's categories, nested ones too."""
    paths = set()
    for category in element.findall("categories/category"):
        path = parent + ((category.findtext("name") or "").strip(),)
        paths.add(path)
        paths |= declared_rules(category, path)
    return paths


def klayout_rules(path):
    """Markers of a KLayout report by rule; a clean report declares its rules and has no items."""
    text = read_text(path)
    if not text.strip():
        raise ReportError(f"{path}: empty, the DRC did not finish")
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report ({error})") from None
    if root.tag != "report-database":
        raise ReportError(f"{path}: <{root.tag}> is not a report database")
    top = (root.findtext("top-cell") or "").strip()
    if top != TOP_CELL:
        raise ReportError(f"{path}: report on '{top}', not {TOP_CELL}")
    rules = declared_rules(root)
    if not rules:
        raise ReportError(f"{path}: no rules declared, the DRC did not finish")
    missing = [group for group, rule in GROUP_RULES.items() if (rule,) not in rules]
    if missing:
        raise ReportError(f"{path}: no rules of the {', '.join(missing)} group")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items section, the DRC did not finish")
    found = Counter()
    for item in items:
        if item.tag != "item":
            raise ReportError(f"{path}: <{item.tag}> among the items")
        rule = category_path(item.findtext("category"))
        if rule not in rules:
            raise ReportError(f"{path}: marker of undeclared rule {'.'.join(rule)}")
        found[".".join(rule)] += 1
    return found


def klayout_violations(path):
    """Count the markers of the kit's KLayout DRC report."""
    return sum(klayout_rules(path).values())


# ----------------------------------------------------------------------------
#  Slack report of flow/slack.tcl
# ----------------------------------------------------------------------------

def read_slack(path):
    """Return the slack of each corner and the antenna count from the slack log."""
    text = read_text(path)
    slack = {}
    antennas = []
    for line in text.splitlines():
        line = line.strip()
        match = CORNER_LINE.match(line)
        if match:
            corner = match.group(1)
            if corner in slack:
                raise ReportError(f"{path}: corner {corner} reported twice")
            slack[corner] = Slack(number(match.group(2), f"{path}: {corner} setup"),
                                  number(match.group(3), f"{path}: {corner} hold"))
            continue
        match = ANTENNA_LINE.match(line)
        if match:
            count = number(match.group(1), f"{path}: antenna count")
            if count < 0 or count != int(count):
                raise ReportError(f"{path}: antenna count {match.group(1)}")
            antennas.append(int(count))
    missing = [corner for corner in CORNERS if corner not in slack]
    if missing:
        raise ReportError(f"{path}: no slack for {', '.join(missing)}")
    if len(antennas) != 1:
        raise ReportError(f"{path}: {len(antennas)} antenna counts, expected one")
    return slack, antennas[0]


def worst(slack):
    """Worst setup and worst hold slack over the corners."""
    return (min(slack[corner].setup for corner in CORNERS),
            min(slack[corner].hold for corner in CORNERS))


def main(arguments):
    if len(arguments) != 3:
        raise ReportError("usage: flow_figures DRC_REPORT SLACK_LOG KLAYOUT_REPORT")
    markers = route_violations(arguments[0])
    slack, antennas = read_slack(arguments[1])
    klayout = klayout_rules(arguments[2])
    setup, hold = worst(slack)
    for corner in CORNERS:
        print(f"{corner}: setup {slack[corner].setup:.4f} ns, hold {slack[corner].hold:.4f} ns")
    for rule, count in sorted(klayout.items()):
        print(f"klayout {rule}: {count}")
    print(f"router_violations = {markers}")
    print(f"antenna_nets = {antennas}")
    print(f"klayout_violations = {sum(klayout.values())}")
    print(f"route_violations = {markers + antennas + sum(klayout.values())}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except ReportError as error:
        sys.exit(f"flow_figures: {error}")
