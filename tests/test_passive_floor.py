# Numerical floor of the two-tone transient

import math
import resource
import shutil
from pathlib import Path

import numpy as np

from suil import twotone
from suil.raw import read_raw_plot
from suil.spice import run_ngspice

CASES = Path(__file__).resolve().parent / "cases"
FLOOR_DBC = -110.0

# Matching network of the case deck
R_SOURCE = 50.0
INDUCTANCE = 5.65e-9
CAPACITANCE = 0.565e-12
R_LOAD = 200.0


def expected_amplitude(frequency, emf):
    omega = 2 * math.pi * frequency
    shunt = R_LOAD / (1 + 1j * omega * R_LOAD * CAPACITANCE)
    return emf * abs(shunt / (R_SOURCE + 1j * omega * INDUCTANCE + shunt))


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def test_passive_floor(tmp_path):
    deck = tmp_path / "passive_twotone.sp"
    shutil.copy(CASES / "passive_twotone.sp", deck)
    twotone.write_transient_include(tmp_path / "twotone_settings.inc")
    print("settings:", twotone.SETTINGS)

    # Run the bench and time its CPU use
    start = cpu_seconds()
    run_ngspice(deck, tmp_path, tmp_path / "passive_twotone.log")
    cpu = cpu_seconds() - start
    plot = read_raw_plot(tmp_path / "passive_twotone.raw", "transient")
    time = plot["time"]
    print(f"transient: {len(time)} points, {cpu:.2f} s CPU")
    assert b"Binary:" in (tmp_path / "passive_twotone.raw").read_bytes()

    # Reduce both windows
    emf = twotone.emf_peak(-35.0)
    windows = [twotone.spectrum_lines(time, plot["v(out)"], start)
               for start in twotone.window_starts()]
    for start, lines in zip(twotone.window_starts(), windows):
        print(f"window at {start * 1e9:.1f} ns: tones "
              f"{lines.fundamental_1 * 1e3:.4f} and "
              f"{lines.fundamental_2 * 1e3:.4f} mV, IM3 "
              f"{lines.im3_1:.2e} and {lines.im3_2:.2e} V, floor "
              f"{lines.im3_dbc:.1f} dBc")
        for frequency, measured in ((twotone.F1, lines.fundamental_1),
                                    (twotone.F2, lines.fundamental_2)):
            expected = expected_amplitude(frequency, emf)
            assert abs(20 * math.log10(measured / expected)) < 0.01
        assert lines.im3_dbc < FLOOR_DBC
    fund_db, im3_db = twotone.window_difference(*windows)
    print(f"windows differ by {fund_db:.2e} dB on the tones")
    assert fund_db < 0.05
    print(f"measured floor {max(w.im3_dbc for w in windows):.1f} dBc")
    assert np.all(np.diff(time) > 0)
