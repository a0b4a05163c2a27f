# ------------------------------------------------------------------------------
# tune.py    Frequency table and figures of one tune half
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from manor.carry import carry_excess_pct
from manor.tuning import figures, frequency_at, read_runs, supply_from_levels, tune_table

HALVES = {0: range(0, 33), 1: range(31, 64)}
CARRIES = {0: (8, 16, 24, 32), 1: (32, 40, 48, 56)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    half = int(float(os.environ["SIGNOFF_HALF"]))
    rows = read_runs(folder, HALVES[half])
    with open(folder / "tune_table.csv", "w") as handle:
        handle.write("code,vtune_v,f_hz,swing_v\n")
        for code, level, frequency, swing in rows:
            handle.write(f"{code},{level:.4f},{frequency:.6e},{swing:.4f}\n")

    table, vdd = tune_table(rows), supply_from_levels(rows)
    for name, value in figures(table, vdd).items():
        print(f"{name} = {value:.4f}")
    middle = {code: frequency_at(table, code, vdd / 2) for code in table}
    print(f"carry_excess_pct = {carry_excess_pct(middle, CARRIES[half]):.3f}")


if __name__ == "__main__":
    main()
