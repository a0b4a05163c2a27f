# ------------------------------------------------------------------------------
# test_logic.py    Figures read from testbench logs
# ------------------------------------------------------------------------------

import pytest

from manor.logic import compiler_complaints, failure_count, read_figure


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
