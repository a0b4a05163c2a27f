# ------------------------------------------------------------------------------
# leeson.py    Leeson phase-noise estimate and FM noise term
# ------------------------------------------------------------------------------

import numpy as np

BOLTZMANN = 1.380649e-23


def leeson_dbc(f0_hz, fm_hz, q, psig_w, noise_factor, temp_k):
    """Phase noise in dBc/Hz at offset fm inside the 1/f^2 region (no flicker corner)."""
    for name, value in (("f0_hz", f0_hz), ("fm_hz", fm_hz), ("q", q), ("psig_w", psig_w),
                        ("noise_factor", noise_factor), ("temp_k", temp_k)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    floor = 2 * noise_factor * BOLTZMANN * temp_k / psig_w
    return float(10 * np.log10(floor * (f0_hz / (2 * q * fm_hz)) ** 2))


def fm_noise_dbc(kvco_hz_per_v, vn_v_per_rthz, fm_hz):
    """Phase noise in dBc/Hz from white voltage noise vn on the tune node."""
    for name, value in (("kvco_hz_per_v", kvco_hz_per_v), ("vn_v_per_rthz", vn_v_per_rthz),
                        ("fm_hz", fm_hz)):
        if not value > 0:
            raise ValueError(f"{name} must be positive, got {value}")
    return float(20 * np.log10(kvco_hz_per_v * vn_v_per_rthz / (np.sqrt(2) * fm_hz)))

