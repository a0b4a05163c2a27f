# ------------------------------------------------------------------------------
# waveform.py    Reader for ngspice wrdata files
# ------------------------------------------------------------------------------

import numpy as np

from manor.files import read_text


def read_wrdata(path):
    """Return the columns of an ngspice wrdata file as a 2-D array (rows are points).

    ngspice writes a scale and value pair for every vector, so `wrdata f a b` from a
    transient gives the columns t, a, t, b. A complex vector (.ac) gives its scale,
    real and imaginary parts, so `wrdata f v(x)` gives f, re, im. With
    `set wr_singlescale` the scale appears once, in the first column.
    Blank lines (ngspice puts them between sweep segments) are skipped.
    """
    lines = read_text(path).splitlines()

    rows = []
    for number, line in enumerate(lines, start=1):
        tokens = line.split()
        if not tokens:
            continue
        try:
            rows.append([float(token) for token in tokens])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: non-numeric token") from error
        if len(rows[-1]) != len(rows[0]):
            raise ValueError(f"{path}:{number}: {len(rows[-1])} columns, "
                             f"expected {len(rows[0])}")

    if not rows:
        raise ValueError(f"{path}: no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: NaN or infinite value")
    return data
