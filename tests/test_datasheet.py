# ------------------------------------------------------------------------------
# test_datasheet.py    Datasheet readers, tables and generator
# ------------------------------------------------------------------------------

import csv
import importlib.util
import json
import shutil

import gdstk
import pytest

from conftest import CASES, ROOT
from manor.calibration import COLUMNS as CAL_COLUMNS
from manor.datasheet import (MODEL_COLUMNS, cell_size, corner_rows, model_errors, read_columns,
                             read_figures, read_tune, read_values, read_varactor_cv, spec_rows,
                             tuning_curves)

SAMPLE = CASES / "datasheet"
CORNERS = ("typ", "slow", "fast")
CELL_BOXES = {"vco_core": (20.0, 30.0), "varactor": (40.0, 40.0), "cap_array": (100.0, 50.0)}


def load_tool():
    spec = importlib.util.spec_from_file_location("datasheet_tool", ROOT / "tools" / "datasheet.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def read_table(path):
    with open(path) as handle:
        return list(csv.DictReader(handle))


def value_rows(*rows):
    return [{"row": name, "where": where, "value": value, "unit": "", "netlist": "schematic"}
            for name, where, value in rows]


# ------------------------------------------------------------------------------
# Sample run folder
# ------------------------------------------------------------------------------

@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "signoff"
    spec = folder / "manor" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(SAMPLE / "values.csv", spec / "values.csv")
    for corner in CORNERS:
        for half in (0, 1):
            (spec / "tune" / f"{corner}_half_{half}").mkdir(parents=True)
            shutil.copy(SAMPLE / f"tune_half{half}.csv", spec / "tune" / f"{corner}_half_{half}" / "tune_table.csv")
        (spec / "cal" / corner).mkdir(parents=True)
        for name in ("cal_targets.csv", "model_table.csv", "model.params", "amp_table.csv"):
            shutil.copy(SAMPLE / name, spec / "cal" / corner / name)
        cv = folder / "varactor" / "spec" / "cell_varactor" / corner
        cv.mkdir(parents=True)
        shutil.copy(SAMPLE / "varactor_cv.dat", cv / "varactor_cv.dat")
        (spec / "noise" / corner).mkdir(parents=True)
        shutil.copy(SAMPLE / "noise_post.log", spec / "noise" / corner / "post.log")
    (spec / "power" / "typ").mkdir(parents=True)
    shutil.copy(SAMPLE / "power_run.log", spec / "power" / "typ" / "run.log")
    (spec / "flow" / "typ").mkdir(parents=True)
    shutil.copy(SAMPLE / "flow_command.log", spec / "flow" / "typ" / "command.log")

    # Drawn cells, one rectangle each
    rows = {"vco_core": "core_negative_conductance", "varactor": "varactor_slope", "cap_array": "array_carry_step"}
    for cell, (width, height) in CELL_BOXES.items():
        (folder / cell / "spec").mkdir(parents=True, exist_ok=True)
        (folder / cell / "spec" / "values.csv").write_text(
            f"row,where,value,unit,netlist\n{rows[cell]},fast,1.0,,layout\n")
        (folder / cell / "report.json").write_text(json.dumps({"figures": {f"{cell}.area_um2": width * height}}))
        library = gdstk.Library()
        library.new_cell("flat").add(gdstk.rectangle((0, 0), (width, height)))
        (folder / cell / "cells" / cell).mkdir(parents=True)
        library.write_gds(str(folder / cell / "cells" / cell / "flat.gds"))
    return folder


# ------------------------------------------------------------------------------
# Readers
# ------------------------------------------------------------------------------

def test_known_cal_targets():
    rows = read_columns(SAMPLE / "cal_targets.csv", CAL_COLUMNS)
    assert [row["target_ghz"] for row in rows] == [9.5, 9.9, 10.36, 10.6, 11.4, 11.8]
    assert rows[4]["f_landing_ghz"] == 11.42 and rows[4]["error_after_mhz"] == 20


@pytest.mark.parametrize("name, columns", [("cal_targets_garbled.csv", CAL_COLUMNS),
                                           ("cal_targets.csv", MODEL_COLUMNS),
                                           ("missing.csv", CAL_COLUMNS)])
def test_bad_table_fails(name, columns):
    with pytest.raises(ValueError):
        read_columns(SAMPLE / name, columns)


def test_short_row_fails(tmp_path):
    path = tmp_path / "short.csv"
    path.write_text("code,f_low_ghz,f_mid_ghz,f_high_ghz\n0,9.0,9.1\n")
    with pytest.raises(ValueError, match="3 fields"):
        read_columns(path, MODEL_COLUMNS)


def test_values_garbled(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\nband_low,typ half=0,9.1,GHz\n")
    with pytest.raises(ValueError, match="garbled"):
        read_values(path)
    path.write_text("row,where,value,unit,netlist\nband_low,typ half=0,nan,GHz,schematic\n")
    with pytest.raises(ValueError, match="not finite"):
        read_values(path)


def test_figures_alone_on_a_line():
    figures = read_figures(SAMPLE / "power_run.log")
    assert figures == {"total_mw": 18.5}


def test_spec_rows_include_first(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "locked.toml").write_text('[[spec]]\nname = "band_low"\nmax = 9.5\n')
    (tmp_path / "own.toml").write_text('include = "signoff/locked.toml"\n[[spec]]\nname = "stress"\nmax = 1.5\n')
    assert [row["name"] for row in spec_rows(tmp_path / "own.toml", tmp_path)] == ["band_low", "stress"]
    (tmp_path / "own.toml").write_text('include = "signoff/missing.toml"\n')
    with pytest.raises(ValueError, match="missing.toml"):
        spec_rows(tmp_path / "own.toml", tmp_path)


def test_varactor_cv(tmp_path):
    vt, positive, negative = read_varactor_cv(SAMPLE / "varactor_cv.dat")
    assert vt[-1] == pytest.approx(1.2) and positive[1] == 125 and negative[1] == 125.1
    path = tmp_path / "falling.dat"
    path.write_text("vt_v c_p_ff c_n_ff\n0 130 130\n0.5 120 120\n0.4 118 118\n")
    with pytest.raises(ValueError, match="rise"):
        read_varactor_cv(path)


# ------------------------------------------------------------------------------
# Worst at each corner
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_each_corner(order):
    values = value_rows(("kvco_max", "typ half=0", 200.0), ("kvco_max", "typ half=1", 290.0),
                        ("kvco_min", "typ half=0", 140.0), ("kvco_min", "typ half=1", 190.0),
                        ("kvco_max", "slow half=0", 195.0), ("kvco_min", "slow half=1", 185.0),
                        ("kvco_max_low", "fast vdd=1.08", 280.0))[::order]
    specs = [{"name": "kvco_max", "max": 350}, {"name": "kvco_min", "min": 50},
             {"name": "kvco_max_low", "max": 350, "stretch": True}]
    table = corner_rows(values, specs)
    assert [row["typ"] for row in table] == ["290", "140", ""]
    assert [row["slow"] for row in table] == ["195", "185", ""]
    assert [row["fast"] for row in table] == ["", "", "280"]
    assert [row["Limit"] for row in table] == ["at most 350", "at least 50", "at most 350 (stretch)"]


def test_row_without_figure_fails():
    with pytest.raises(ValueError, match="cal_code"):
        corner_rows(value_rows(("band_low", "typ", 9.1)), [{"name": "cal_code", "max": 1}])


# ------------------------------------------------------------------------------
# Tuning and model
# ------------------------------------------------------------------------------

def test_tune_curves(tmp_path):
    for half in (0, 1):
        (tmp_path / f"half{half}").mkdir()
        shutil.copy(SAMPLE / f"tune_half{half}.csv", tmp_path / f"half{half}" / "tune_table.csv")
    table, vdd = read_tune([tmp_path / "half0", tmp_path / "half1"])
    assert vdd == pytest.approx(1.2)
    codes, levels, gains = tuning_curves(table, vdd)
    assert list(codes) == [0, 1, 2, 3]
    # Codes 1 and 2 come from the first half, 1 MHz under the second's
    assert levels["mid"][1] == pytest.approx(9.1e9, abs=1)
    assert levels["low"][3] == pytest.approx(9.3e9 - 0.4 * 180e6, abs=1)
    assert levels["high"][0] == pytest.approx(9.0e9 + 0.4 * 150e6, abs=1)
    assert gains == pytest.approx([150e6, 160e6, 170e6, 180e6], rel=1e-9)

    errors = model_errors(read_columns(SAMPLE / "model_table.csv", MODEL_COLUMNS), table, vdd)
    assert [round(error[2], 6) for error in errors] == [0.2, -0.1, 0.3, 0.1]
    assert [round(error[1], 6) for error in errors] == [-0.4, -0.1, -0.1, -0.1]
    assert errors[3][3] == pytest.approx(0.05, abs=1e-6)


def test_model_codes_must_match(tmp_path):
    for half in (0, 1):
        (tmp_path / f"half{half}").mkdir()
        shutil.copy(SAMPLE / f"tune_half{half}.csv", tmp_path / f"half{half}" / "tune_table.csv")
    table, vdd = read_tune([tmp_path / "half0"])
    with pytest.raises(ValueError, match="codes"):
        model_errors(read_columns(SAMPLE / "model_table.csv", MODEL_COLUMNS), table, vdd)


# ------------------------------------------------------------------------------
# Area
# ------------------------------------------------------------------------------

def test_cell_size(run):
    assert cell_size(run / "varactor", "varactor") == pytest.approx((40.0, 40.0, 1600.0))
    (run / "varactor" / "report.json").write_text(json.dumps({"figures": {"varactor.area_um2": 3200.0}}))
    with pytest.raises(ValueError, match="does not give"):
        cell_size(run / "varactor", "varactor")
    (run / "varactor" / "report.json").write_text("{")
    with pytest.raises(ValueError, match="area_um2"):
        cell_size(run / "varactor", "varactor")


# ------------------------------------------------------------------------------
# Generator
# ------------------------------------------------------------------------------

def test_generator(run, tmp_path):
    out = tmp_path / "out"
    load_tool().main([str(run), "--out", str(out), "--name", "sample run"])

    for name in ("tuning", "kvco", "varactor_cv", "calibration", "model_error", "amplitude"):
        assert 0 < (out / f"{name}.png").stat().st_size <= 60_000

    electrical = {row["Parameter"]: row for row in read_table(out / "electrical.csv")}
    gain = electrical["Fine-tune gain at mid-rail, least over all codes"]
    assert (gain["typ"], gain["slow"], gain["fast"]) == ("140", "135", "130")
    assert electrical["Total power of every transistor block"]["slow"] == ""
    assert not any("Landing code" in name for name in electrical)

    calibration = read_table(out / "calibration.csv")
    assert len(calibration) == 18
    assert calibration[0]["Before (MHz)"] == "+1000" and calibration[4]["After (MHz)"] == "+20.0"
    assert calibration[3]["Before (MHz)"] == "-100" and calibration[3]["After (MHz)"] == "-10.0"
    agreement = read_table(out / "model_agreement.csv")
    assert agreement[0]["Worst at mid-rail (%)"] == "+0.300 (code 2)"
    assert agreement[0]["Worst at 0.2 V (%)"] == "-0.400 (code 0)"
    model = {row["Parameter"]: row for row in read_table(out / "model.csv")}
    assert model["inductance_h"]["typ"] == "0.25" and model["inductance_h"]["Unit"] == "nH"

    noise = {row["Parameter"]: row for row in read_table(out / "noise.csv")}
    assert noise["Tank Q"]["slow"] == "12.0" and noise["FM term at 1 MHz from the noise on vt"]["fast"] == "-120.0"

    assert read_table(out / "power.csv") == [{"Block": "every transistor block", "Power (mW)": "18.50",
                                              "Source": "schematic"}]
    area = read_table(out / "area.csv")
    assert [row["Area (um2)"] for row in area] == ["600", "1600", "5000", "7200"]
    logic = {row["Parameter"]: row["Figure"] for row in read_table(out / "logic.csv")}
    assert logic["Area of the routed logic"] == "4322" and logic["Hold slack, slow and fast, 5% derate"] == "0.08"
    assert "sample run" in (out / "source.rst").read_text()


def test_noise_figure_missing_fails(run, tmp_path):
    log = run / "manor/spec/noise/typ/post.log"
    log.write_text(log.read_text().replace("fm_dbc", "fm"))
    with pytest.raises(SystemExit, match="fm_dbc"):
        load_tool().main([str(run), "--out", str(tmp_path / "out"), "--only", "noise"])


@pytest.mark.parametrize("group, removed", [("calibration", "manor/spec/cal/slow"),
                                            ("amplitude", "manor/spec/cal/fast/amp_table.csv"),
                                            ("logic", "manor/spec/flow"),
                                            ("varactor", "varactor/spec/cell_varactor/fast")])
def test_missing_run_fails(run, tmp_path, group, removed):
    path = run / removed
    path.unlink() if path.is_file() else shutil.rmtree(path)
    tool = load_tool()
    with pytest.raises(SystemExit, match=removed.split("/")[-1]):
        tool.main([str(run), "--out", str(tmp_path / "out"), "--only", group])
    tool.main([str(run), "--out", str(tmp_path / "out"), "--only", "electrical,tuning,power,area"])
    assert (tmp_path / "out" / "electrical.csv").exists()


def test_garbled_params_fail(run, tmp_path):
    shutil.copy(SAMPLE / "model_garbled.params", run / "manor/spec/cal/typ/model.params")
    with pytest.raises(SystemExit, match="model.params"):
        load_tool().main([str(run), "--out", str(tmp_path / "out"), "--only", "calibration"])


def test_cal_error_must_match_frequency(run, tmp_path):
    path = run / "manor/spec/cal/slow/cal_targets.csv"
    path.write_text(path.read_text().replace("11.42,900,20", "11.42,900,2"))
    with pytest.raises(SystemExit, match="error_after_mhz"):
        load_tool().main([str(run), "--out", str(tmp_path / "out"), "--only", "calibration"])


def test_garbled_cal_fails(run, tmp_path):
    shutil.copy(SAMPLE / "cal_targets_garbled.csv", run / "manor/spec/cal/fast/cal_targets.csv")
    with pytest.raises(SystemExit, match="not a number"):
        load_tool().main([str(run), "--out", str(tmp_path / "out"), "--only", "calibration"])
