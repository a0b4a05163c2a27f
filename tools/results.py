#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py    Results table for the README from a signoff run
# ------------------------------------------------------------------------------
"""Print the README's results table from the spec/values.csv of each configuration's run."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# What signoff's netlist column means here: in signoff/manor.toml the drawn
# core is extracted and the other blocks are schematics, and a configuration
# of kind analog holds one drawn cell alone.
SOURCES = {"configured": "extracted core", "layout": "extracted", "schematic": "schematic"}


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
        with open(Path(signoff_folder) / config.stem / "spec/values.csv") as handle:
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
            print(f"| {name} | {limit} | {float(worst['value']):.4g} {unit} | {worst['where']} | {source} | {run_name} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: results.py SIGNOFF_FOLDER RUN_NAME")
    main(sys.argv[1], sys.argv[2])
