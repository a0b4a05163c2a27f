# ------------------------------------------------------------------------------
# stress.py    Peak device voltages at codes 0 and 63
# ------------------------------------------------------------------------------

import os
from pathlib import Path

from manor.stress import PAIRS, peaks, worst
from manor.waveform import read_wrdata

CODES = (0, 63)
NODES = (["outp", "outn", "tail", "ntail"] + [f"xp{bit}" for bit in range(6)]
         + [f"xn{bit}" for bit in range(6)] + [f"gate{bit}" for bit in range(6)]
         + [f"bias{bit}" for bit in range(6)] + ["detector_gp", "detector_gn", "pk"])
DEVICES = {"pair_m1": ("outp", "outn", "tail"), "pair_m2": ("outn", "outp", "tail"),
           "tail": ("tail", "ntail", "0")}
for bit in range(6):
    DEVICES[f"switch{bit}"] = (f"xp{bit}", f"gate{bit}", f"xn{bit}")
    DEVICES[f"shunt{bit}p"] = (f"xp{bit}", f"gate{bit}", f"bias{bit}")
    DEVICES[f"shunt{bit}n"] = (f"xn{bit}", f"gate{bit}", f"bias{bit}")
DEVICES["follower_p"] = ("0", "detector_gp", "pk")
DEVICES["follower_n"] = ("0", "detector_gn", "pk")
GROUPS = {"pair": ("pair_m1", "pair_m2"), "tail": ("tail",), "follower": ("follower_p", "follower_n"),
          "switch": tuple(f"switch{bit}" for bit in range(6)),
          "shunt": tuple(f"shunt{bit}{side}" for bit in range(6) for side in "pn")}


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    greatest = None
    for code in CODES:
        data = read_wrdata(folder / f"stress_code{code}.dat")
        if data.shape[1] != len(NODES) + 1:
            raise SystemExit(f"stress_code{code}.dat: {data.shape[1]} columns, expected {len(NODES) + 1}")
        result = peaks(data[:, 0], dict(zip(NODES, data[:, 1:].T)), DEVICES)
        for group, members in GROUPS.items():
            for pair in PAIRS:
                value = max(result[device][pair] for device in members)
                print(f"{group}_v{pair}_code{code}_v = {value:.4f}")
        device, pair, value = worst(result)
        print(f"# code {code}: largest v{pair} {value:.4f} V on {device}")
        if greatest is None or value > greatest:
            greatest = value
    print(f"stress_max_v = {greatest:.4f}")


if __name__ == "__main__":
    main()
