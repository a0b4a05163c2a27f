# ------------------------------------------------------------------------------
# test_logic.py    Figures read from testbench logs
# ------------------------------------------------------------------------------

import pytest

from manor.logic import (IcarusError, compile_testbench, compiler_complaints, failure_count, read_figure,
                         run_testbench)


def log(cases, name):
    return (cases / name).read_text()


def test_known_count(cases):
    text = log(cases, "logic_known.log")
    assert failure_count(text, "failures") == 3
    assert read_figure(text, "checks") == 121


def test_missing_line_fails(cases):
    with pytest.raises(ValueError, match="no 'failures"):
        failure_count(log(cases, "logic_missing.log"), "failures")


def test_garbled_line_fails(cases):
    with pytest.raises(ValueError, match="unreadable"):
        failure_count(log(cases, "logic_garbled.log"), "failures")


def test_count_below_fail_lines_fails(cases):
    with pytest.raises(ValueError, match="1 FAIL lines"):
        failure_count(log(cases, "logic_uncounted.log"), "unknown_outputs")


def test_repeated_line_fails():
    with pytest.raises(ValueError, match="2 times"):
        read_figure("failures = 0\nfailures = 0\n", "failures")


def test_compiler_complaints():
    text = ("rtl/manor_cal.sv:88: warning: Port 3 (target) of manor_cal expects 11 bits, got 10.\n"
            "benches/logic_tb.sv:20: sorry: constant selects are not supported\n"
            "compiled 3 files\n")
    assert len(compiler_complaints(text)) == 2
    assert compiler_complaints("compiled 3 files\n") == []


# ------------------------------------------------------------------------------
# Icarus runs
# ------------------------------------------------------------------------------

def test_clean_testbench_runs(cases, tmp_path):
    image = tmp_path / "clean.vvp"
    compile_testbench([cases / "icarus_clean.sv"], image, log=tmp_path / "build.log")
    assert (tmp_path / "build.log").exists()
    assert read_figure(run_testbench(image, cwd=tmp_path), "failures") == 0


def test_compiler_warning_fails(cases, tmp_path):
    with pytest.raises(IcarusError, match=r"expects 4 bit\(s\), given 2"):
        compile_testbench([cases / "icarus_warning.sv"], tmp_path / "warning.vvp")


def test_garbled_source_fails(cases, tmp_path):
    with pytest.raises(IcarusError, match="syntax error"):
        compile_testbench([cases / "icarus_garbled.sv"], tmp_path / "garbled.vvp")


def test_missing_source_fails(cases, tmp_path):
    with pytest.raises(IcarusError):
        compile_testbench([cases / "icarus_absent.sv"], tmp_path / "absent.vvp")


def test_run_without_finish_fails(cases, tmp_path):
    image = tmp_path / "no_finish.vvp"
    compile_testbench([cases / "icarus_no_finish.sv"], image)
    with pytest.raises(IcarusError, match="exit code 0"):
        run_testbench(image, cwd=tmp_path)


def test_missing_image_fails(tmp_path):
    with pytest.raises(IcarusError):
        run_testbench(tmp_path / "absent.vvp", cwd=tmp_path)
