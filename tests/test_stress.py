# ------------------------------------------------------------------------------
# test_stress.py    Peak terminal voltages from synthetic waveforms
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from manor.stress import peaks, worst

T = np.linspace(0, 1e-9, 2001)
ANGLE = 2 * np.pi * 10e9 * T


def switch_nodes(centre=1.2, swing=0.4, gate=0.0):
    """Drain and source swinging in antiphase about centre, gate held."""
    return {"xp": centre + swing * np.sin(ANGLE), "xn": centre - swing * np.sin(ANGLE),
            "gate": np.full_like(T, gate)}


def test_off_switch_known_answer():
    result = peaks(T, switch_nodes(), {"switch": ("xp", "gate", "xn")})["switch"]
    assert result["gs"] == pytest.approx(1.6, abs=1e-4)
    assert result["gd"] == pytest.approx(1.6, abs=1e-4)
    assert result["ds"] == pytest.approx(0.8, abs=1e-4)


def test_raised_gate_lowers_both_gate_peaks():
    result = peaks(T, switch_nodes(gate=0.45), {"switch": ("xp", "gate", "xn")})["switch"]
    assert result["gs"] == pytest.approx(1.15, abs=1e-4)
    assert result["ds"] == pytest.approx(0.8, abs=1e-4)


def test_ground_node_and_source_side():
    # drain at 0.3 V, gate at 1.0 V, source on ground: vgs 1.0, vgd 0.7, vds 0.3
    nodes = {"d": np.full_like(T, 0.3), "g": np.full_like(T, 1.0)}
    result = peaks(T, nodes, {"tail": ("d", "g", "0")})["tail"]
    assert (result["gs"], result["gd"], result["ds"]) == pytest.approx((1.0, 0.7, 0.3), abs=1e-9)


def test_worst_picks_the_largest_in_either_order():
    nodes = {**switch_nodes(), "d": np.full_like(T, 0.3), "g": np.full_like(T, 1.7)}
    for devices in ({"switch": ("xp", "gate", "xn"), "tail": ("d", "g", "0")},
                    {"tail": ("d", "g", "0"), "switch": ("xp", "gate", "xn")}):
        device, pair, value = worst(peaks(T, nodes, devices))
        assert (device, pair) == ("tail", "gs") and value == pytest.approx(1.7)


def test_span_limits_the_peak():
    nodes = {"d": np.where(T < 0.5e-9, 2.0, 1.0), "g": np.zeros_like(T)}
    result = peaks(T, nodes, {"m": ("d", "g", "0")}, start=0.6e-9)["m"]
    assert result["ds"] == pytest.approx(1.0)


def test_missing_or_garbled_input_fails():
    nodes = switch_nodes()
    with pytest.raises(ValueError):
        peaks(T, nodes, {"switch": ("xp", "gate", "missing")})
    nodes["xn"] = nodes["xn"].copy()
    nodes["xn"][7] = np.nan
    with pytest.raises(ValueError):
        peaks(T, nodes, {"switch": ("xp", "gate", "xn")})
    with pytest.raises(ValueError):
        peaks(T, switch_nodes(), {"switch": ("xp", "gate", "xn")}, start=2e-9)
    with pytest.raises(ValueError):
        worst({})
