# ------------------------------------------------------------------------------
# stress.py    Peak terminal voltages of MOS devices
# ------------------------------------------------------------------------------

import numpy as np

from manor.frequency import increasing

PAIRS = ("gs", "gd", "ds")


def peaks(t, nodes, devices, start=None, stop=None):
    """{device: {"gs": V, "gd": V, "ds": V}}, peak magnitudes over a time span.

    nodes maps a node name to its waveform on t, and devices maps a device
    name to its (drain, gate, source) node names. A node named "0" is ground.
    """
    t = np.asarray(t, dtype=float)
    names = sorted(nodes)
    t, *columns = increasing(t, *(nodes[name] for name in names))
    waveforms = dict(zip(names, columns))
    waveforms["0"] = np.zeros_like(t)
    for name, column in waveforms.items():
        if not np.all(np.isfinite(column)):
            raise ValueError(f"node {name}: NaN or infinite sample")

    inside = np.ones(t.size, dtype=bool)
    if start is not None:
        inside &= t >= start
    if stop is not None:
        inside &= t <= stop
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two samples in the span")

    result = {}
    for device, terminals in devices.items():
        try:
            drain, gate, source = (waveforms[node][inside] for node in terminals)
        except KeyError as missing:
            raise ValueError(f"device {device}: no waveform for node {missing}") from None
        result[device] = {
            "gs": float(np.max(np.abs(gate - source))),
            "gd": float(np.max(np.abs(gate - drain))),
            "ds": float(np.max(np.abs(drain - source))),
        }
    return result


def worst(result):
    """(device, pair, volts) of the largest peak in a peaks() result."""
    if not result:
        raise ValueError("no devices")
    return max(((device, pair, values[pair]) for device, values in result.items() for pair in PAIRS),
               key=lambda item: item[2])
