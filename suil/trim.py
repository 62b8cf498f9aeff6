# Trim code search

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np


class TrimError(Exception):
    pass


@dataclass(frozen=True)
class Crossing:
    code: int
    fraction: float
    note: str = ""


class Taylor(NamedTuple):
    g1: float
    g2: float
    g3: float


def crossing_code(codes, g3):
    codes = np.asarray(codes, dtype=float)
    values = np.asarray(g3, dtype=float)
    if codes.ndim != 1 or codes.shape != values.shape or len(codes) < 2:
        raise ValueError(f"need equal 1-D arrays of at least 2 codes "
                         f"(got {codes.shape} and {values.shape})")
    if not (np.all(np.isfinite(codes)) and np.all(np.isfinite(values))):
        raise ValueError("codes or coefficients hold nan or inf")
    order = np.argsort(codes)
    codes, values = codes[order], values[order]
    if np.any(np.diff(codes) == 0):
        raise ValueError("repeated codes")

    # Collect exact zeros and interpolated sign changes
    crossings = [float(code) for code, value in zip(codes, values)
                 if value == 0]
    for index in range(len(codes) - 1):
        low, high = values[index], values[index + 1]
        if low * high < 0:
            step = codes[index + 1] - codes[index]
            crossings.append(float(codes[index] - low * step / (high - low)))
    if not crossings:
        raise TrimError(f"coefficient keeps one sign from code "
                        f"{codes[0]:g} to {codes[-1]:g} "
                        f"(from {values[0]:.4g} to {values[-1]:.4g})")

    # Prefer the crossing nearest mid-range
    crossings.sort()
    middle = (codes[0] + codes[-1]) / 2
    chosen = min(crossings, key=lambda value: (abs(value - middle), value))
    note = ""
    if len(crossings) > 1:
        listed = ", ".join(f"{value:.2f}" for value in crossings)
        note = (f"{len(crossings)} crossings ({listed}), took {chosen:.2f} "
                f"nearest mid-range {middle:g}")
    return Crossing(code=int(math.floor(chosen + 0.5)), fraction=chosen,
                    note=note)


def coefficients(v, i, order=3, span=None):
    v = np.asarray(v, dtype=float)
    i = np.asarray(i, dtype=float)
    if v.shape != i.shape or v.ndim != 1:
        raise ValueError(f"v and i must be equal 1-D arrays "
                         f"(got {v.shape} and {i.shape})")
    if order < 3:
        raise ValueError(f"order {order} cannot give g3")
    if span is not None:
        keep = np.abs(v) <= span
        v, i = v[keep], i[keep]
    if len(v) <= order:
        raise ValueError(f"{len(v)} points cannot fit order {order}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(i))):
        raise ValueError("sweep holds nan or inf")

    # Fit in a scaled variable to keep the matrix well conditioned
    scale = np.max(np.abs(v))
    if scale == 0:
        raise ValueError("sweep has no voltage range")
    fit = np.polynomial.polynomial.polyfit(v / scale, i, order)
    return Taylor(g1=float(fit[1] / scale), g2=float(fit[2] / scale ** 2),
                  g3=float(fit[3] / scale ** 3))
