# ------------------------------------------------------------------------------
# flow.py    Slack, violations and area from ORFS reports
# ------------------------------------------------------------------------------

import re
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from manor.files import number, read_text

CORNERS = ("slow", "fast")

# Beyond this the timer has no constrained path and reports its infinity
NO_PATH_NS = 1.0e3


def read_corner(path):
    """{"corner", "setup_slack_ns", "hold_slack_ns"} from a 6_corner_NAME.rpt."""
    found = {}
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        tokens = line.split()
        if not tokens:
            continue
        if len(tokens) != 2 or tokens[0] not in ("corner", "setup_slack_ns", "hold_slack_ns"):
            raise ValueError(f"{path}:{index}: unreadable line '{line}'")
        if tokens[0] in found:
            raise ValueError(f"{path}:{index}: {tokens[0]} given twice")
        found[tokens[0]] = tokens[1] if tokens[0] == "corner" else number(tokens[1], f"{path}: {tokens[0]}")
    for name in ("corner", "setup_slack_ns", "hold_slack_ns"):
        if name not in found:
            raise ValueError(f"{path}: no {name}")
    for name in ("setup_slack_ns", "hold_slack_ns"):
        if abs(found[name]) >= NO_PATH_NS:
            raise ValueError(f"{path}: {name} {found[name]:g} means no constrained path")
    return found


def worst_slacks(reports):
    """(setup, hold) in ns, the worst over the corner reports given."""
    if not reports:
        raise ValueError("no corner reports")
    setup = min(report["setup_slack_ns"] for report in reports)
    hold = min(report["hold_slack_ns"] for report in reports)
    return setup, hold


def route_drc_count(path):
    """Violations listed in the detailed router's DRC report (empty when clean)."""
    count = 0
    for index, line in enumerate(read_text(path).splitlines(), start=1):
        if not line.strip() or line[0].isspace():
            continue
        if not line.startswith("violation type:"):
            raise ValueError(f"{path}:{index}: unreadable line '{line}'")
        count += 1
    return count


def last_count(path, pattern):
    """The number in the last line of a log that matches pattern (one group)."""
    matches = re.findall(pattern, read_text(path), re.M)
    if not matches:
        raise ValueError(f"{path}: no line matches '{pattern}'")
    return int(matches[-1])


# Rules the kit defines over the whole chip or an 800 um window, which a
# 250 um block alone cannot meet or break
CHIP_RULE = re.compile(r"global .*density|chip area", re.I)


def _categories(node, prefix=""):
    found = {}
    for category in node.findall("category"):
        name = prefix + (category.findtext("name") or "")
        found[name] = category.findtext("description") or ""
        below = category.find("categories")
        if below is not None:
            found |= _categories(below, name + ".")
    return found


def klayout_drc(path):
    """(block items, chip density items) of a KLayout report database."""
    try:
        root = ElementTree.fromstring(read_text(path))
    except ElementTree.ParseError as error:
        raise ValueError(f"{path}: not a report database ({error})") from error
    categories, items = root.find("categories"), root.find("items")
    if root.tag != "report-database" or categories is None or items is None:
        raise ValueError(f"{path}: not a report database")
    described = _categories(categories)
    block, chip = 0, 0
    for item in items.findall("item"):
        name = (item.findtext("category") or "").strip("'")
        if name not in described:
            raise ValueError(f"{path}: item of unknown rule '{name}'")
        if CHIP_RULE.search(described[name]):
            chip += 1
        else:
            block += 1
    return block, chip


def read_area(path):
    """Design area in um2 from 6_area.rpt."""
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) != 1:
        raise ValueError(f"{path}: expected one line, found {len(lines)}")
    tokens = lines[0].split()
    if len(tokens) != 2 or tokens[0] != "design_area_um2":
        raise ValueError(f"{path}: unreadable line '{lines[0]}'")
    area = number(tokens[1], f"{path}: design_area_um2")
    if area <= 0:
        raise ValueError(f"{path}: design area {area:g} um2")
    return area


def flow_figures(reports, logs, corners=CORNERS):
    """The flow bench's figures from an ORFS run's report and log folders."""
    reports, logs = Path(reports), Path(logs)
    corner_reports = []
    for corner in corners:
        report = read_corner(reports / f"6_corner_{corner}.rpt")
        if report["corner"] != corner:
            raise ValueError(f"6_corner_{corner}.rpt is for corner {report['corner']}")
        corner_reports.append(report)
    setup, hold = worst_slacks(corner_reports)

    # The router's report and its last summary line must agree
    drc = route_drc_count(reports / "5_route_drc.rpt")
    logged = last_count(logs / "5_2_route.log", r"DRT-0199\]\s+Number of violations = (\d+)")
    if logged != drc:
        raise ValueError(f"route log ends with {logged} violations, its report lists {drc}")
    antenna = last_count(logs / "5_2_route.log", r"ANT-0002\] Found (\d+) net violations")
    layout, chip = klayout_drc(reports / "6_drc.lyrdb")

    figures = {f"setup_slack_{report['corner']}_ns": report["setup_slack_ns"] for report in corner_reports}
    figures |= {f"hold_slack_{report['corner']}_ns": report["hold_slack_ns"] for report in corner_reports}
    figures |= {
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "route_drc": drc,
        "antenna_violations": antenna,
        "layout_drc": layout,
        "chip_density_rules": chip,
        "violations": drc + antenna + layout,
        "logic_area_um2": read_area(reports / "6_area.rpt"),
    }
    return figures
