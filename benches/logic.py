# ------------------------------------------------------------------------------
# logic.py    Icarus runs of the logic and reset testbenches
# ------------------------------------------------------------------------------

import os
import sys
from pathlib import Path

from manor.logic import IcarusError, compile_testbench, failure_count, run_testbench

ROOT = Path(__file__).resolve().parent.parent

LOGIC = [ROOT / "rtl" / name for name in ("manor_logic.sv", "manor_cal.sv", "manor_amp.sv")]

BENCHES = {
    "logic_tb": ([*LOGIC, ROOT / "model" / "manor_vco.sv", ROOT / "benches" / "logic_tb.sv"], "failures"),
    "reset_tb": ([*LOGIC, ROOT / "benches" / "reset_tb.sv"], "unknown_outputs"),
}


def run_bench(folder, name, sources, figure):
    image = folder / f"{name}.vvp"
    try:
        compile_testbench(sources, image, [ROOT / "benches"], folder / f"{name}.build.log")
        output = run_testbench(image, [f"+vco_parameters={ROOT / 'model' / 'typical.params'}"], ROOT,
                               folder / f"{name}.log")
        return failure_count(output, figure)
    except (IcarusError, ValueError) as error:
        sys.exit(f"{name}: {error}")


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    figures = {figure: run_bench(folder, name, sources, figure)
               for name, (sources, figure) in BENCHES.items()}
    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
