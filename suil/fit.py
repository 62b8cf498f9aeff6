# Taylor coefficients from sweeps

import numpy as np


class FitError(Exception):
    pass


def _checked(*arrays):
    arrays = [np.asarray(array, dtype=float).ravel() for array in arrays]
    if len({array.shape for array in arrays}) != 1:
        raise FitError(f"sweep arrays differ in length ({[len(array) for array in arrays]})")
    for array in arrays:
        if not np.all(np.isfinite(array)):
            raise FitError("sweep holds nan or inf")
    return arrays


def taylor_surface(u, w, value, centre, half_width, degrees=(5, 3)):
    """Coefficients K[a, b] of value ~ sum K (u - u0)^a (w - w0)^b about centre.

    Only points within half_width of the centre in both variables are used.
    """
    u, w, value = _checked(u, w, value)
    (u0, w0), (half_u, half_w) = centre, half_width
    keep = (np.abs(u - u0) <= half_u * (1 + 1e-9)) & (np.abs(w - w0) <= half_w * (1 + 1e-9))
    du, dw = (u[keep] - u0) / half_u, (w[keep] - w0) / half_w
    powers = [(a, b) for a in range(degrees[0] + 1) for b in range(degrees[1] + 1)
              if a + b <= max(degrees)]
    if keep.sum() < 2 * len(powers):
        raise FitError(f"{keep.sum()} points about ({u0:.4g}, {w0:.4g}) are too few "
                       f"for {len(powers)} terms")
    levels_u, levels_w = len(np.unique(np.round(du, 9))), len(np.unique(np.round(dw, 9)))
    if levels_u <= degrees[0] or levels_w <= degrees[1]:
        raise FitError(f"{levels_u} by {levels_w} distinct sweep values cannot fit degrees "
                       f"{degrees} about ({u0:.4g}, {w0:.4g})")
    basis = np.stack([du ** a * dw ** b for a, b in powers], axis=1)
    solution, *_ = np.linalg.lstsq(basis, value[keep], rcond=None)
    return {(a, b): float(coefficient / half_u ** a / half_w ** b)
            for (a, b), coefficient in zip(powers, solution)}


def taylor_curve(v, value, centre, half_width, degree=4):
    """Coefficients k[a] of value ~ sum k (v - v0)^a about centre."""
    v, value = _checked(v, value)
    keep = np.abs(v - centre) <= half_width * (1 + 1e-9)
    if keep.sum() <= degree:
        raise FitError(f"{keep.sum()} points about {centre:.4g} cannot fit degree {degree}")
    scaled = (v[keep] - centre) / half_width
    fit = np.polynomial.polynomial.polyfit(scaled, value[keep], degree)
    return [float(coefficient / half_width ** a) for a, coefficient in enumerate(fit)]


def charge_terms(capacitance):
    """Charge polynomial terms of degree 2 and 3 from the Taylor terms of its capacitance."""
    if len(capacitance) < 3:
        raise FitError("a capacitance curve needs terms to second order")
    return {(2,): capacitance[1] / 2, (3,): capacitance[2] / 3}
