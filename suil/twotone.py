# Two-tone reduction

import math
from dataclasses import dataclass
from fractions import Fraction
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

F1 = 2.40e9
F2 = 2.48e9
R_SOURCE = 50.0
T_SETTLE = 10e-9
WINDOWS = 2

# Transient settings shared by every two-tone bench
# Trapezoidal integration adds no damping of its own, so the tanks keep their Q at a 4 ps step.
# Second-order gear at 4 ps damped them enough to move the IM3 null (doc/notes/twotone-convergence.md).
SETTINGS = {
    "reltol": 1e-5,
    "vntol": 1e-7,
    "abstol": 1e-13,
    "method": "trap",
    "tmax": 4e-12,
}

# Tone ratios beyond this denominator are not treated as a common grid
MAX_HARMONIC = 1000


@dataclass(frozen=True)
class ToneLines:
    f1: float
    f2: float
    # Peak amplitudes, im3_1 at 2f1-f2 and im3_2 at 2f2-f1
    fundamental_1: float
    fundamental_2: float
    im3_1: float
    im3_2: float

    @property
    def fundamental(self):
        return min(self.fundamental_1, self.fundamental_2)

    @property
    def im3(self):
        return max(self.im3_1, self.im3_2)

    @property
    def im3_dbc(self):
        return 20 * math.log10(self.im3 / self.fundamental)


def common_period(f1=F1, f2=F2):
    if not (f1 > 0 and f2 > 0) or f1 == f2:
        raise ValueError(f"tones must be positive and distinct "
                         f"(f1={f1:g}, f2={f2:g})")
    ratio = Fraction(f1 / f2).limit_denominator(MAX_HARMONIC)
    if abs(ratio.numerator / ratio.denominator * f2 - f1) > 1e-9 * f1:
        raise ValueError(f"tones {f1:g} Hz and {f2:g} Hz share no grid "
                         f"within harmonic {MAX_HARMONIC}")
    base = f2 / ratio.denominator
    return 1.0 / base, ratio.numerator, ratio.denominator


def check_waveform(t, v):
    """Refuse a transient's time and value arrays that no window can be read from."""
    if t.ndim != 1 or t.shape != v.shape or len(t) < 4:
        raise ValueError(f"time and value must be equal 1-D arrays of at "
                         f"least 4 points (got {t.shape} and {v.shape})")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("waveform holds nan or inf")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time points are not strictly increasing")


def window_spectrum(t, v, t_start, span, points):
    """One-sided spectrum, over points, of a checked waveform resampled uniformly on one window."""
    t_stop = t_start + span
    slack = 1e-9 * span
    if t_start < t[0] - slack or t_stop > t[-1] + slack:
        raise ValueError(f"window {t_start:.6g} to {t_stop:.6g} s is not "
                         f"covered by data from {t[0]:.6g} to {t[-1]:.6g} s")
    first = max(np.searchsorted(t, t_start) - 4, 0)
    last = min(np.searchsorted(t, t_stop) + 4, len(t))
    spline = CubicSpline(t[first:last], v[first:last])
    grid = t_start + span * np.arange(points) / points
    return np.fft.rfft(spline(grid)) / points


def spectrum_phasors(t, v, t_start, f1=F1, f2=F2, points=1024):
    # Complex peak amplitudes, with phases taken against the window start
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    period, harmonic_1, harmonic_2 = common_period(f1, f2)
    bins = {"fundamental_1": harmonic_1, "fundamental_2": harmonic_2,
            "im3_1": 2 * harmonic_1 - harmonic_2,
            "im3_2": 2 * harmonic_2 - harmonic_1}

    # Check the waveform and the window
    check_waveform(t, v)
    if min(bins.values()) < 1 or max(bins.values()) >= points // 2:
        raise ValueError(f"{points} points cannot resolve harmonics "
                         f"{sorted(bins.values())} of the common grid")
    spectrum = window_spectrum(t, v, t_start, period, points)
    return {name: 2 * spectrum[index] for name, index in bins.items()}


def tone_lines(phasors, f1=F1, f2=F2):
    return ToneLines(f1=f1, f2=f2, **{name: abs(value) for name, value in phasors.items()})


def spectrum_lines(t, v, t_start, f1=F1, f2=F2, points=1024):
    return tone_lines(spectrum_phasors(t, v, t_start, f1, f2, points), f1, f2)


def next_codes(results, width, codes=range(1, 32)):
    """Codes to run next in a search that steps outward from the best code found so far.

    results maps each code run to its IIP3. Up to width codes are returned, taken outward from
    the best code on each side whose neighbour has not been run, so that a search climbing one
    way runs several steps at once. An empty list means both neighbours of the best code are in.
    """
    if not results:
        raise ValueError("no code has been run")
    if width < 1:
        raise ValueError(f"width must be at least 1, not {width}")
    codes = list(codes)
    unknown = [code for code in results if code not in codes]
    if unknown:
        raise ValueError(f"codes {sorted(unknown)} are outside the search range")
    best = max(results, key=lambda code: (results[code], -code))
    sides = [step for step in (-1, 1) if best + step in codes and best + step not in results]
    if not sides:
        return []
    picks = []
    for position, step in enumerate(sides):
        share = width // len(sides) + (1 if position < width % len(sides) else 0)
        code, taken = best + step, 0
        while code in codes and taken < share:
            if code not in results:
                picks.append(code)
                taken += 1
            code += step
    return picks


def available_power_dbm(emf_peak, r_source=R_SOURCE):
    if r_source <= 0:
        raise ValueError(f"source resistance must be positive ({r_source})")
    power = np.asarray(emf_peak, dtype=float) ** 2 / (8 * r_source)
    return 10 * np.log10(power / 1e-3)


def emf_peak(p_dbm, r_source=R_SOURCE):
    return math.sqrt(8 * r_source * 1e-3 * 10 ** (p_dbm / 10))


def amplitude_dbm(v_peak, r_load=R_SOURCE):
    return 10 * np.log10(np.asarray(v_peak, dtype=float) ** 2
                         / (2 * r_load) / 1e-3)


def iip3_dbm(p_in_dbm, fund_amplitude, im3_amplitude):
    # Take the smaller fundamental and the larger IM3 for a conservative IIP3
    fundamental = np.min(np.atleast_1d(fund_amplitude))
    im3 = np.max(np.atleast_1d(im3_amplitude))
    if not (fundamental > 0 and im3 > 0):
        raise ValueError(f"amplitudes must be positive (fundamental "
                         f"{fundamental}, IM3 {im3})")
    return p_in_dbm + 10 * math.log10(fundamental / im3)


def iip3_from_lines(p_in_dbm, lines):
    return iip3_dbm(p_in_dbm, [lines.fundamental_1, lines.fundamental_2],
                    [lines.im3_1, lines.im3_2])


def window_difference(lines_a, lines_b):
    def db(a, b):
        return abs(20 * math.log10(a / b))
    fundamental = max(db(lines_a.fundamental_1, lines_b.fundamental_1),
                      db(lines_a.fundamental_2, lines_b.fundamental_2))
    im3 = max(db(lines_a.im3_1, lines_b.im3_1),
              db(lines_a.im3_2, lines_b.im3_2))
    return fundamental, im3


def windows_agree(lines_a, lines_b, fund_db=0.05, im3_db=0.5):
    fundamental, im3 = window_difference(lines_a, lines_b)
    return fundamental <= fund_db and im3 <= im3_db


def im3_slope(p_in_a, im3_a_dbm, p_in_b, im3_b_dbm):
    if p_in_a == p_in_b:
        raise ValueError("the two input levels are equal")
    return (im3_b_dbm - im3_a_dbm) / (p_in_b - p_in_a)


def window_starts(t_settle=T_SETTLE, windows=WINDOWS, f1=F1, f2=F2):
    period = common_period(f1, f2)[0]
    return [t_settle + index * period for index in range(windows)]


def transient_lines(t_settle=T_SETTLE, windows=WINDOWS, f1=F1, f2=F2,
                    settings=None):
    settings = SETTINGS if settings is None else settings
    period = common_period(f1, f2)[0]
    t_stop = t_settle + windows * period
    step = settings["tmax"]
    options = " ".join(f"{key}={value}" for key, value in settings.items()
                       if key != "tmax")
    return (f".options {options}\n"
            f".tran {step:g} {t_stop:g} 0 {step:g}\n")


def write_transient_include(path, **arguments):
    path = Path(path)
    path.write_text("* Two-tone transient settings\n"
                    + transient_lines(**arguments))
    return path
