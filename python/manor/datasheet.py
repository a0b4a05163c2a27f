# ------------------------------------------------------------------------------
# datasheet.py    Readers and tables of the datasheet
# ------------------------------------------------------------------------------

import csv
import json
import re
import tomllib
from pathlib import Path

import numpy as np

from manor.calibration import MODEL_COLUMNS
from manor.files import number, read_text
from manor.tuning import frequency_at, kvco, supply_from_levels, tune_table

CORNERS = ("typ", "slow", "fast")
DRAWN = ("vco_core", "varactor", "cap_array")

VALUE_COLUMNS = ("row", "where", "value", "unit", "netlist")
TUNE_COLUMNS = ("code", "vtune_v", "f_hz", "swing_v")
CV_COLUMNS = ("vt_v", "c_p_ff", "c_n_ff")

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def read_columns(path, columns, separator=","):
    """Rows of a table with exactly these columns, each a dict of floats."""
    lines = [(index, line) for index, line in enumerate(read_text(path).splitlines(), start=1)
             if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty")
    header = lines[0][1].split(separator) if separator else lines[0][1].split()
    if [name.strip() for name in header] != list(columns):
        raise ValueError(f"{path}: columns {lines[0][1].strip()!r}, expected {','.join(columns)}")

    rows = []
    for index, line in lines[1:]:
        fields = line.split(separator) if separator else line.split()
        if len(fields) != len(columns):
            raise ValueError(f"{path}:{index}: {len(fields)} fields, expected {len(columns)}")
        rows.append({name: number(field.strip(), f"{path}:{index}") for name, field in zip(columns, fields)})
    if not rows:
        raise ValueError(f"{path}: no rows")
    return rows


def read_values(path):
    """Rows of signoff's spec/values.csv, with the value as a float."""
    text = read_text(path)
    reader = csv.DictReader(text.splitlines())
    if tuple(reader.fieldnames or ()) != VALUE_COLUMNS:
        raise ValueError(f"{path}: columns {reader.fieldnames}, expected {','.join(VALUE_COLUMNS)}")
    rows = []
    for index, row in enumerate(reader, start=2):
        if None in row or None in row.values() or not row["row"] or not row["where"]:
            raise ValueError(f"{path}:{index}: garbled row")
        rows.append(dict(row, value=number(row["value"], f"{path}:{index}")))
    return rows


def read_figures(*logs):
    """Figures printed as 'name = number' alone on a line, from one or more logs."""
    figures = {}
    for log in logs:
        for name, value in re.findall(rf"(?m)^\s*(\w+)\s*=\s*({NUMBER})\s*$", read_text(log)):
            figures[name] = number(value, f"{log}: {name}")
    return figures


def read_varactor_cv(path):
    """vt and the capacitance of each side (fF) from a C-V sweep, vt rising."""
    rows = read_columns(path, CV_COLUMNS, separator=None)
    vt = np.array([row["vt_v"] for row in rows])
    if len(rows) < 3 or np.any(np.diff(vt) <= 0):
        raise ValueError(f"{path}: vt must rise over at least three points")
    return vt, np.array([row["c_p_ff"] for row in rows]), np.array([row["c_n_ff"] for row in rows])


# ------------------------------------------------------------------------------
# Rows and corners
# ------------------------------------------------------------------------------

def spec_rows(config, root):
    """The [[spec]] rows of a configuration and of the files it includes, included ones first.

    An include is a path from the project's root, as signoff reads it.
    """
    text = tomllib.loads(read_text(config))
    rows = []
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += spec_rows(Path(root) / name, root)
    return rows + text.get("spec", [])


def worst(rows, largest):
    """The row with the largest value, or the smallest."""
    if not rows:
        raise ValueError("no figure to pick from")
    return (max if largest else min)(rows, key=lambda row: row["value"])


def limit_text(spec):
    text = f"at most {spec['max']:g}" if "max" in spec else f"at least {spec['min']:g}"
    return text + " (stretch)" if spec.get("stretch") else text


def corner_of(where):
    """The corner that a values.csv 'where' names first (slow temp=85 is slow)."""
    return where.split()[0]


def corner_rows(values, specs, corners=CORNERS, source=lambda spec, row: row["netlist"]):
    """One table row a spec row: limit, the worst figure at each corner and its source.

    A corner where the row is not judged is left empty. A row without any
    figure fails, since the table would otherwise read as met.
    """
    table = []
    for spec in specs:
        found = [row for row in values if row["row"] == spec["name"]]
        if not found:
            raise ValueError(f"row {spec['name']} has no figure")
        largest = "max" in spec
        entry = {"Parameter": spec.get("about", spec["name"]), "Limit": limit_text(spec),
                 "Unit": spec.get("unit", "")}
        for corner in corners:
            here = [row for row in found if corner_of(row["where"]) == corner]
            entry[corner] = f"{worst(here, largest)['value']:.4g}" if here else ""
        entry["Source"] = source(spec, worst(found, largest))
        table.append(entry)
    return table


def holds_drawn_core(bench_folder):
    """Whether every run of a bench simulated the extraction of the three drawn cells."""
    cells = sorted(Path(bench_folder).glob("*/cells.spice"))
    if not cells:
        return False
    for path in cells:
        found = set(re.findall(r"^\* (\w+), extracted by ", path.read_text(), re.M))
        if not set(DRAWN) <= found:
            return False
    return True


# ------------------------------------------------------------------------------
# Tuning and model
# ------------------------------------------------------------------------------

def read_tune(folders):
    """Tune table and vdd of one corner from the tune_table.csv of each half.

    The halves overlap by a few codes, and such a code is taken from the
    first folder that holds it.
    """
    rows, seen = [], set()
    for folder in folders:
        found = read_columns(Path(folder) / "tune_table.csv", TUNE_COLUMNS)
        codes = {row["code"] for row in found}
        rows += [tuple(row[name] for name in TUNE_COLUMNS) for row in found if row["code"] not in seen]
        seen |= codes
    return tune_table(rows), supply_from_levels(rows)


def tuning_curves(table, vdd, margin=0.2, delta=0.05):
    """Codes, f (Hz) at margin, mid-rail and vdd - margin, and KVCO (Hz/V) at mid-rail."""
    codes = sorted(table)
    mid = vdd / 2
    levels = {name: np.array([frequency_at(table, code, level) for code in codes])
              for name, level in (("low", margin), ("mid", mid), ("high", vdd - margin))}
    gains = np.array([kvco(table, code, mid, delta) for code in codes])
    return np.array(codes), levels, gains


def model_errors(model_rows, table, vdd, margin=0.2):
    """(code, error at margin, mid-rail, vdd - margin in %) of the model against a tune table."""
    model = {int(row["code"]): row for row in model_rows}
    if sorted(model) != sorted(table):
        missing = sorted(set(table) ^ set(model))
        raise ValueError(f"model and tune table differ in codes {missing[:8]}")
    errors = []
    for code in sorted(table):
        row = model[code]
        errors.append((code, *(100 * (row[column] * 1e9 / frequency_at(table, code, level) - 1)
                               for column, level in (("f_low_ghz", margin), ("f_mid_ghz", vdd / 2),
                                                     ("f_high_ghz", vdd - margin)))))
    return errors


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def cell_size(config_folder, cell):
    """(width, height, area) in um of a drawn cell from its analog configuration's run.

    The area is signoff's CELL.area_um2 figure, and the width and height are
    the bounding box of the GDS that the run checked. They must agree.
    """
    import gdstk

    report = Path(config_folder) / "report.json"
    try:
        area = float(json.loads(read_text(report))["figures"][f"{cell}.area_um2"])
    except (KeyError, TypeError, json.JSONDecodeError):
        raise ValueError(f"{report}: no figure {cell}.area_um2") from None
    gds = Path(config_folder) / "cells" / cell / "flat.gds"
    if not gds.is_file():
        raise ValueError(f"{gds}: missing")
    tops = gdstk.read_gds(str(gds)).top_level()
    if len(tops) != 1 or tops[0].bounding_box() is None:
        raise ValueError(f"{gds}: expected one top cell with shapes")
    (left, bottom), (right, top) = tops[0].bounding_box()
    width, height = right - left, top - bottom
    if abs(width * height / area - 1) > 0.01:
        raise ValueError(f"{gds}: box {width:.2f} by {height:.2f} um does not give {cell}.area_um2 = {area}")
    return width, height, area
