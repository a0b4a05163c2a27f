# ------------------------------------------------------------------------------
# test_cosim.py    manor_logic through d_cosim in ngspice
# ------------------------------------------------------------------------------

import math
import re
import subprocess
import time

import numpy as np
import pytest

from conftest import CASES, ROOT, require_tool, run_ngspice
from manor.frequency import rising_crossings, zero_crossing_frequency
from manor.waveform import read_wrdata

VDD = 1.2
SIGNALS = ["ref", "div64", "en", "gate", "park", "done"] + [f"band{k}" for k in range(6)] + \
          [f"amp{k}" for k in range(5)]
SOURCES = ["manor_logic_cosim.sv", "manor_logic.sv", "manor_cal.sv", "manor_amp.sv"]


def build_image(directory):
    require_tool("iverilog")
    image = directory / "manor_logic.vvp"
    command = ["iverilog", "-g2012", "-Wall", "-s", "manor_logic_cosim", "-o", str(image),
               *(str(ROOT / "rtl" / name) for name in SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "warning" not in (result.stdout + result.stderr).lower(), result.stderr
    return image


def prepare(directory, target, amplitude=False):
    image = build_image(directory)
    subckt = (ROOT / "rtl" / "manor_logic_cosim.spice").read_text()
    assert '"$ROOT/build/rtl/manor_logic.vvp"' in subckt
    (directory / "manor_logic_cosim.spice").write_text(
        subckt.replace("$ROOT/build/rtl/manor_logic.vvp", str(image)))

    # Target bits as DC sources
    deck = (CASES / "cosim_decisions.sp").read_text()
    for k in range(11):
        level = "{vdd}" if (target >> k) & 1 else "0"
        deck, found = re.subn(rf"^vt{k} +target{k} +0 +\S+$", f"vt{k} target{k} 0 {level}",
                              deck, flags=re.M)
        assert found == 1
    if amplitude:
        deck, found = re.subn(r"^\.param amplitude = 0 stop = 700n$", ".param amplitude = 1 stop = 3000n",
                              deck, flags=re.M)
        assert found == 1
    (directory / "cosim_decisions.sp").write_text(deck)
    return directory / "cosim_decisions.sp"


def edges(t, v, rising=True):
    sign = 1 if rising else -1
    return rising_crossings(t, sign * (v - VDD / 2))


def band_at(t, levels, when):
    index = np.searchsorted(t, when)
    return sum(int(levels[f"band{k}"][index] > VDD / 2) << k for k in range(6))


def amp_at(t, levels, when):
    index = np.searchsorted(t, when)
    return sum(int(levels[f"amp{k}"][index] > VDD / 2) << k for k in range(5))


@pytest.mark.parametrize("target", [1036, 1300])
def test_first_decisions(tmp_path, target):
    deck = prepare(tmp_path, target)
    start = time.monotonic()
    run_ngspice(deck, tmp_path, timeout=300)
    elapsed = time.monotonic() - start
    print(f"ngspice run {elapsed:.1f} s")

    data = read_wrdata(tmp_path / "cosim_decisions.txt")
    t = data[:, 0]
    levels = {name: data[:, 2 * i + 1] for i, name in enumerate(SIGNALS)}
    assert t[-1] == pytest.approx(700e-9, rel=1e-3)

    # Reset state until the first decision
    en_rise = edges(t, levels["en"])[0]
    assert 9e-9 < en_rise < 11e-9
    assert band_at(t, levels, 2e-9) == 32
    assert np.all(levels["park"][t > 2e-9] > 0.9 * VDD)
    assert np.all(levels["done"][t > 2e-9] < 0.1 * VDD)

    # Windows of 4 reference cycles
    gate_rise = edges(t, levels["gate"])
    gate_fall = edges(t, levels["gate"], rising=False)
    assert len(gate_rise) >= 2 and len(gate_fall) >= 2
    ref_period = 1 / zero_crossing_frequency(t, levels["ref"] - VDD / 2)
    assert ref_period == pytest.approx(25e-9, rel=1e-3)
    for rise, fall in zip(gate_rise, gate_fall):
        assert fall - rise == pytest.approx(4 * ref_period, abs=0.2e-9)

    # Each decision agrees with floor or ceil of the div64 count in its window
    div64_hz = zero_crossing_frequency(t, levels["div64"] - VDD / 2)
    code = 32
    for window, bit in enumerate((5, 4)):
        rise, fall = gate_rise[window], gate_fall[window]
        assert band_at(t, levels, rise + 1e-9) == code
        ideal = div64_hz * (fall - rise)
        kept_allowed = (math.floor(ideal) << 6) <= target
        cleared_allowed = (math.ceil(ideal) << 6) > target
        assert kept_allowed != cleared_allowed, "target too close to the count for a fixed answer"
        expected = (code if kept_allowed else code & ~(1 << bit)) | (1 << (bit - 1))
        decided = band_at(t, levels, fall + 4 * ref_period)
        assert decided == expected, f"window {window}: band {decided}, expected {expected}"
        code = expected

    # Two decisions well inside the whole-circuit run
    later = t[t > 2e-9]
    codes = np.array([band_at(t, levels, x) for x in later])
    changes = later[1:][np.diff(codes) != 0]
    assert len(changes) == 2
    assert changes[1] - en_rise < 640e-9

    # amp_en is low, so the tail DAC holds 16 throughout
    assert all(amp_at(t, levels, x) == 16 for x in later[::50])


def test_amplitude_search(tmp_path):
    """Test-mode band search, then the amplitude search with the comparator below the target."""
    deck = prepare(tmp_path, 1036, amplitude=True)
    run_ngspice(deck, tmp_path, timeout=300)
    data = read_wrdata(tmp_path / "cosim_decisions.txt")
    t = data[:, 0]
    levels = {name: data[:, 2 * i + 1] for i, name in enumerate(SIGNALS)}
    assert t[-1] == pytest.approx(3000e-9, rel=1e-3)

    # Every decision reads below, so the codes climb to the top and stay
    later = t > 2e-9
    codes = np.array([amp_at(t, levels, x) for x in t[later]])
    visited = [int(codes[0])] + [int(code) for code in codes[1:][np.diff(codes) != 0]]
    assert visited == [16, 24, 28, 30, 31]

    # done rises after the last decision and park falls with it
    done_rise = edges(t, levels["done"])
    assert len(done_rise) == 1
    last_change = t[later][1:][np.diff(codes) != 0][-1]
    assert done_rise[0] > last_change + 100e-9
    assert levels["park"][np.searchsorted(t, done_rise[0] + 1e-9)] < 0.1 * VDD
    assert levels["park"][np.searchsorted(t, done_rise[0] - 1e-9)] > 0.9 * VDD
