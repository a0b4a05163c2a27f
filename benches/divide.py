#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# divide.py    Divide ratio and frequencies of the divide testbench
# ------------------------------------------------------------------------------

import os
import sys

import numpy as np

from manor.frequency import amplitude, increasing, rising_crossings, trapezoidal_frequency
from manor.waveform import read_wrdata

CODES = (0, 63)
RATIO = 64
SETTLE = 4e-9


def read_code(path):
    """t, carrier, div64, supply and buffer output after settling."""
    data = read_wrdata(path)
    if data.shape[1] != 5:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected 5")
    t, carrier, div64, supply, output = increasing(*data.T)
    keep = t >= SETTLE
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{path}: ends before {SETTLE * 1e9:g} ns")
    return t[keep], carrier[keep], div64[keep], supply[keep], output[keep]


def divide_count(t, carrier, div64, supply):
    """Carrier edges between the first and last div64 edge, div64 periods and frequency."""
    div64_edges = rising_crossings(t, div64 - supply / 2)
    if div64_edges.size < 3:
        raise ValueError(f"{div64_edges.size} div64 edges after settling")
    carrier_edges = rising_crossings(t, carrier)
    inside = (carrier_edges >= div64_edges[0]) & (carrier_edges < div64_edges[-1])
    periods = div64_edges.size - 1
    f_div64 = periods / (div64_edges[-1] - div64_edges[0])
    return int(np.count_nonzero(inside)), periods, f_div64


def check_code(code, folder):
    """Figures of one code and whether it divides by 64.

    A carrier that can be read is reported even when div64 fails, so its own
    row is judged on its own.
    """
    path = os.path.join(folder, f"divide_code{code}.dat")
    figures = {}
    try:
        t, carrier, div64, supply, output = read_code(path)
        figures[f"f_carrier_code{code}_ghz"] = trapezoidal_frequency(t, carrier) / 1e9
        figures[f"carrier_out_code{code}_v"] = amplitude(t, output)
        count, periods, f_div64 = divide_count(t, carrier, div64, supply)
    except ValueError as error:
        print(f"code {code}: {error}", file=sys.stderr)
        return figures, False

    # f_div64 is the run's own, so it is 1/64 of the carrier as the run reads
    # it, before the trapezoidal mapping (0.19 % at 12 GHz).
    figures[f"ratio_code{code}"] = count / periods
    figures[f"f_div64_code{code}_mhz"] = f_div64 / 1e6

    # The window is aligned to div64, so a right chain misses 64 per period
    # by at most one carrier edge at either end.
    return figures, abs(count - RATIO * periods) <= 1


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    errors = 0
    for code in CODES:
        figures, divides = check_code(code, folder)
        errors += not divides
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    print(f"ratio_errors = {errors}")


if __name__ == "__main__":
    main()
