#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py    Results table for the README from a signoff run
# ------------------------------------------------------------------------------
"""Print the README's results table from the spec/values.csv of each configuration's run."""

import csv
import functools
import re
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# What signoff's netlist column means here. A configuration of kind analog
# holds one drawn cell alone ("layout"). signoff writes "schematic" for a run
# in which any block is a schematic, so a row whose bench folders all hold
# the extraction of the three drawn cells is called "extracted core".
SOURCES = {"configured": "extracted core", "layout": "extracted", "schematic": "schematic"}
DRAWN = ("vco_core", "varactor", "cap_array")


@functools.cache
def holds_drawn_core(run_folder, bench):
    """Whether every run of a bench simulated the drawn cells' extraction."""
    cells = sorted((Path(run_folder) / "spec" / bench).glob("*/cells.spice"))
    if not cells:
        return False
    for path in cells:
        found = set(re.findall(r"^\* (\w+), extracted by ", path.read_text(), re.M))
        if not set(DRAWN) <= found:
            return False
    return True


def rows_of(config):
    """The [[spec]] rows of a configuration and of the files it includes, locked ones first."""
    text = tomllib.loads(config.read_text())
    rows = []
    included = text.get("include", [])
    for name in [included] if isinstance(included, str) else included:
        rows += rows_of(ROOT / name)
    return rows + text.get("spec", [])


def main(signoff_folder, run_name):
    print("| Row | Limit | Figure | Corner | Source | Run |")
    print("|---|---|---|---|---|---|")
    configs = sorted(ROOT.glob("signoff/*.toml"), key=lambda path: path.stem != "manor")
    for config in configs:
        if config.name.endswith(".limits.toml"):
            continue
        values = {}
        run = Path(signoff_folder) / config.stem
        with open(run / "spec/values.csv") as handle:
            for row in csv.DictReader(handle):
                values.setdefault(row["row"], []).append(row)
        for spec in rows_of(config):
            name, unit = spec["name"], spec.get("unit", "")
            limit = (f"at most {spec['max']}" if "max" in spec else f"at least {spec['min']}") + f" {unit}"
            if spec.get("stretch"):
                limit += " (stretch)"
            found = values.get(name)
            if not found:
                print(f"| {name} | {limit} | not measured | | | {run_name} |")
                continue
            pick = max if "max" in spec else min
            worst = pick(found, key=lambda row: float(row["value"]))
            source = SOURCES.get(worst["netlist"], worst["netlist"])
            if worst["netlist"] == "schematic" and holds_drawn_core(run, spec["figure"].split(".")[0]):
                source = "extracted core"
            print(f"| {name} | {limit} | {float(worst['value']):.4g} {unit} | {worst['where']} | {source} | {run_name} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: results.py SIGNOFF_FOLDER RUN_NAME")
    main(sys.argv[1], sys.argv[2])
