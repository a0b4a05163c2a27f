#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py    Results table for the README from a signoff run
# ------------------------------------------------------------------------------
"""Print the README's results table from a signoff run's spec/values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def main(run_folder, run_name):
    rows = []
    for name in ("signoff/manor.limits.toml", "signoff/manor.toml"):
        rows += tomllib.loads((ROOT / name).read_text()).get("spec", [])
    values = {}
    with open(Path(run_folder) / "spec/values.csv") as handle:
        for row in csv.DictReader(handle):
            values.setdefault(row["row"], []).append(row)

    print("| Row | Limit | Figure | Corner | Source | Run |")
    print("|---|---|---|---|---|---|")
    for spec in rows:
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
        source = "model" if name.startswith(("cal_", "model_")) else worst["netlist"]
        print(f"| {name} | {limit} | {float(worst['value']):.4g} {unit} | {worst['where']} | {source} | {run_name} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: results.py RUN_FOLDER RUN_NAME")
    main(sys.argv[1], sys.argv[2])
