# ------------------------------------------------------------------------------
# flow.py    OpenROAD flow of manor_logic and its figures
# ------------------------------------------------------------------------------

import os
import subprocess
import sys
import time
from pathlib import Path

from manor.flow import flow_figures

ROOT = Path(__file__).resolve().parent.parent
CORES = 1


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work = folder / "orfs"
    work.mkdir(parents=True, exist_ok=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        sys.exit("FLOW_HOME is not set")

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={work}", f"NUM_CORES={CORES}", "finish", "drc"]
    start = time.monotonic()
    with open(folder / "flow.log", "w") as log:
        run = subprocess.run(command, stdout=log, stderr=subprocess.STDOUT)
    minutes = (time.monotonic() - start) / 60
    print(f"# flow took {minutes:.1f} min on {CORES} threads, log in {folder / 'flow.log'}")
    if run.returncode != 0:
        sys.exit(f"flow stopped with exit code {run.returncode}, see {folder / 'flow.log'}")

    figures = flow_figures(work / "reports" / "ihp-sg13g2" / "manor_logic" / "base",
                           work / "logs" / "ihp-sg13g2" / "manor_logic" / "base")
    print("# chip_density_rules are the kit's global and 800 um window density rules, "
          "judged on the filled chip and not counted in violations")
    for name, value in figures.items():
        print(f"{name} = {value:g}")


if __name__ == "__main__":
    main()
