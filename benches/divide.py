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
NEXT_RATIO = 2
SETTLE = 4e-9


def read_code(path):
    """t, carrier, div64, supply, buffer output and next divider output after settling."""
    data = read_wrdata(path)
    if data.shape[1] != 6:
        raise ValueError(f"{path}: {data.shape[1]} columns, expected 6")
    t, *columns = increasing(*data.T)
    keep = t >= SETTLE
    if np.count_nonzero(keep) < 2:
        raise ValueError(f"{path}: ends before {SETTLE * 1e9:g} ns")
    return (t[keep], *(column[keep] for column in columns))


def edge_count(t, carrier, divided, name):
    """Carrier edges between the first and last rising edge of divided, its periods and frequency."""
    edges = rising_crossings(t, divided)
    if edges.size < 3:
        raise ValueError(f"{edges.size} {name} edges after settling")
    carrier_edges = rising_crossings(t, carrier)
    inside = (carrier_edges >= edges[0]) & (carrier_edges < edges[-1])
    periods = edges.size - 1
    return int(np.count_nonzero(inside)), periods, periods / (edges[-1] - edges[0])


def check_code(code, folder):
    """Figures of one code, whether div64 divides by 64 and whether the next divider divides by 2.

    A carrier that can be read is reported even when a divided output fails,
    so each row is judged on its own.
    """
    path = os.path.join(folder, f"divide_code{code}.dat")
    figures = {}
    try:
        t, carrier, div64, supply, output, following = read_code(path)
        figures[f"f_carrier_code{code}_ghz"] = trapezoidal_frequency(t, carrier) / 1e9
        figures[f"carrier_out_code{code}_v"] = amplitude(t, output)
    except ValueError as error:
        print(f"code {code}: {error}", file=sys.stderr)
        return figures, False, False

    # The window is aligned to the divided output, so a right divider misses
    # its ratio per period by at most one carrier edge at either end.
    divides = False
    try:
        count, periods, f_div64 = edge_count(t, carrier, div64 - supply / 2, "div64")
        # f_div64 is the run's own, so it is 1/64 of the carrier as the run
        # reads it, before the trapezoidal mapping (0.19 % at 12 GHz).
        figures[f"ratio_code{code}"] = count / periods
        figures[f"f_div64_code{code}_mhz"] = f_div64 / 1e6
        divides = abs(count - RATIO * periods) <= 1
    except ValueError as error:
        print(f"code {code}: {error}", file=sys.stderr)

    next_divides = False
    try:
        count, periods, _ = edge_count(t, carrier, following, "next divider")
        figures[f"next_ratio_code{code}"] = count / periods
        next_divides = abs(count - NEXT_RATIO * periods) <= 1
    except ValueError as error:
        print(f"code {code}: {error}", file=sys.stderr)
    return figures, divides, next_divides


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    errors = 0
    next_errors = 0
    for code in CODES:
        figures, divides, next_divides = check_code(code, folder)
        errors += not divides
        next_errors += not next_divides
        for name, value in figures.items():
            print(f"{name} = {value:.4f}")
    print(f"ratio_errors = {errors}")
    print(f"next_ratio_errors = {next_errors}")


if __name__ == "__main__":
    main()
