# Impedance at the main drain

import cmath
import math

import numpy as np

from suil.bench import Bench, code_alters, control, figure, main, nodesets, say

BAND = (2.40e9, 2.48e9)
BAND_POINTS = 9
CODES_RUN = (0, 31)

# Drive the drain with a test current while the source's EMF is held at zero, then drive the
# source to read the drain's swing over M1's gate-source swing.
SOURCE = """Vsrc emf 0 dc 0 ac 0
Rsrc emf rfin 50"""


def run():
    bench = Bench("x1")
    main_device = next(device for device in bench.top.devices if device.name == "m1")
    drain, gate, source = main_device.drain, main_device.gate, main_device.source

    # Sweep the band at each code, first the drain's impedance, then the gate drive
    blocks = []
    for code in CODES_RUN:
        blocks += code_alters(bench, code)
        blocks += ["alter Vsrc ac = 0", "alter Itest ac = 1",
                   f"ac lin {BAND_POINTS} {BAND[0]} {BAND[1]}",
                   f"write x1_impedance_{code}.raw v({drain})",
                   "alter Vsrc ac = 1", "alter Itest ac = 0",
                   f"ac lin {BAND_POINTS} {BAND[0]} {BAND[1]}",
                   f"write x1_drive_{code}.raw v({drain}) v({gate}) v({source})"]
    bench.run("x1", "impedance at the main drain",
              bench.fixture(0, source=SOURCE + f"\nItest 0 {drain} dc 0 ac 0")
              + nodesets(bench) + control(blocks))

    # Take the largest magnitude, angle from real and drain-to-gate gain over the band and codes
    magnitude, angle, gain = [], [], []
    for code in CODES_RUN:
        plot = bench.raw(f"x1_impedance_{code}")[0]
        frequency = plot.data[plot.variables[0]].real
        if len(frequency) != BAND_POINTS or abs(frequency[0] - BAND[0]) > 1e3:
            raise RuntimeError(f"x1_impedance_{code}: the sweep does not span the band")
        impedance = plot[f"v({drain})"]
        drive = bench.raw(f"x1_drive_{code}")[0]
        ratio = drive[f"v({drain})"] / (drive[f"v({gate})"] - drive[f"v({source})"])
        degrees = np.degrees(np.angle(impedance))
        magnitude.append(float(np.max(abs(impedance))))
        angle.append(float(np.max(abs(degrees))))
        gain.append(float(np.max(abs(ratio))))
        centre = impedance[BAND_POINTS // 2]
        say(f"code {code:2d}: {abs(centre):.1f} ohm at {math.degrees(cmath.phase(centre)):+.1f} "
            f"degrees at 2.44 GHz, {min(degrees):+.1f} to {max(degrees):+.1f} degrees over the "
            f"band, drain over gate-source swing up to {gain[-1]:.2f}")
    figure("impedance_ohm", max(magnitude))
    figure("angle_deg", max(angle))
    figure("miller_gain", max(gain))
    bench.finish()


if __name__ == "__main__":
    main(run)
