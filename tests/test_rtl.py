# ------------------------------------------------------------------------------
# test_rtl.py    Icarus runs of the band and amplitude search testbenches
# ------------------------------------------------------------------------------

import re
import subprocess

import pytest

from conftest import ROOT, require_tool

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
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True, timeout=120)
    assert build.returncode == 0, build.stdout + build.stderr
    assert "warning" not in (build.stdout + build.stderr).lower(), build.stderr

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    output = run.stdout + run.stderr
    assert run.returncode == 0, output[-3000:]
    assert "$finish called" in output, output[-3000:]
    assert "FAIL" not in output and "ERROR" not in output, output[-5000:]
    assert figure("failures", output) == 0
    assert figure("unknown_outputs", output) == 0
    assert figure("checks", output) >= least_checks
