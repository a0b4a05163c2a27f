# ------------------------------------------------------------------------------
# startup.py    Enable-to-90 % start-up time
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, "python")
from manor.frequency import rising_crossings  # noqa: E402
from manor.waveform import read_wrdata  # noqa: E402


def envelope(t, v):
    """Peak |v| of every half cycle, at the time of the peak."""
    sign = np.signbit(v)
    edges = np.flatnonzero(sign[1:] != sign[:-1]) + 1
    times, peaks = [], []
    for start, stop in zip(edges[:-1], edges[1:]):
        index = start + np.argmax(np.abs(v[start:stop]))
        times.append(t[index])
        peaks.append(abs(v[index]))
    return np.array(times), np.array(peaks)


def settle_time(times, peaks, final, fraction=0.9):
    """First time after which the envelope stays at or above fraction x final."""
    low = np.flatnonzero(peaks < fraction * final)
    if low.size == 0:
        return times[0]
    if low[-1] + 1 >= times.size:
        raise ValueError("envelope never settles above the threshold")
    return times[low[-1] + 1]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "startup.dat")
    if data.shape[1] != 3:
        raise SystemExit("startup.dat: expected t, vdiff, en")
    t, vdiff, enable = data.T

    # en's 50 % point
    vdd = enable.max()
    crossings = rising_crossings(t, enable - vdd / 2)
    if crossings.size != 1:
        raise SystemExit(f"en crosses mid-rail {crossings.size} times, expected once")
    t_enable = crossings[0]

    times, peaks = envelope(t, vdiff)
    tail = times >= times[-1] - 5e-9
    final = np.mean(peaks[tail])
    if final < 0.05:
        raise SystemExit(f"no oscillation, final amplitude {final:.3g} V")
    after = times > t_enable
    t90 = settle_time(times[after], peaks[after], final)
    print(f"final_amplitude_v = {final:.4f}")
    print(f"t90_ns = {(t90 - t_enable) * 1e9:.3f}")


if __name__ == "__main__":
    main()
