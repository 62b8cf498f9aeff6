# Noise figure

import math

import numpy as np
import pytest

from suil.noise import BOLTZMANN, noise_figure_db

R_SOURCE = 50.0


def pad_input_noise(temp_c):
    # Matched 3 dB pad, its own resistors at the corner temperature
    temp_k = temp_c + 273.15
    return (temp_k / 290) * 2 * 4 * BOLTZMANN * 290 * R_SOURCE


@pytest.mark.parametrize("temp_c, expected_db", [
    (16.85, 3.01), (85.0, 3.49), (-40.0, 2.56)])
def test_pad(temp_c, expected_db):
    nf = noise_figure_db(pad_input_noise(temp_c), temp_c)
    print(f"pad at {temp_c} C: NF {nf:.4f} dB, expected {expected_db} dB")
    assert abs(nf - expected_db) < 0.01


def test_noiseless_amplifier():
    temp_c = 85.0
    source = 4 * BOLTZMANN * (temp_c + 273.15) * R_SOURCE
    nf = noise_figure_db(source, temp_c)
    print(f"source noise alone at {temp_c} C: NF {nf:.2e} dB")
    assert abs(nf) < 1e-9


def test_array_input():
    temps = 16.85
    densities = np.array([1.0, 2.0, 4.0]) * 4 * BOLTZMANN * 290 * R_SOURCE
    nf = noise_figure_db(densities, temps)
    expected = 10 * np.log10([1.0, 2.0, 4.0])
    print(f"NF over three points: {np.round(nf, 4)} dB")
    assert np.allclose(nf, expected, atol=1e-9)


@pytest.mark.parametrize("density", [-1e-18, math.nan, math.inf])
def test_nonsense_input(density):
    with pytest.raises(ValueError):
        noise_figure_db(density, 27.0)
    print(f"input noise {density} is refused")


def test_below_source_noise():
    source = 4 * BOLTZMANN * (27 + 273.15) * R_SOURCE
    with pytest.raises(ValueError, match="below"):
        noise_figure_db(0.5 * source, 27.0)
    with pytest.raises(ValueError):
        noise_figure_db(source, -300.0)
    print("noise below the source's own and temperatures below 0 K are "
          "refused")
