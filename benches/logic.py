# ------------------------------------------------------------------------------
# logic.py    Icarus runs of the logic and reset testbenches
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
from pathlib import Path

from manor.logic import compiler_complaints, failure_count

ROOT = Path(__file__).resolve().parent.parent

LOGIC = [ROOT / "rtl" / name for name in ("manor_logic.sv", "manor_cal.sv", "manor_amp.sv")]

BENCHES = {
    "logic_tb": ([*LOGIC, ROOT / "model" / "manor_vco.sv", ROOT / "benches" / "logic_tb.sv"], "failures"),
    "reset_tb": ([*LOGIC, ROOT / "benches" / "reset_tb.sv"], "unknown_outputs"),
}


def run_bench(folder, name, sources, figure):
    image = folder / f"{name}.vvp"
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    output = build.stdout + build.stderr
    (folder / f"{name}.build.log").write_text(output)
    complaints = compiler_complaints(output)
    if build.returncode != 0 or complaints:
        sys.exit(f"{name}: iverilog failed or warned\n" + "\n".join(complaints or [output]))

    run = subprocess.run(["vvp", "-n", str(image),
                          f"+vco_parameters={ROOT / 'model' / 'typical.params'}"],
                         cwd=ROOT, capture_output=True, text=True)
    output = run.stdout + run.stderr
    (folder / f"{name}.log").write_text(output)
    if run.returncode != 0 or "$finish called" not in output:
        sys.exit(f"{name}: vvp stopped with exit code {run.returncode}\n{output[-2000:]}")
    try:
        return failure_count(output, figure)
    except ValueError as error:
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
