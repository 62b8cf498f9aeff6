# Trim code search

import numpy as np
import pytest

from suil.trim import TrimError, coefficients, crossing_code

CODES = np.arange(16)


def curve(low_code, low_value, high_value):
    # Rising curve through low_value at low_code and high_value one code on
    values = np.empty(len(CODES))
    values[:low_code + 1] = low_value - 0.7 * (low_code - CODES[:low_code + 1])
    values[low_code + 1:] = high_value + 1.3 * (CODES[low_code + 1:]
                                                - low_code - 1)
    return values


@pytest.mark.parametrize("low_value, high_value, fraction, code", [
    (-1.0, 0.2, 7 + 1.0 / 1.2, 8),
    (-0.2, 1.0, 7 + 0.2 / 1.2, 7),
    (-0.5, 0.5, 7.5, 8),
])
@pytest.mark.parametrize("direction", ["rising", "falling"])
def test_crossing(low_value, high_value, fraction, code, direction):
    g3 = curve(7, low_value, high_value)
    if direction == "falling":
        g3 = -g3
    result = crossing_code(CODES, g3)
    print(f"{direction} through {low_value} and {high_value}: crossing "
          f"{result.fraction:.4f}, code {result.code}")
    assert result.fraction == pytest.approx(fraction)
    assert result.code == code
    assert result.note == ""


def test_uneven_and_unsorted_codes():
    codes = np.array([12, 0, 4, 8, 16])
    g3 = np.array([3.0, -5.0, -3.0, -1.0, 5.0])
    result = crossing_code(codes, g3)
    print(f"codes 0 to 16 in steps of 4, unsorted: crossing "
          f"{result.fraction:.4f}, code {result.code}")
    assert result.fraction == pytest.approx(8 + 4 * 1.0 / 4.0)
    assert result.code == 9


def test_exact_zero():
    g3 = CODES - 6.0
    result = crossing_code(CODES, g3)
    print(f"zero at code 6: code {result.code}")
    assert result.code == 6 and result.fraction == 6.0 and result.note == ""


def test_no_crossing():
    with pytest.raises(TrimError, match="keeps one sign"):
        crossing_code(CODES, 0.1 + CODES * 0.3)
    with pytest.raises(TrimError):
        crossing_code(CODES, -0.1 - CODES * 0.3)
    print("curves without a sign change raise TrimError")


def test_several_crossings():
    g3 = np.cos(2 * np.pi * (CODES - 2.3) / 10.6 + np.pi / 2)
    result = crossing_code(CODES, g3)
    print(f"several crossings: {result.note}")
    assert result.code == 8
    assert 7.5 < result.fraction < 8.5
    assert "3 crossings" in result.note


def test_bad_input():
    with pytest.raises(ValueError):
        crossing_code([1, 2, 3], [1.0, -1.0])
    with pytest.raises(ValueError):
        crossing_code([1, 1, 2], [1.0, -1.0, -2.0])
    with pytest.raises(ValueError):
        crossing_code([1, 2, 3], [1.0, np.nan, -2.0])
    print("unequal lengths, repeated codes and nan are refused")


@pytest.mark.parametrize("g1, g2, g3", [
    (20e-3, -3e-3, 4e-3), (15e-3, 2e-3, -6e-3)])
def test_coefficients(g1, g2, g3):
    v = np.linspace(-0.2, 0.2, 41)
    i = 1e-3 + g1 * v + g2 * v ** 2 + g3 * v ** 3
    fit = coefficients(v, i)
    print(f"fit g1 {fit.g1:.5e} g2 {fit.g2:.5e} g3 {fit.g3:.5e}")
    for measured, expected in zip(fit, (g1, g2, g3)):
        assert measured == pytest.approx(expected, rel=0.01)


def test_coefficients_higher_order():
    v = np.linspace(-0.3, 0.3, 61)
    i = 2e-3 + 20e-3 * v - 1e-3 * v ** 2 + 5e-3 * v ** 3 + 0.04 * v ** 5
    fit = coefficients(v, i, order=5)
    print(f"fifth-order fit g3 {fit.g3:.5e}")
    assert fit.g3 == pytest.approx(5e-3, rel=0.01)

    # A narrow span on a cubic fit keeps the fifth-order term small
    narrow = coefficients(v, i, order=3, span=0.05)
    wide = coefficients(v, i, order=3)
    print(f"cubic fit g3 {narrow.g3:.5e} within 50 mV, {wide.g3:.5e} over "
          f"300 mV")
    assert narrow.g3 == pytest.approx(5e-3, rel=0.05)
    assert abs(wide.g3 - 5e-3) > 0.05 * 5e-3
    with pytest.raises(ValueError):
        coefficients(v, i, order=2)
