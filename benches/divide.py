#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# divide.py    Divide ratio and frequencies of the divide testbench
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from manor.frequency import zero_crossing_frequency
from manor.waveform import read_wrdata

CODES = (0, 63)
RATIO = 64
SETTLE = 4e-9


def rising_edges(t, v):
    """Interpolated times where v rises through zero."""
    index = np.nonzero((v[:-1] < 0) & (v[1:] >= 0))[0]
    return t[index] - v[index] * (t[index + 1] - t[index]) / (v[index + 1] - v[index])


def check_code(path):
    """Carrier edges between the first and last div64 edge, and the two frequencies."""
    data = read_wrdata(path)
    if data.shape[1] != 4:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected 4")
    keep = data[:, 0] >= SETTLE
    t, carrier, div64, supply = data[keep].T

    div64_edges = rising_edges(t, div64 - supply / 2)
    if div64_edges.size < 3:
        raise ValueError(f"{path}: {div64_edges.size} div64 edges after settling")
    carrier_edges = rising_edges(t, carrier)
    inside = (carrier_edges >= div64_edges[0]) & (carrier_edges < div64_edges[-1])
    periods = div64_edges.size - 1

    f_carrier = zero_crossing_frequency(t, carrier)
    f_div64 = periods / (div64_edges[-1] - div64_edges[0])
    return int(np.count_nonzero(inside)), periods, f_carrier, f_div64


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    errors = 0
    for code in CODES:
        path = os.path.join(folder, f"divide_code{code}.dat")
        try:
            count, periods, f_carrier, f_div64 = check_code(path)
        except ValueError as error:
            print(f"code {code}: {error}", file=sys.stderr)
            errors += 1
            continue

        # The window is aligned to div64, so a right chain misses 64 per period
        # by at most one carrier edge at either end.
        if abs(count - RATIO * periods) > 1:
            errors += 1
        print(f"ratio_code{code} = {count / periods:.3f}")
        print(f"f_carrier_code{code}_ghz = {f_carrier / 1e9:.4f}")
        print(f"f_div64_code{code}_mhz = {f_div64 / 1e6:.3f}")
    print(f"ratio_errors = {errors}")


if __name__ == "__main__":
    main()
