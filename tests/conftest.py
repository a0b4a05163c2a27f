# ------------------------------------------------------------------------------
# conftest.py    Shared paths and tool runners for the tests
# ------------------------------------------------------------------------------

import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def require_tool(name):
    path = shutil.which(name)
    assert path, f"{name} not found on PATH"
    return path


def run_ngspice(deck, workdir, timeout=300):
    """Run a deck in batch mode from workdir and return its log text."""
    require_tool("ngspice")
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=workdir, capture_output=True,
                            text=True, timeout=timeout)
    log = result.stdout + result.stderr
    assert result.returncode == 0, f"ngspice exit {result.returncode}\n{log[-3000:]}"
    for word in ("Error", "Timestep too small"):
        assert word not in log, f"ngspice reported '{word}'\n{log[-3000:]}"
    return log


@pytest.fixture
def cases():
    return CASES
