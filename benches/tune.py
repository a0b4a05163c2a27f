# ------------------------------------------------------------------------------
# tune.py    Frequency table and figures of one tune half
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from manor.tuning import figures, read_runs, supply_from_levels, tune_table

HALVES = {0: range(0, 33), 1: range(31, 64)}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    half = int(float(os.environ["SIGNOFF_HALF"]))
    rows = read_runs(folder, HALVES[half])
    with open(folder / "tune_table.csv", "w") as handle:
        handle.write("code,vtune_v,f_hz,swing_v\n")
        for code, level, frequency, swing in rows:
            handle.write(f"{code},{level:.4f},{frequency:.6e},{swing:.4f}\n")

    for name, value in figures(tune_table(rows), supply_from_levels(rows)).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
