# Two-port stability

import itertools

import numpy as np
import pytest
import skrf

from suil import stability

FREQUENCY = np.linspace(1e9, 4e9, 4)


def network(s, name):
    s = np.broadcast_to(np.asarray(s, dtype=complex), (len(FREQUENCY), 2, 2))
    return skrf.Network(frequency=skrf.Frequency.from_f(FREQUENCY, unit="hz"),
                        s=s.copy(), name=name)


# Matched 6 dB attenuator: K = 2.125, |Delta| = 0.25
ATTENUATOR = [[0, 0.5], [0.5, 0]]

# Bilateral amplifier: K = 0.53125, |Delta| = 0.75
AMPLIFIER = [[0.5, 0.5], [2.0, 0.5]]

# Lossless matched line: K = 1, |Delta| = 1
LINE = [[0, -1j], [-1j, 0]]


@pytest.mark.parametrize("s, k_expected, delta_expected", [
    (ATTENUATOR, 2.125, 0.25), (AMPLIFIER, 0.53125, 0.75), (LINE, 1.0, 1.0)])
def test_known_networks(s, k_expected, delta_expected):
    k, delta = stability.rollett(network(s, "known"))
    print(f"S = {s}: K {k[0]:.5f}, |Delta| {delta[0]:.5f}")
    assert np.allclose(k, k_expected, rtol=1e-12)
    assert np.allclose(delta, delta_expected, rtol=1e-12)


def test_scalar_arrays_match_network():
    s = np.array(AMPLIFIER, dtype=complex)
    k, delta = stability.rollett(s[0, 0], s[0, 1], s[1, 0], s[1, 1])
    assert k[0] == pytest.approx(0.53125)
    assert delta[0] == pytest.approx(0.75)
    assert not stability.unconditionally_stable(network(AMPLIFIER, "amp"))
    assert stability.unconditionally_stable(network(ATTENUATOR, "pad"))
    print("S-parameter arrays and networks give the same K")


def test_against_scikit_rf():
    # Random two-ports with a fixed seed
    rng = np.random.default_rng(7)
    s = (rng.uniform(0, 1.5, (50, 2, 2))
         * np.exp(2j * np.pi * rng.uniform(0, 1, (50, 2, 2))))
    frequency = skrf.Frequency.from_f(np.linspace(0.1e9, 20e9, 50), unit="hz")
    random = skrf.Network(frequency=frequency, s=s, name="random")
    k, delta = stability.rollett(random)
    difference = np.max(np.abs(k - random.stability))
    print(f"K against scikit-rf over 50 random points: worst difference "
          f"{difference:.2e}")
    assert np.allclose(k, random.stability, rtol=1e-12)
    assert np.allclose(delta, np.abs(np.linalg.det(s)), rtol=1e-12)


def test_unilateral():
    k, delta = stability.rollett(network([[0.3, 0], [4.0, 0.2]], "uni"))
    print(f"unilateral: K {k[0]}, |Delta| {delta[0]:.3f}")
    assert np.all(np.isinf(k))
    assert delta[0] == pytest.approx(0.06)


def test_worst_in_any_order():
    # Frequency-dependent networks so that the worst point is not the first
    amplifier = np.array([ATTENUATOR, ATTENUATOR, AMPLIFIER, ATTENUATOR])
    line = np.array([ATTENUATOR, LINE, ATTENUATOR, ATTENUATOR])
    networks = {"attenuator": network(ATTENUATOR, "attenuator"),
                "amplifier": network(amplifier, "amplifier"),
                "line": network(line, "line")}
    for order in itertools.permutations(networks):
        figures = [stability.rollett(networks[name]) for name in order]
        k_min, delta_max = stability.worst([f[0] for f in figures],
                                           [f[1] for f in figures])
        print(f"{' '.join(order)}: K min {k_min:.5f}, delta max "
              f"{delta_max:.5f}")
        assert k_min == pytest.approx(0.53125)
        assert delta_max == pytest.approx(1.0)


def test_worst_refuses_nan():
    with pytest.raises(ValueError, match="nan"):
        stability.worst([np.array([1.2, np.nan])], [np.array([0.3, 0.4])])
    with pytest.raises(ValueError):
        stability.worst([], [])
    print("nan and empty inputs are refused")
