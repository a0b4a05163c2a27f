# ------------------------------------------------------------------------------
# steps.py    Fine reach across the major carries
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from manor.carry import carry_codes
from manor.tuning import figures, read_runs, supply_from_levels, tune_table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = read_runs(folder, carry_codes())
    print(f"reach_steps = {figures(tune_table(rows), supply_from_levels(rows))['reach_steps']:.4f}")


if __name__ == "__main__":
    main()
