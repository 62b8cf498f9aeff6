# Taylor coefficients from sweeps

import itertools
from dataclasses import dataclass

import numpy as np


class FitError(Exception):
    pass


@dataclass(frozen=True)
class Fit:
    """Taylor terms about a centre, keyed by exponent tuples, and how well they fit."""
    name: str
    terms: dict
    residual: float
    bound: float
    points: int


def _checked(*arrays):
    arrays = [np.asarray(array, dtype=float).ravel() for array in arrays]
    if len({array.shape for array in arrays}) != 1:
        raise FitError(f"sweep arrays differ in length ({[len(array) for array in arrays]})")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError("sweep holds nan or inf")
    return arrays


def taylor_fit(name, variables, value, centre, half_width, degrees, bound):
    """Terms K[a, b, ...] of value ~ sum K (v0 - c0)^a (v1 - c1)^b ... about centre.

    Only points within half_width of the centre in every variable are used. A term's total
    degree is at most the largest of degrees. The residual is the RMS misfit over the
    peak-to-peak value in the window, and a fit whose residual exceeds bound is refused.
    """
    *variables, value = _checked(*variables, value)
    if not (len(variables) == len(centre) == len(half_width) == len(degrees)):
        raise FitError(f"{name}: {len(variables)} variables against {len(centre)} centres, "
                       f"{len(half_width)} widths and {len(degrees)} degrees")
    keep = np.ones(len(value), dtype=bool)
    for variable, middle, half in zip(variables, centre, half_width):
        keep &= np.abs(variable - middle) <= half * (1 + 1e-9)
    scaled = [(variable[keep] - middle) / half
              for variable, middle, half in zip(variables, centre, half_width)]
    powers = [exponents for exponents in itertools.product(*(range(d + 1) for d in degrees))
              if sum(exponents) <= max(degrees)]
    where = ", ".join(f"{middle:.4g}" for middle in centre)
    if keep.sum() < 2 * len(powers):
        raise FitError(f"{name}: {keep.sum()} points about ({where}) are too few "
                       f"for {len(powers)} terms")
    for index, (column, degree) in enumerate(zip(scaled, degrees)):
        levels = len(np.unique(np.round(column, 9)))
        if levels <= degree:
            raise FitError(f"{name}: {levels} distinct values of variable {index} cannot fit "
                           f"degree {degree} about ({where})")

    # Solve on the scaled window, then undo the scaling term by term
    basis = np.stack([np.prod([column ** power for column, power in zip(scaled, exponents)],
                              axis=0) for exponents in powers], axis=1)
    solution, *_ = np.linalg.lstsq(basis, value[keep], rcond=None)
    # Refer the misfit to the span, or to the level of a value that does not move
    span = float(np.ptp(value[keep])) or float(np.max(np.abs(value[keep]))) or 1.0
    residual = float(np.sqrt(np.mean((basis @ solution - value[keep]) ** 2))) / span
    if residual > bound:
        raise FitError(f"{name}: residual {residual:.2e} of the span about ({where}) exceeds "
                       f"its bound of {bound:.1e}")
    terms = {}
    for exponents, coefficient in zip(powers, solution):
        scale = np.prod([half ** power for half, power in zip(half_width, exponents)])
        terms[exponents] = float(coefficient / scale)
    return Fit(name, terms, residual, bound, int(keep.sum()))


def taylor_curve(v, value, centre, half_width, degree=4, bound=1e-3, name="curve"):
    """Terms k[(a,)] of value ~ sum k (v - v0)^a about centre."""
    return taylor_fit(name, (v,), value, (centre,), (half_width,), (degree,), bound)


def charge_terms(capacitance):
    """Charge polynomial terms of degree 2 and 3 from the Taylor terms of its capacitance."""
    terms = {power: value for (power,), value in capacitance.terms.items()}
    if not all(power in terms for power in (1, 2)):
        raise FitError("a capacitance curve needs terms to second order")
    return {(2,): terms[1] / 2, (3,): terms[2] / 3}
