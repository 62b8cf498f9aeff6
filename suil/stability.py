# Two-port stability

import numpy as np
import skrf


def _parameters(network):
    if isinstance(network, skrf.Network):
        if network.nports != 2:
            raise ValueError(f"network {network.name!r} has "
                             f"{network.nports} ports, not 2")
        s = network.s
        return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    s = np.asarray(network, dtype=complex)
    if s.ndim == 2 and s.shape == (2, 2):
        s = s[np.newaxis]
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise ValueError(f"expected S-parameters of shape (n, 2, 2), "
                         f"got {s.shape}")
    return s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]


def rollett(s11, s12=None, s21=None, s22=None):
    if s12 is None:
        s11, s12, s21, s22 = _parameters(s11)
    s11, s12, s21, s22 = (np.atleast_1d(np.asarray(x, dtype=complex))
                          for x in (s11, s12, s21, s22))
    if not s11.shape == s12.shape == s21.shape == s22.shape:
        raise ValueError("S11, S12, S21 and S22 differ in length")

    # Count a unilateral point as stable, because it has no feedback path
    delta = np.abs(s11 * s22 - s12 * s21)
    numerator = 1 - np.abs(s11) ** 2 - np.abs(s22) ** 2 + delta ** 2
    with np.errstate(divide="ignore", invalid="ignore"):
        k = numerator / (2 * np.abs(s12 * s21))
    k = np.where(np.abs(s12 * s21) == 0, np.inf, k)
    return k, delta


def rollett_k(*arguments):
    return rollett(*arguments)[0]


def delta_magnitude(*arguments):
    return rollett(*arguments)[1]


def unconditionally_stable(*arguments):
    k, delta = rollett(*arguments)
    return bool(np.all(k > 1) and np.all(delta < 1))


def worst(k_arrays, delta_arrays):
    k_all = [np.atleast_1d(np.asarray(k, dtype=float)) for k in k_arrays]
    delta_all = [np.atleast_1d(np.asarray(d, dtype=float))
                 for d in delta_arrays]
    if not k_all or not delta_all:
        raise ValueError("no networks given")
    k_values = np.concatenate(k_all)
    delta_values = np.concatenate(delta_all)
    if k_values.size == 0 or delta_values.size == 0:
        raise ValueError("no frequency points given")
    if np.any(np.isnan(k_values)) or np.any(np.isnan(delta_values)):
        raise ValueError("stability figures hold nan")
    return float(np.min(k_values)), float(np.max(delta_values))
