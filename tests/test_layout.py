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
# Bank placement
# ------------------------------------------------------------------------------

def test_every_position_holds_one_unit():
    placed = draw.column_map(COUNTS)
    assert len(placed) == 64
    assert Counter(placed.values()) == Counter({**COUNTS, "dummy": 1})


def test_large_bits_fill_columns_from_the_outer_edge():
    placed = draw.column_map(COUNTS)
    columns = [{placed[(row, column)] for row in range(8)} for column in range(7)]
    assert columns == [{5}, {5}, {5}, {5}, {4}, {4}, {3}]


def test_large_bits_centre_on_the_middle_row():
    placed = draw.column_map(COUNTS)
    for bit in (3, 4, 5):
        rows = [row for (row, _), found in placed.items() if found == bit]
        assert sum(rows) / len(rows) == 3.5


def test_every_group_reaches_the_lower_edge_or_the_inner_side():
    found = draw.groups(draw.column_map(COUNTS))
    assert {(bit, column) for bit, column, first, _ in found if first > 0} == {(0, 7), (1, 7), ("dummy", 7)}
    assert len([group for group in found if group[0] == 5]) == 4


def test_groups_follow_each_run_down_a_column():
    column = [2, 2, 0, 1, 1, 1, 5, 5]
    placed = {(row, 0): bit for row, bit in enumerate(column)}
    placed.update({(row, other): 5 for row in range(8) for other in range(1, 8)})
    runs = [group for group in draw.groups(placed) if group[1] == 0]
    assert runs == [(2, 0, 0, 1), (0, 0, 2, 2), (1, 0, 3, 5), (5, 0, 6, 7)]


def test_partial_column_fails():
    with pytest.raises(SystemExit):
        draw.column_map({**COUNTS, 4: 12, 3: 12})


def test_small_bit_missing_from_the_inner_column_fails():
    with pytest.raises(SystemExit):
        draw.column_map({6: 1, 1: 2, 2: 4, 3: 8, 4: 16, 5: 32})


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
