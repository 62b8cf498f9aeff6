# Single-tone reduction and the input 1 dB compression point

import numpy as np

from suil.twotone import check_waveform, window_spectrum


def tone_amplitude(t, v, t_start, frequency, periods, points=1024):
    """Peak amplitude of the line at frequency over whole periods from t_start."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if frequency <= 0 or periods < 1 or int(periods) != periods:
        raise ValueError(f"need a positive frequency and a whole number of periods "
                         f"(got {frequency:g} Hz and {periods})")
    check_waveform(t, v)
    if periods >= points // 2:
        raise ValueError(f"{points} points cannot resolve {periods} periods")
    spectrum = window_spectrum(t, v, t_start, periods / frequency, points)
    return float(2 * abs(spectrum[int(periods)]))


def compression_point(levels_dbm, gains_db, drop_db=1.0):
    """Input level where the gain first falls drop_db below its value at the lowest level.

    The levels must rise. The point is interpolated linearly in dB between the two levels that
    bracket the drop."""
    levels = np.asarray(levels_dbm, dtype=float)
    gains = np.asarray(gains_db, dtype=float)
    if levels.ndim != 1 or levels.shape != gains.shape or len(levels) < 2:
        raise ValueError(f"need two or more levels with a gain each (got {levels.shape} and "
                         f"{gains.shape})")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(gains))):
        raise ValueError("levels or gains hold nan or inf")
    if np.any(np.diff(levels) <= 0):
        raise ValueError("levels do not rise")
    if drop_db <= 0:
        raise ValueError(f"the drop must be positive, not {drop_db}")
    target = gains[0] - drop_db
    below = np.nonzero(gains <= target)[0]
    if len(below) == 0:
        raise ValueError(f"the gain falls at most {gains[0] - gains.min():.2f} dB up to "
                         f"{levels[-1]:g} dBm, short of {drop_db:g} dB")
    index = int(below[0])
    fraction = (gains[index - 1] - target) / (gains[index - 1] - gains[index])
    return float(levels[index - 1] + fraction * (levels[index] - levels[index - 1]))
