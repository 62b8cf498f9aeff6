# Two-port stability

import numpy as np
import skrf


def _network(s11, s12=None, s21=None, s22=None):
    if isinstance(s11, skrf.Network):
        if s12 is not None:
            raise ValueError("give a network or four S-parameter arrays, not both")
        if s11.nports != 2:
            raise ValueError(f"network {s11.name!r} has {s11.nports} ports, not 2")
        return s11
    if s12 is None:
        s = np.asarray(s11, dtype=complex)
        if s.ndim == 2 and s.shape == (2, 2):
            s = s[np.newaxis]
        if s.ndim != 3 or s.shape[1:] != (2, 2):
            raise ValueError(f"expected S-parameters of shape (n, 2, 2), got {s.shape}")
    else:
        parts = [np.atleast_1d(np.asarray(x, dtype=complex)) for x in (s11, s12, s21, s22)]
        if len({part.shape for part in parts}) != 1 or parts[0].ndim != 1:
            raise ValueError("S11, S12, S21 and S22 differ in length")
        s = np.stack([np.stack(parts[:2], axis=-1), np.stack(parts[2:], axis=-1)], axis=-2)

    # Frequencies are only labels here, because K and the determinant are taken point by point
    frequency = skrf.Frequency.from_f(np.arange(1, len(s) + 1, dtype=float), unit="hz")
    return skrf.Network(frequency=frequency, s=s)


def rollett(s11, s12=None, s21=None, s22=None):
    network = _network(s11, s12, s21, s22)
    k = np.asarray(network.stability, dtype=float)
    delta = np.abs(np.linalg.det(network.s))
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
    delta_all = [np.atleast_1d(np.asarray(d, dtype=float)) for d in delta_arrays]
    if not k_all or not delta_all:
        raise ValueError("no networks given")
    k_values = np.concatenate(k_all)
    delta_values = np.concatenate(delta_all)
    if k_values.size == 0 or delta_values.size == 0:
        raise ValueError("no frequency points given")
    if np.any(np.isnan(k_values)) or np.any(np.isnan(delta_values)):
        raise ValueError("stability figures hold nan")
    return float(np.min(k_values)), float(np.max(delta_values))
