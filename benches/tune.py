# ------------------------------------------------------------------------------
# tune.py    Frequency table and figures of the tune testbench
# ------------------------------------------------------------------------------

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, "python")
from manor.frequency import amplitude, zero_crossing_frequency  # noqa: E402
from manor.tuning import figures, measure_windows, tune_table  # noqa: E402
from manor.waveform import read_wrdata  # noqa: E402


def code_rows(path, code):
    data = read_wrdata(path)
    if data.shape[1] != 4:
        raise ValueError(f"{path}: expected t, vdiff, vts, win")
    t, vdiff, vts, gate = data.T
    rows = []
    for start, stop in measure_windows(t, gate):
        inside = (t >= start) & (t <= stop)
        level = float(np.median(vts[inside]))
        rows.append((code, level, zero_crossing_frequency(t, vdiff, start, stop),
                     amplitude(t, vdiff, start, stop)))
    if len(rows) != 5:
        raise ValueError(f"{path}: {len(rows)} measure windows, expected 5")
    return rows


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    files = {}
    for path in folder.glob("tune_code*.dat"):
        match = re.fullmatch(r"tune_code(\d+)\.dat", path.name)
        if match:
            files[int(match.group(1))] = path
    if not files:
        raise SystemExit(f"no tune_code*.dat in {folder}")

    rows = [row for code in sorted(files) for row in code_rows(files[code], code)]
    with open(folder / "tune_table.csv", "w") as handle:
        handle.write("code,vtune_v,f_hz,swing_v\n")
        for code, level, frequency, swing in rows:
            handle.write(f"{code},{level:.4f},{frequency:.6e},{swing:.4f}\n")

    # The middle of the five levels is mid-rail
    levels = sorted({round(level, 4) for _, level, _, _ in rows})
    if len(levels) != 5:
        raise SystemExit(f"expected 5 tune levels, found {levels}")
    vdd = 2 * levels[2]

    for name, value in figures(tune_table(rows), vdd).items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    main()
