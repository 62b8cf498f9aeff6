# Two-port stability

import itertools
import math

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

# Two-ports with K and |Delta| worked by hand
KNOWN = {
    "attenuator 6 dB": (ATTENUATOR, 2.125, 0.25),
    "attenuator 20 dB": ([[0, 0.1], [0.1, 0]], 50.005, 0.01),
    "amplifier": (AMPLIFIER, 0.53125, 0.75),
    "line": (LINE, 1.0, 1.0),
    "just below 1, S11 larger": ([[0.5, 0.2], [2.0, 0.25]], 0.95390625, 0.275),
    "just below 1, S22 larger": ([[0.25, 0.2], [2.0, 0.5]], 0.95390625, 0.275),
    "just above 1, S11 larger": ([[0.5, 0.2], [2.0, 0.15]], 1.04140625, 0.325),
    "just above 1, S22 larger": ([[0.15, 0.2], [2.0, 0.5]], 1.04140625, 0.325),
    "delta above 1, K below 1": ([[0.5, 0.5], [3.0, 0.5]], 0.6875, 1.25),
    "delta above 1, S11 larger": ([[2.0, 0.5], [0.5, 1.5]], 4.625, 2.75),
    "delta above 1, S22 larger": ([[1.5, 0.5], [0.5, 2.0]], 4.625, 2.75),
    "complex, real S12": ([[0.6j, 0.1], [5.0, -0.4]], 0.7876, math.sqrt(0.3076)),
    "complex, imaginary S12": ([[0.6j, 0.1j], [5.0, -0.4]], 1.0276, 0.74),
}
TOLERANCE = 1e-9


def textbook_k(s):
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    delta = s11 * s22 - s12 * s21
    return (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(delta) ** 2) / (2 * abs(s12 * s21))


def mistaken_k(s):
    # The slips a K routine can make, each written out
    s = np.asarray(s, dtype=complex)
    s11, s12, s21, s22 = s[0, 0], s[0, 1], s[1, 0], s[1, 1]
    reflections = 1 - abs(s11) ** 2 - abs(s22) ** 2
    product = abs(s12 * s21)
    return {"half the denominator": (reflections + abs(s11 * s22 - s12 * s21) ** 2) / product,
            "twice the denominator": (reflections + abs(s11 * s22 - s12 * s21) ** 2) / (4 * product),
            "S12 S21 added in Delta": (reflections + abs(s11 * s22 + s12 * s21) ** 2) / (2 * product),
            "Delta left out": reflections / (2 * product)}


def forms(s):
    # The same two-port as a network, as an (n, 2, 2) array and as four arrays
    s = np.asarray(s, dtype=complex)
    stacked = np.broadcast_to(s, (len(FREQUENCY), 2, 2)).copy()
    parts = [stacked[:, row, column] for row, column in ((0, 0), (0, 1), (1, 0), (1, 1))]
    return {"network": (network(s, "known"),), "array": (stacked,), "parts": tuple(parts)}


@pytest.mark.parametrize("name", KNOWN)
def test_textbook_against_hand(name):
    s, k_hand, delta_hand = KNOWN[name]
    k = textbook_k(s)
    print(f"{name}: textbook K {k:.8f}, by hand {k_hand}")
    assert k == pytest.approx(k_hand, rel=TOLERANCE)
    assert abs(np.linalg.det(np.asarray(s, dtype=complex))) == pytest.approx(delta_hand, rel=TOLERANCE)


@pytest.mark.parametrize("name", KNOWN)
def test_known_networks(name):
    s, k_hand, delta_hand = KNOWN[name]
    for form, arguments in forms(s).items():
        k, delta = stability.rollett(*arguments)
        print(f"{name} as {form}: K {k[0]:.8f} against {textbook_k(s):.8f}, "
              f"|Delta| {delta[0]:.6f} against {delta_hand:.6f}")
        assert np.allclose(k, textbook_k(s), rtol=TOLERANCE, atol=0)
        assert np.allclose(delta, delta_hand, rtol=TOLERANCE, atol=0)


def test_cases_catch_mistakes():
    # Every slip must miss at least one case by far more than the tolerance
    misses = {}
    for name, (s, k_hand, _) in KNOWN.items():
        for slip, k in mistaken_k(s).items():
            misses[slip] = max(misses.get(slip, 0.0), abs(k / k_hand - 1))
    for slip, miss in misses.items():
        print(f"{slip}: worst case off by {100 * miss:.1f} %")
        assert miss > 1e3 * TOLERANCE


def test_reflections_swapped():
    pairs = [("just below 1, S11 larger", "just below 1, S22 larger"),
             ("just above 1, S11 larger", "just above 1, S22 larger"),
             ("delta above 1, S11 larger", "delta above 1, S22 larger")]
    for first, second in pairs:
        k_first = stability.rollett_k(network(KNOWN[first][0], first))
        k_second = stability.rollett_k(network(KNOWN[second][0], second))
        print(f"{first}: K {k_first[0]:.8f}, {second}: K {k_second[0]:.8f}")
        assert np.allclose(k_first, KNOWN[first][1], rtol=TOLERANCE, atol=0)
        assert np.allclose(k_second, KNOWN[second][1], rtol=TOLERANCE, atol=0)


def test_delta_above_one_is_unstable():
    # K above 1 alone does not make a two-port unconditionally stable
    s = KNOWN["delta above 1, S11 larger"][0]
    k, delta = stability.rollett(network(s, "delta"))
    print(f"K {k[0]:.3f} with |Delta| {delta[0]:.3f}: "
          f"unconditionally stable {stability.unconditionally_stable(network(s, 'delta'))}")
    assert k[0] > 1 and delta[0] > 1
    assert not stability.unconditionally_stable(network(s, "delta"))


def test_scalar_arrays_match_network():
    s = np.array(AMPLIFIER, dtype=complex)
    k, delta = stability.rollett(s[0, 0], s[0, 1], s[1, 0], s[1, 1])
    assert k[0] == pytest.approx(0.53125)
    assert delta[0] == pytest.approx(0.75)
    assert not stability.unconditionally_stable(network(AMPLIFIER, "amp"))
    assert stability.unconditionally_stable(network(ATTENUATOR, "pad"))
    print("S-parameter arrays and networks give the same K")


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
