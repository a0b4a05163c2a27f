# ------------------------------------------------------------------------------
# startup.py    Enable-to-90 % start-up time
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from manor.startup import t90
from manor.waveform import read_wrdata


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    data = read_wrdata(folder / "startup.dat")
    if data.shape[1] != 3:
        raise SystemExit("startup.dat: expected t, vdiff, en")
    t, vdiff, enable = data.T
    time, final, settled = t90(t, vdiff, enable)
    if not settled:
        print("# no settled oscillation: t90 is the run length after en, a lower bound")
    print(f"final_amplitude_v = {final:.4f}")
    print(f"t90_ns = {time * 1e9:.3f}")


if __name__ == "__main__":
    main()
