# Numerical floor of the two-tone transient

import math
import re
import resource
import shutil
from pathlib import Path

import numpy as np

from suil import twotone
from suil.raw import read_raw_plot
from suil.spice import run_ngspice

CASES = Path(__file__).resolve().parent / "cases"
FLOOR_DBC = -110.0
LEVEL_DBM = -35.0
IIP3_TOLERANCE_DB = 0.2

# Matching network of the case deck
R_SOURCE = 50.0
INDUCTANCE = 5.65e-9
CAPACITANCE = 0.565e-12
R_LOAD = 200.0


def shunt(frequency):
    return R_LOAD / (1 + 2j * math.pi * frequency * R_LOAD * CAPACITANCE)


def series(frequency):
    return R_SOURCE + 2j * math.pi * frequency * INDUCTANCE


def transfer(frequency):
    return shunt(frequency) / (series(frequency) + shunt(frequency))


def output_impedance(frequency):
    return series(frequency) * shunt(frequency) / (series(frequency) + shunt(frequency))


def expected_amplitude(frequency, emf):
    return emf * abs(transfer(frequency))


def expected_iip3_dbm(g3, f1=twotone.F1, f2=twotone.F2):
    # Tones of EMF e reach the output as e |H|, and each IM3 current
    # (3/4) g3 A1^2 conj(A2) returns through the output impedance there.
    # Both lines grow as e^3, so the intercept EMF follows from their ratio.
    gain_1, gain_2 = abs(transfer(f1)), abs(transfer(f2))
    lower = gain_1 ** 2 * gain_2 * abs(output_impedance(2 * f1 - f2))
    upper = gain_1 * gain_2 ** 2 * abs(output_impedance(2 * f2 - f1))
    emf_squared = min(gain_1, gain_2) / (0.75 * abs(g3) * max(lower, upper))
    return 10 * math.log10(emf_squared / (8 * R_SOURCE) / 1e-3)


def expected_im3(g3, emf, f1=twotone.F1, f2=twotone.F2):
    amplitude_1 = expected_amplitude(f1, emf)
    amplitude_2 = expected_amplitude(f2, emf)
    lower = 0.75 * abs(g3) * amplitude_1 ** 2 * amplitude_2 * abs(output_impedance(2 * f1 - f2))
    upper = 0.75 * abs(g3) * amplitude_1 * amplitude_2 ** 2 * abs(output_impedance(2 * f2 - f1))
    return lower, upper


def deck_parameter(path, name):
    match = re.search(rf"^\.param\s+{name}\s*=\s*([-+]?[\d.]+(?:e[-+]?\d+)?)([mun]?)\s*$",
                      path.read_text(), re.MULTILINE | re.IGNORECASE)
    assert match, f"{path.name} sets no plain number for parameter {name}"
    scale = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9}[match.group(2).lower()]
    return float(match.group(1)) * scale


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_case(tmp_path, name):
    deck = tmp_path / f"{name}.sp"
    shutil.copy(CASES / f"{name}.sp", deck)
    twotone.write_transient_include(tmp_path / "twotone_settings.inc")
    print("settings:", twotone.SETTINGS)

    # Run the bench and time its CPU use
    start = cpu_seconds()
    run_ngspice(deck, tmp_path, tmp_path / f"{name}.log")
    cpu = cpu_seconds() - start
    raw = tmp_path / f"{name}.raw"
    plot = read_raw_plot(raw, "transient")
    print(f"transient: {len(plot['time'])} points, {cpu:.2f} s CPU")
    assert b"Binary:" in raw.read_bytes()
    return plot["time"], plot["v(out)"]


def test_passive_floor(tmp_path):
    time, output = run_case(tmp_path, "passive_twotone")

    # Reduce both windows
    emf = twotone.emf_peak(LEVEL_DBM)
    windows = [twotone.spectrum_lines(time, output, start)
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


def test_cubic_load(tmp_path):
    g3 = deck_parameter(CASES / "passive_twotone_cubic.sp", "g3")
    time, output = run_case(tmp_path, "passive_twotone_cubic")
    expected = expected_iip3_dbm(g3)
    emf = twotone.emf_peak(LEVEL_DBM)
    lower, upper = expected_im3(g3, emf)
    tone = min(expected_amplitude(twotone.F1, emf), expected_amplitude(twotone.F2, emf))
    print(f"g3 {g3:g} A/V^3: expected IM3 {20 * math.log10(lower / tone):.2f} and "
          f"{20 * math.log10(upper / tone):.2f} dBc, IIP3 {expected:.3f} dBm")

    # Reduce both windows as the two-tone bench does
    windows = [twotone.spectrum_lines(time, output, start)
               for start in twotone.window_starts()]
    for start, lines in zip(twotone.window_starts(), windows):
        iip3 = twotone.iip3_from_lines(LEVEL_DBM, lines)
        print(f"window at {start * 1e9:.1f} ns: IM3 "
              f"{20 * math.log10(lines.im3_1 / lower):+.3f} and "
              f"{20 * math.log10(lines.im3_2 / upper):+.3f} dB from the closed form, "
              f"{lines.im3_dbc:.2f} dBc, IIP3 {iip3:.3f} dBm, "
              f"{iip3 - expected:+.3f} dB off")
        assert abs(iip3 - expected) < IIP3_TOLERANCE_DB
    fund_db, im3_db = twotone.window_difference(*windows)
    print(f"windows differ by {fund_db:.2e} dB on the tones and {im3_db:.2e} dB on IM3")
    assert twotone.windows_agree(*windows)
