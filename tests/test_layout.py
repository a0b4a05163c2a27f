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

CENTRE = {(3, 3), (3, 4), (4, 3), (4, 4)}


def image(place):
    return 7 - place[0], 7 - place[1]


def place_of(placed, bit):
    return next(place for place, found in placed.items() if found == bit)


def test_every_position_holds_one_unit():
    placed = draw.bank_map(COUNTS)
    assert len(placed) == 64
    assert Counter(placed.values()) == Counter({**COUNTS, "dummy": 1})


def test_large_bits_fill_their_columns():
    placed = draw.bank_map(COUNTS)
    columns = [{placed[(row, column)] for row in range(8)} for column in (0, 1, 2, 5, 6, 7)]
    assert columns == [{5}, {5}, {4}, {4}, {5}, {5}]


def test_every_bit_centres_on_the_block():
    placed = draw.bank_map(COUNTS)
    for bit in (1, 2, 3, 4, 5):
        units = [place for place, found in placed.items() if found == bit]
        assert sum(row for row, _ in units) / len(units) == 3.5
        assert sum(column for _, column in units) / len(units) == 3.5


def test_bit_0_and_the_dummy_share_a_central_pair():
    placed = draw.bank_map(COUNTS)
    assert place_of(placed, 0) in CENTRE
    assert place_of(placed, "dummy") == image(place_of(placed, 0))


def test_map_has_no_symmetry_fault():
    assert draw.symmetry_faults(draw.bank_map(COUNTS)) == []


def test_last_column_map_fails_symmetry():
    # Bit 5 in the four outer columns, bit 4 in the next two: mirror-symmetric
    # between the blocks, but off centre within one
    placed = {(row, column): bit for column, bit in enumerate([5, 5, 5, 5, 4, 4, 3])
              for row in range(8)}
    placed.update({(row, 7): bit for row, bit in enumerate([2, 2, 2, 2, 0, 1, 1, "dummy"])})
    faults = draw.symmetry_faults(placed)
    assert any("bit 5 at (0, 0)" in fault for fault in faults)
    assert any(fault.startswith("0 at (4, 7)") for fault in faults)


@pytest.mark.parametrize("first, second", [((0, 1), (0, 2)), ((7, 5), (7, 6))])
def test_swapped_units_are_found(first, second):
    placed = dict(draw.bank_map(COUNTS))
    placed[first], placed[second] = placed[second], placed[first]
    faults = draw.symmetry_faults(placed)
    assert len(faults) == 4
    assert any(f"at {first}" in fault for fault in faults)
    assert any(f"at {image(second)}" in fault for fault in faults)


def test_bit_0_off_the_centre_is_found():
    placed = dict(draw.bank_map(COUNTS))
    zero = place_of(placed, 0)
    above = (zero[0] + 1, zero[1])
    placed[zero], placed[above] = placed[above], 0
    assert any(fault.startswith(f"0 at {above}") for fault in draw.symmetry_faults(placed))


def test_bit_0_beside_the_dummy_is_found():
    placed = dict(draw.bank_map(COUNTS))
    zero, dummy = place_of(placed, 0), place_of(placed, "dummy")
    beside = (dummy[0], zero[1])
    placed[zero], placed[beside] = placed[beside], 0
    assert beside in CENTRE
    assert any(fault.startswith(f"0 at {beside}") for fault in draw.symmetry_faults(placed))


def test_wrong_counts_fail():
    with pytest.raises(SystemExit):
        draw.bank_map({**COUNTS, 4: 15, 3: 9})


def test_groups_follow_each_run_down_a_column():
    column = [2, 2, 0, 1, 1, 1, 5, 5]
    placed = {(row, 0): bit for row, bit in enumerate(column)}
    placed.update({(row, other): 5 for row in range(8) for other in range(1, 8)})
    runs = [group for group in draw.groups(placed) if group[1] == 0]
    assert runs == [(2, 0, 0, 1), (0, 0, 2, 2), (1, 0, 3, 5), (5, 0, 6, 7)]


# ------------------------------------------------------------------------------
# Bank exits and links
# ------------------------------------------------------------------------------

def test_every_group_has_its_exit():
    placed = draw.bank_map(COUNTS)
    ways = Counter(draw.exit_of(group) for group in draw.groups(placed))
    assert ways == Counter({"bottom": 4, "top": 2, "link": 8, "stub": 1, "tie": 1})


def test_links_join_every_bit():
    assert draw.link_faults(draw.bank_map(COUNTS)) == []


def test_large_bit_off_its_bus_edge_is_found():
    placed = dict(draw.bank_map(COUNTS))
    placed[(0, 0)] = 4
    faults = draw.link_faults(placed)
    assert "bit 4 in column 0, rows 0 to 0, has no exit" in faults
    assert "bit 5 in column 0, rows 1 to 7, has no exit" in faults


def test_large_bit_on_its_bus_edge_exits():
    # The planted fault: bit 4 at the top of column 0 still reaches bit 4's bus
    assert draw.exit_of((4, 0, 7, 7)) == "top"
    assert draw.exit_of((5, 0, 0, 6)) == "bottom"
    assert draw.exit_of((5, 0, 1, 7)) is None


def test_link_on_another_bit_is_found():
    placed = dict(draw.bank_map(COUNTS))
    placed[(1, 3)], placed[(0, 3)] = placed[(0, 3)], placed[(1, 3)]
    faults = draw.link_faults(placed)
    assert "the bit 3 link ends on (0, 3), which holds 2" in faults


def test_bit_left_in_pieces_is_found(monkeypatch):
    placed = draw.bank_map(COUNTS)
    climb = next(link for link in draw.LINKS if link[0] == 3 and link[2][0] != link[3][0])
    monkeypatch.setattr(draw, "LINKS", tuple(link for link in draw.LINKS if link != climb))
    assert draw.link_faults(placed) == ["bit 3 stays in 2 pieces"]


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
