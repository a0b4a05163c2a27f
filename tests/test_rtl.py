# ------------------------------------------------------------------------------
# test_rtl.py    Icarus runs of the band and amplitude search testbenches
# ------------------------------------------------------------------------------

import re

import pytest

from conftest import ROOT, require_tool
from manor.logic import compile_testbench, run_testbench

BENCHES = {
    "manor_cal_tb": ([ROOT / "rtl" / "manor_cal.sv", ROOT / "tests" / "rtl" / "manor_cal_tb.sv"], 900),
    "manor_amp_tb": ([ROOT / "rtl" / "manor_amp.sv", ROOT / "tests" / "rtl" / "manor_amp_tb.sv"], 800),
}


def figure(name, text):
    match = re.search(rf"^{name} = (\d+)$", text, re.M)
    assert match, f"{name} missing from the testbench output"
    return int(match.group(1))


@pytest.mark.parametrize("bench", sorted(BENCHES))
def test_testbench(tmp_path, bench):
    require_tool("iverilog")
    require_tool("vvp")
    sources, least_checks = BENCHES[bench]
    image = tmp_path / f"{bench}.vvp"
    compile_testbench(sources, image, [ROOT / "benches"])
    output = run_testbench(image, cwd=tmp_path)
    assert "FAIL" not in output and "ERROR" not in output, output[-5000:]
    assert figure("failures", output) == 0
    assert figure("unknown_outputs", output) == 0
    assert figure("checks", output) >= least_checks
