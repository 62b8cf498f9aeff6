# Noise figure

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0

# Tolerated rounding below 0 dB
NF_FLOOR_DB = -1e-3


def noise_figure_db(input_noise_v2_per_hz, temp_c, r_source=50.0):
    density = np.asarray(input_noise_v2_per_hz, dtype=float)
    temp_k = float(temp_c) + 273.15
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError(f"input noise must be finite and not negative "
                         f"({input_noise_v2_per_hz})")
    if not (temp_k > 0 and np.isfinite(temp_k)):
        raise ValueError(f"temperature {temp_c} C is below absolute zero")
    if not r_source > 0:
        raise ValueError(f"source resistance must be positive ({r_source})")

    # Replace the source noise at the corner temperature by its value at 290 K
    reference = 4 * BOLTZMANN * T0 * r_source
    source = 4 * BOLTZMANN * temp_k * r_source
    factor = (density - source + reference) / reference
    if np.any(factor <= 0):
        raise ValueError(f"input noise {input_noise_v2_per_hz} V^2/Hz is "
                         f"below the source's own noise {source:.4g} V^2/Hz")
    nf = 10 * np.log10(factor)
    if np.any(nf < NF_FLOOR_DB):
        raise ValueError(f"noise figure {np.min(nf):.4f} dB is below 0 dB, "
                         f"so the input noise is less than the source noise")
    return float(nf) if nf.ndim == 0 else nf
