# Thermal noise of the kit's rppd resistor

import numpy as np
import pytest

from suil.noise import BOLTZMANN
from suil.raw import read_raw_plot
from suil.spice import kit_header, run_ngspice, write_spiceinit

# A noiseless current source drives node a, so that only XR1 loads it
BODY = """
Iin 0 a dc 0 ac 1
XR1 a 0 0 rppd w=1u l=10u

.control
dc Iin -1u 1u 0.5u
noise v(a) Iin dec 5 1meg 100meg
write rppd_noise.raw dc1.all noise1.all
.endc

.end
"""


@pytest.mark.parametrize("temp_c", [27.0, 85.0])
def test_rppd_thermal_noise(tmp_path, temp_c):
    write_spiceinit(tmp_path)
    deck = tmp_path / "rppd_noise.sp"
    deck.write_text("rppd thermal noise\n" + kit_header(temp=temp_c) + BODY)
    run_ngspice(deck, tmp_path, tmp_path / "rppd_noise.log")

    # Take the resistance from the DC slope
    sweep = read_raw_plot(tmp_path / "rppd_noise.raw", "dc transfer")
    resistance = np.polyfit(sweep["i(i-sweep)"], sweep["v(a)"], 1)[0]
    thermal = 4 * BOLTZMANN * (temp_c + 273.15) * resistance

    spectrum = read_raw_plot(tmp_path / "rppd_noise.raw", "noise spectral")
    density = spectrum["onoise_spectrum"] ** 2
    ratio = density / thermal
    print(f"{temp_c} C: R {resistance:.1f} ohm, 4kTR {thermal:.4e} V^2/Hz, "
          f"simulated {density.min():.4e} to {density.max():.4e} V^2/Hz "
          f"from 1 to 100 MHz, ratio {ratio.min():.4f} to {ratio.max():.4f}")
    assert 2000 < resistance < 3500
    assert np.all(density > 0), "rppd shows no thermal noise"
    assert np.all(np.abs(ratio - 1) < 0.05)
