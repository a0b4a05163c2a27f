# ------------------------------------------------------------------------------
# tune_top.py    Gain and reach at the two top codes
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from manor.tuning import figures, read_runs, supply_from_levels, tune_table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = read_runs(folder, (62, 63))
    result = figures(tune_table(rows), supply_from_levels(rows))
    for name in ("f_high_ghz", "kvco_max_mhz_v", "reach_steps", "swing_v"):
        print(f"{name} = {result[name]:.4f}")


if __name__ == "__main__":
    main()
