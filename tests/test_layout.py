# ------------------------------------------------------------------------------
# test_layout.py    Bank placement, schematic reading and extraction parsing
# ------------------------------------------------------------------------------

import importlib.util
from collections import Counter

import pytest

from conftest import ROOT


def load(name):
    spec = importlib.util.spec_from_file_location(f"layout_{name}", ROOT / "layout" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


draw = load("draw")
extract = load("extract")
COUNTS = {0: 1, 1: 2, 2: 4, 3: 8, 4: 16, 5: 32}


# ------------------------------------------------------------------------------
# Common-centroid map
# ------------------------------------------------------------------------------

def test_every_position_holds_one_unit():
    placed = draw.centroid_map(COUNTS)
    assert len(placed) == 64
    assert Counter(placed.values()) == Counter({**COUNTS, "dummy": 1})


def test_bits_are_mirrored_through_the_centre():
    placed = draw.centroid_map(COUNTS)
    for (row, column), bit in placed.items():
        mirror = placed[(7 - row, 7 - column)]
        if bit in (0, "dummy"):
            assert {bit, mirror} == {0, "dummy"}
        else:
            assert mirror == bit, (row, column)


def test_lsb_and_dummy_sit_at_the_centre():
    placed = draw.centroid_map(COUNTS)
    centre = {(3, 3), (3, 4), (4, 3), (4, 4)}
    assert {position for position, bit in placed.items() if bit in (0, "dummy", 1)} == centre


# ------------------------------------------------------------------------------
# Schematic reading
# ------------------------------------------------------------------------------

def test_sizes_in_microns():
    assert draw.number("2.9u") * 1e6 == pytest.approx(2.9)
    assert draw.number("64u") * 1e6 == pytest.approx(64.0)
    assert draw.number("0.13u") * 1e6 == pytest.approx(0.13)
    assert draw.number("5meg") == pytest.approx(5e6)


def test_garbled_size_fails():
    with pytest.raises(ValueError):
        draw.number("2.9um x")


def test_tail_rows_keep_even_fingers():
    assert draw.tail_rows(70, 1.38, 26.0) == 5
    assert draw.tail_rows(10, 0.88, 26.0) == 1
    assert draw.tail_rows(6, 10.0, 1.0) == 3


def test_missing_subcircuit_fails(tmp_path, monkeypatch):
    (tmp_path / "spice").mkdir()
    (tmp_path / "spice" / "nothing.spice").write_text("* empty\n.subckt other a b\nR1 a b 1k\n.ends\n")
    monkeypatch.setattr(draw, "ROOT", tmp_path)
    with pytest.raises(ValueError):
        draw.instances("nothing")


# ------------------------------------------------------------------------------
# Extraction parsing
# ------------------------------------------------------------------------------

def test_capacitance_units():
    assert extract.farads("0.84807f") == pytest.approx(0.84807e-15)
    assert extract.farads("2.5p") == pytest.approx(2.5e-12)
    assert extract.farads("3e-15") == pytest.approx(3e-15)


def test_garbled_capacitance_fails():
    with pytest.raises(ValueError):
        extract.farads("f0.8")


def test_swapped_gates_name_the_same_varicap():
    instances = [("XV1", ["gp1", "vt", "gn1", "vss"], "sg13_hv_svaricap"),
                 ("XV2", ["gp2", "vt", "gn2", "vss"], "sg13_hv_svaricap")]
    devices = [(["gn2", "vt", "gp2", "vss"], "sg13_hv_svaricap", {"w": "9.74u", "l": "0.5u", "Nx": "2"}),
               (["gp1", "vt", "gn1", "vss"], "sg13_hv_svaricap", {"w": "9.74u", "l": "0.5u", "Nx": "2"})]
    labels = {"gp1", "gn1", "gp2", "gn2", "vt", "vss"}
    lines = extract.named_devices(devices, instances, labels)
    assert lines == ["XV2 gp2 vt gn2 vss sg13_hv_svaricap w=9.74u l=0.5u Nx=2",
                     "XV1 gp1 vt gn1 vss sg13_hv_svaricap w=9.74u l=0.5u Nx=2"]


def test_unlabelled_net_fails():
    devices = [(["gp1", "$4", "vss"], "rhigh", {"w": "0.5u", "l": "1.58u"})]
    with pytest.raises(SystemExit):
        extract.named_devices(devices, [("XRP1", ["gp1", "vss", "vss"], "rhigh")], {"gp1", "vss"})
