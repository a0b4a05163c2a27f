# ------------------------------------------------------------------------------
# test_rules.py    Tests of the latch-up and wide-metal scripts
# ------------------------------------------------------------------------------

import subprocess
import sys

import gdstk
import pytest

from manor.rules import (ACTIV, METALS, NWELL, PSD, SPACING_RULES, latchup, main, top_cells,
                         wide_spacing)

RULES = {rule.name: rule for rule in SPACING_RULES}


def rectangle(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def tie(cell, x, y):
    """A 1 um substrate tie with its lower left corner at (x, y)."""
    rectangle(cell, ACTIV, x, y, x + 1, y + 1)
    rectangle(cell, PSD, x - 0.2, y - 0.2, x + 1.2, y + 1.2)


def pair(layer, width, gap, run, narrow=0.2):
    """A wide line of the given width and a narrow line beside it, facing over the run."""
    cell = gdstk.Cell("pair")
    rectangle(cell, METALS[layer], 0, 0, run + 20, width)
    rectangle(cell, METALS[layer], 10, width + gap, 10 + run, width + gap + narrow)
    return cell


# LU.b known answers
def test_n_plus_near_a_tie_passes():
    cell = gdstk.Cell("near")
    rectangle(cell, ACTIV, 0, 0, 2, 2)
    tie(cell, 17, 0)
    assert latchup(cell) == []


def test_n_plus_far_from_a_tie_fails():
    cell = gdstk.Cell("far")
    rectangle(cell, ACTIV, 0, 0, 2, 2)
    tie(cell, 23, 0)
    found = latchup(cell)
    assert len(found) == 1
    assert found[0].rule == "LU.b"


def test_every_part_of_a_strip_counts():
    # The strip's near end is 1 um from the tie and its far end 33 um away
    cell = gdstk.Cell("strip")
    rectangle(cell, ACTIV, 0, 0, 30, 1)
    tie(cell, -2, 0)
    found = latchup(cell)
    assert len(found) == 1
    (x0, _), (x1, _) = found[0].box
    assert x0 == pytest.approx(19.0, abs=0.05)
    assert x1 == pytest.approx(30.0, abs=1e-3)


def test_n_plus_inside_a_well_is_no_case():
    cell = gdstk.Cell("ntap")
    rectangle(cell, ACTIV, 0, 0, 2, 2)
    rectangle(cell, NWELL, -1, -1, 3, 3)
    tie(cell, 60, 0)
    assert latchup(cell) == []


def test_a_tie_inside_a_well_does_not_count():
    cell = gdstk.Cell("welltie")
    rectangle(cell, ACTIV, 0, 0, 2, 2)
    tie(cell, 6, 0)
    rectangle(cell, NWELL, 5, -1, 8, 3)
    assert len(latchup(cell)) == 1


# Wide-metal spacing known answers
@pytest.mark.parametrize("layer, rule, width, gap, run, fails", [
    ("Metal1", "M1.e", 0.5, 0.20, 2.0, True),
    ("Metal1", "M1.e", 0.5, 0.23, 2.0, False),
    ("Metal1", "M1.e", 0.5, 0.20, 0.8, False),
    ("Metal1", "M1.e", 0.3, 0.20, 2.0, False),
    ("Metal2", "M2.e", 0.5, 0.22, 2.0, True),
    ("Metal2", "M2.e", 0.5, 0.25, 2.0, False),
    ("Metal5", "M5.e", 0.4, 0.22, 2.0, True),
    ("Metal1", "M1.f", 12.0, 0.5, 12.0, True),
    ("Metal1", "M1.f", 12.0, 0.65, 12.0, False),
    ("Metal3", "M3.f", 12.0, 0.5, 9.0, False),
    ("TopMetal2", "TM2.bR", 6.0, 4.0, 60.0, True),
    ("TopMetal2", "TM2.bR", 6.0, 5.5, 60.0, False),
    ("TopMetal2", "TM2.bR", 6.0, 4.0, 40.0, False),
    ("TopMetal2", "TM2.bR", 4.9, 4.0, 60.0, False),
])
def test_wide_spacing(layer, rule, width, gap, run, fails):
    narrow = 2.0 if layer == "TopMetal2" else 0.2
    found = wide_spacing(pair(layer, width, gap, run, narrow), RULES[rule])
    assert bool(found) == fails, found
    if fails:
        (x0, y0), (x1, y1) = found[0].box
        assert x1 - x0 == pytest.approx(run, abs=0.01)
        assert y1 - y0 == pytest.approx(gap, abs=0.01)


def test_gap_on_the_other_side_also_counts():
    # The narrow line below the wide one, the other order of the pair
    cell = gdstk.Cell("below")
    rectangle(cell, METALS["Metal1"], 0, 0, 22, 0.5)
    rectangle(cell, METALS["Metal1"], 10, -0.4, 12, -0.2)
    assert len(wide_spacing(cell, RULES["M1.e"])) == 1


def test_end_of_a_line_has_no_run():
    cell = gdstk.Cell("end")
    rectangle(cell, METALS["Metal1"], 0, 0, 22, 0.5)
    rectangle(cell, METALS["Metal1"], 10, 0.7, 10.2, 5)
    assert wide_spacing(cell, RULES["M1.e"]) == []


# Files and the command line
def write(tmp_path, cell, name="cell.gds"):
    library = gdstk.Library()
    library.add(cell)
    path = tmp_path / name
    library.write_gds(str(path))
    return path


def test_command_counts_violations(tmp_path, capsys):
    bad = write(tmp_path, pair("Metal1", 0.5, 0.2, 2.0), "bad.gds")
    assert main([str(bad)]) == 1
    assert "rule_violations = 1" in capsys.readouterr().out


def test_command_passes_a_clean_cell(tmp_path, capsys):
    good = write(tmp_path, pair("Metal1", 0.5, 0.25, 2.0), "good.gds")
    assert main([str(good)]) == 0
    assert "rule_violations = 0" in capsys.readouterr().out


def test_missing_file_fails(tmp_path):
    with pytest.raises(ValueError):
        top_cells(tmp_path / "absent.gds")
    assert main([str(tmp_path / "absent.gds")]) == 2
    assert main([]) == 2


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58 this is not a stream file")
    assert main([str(path)]) == 2


def test_module_runs_as_a_command(tmp_path):
    good = write(tmp_path, pair("Metal2", 0.5, 0.3, 2.0))
    result = subprocess.run([sys.executable, "-m", "manor.rules", str(good)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
