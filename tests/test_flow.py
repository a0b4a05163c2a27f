# ------------------------------------------------------------------------------
# test_flow.py    Slack, violations and area from flow reports
# ------------------------------------------------------------------------------

import shutil

import pytest

from manor.flow import flow_figures, klayout_drc, read_area, read_corner, route_drc_count, worst_slacks

LAYOUT = {
    "flow_corner_slow.rpt": "reports/6_corner_slow.rpt",
    "flow_corner_fast.rpt": "reports/6_corner_fast.rpt",
    "flow_route_drc.rpt":   "reports/5_route_drc.rpt",
    "flow_area.rpt":        "reports/6_area.rpt",
    "flow_route.log":       "logs/5_2_route.log",
}
DRC_PLACE = "reports/6_drc.lyrdb"

# Rules of the kit's KLayout deck as its report database describes them: one
# block rule and two that are judged on the whole chip
DRC_RULES = {
    "M1.b":       "Min. Metal1 space or notch = 0.18",
    "M2.j/k":     "Global Metal2 density [%] = 35.00 .. 60.00",
    "AFil.g2/g3": "Activ coverage ratio for any 800 x 800 µm² chip area [%] = 25.00 .. 65.00",
}


def drc_database(items, truncated=False):
    """A KLayout report database of manor_cal with one item for each rule named in items.

    truncated cuts it off after the categories, as a run stopped while writing.
    """
    categories = "".join(f"  <category>\n   <name>{name}</name>\n   <description>{text}</description>\n"
                         "   <categories>\n   </categories>\n  </category>\n"
                         for name, text in DRC_RULES.items())
    head = ('<?xml version="1.0" encoding="utf-8"?>\n<report-database>\n'
            " <description>design rules: sg13g2_minimal | layout cell: manor_cal</description>\n"
            f" <top-cell>manor_cal</top-cell>\n <categories>\n{categories} </categories>\n")
    if truncated:
        return head + " <cell"
    listed = "".join(f"  <item>\n   <category>'{name}'</category>\n   <cell>manor_cal</cell>\n"
                     "   <values>\n    <value>polygon: (0,0;0,246.465;246.465,246.465;246.465,0)</value>\n"
                     "   </values>\n  </item>\n" for name in items)
    return (head + " <cells>\n  <cell>\n   <name>manor_cal</name>\n  </cell>\n </cells>\n"
            f" <items>\n{listed} </items>\n</report-database>\n")


@pytest.fixture
def run(cases, tmp_path):
    """An ORFS report and log folder made of the typed excerpts and a DRC database."""
    for case, place in LAYOUT.items():
        (tmp_path / place).parent.mkdir(exist_ok=True)
        shutil.copy(cases / case, tmp_path / place)
    (tmp_path / DRC_PLACE).write_text(drc_database(["M2.j/k", "M1.b", "AFil.g2/g3"]))
    return tmp_path


def test_known_corner(cases):
    report = read_corner(cases / "flow_corner_fast.rpt")
    assert report == {"corner": "fast", "setup_slack_ns": 3.7, "hold_slack_ns": -0.042}


def test_worst_in_both_orders(cases):
    slow = read_corner(cases / "flow_corner_slow.rpt")
    fast = read_corner(cases / "flow_corner_fast.rpt")
    assert worst_slacks([slow, fast]) == (1.25, -0.042)
    assert worst_slacks([fast, slow]) == (1.25, -0.042)


def test_route_drc_count(cases, tmp_path):
    assert route_drc_count(cases / "flow_route_drc.rpt") == 2
    clean = tmp_path / "5_route_drc.rpt"
    clean.write_text("")
    assert route_drc_count(clean) == 0


def test_known_figures(run):
    figures = flow_figures(run / "reports", run / "logs")
    assert figures["setup_slack_ns"] == 1.25
    assert figures["hold_slack_ns"] == -0.042
    assert figures["route_drc"] == 2
    assert figures["antenna_violations"] == 0
    assert figures["layout_drc"] == 1
    assert figures["chip_density_rules"] == 2
    assert figures["violations"] == 3
    assert figures["logic_area_um2"] == pytest.approx(16440.28)


@pytest.mark.parametrize("place", [*LAYOUT.values(), DRC_PLACE])
def test_missing_report_fails(run, place):
    (run / place).unlink()
    with pytest.raises(ValueError, match="cannot read"):
        flow_figures(run / "reports", run / "logs")


def test_garbled_slack_fails(cases):
    with pytest.raises(ValueError, match="not a number"):
        read_corner(cases / "flow_corner_garbled.rpt")


def test_no_constrained_path_fails(cases):
    with pytest.raises(ValueError, match="no constrained path"):
        read_corner(cases / "flow_corner_no_path.rpt")


def test_wrong_corner_fails(run):
    shutil.copy(run / "reports/6_corner_fast.rpt", run / "reports/6_corner_slow.rpt")
    with pytest.raises(ValueError, match="is for corner fast"):
        flow_figures(run / "reports", run / "logs")


def test_log_and_report_disagree_fails(run):
    (run / "reports/5_route_drc.rpt").write_text("")
    with pytest.raises(ValueError, match="route log ends with 2"):
        flow_figures(run / "reports", run / "logs")


def test_garbled_drc_line_fails(run, tmp_path):
    (run / "reports/5_route_drc.rpt").write_text("2 violations\n")
    with pytest.raises(ValueError, match="unreadable"):
        route_drc_count(run / "reports/5_route_drc.rpt")


def test_chip_density_rules_apart(tmp_path):
    database = tmp_path / "6_drc.lyrdb"
    database.write_text(drc_database(["M2.j/k", "M1.b", "AFil.g2/g3"]))
    assert klayout_drc(database) == (1, 2)


def test_truncated_drc_database_fails(tmp_path):
    database = tmp_path / "6_drc.lyrdb"
    database.write_text(drc_database(["M1.b"], truncated=True))
    with pytest.raises(ValueError, match="not a report database"):
        klayout_drc(database)


def test_zero_area_fails(tmp_path):
    (tmp_path / "6_area.rpt").write_text("design_area_um2 0.00\n")
    with pytest.raises(ValueError, match="design area 0"):
        read_area(tmp_path / "6_area.rpt")
