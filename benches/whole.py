#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# whole.py    Errors of the whole-circuit run
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from manor.decisions import judge, window_drift
from manor.waveform import read_wrdata

folder = Path(os.environ.get("SIGNOFF_DIR", "."))
vdd = float(os.environ["SIGNOFF_VDD"])
data = read_wrdata(folder / "whole.txt")
settings = read_wrdata(folder / "whole_settings.txt")
target, test = int(round(settings[0, 1])), bool(round(settings[1, 1]))

t, carrier, gate, div64 = data[:, 0], data[:, 1], data[:, 2], data[:, 3]
band = data[:, 4:10]
errors, notes = judge(t, carrier, gate, div64, band, target, test=test, vdd=vdd)
for note in notes:
    print(f"# {note}")
print(f"errors = {errors}")

# Carrier at each window's opening against its close, which shows a band
# still settling when the window opens
try:
    drift = window_drift(t, carrier, gate, vdd / 2)
except ValueError as error:
    print(f"# window drift not measured: {error}")
else:
    for number, (start, stop, ppm) in enumerate(drift, start=1):
        print(f"window{number}_drift_ppm = {ppm:.1f}")
