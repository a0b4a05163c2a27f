# ------------------------------------------------------------------------------
# trip.py    Trip swing, its error, tank load and hold-node settling
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from manor.amplitude import decisions, load_capacitance, ramp_bound, settling_pct, trip_level
from manor.waveform import read_wrdata

TARGET_V = 1.0
SOURCE_OHM = 100
DELAY = 75e-9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    vdd = float(os.environ["SIGNOFF_VDD"])
    data = read_wrdata(folder / "trip.txt")
    settings = read_wrdata(folder / "trip_settings.txt")[:, -1]
    if settings.size != 6:
        raise ValueError(f"trip_settings.txt holds {settings.size} values, expected 6")
    ratio, frequency, start, t1, t2, t3 = settings

    t, level, ref, above, pk, rep = (data[:, column] for column in range(6))
    sp, outp, sn, outn = (data[:, column] for column in range(6, 10))

    expected = TARGET_V * ratio
    # A trip outside the ramp is given as the ramp's end, a lower bound of its error
    found = decisions(t, ref, above, level, vdd, start, t1)
    outside = len({read for _, _, read in found}) == 1
    trip = ramp_bound(found) if outside else trip_level(found)
    print(f"trip_outside_ramp = {int(outside)}")
    print(f"resistor_ratio = {ratio:.4f}")
    print(f"trip_expected_v = {expected:.4f}")
    print(f"trip_swing_v = {trip:.4f}")
    print(f"trip_error_pct = {100 * abs(trip / expected - 1):.3f}")

    load = max(load_capacitance(t, source, node, SOURCE_OHM, frequency, t1 - 2e-9, t1) for source, node in
               ((sp, outp), (sn, outn)))
    print(f"tank_load_ff = {1e15 * load:.3f}")

    # The settling steps follow the ramp only in a run with settle = 1
    if t[-1] >= t3 * (1 - 1e-6):
        down = settling_pct(t, pk, rep, t1, DELAY, t2 - t1)
        up = settling_pct(t, pk, rep, t2, DELAY, t3 - t2)
        print(f"settle_down_pct = {down:.3f}")
        print(f"settle_up_pct = {up:.3f}")
        print(f"settle_pct = {max(down, up):.3f}")


if __name__ == "__main__":
    main()
