# ------------------------------------------------------------------------------
# noise.py    Leeson estimate and FM term near 11.8 GHz
# ------------------------------------------------------------------------------

import os
import re
from pathlib import Path

from manor.leeson import fm_noise_dbc
from manor.phase_noise import OFFSET_HZ, density, estimate, oscillation

TARGET = 11.8e9


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    temp_k = float(os.environ["SIGNOFF_TEMP"]) + 273.15

    # The candidate code that oscillates nearest the target
    runs = {}
    for path in folder.glob("noise_tran*.dat"):
        match = re.fullmatch(r"noise_tran(\d+)\.dat", path.name)
        if match:
            runs[int(match.group(1))] = oscillation(path)
    if not runs:
        raise SystemExit(f"no noise_tran*.dat in {folder}")
    code = min(runs, key=lambda candidate: abs(runs[candidate][0] - TARGET))

    # Tank Q and Rp with the core off, noise factor of the pair and tail
    figures = estimate(folder, code, temp_k)
    vt_noise = density(folder / f"noise_vt{code}.dat")

    print(f"noise_code = {code}")
    print(f"f_osc_ghz = {figures['frequency_hz'] / 1e9:.4f}")
    print(f"tank_f0_ghz = {figures['f0_hz'] / 1e9:.4f}")
    print(f"tank_q = {figures['q']:.3f}")
    print(f"tank_rp_ohm = {figures['rp_ohm']:.1f}")
    print(f"swing_v = {figures['swing_v']:.4f}")
    print(f"noise_factor = {figures['noise_factor']:.3f}")
    print(f"kvco_mhz_v = {figures['gain_hz_v'] / 1e6:.2f}")
    print(f"vt_noise_nv = {vt_noise * 1e9:.3f}")
    print(f"pn_dbc = {figures['pn_dbc']:.2f}")
    print(f"fm_dbc = {fm_noise_dbc(figures['gain_hz_v'], vt_noise, OFFSET_HZ):.2f}")


if __name__ == "__main__":
    main()
