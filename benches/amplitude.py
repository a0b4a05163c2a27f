# ------------------------------------------------------------------------------
# amplitude.py    First two amplitude decisions against the measured swing
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from manor.amplitude import judge_search, search_steps, threshold_ratio, value_at
from manor.frequency import amplitude
from manor.waveform import read_wrdata

TARGET_V = 1.0

# A swing within 2 % of the target may read either way, the error budget of
# the detector and comparator (the trip bench holds their trip to it).
BAND = 0.02

# The swing is read over the last 2 ns before each evaluation, about 20
# periods of the carrier.
SPAN = 2e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    data = read_wrdata(folder / "amplitude.txt")
    settings = read_wrdata(folder / "amplitude_settings.txt")[:, -1]
    if settings.size != 3:
        raise ValueError(f"amplitude_settings.txt holds {settings.size} values, expected 3")
    code, sheet, typical_sheet = settings
    if typical_sheet != 260:
        raise ValueError(f"typical sheet {typical_sheet} in the deck, 260 expected")

    t, swing, ref, above, pk, rep = (data[:, column] for column in range(6))
    lines = [data[:, column] for column in range(6, 11)]
    start = data[:, 12]

    target = TARGET_V * threshold_ratio(sheet, temp)
    started = t[start > vdd / 2]
    if not started.size:
        raise ValueError("the search was never started")
    steps = search_steps(t, ref, lines, vdd, started[0])
    swings = [amplitude(t, swing, when - SPAN, when) for when, _, _ in steps[:2]]
    reads = [value_at(t, above, when + 12.4e-9)[0] > vdd / 2 for when, _, _ in steps[:2]]
    errors, notes = judge_search(steps, swings, reads, target, BAND)
    for note in notes:
        print(f"# {note}")

    print(f"band_code = {int(code)}")
    print(f"target_v = {target:.4f}")
    for number, (value, (_, before, after)) in enumerate(zip(swings, steps), start=1):
        print(f"swing{number}_v = {value:.4f}")
        print(f"code{number}_after = {after}")
    print(f"errors = {errors}")


if __name__ == "__main__":
    main()
