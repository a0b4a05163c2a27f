#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# results.py    Results table for the README from a signoff run
# ------------------------------------------------------------------------------
"""Print the README's results table from the spec/values.csv of each configuration's run."""

import csv
import functools
import sys
from pathlib import Path

from manor.datasheet import holds_drawn_core, spec_rows

ROOT = Path(__file__).resolve().parents[1]

# What signoff's netlist column means here. A configuration of kind analog
# holds one drawn cell alone ("layout"). signoff writes "schematic" for a run
# in which any block is a schematic, so a row whose bench folders all hold
# the extraction of the three drawn cells is called "extracted core". The
# command benches judge the model and the logic rather than a netlist.
SOURCES = {"configured": "extracted core", "layout": "extracted", "schematic": "schematic"}
BENCH_SOURCES = {"cal": "model fitted on the extracted core", "logic": "RTL with the model",
                 "flow": "routed logic"}
# The rows of the benches that simulate no corner (no_corners in
# signoff/manor.toml), for which signoff's "where" column says typ.
ROW_CORNERS = {"logic_bench": "none", "logic_reset": "none", "logic_route": "none",
               "logic_setup": "worst of slow and fast", "logic_hold": "worst of slow and fast"}
drawn_core = functools.cache(holds_drawn_core)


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
        for spec in spec_rows(config, ROOT):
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
            bench = spec["figure"].split(".")[0]
            source = SOURCES.get(worst["netlist"], worst["netlist"])
            if bench in BENCH_SOURCES:
                source = BENCH_SOURCES[bench]
            elif worst["netlist"] == "schematic" and drawn_core(run / "spec" / bench):
                source = "extracted core"
            where = ROW_CORNERS.get(name, worst["where"])
            print(f"| {name} | {limit} | {float(worst['value']):.4g} {unit} | {where} | {source} | {run_name} |")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit("usage: results.py SIGNOFF_FOLDER RUN_NAME")
    main(sys.argv[1], sys.argv[2])
