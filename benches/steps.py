# ------------------------------------------------------------------------------
# steps.py    Fine reach and carry step at the major carries
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from manor.carry import carry_codes, carry_excess_pct
from manor.tuning import figures, frequency_at, read_runs, supply_from_levels, tune_table


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    rows = read_runs(folder, carry_codes())
    table = tune_table(rows)
    vdd = supply_from_levels(rows)
    middle = {code: frequency_at(table, code, vdd / 2) for code in table}
    print(f"reach_steps = {figures(table, vdd)['reach_steps']:.4f}")
    print(f"carry_excess_pct = {carry_excess_pct(middle):.3f}")


if __name__ == "__main__":
    main()
