# Two-tone reduction

import math

import numpy as np
import pytest

from suil import twotone
from suil.twotone import ToneLines

F1 = twotone.F1
F2 = twotone.F2
IIP3_KNOWN = -5.0
GAIN = 5.0
T_STOP = 35e-9
TOLERANCE_DB = 0.1


def time_grid(seed=1):
    # Draw uneven steps like a transient's, between 0.2 and 1.2 ps
    rng = np.random.default_rng(seed)
    steps = rng.uniform(0.2e-12, 1.2e-12, int(T_STOP / 0.2e-12) + 10)
    t = np.concatenate(([0.0], np.cumsum(steps)))
    return t[:np.searchsorted(t, T_STOP) + 1]


def cubic(a3_sign, emf_1, emf_2=None, t=None):
    # Amplifier y = a1 x + a3 x^3 with its intercept at IIP3_KNOWN
    emf_2 = emf_1 if emf_2 is None else emf_2
    t = time_grid() if t is None else t
    emf_intercept = twotone.emf_peak(IIP3_KNOWN)
    a3 = a3_sign * 4 / 3 * GAIN / emf_intercept ** 2
    x = (emf_1 * np.cos(2 * np.pi * F1 * t + 0.3)
         + emf_2 * np.cos(2 * np.pi * F2 * t - 1.1))
    y = 0.2 + GAIN * x + a3 * x ** 3
    return t, y, a3


def analytic_lines(a3, emf_1, emf_2):
    return ToneLines(
        f1=F1, f2=F2,
        fundamental_1=abs(GAIN * emf_1 + a3 * (0.75 * emf_1 ** 3
                                               + 1.5 * emf_1 * emf_2 ** 2)),
        fundamental_2=abs(GAIN * emf_2 + a3 * (0.75 * emf_2 ** 3
                                               + 1.5 * emf_2 * emf_1 ** 2)),
        im3_1=abs(0.75 * a3 * emf_1 ** 2 * emf_2),
        im3_2=abs(0.75 * a3 * emf_1 * emf_2 ** 2))


@pytest.mark.parametrize("a3_sign", [-1, 1])
def test_known_iip3(a3_sign):
    p_in = IIP3_KNOWN - 30
    emf = twotone.emf_peak(p_in)
    t, y, a3 = cubic(a3_sign, emf)

    lines = twotone.spectrum_lines(t, y, 10e-9)
    iip3 = twotone.iip3_from_lines(p_in, lines)
    exact = twotone.iip3_from_lines(p_in, analytic_lines(a3, emf, emf))
    print(f"a3 sign {a3_sign:+d}: IIP3 {iip3:.4f} dBm from the waveform, "
          f"{exact:.4f} dBm from the exact lines, intercept {IIP3_KNOWN} dBm")
    assert abs(iip3 - exact) < 0.01
    assert abs(iip3 - IIP3_KNOWN) < TOLERANCE_DB
    assert twotone.iip3_dbm(p_in, lines.fundamental, lines.im3) == iip3


def test_lines_on_the_right_bins():
    # Unequal tones give unequal sidebands
    emf_1 = twotone.emf_peak(-40)
    emf_2 = 0.5 * emf_1
    t, y, a3 = cubic(-1, emf_1, emf_2)
    lines = twotone.spectrum_lines(t, y, 12e-9)
    exact = analytic_lines(a3, emf_1, emf_2)
    for name in ("fundamental_1", "fundamental_2", "im3_1", "im3_2"):
        measured, expected = getattr(lines, name), getattr(exact, name)
        print(f"{name}: {measured:.6e} V, exact {expected:.6e} V")
        assert measured == pytest.approx(expected, rel=1e-4)
    assert lines.im3_1 == pytest.approx(2 * lines.im3_2, rel=1e-4)


def test_swapped_tones():
    p_in = -32.0
    t, y, _ = cubic(-1, twotone.emf_peak(p_in))
    forward = twotone.spectrum_lines(t, y, 10e-9, f1=F1, f2=F2)
    swapped = twotone.spectrum_lines(t, y, 10e-9, f1=F2, f2=F1)
    iip3_forward = twotone.iip3_from_lines(p_in, forward)
    iip3_swapped = twotone.iip3_from_lines(p_in, swapped)
    print(f"IIP3 {iip3_forward:.5f} dBm in order, {iip3_swapped:.5f} dBm "
          f"swapped")
    assert swapped.fundamental_1 == pytest.approx(forward.fundamental_2)
    assert swapped.im3_1 == pytest.approx(forward.im3_2)
    assert iip3_swapped == pytest.approx(iip3_forward, abs=1e-9)


def test_level_off_by_two():
    p_in = IIP3_KNOWN - 30
    emf = twotone.emf_peak(p_in)
    t, y, _ = cubic(-1, emf)
    lines = twotone.spectrum_lines(t, y, 10e-9)

    right = twotone.iip3_from_lines(twotone.available_power_dbm(emf), lines)
    wrong = twotone.iip3_from_lines(twotone.available_power_dbm(2 * emf),
                                    lines)
    print(f"IIP3 {right:.3f} dBm with the true EMF, {wrong:.3f} dBm with it "
          f"doubled, shift {wrong - right:.4f} dB")
    assert abs(right - IIP3_KNOWN) < TOLERANCE_DB
    assert abs(wrong - IIP3_KNOWN) > TOLERANCE_DB
    assert wrong - right == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_available_power():
    assert twotone.available_power_dbm(twotone.emf_peak(-35)) == \
        pytest.approx(-35)
    assert twotone.available_power_dbm(1.0) == \
        pytest.approx(10 * math.log10(1 / 400 / 1e-3))
    assert twotone.emf_peak(-35) == pytest.approx(11.2468e-3, rel=1e-5)
    print("1 V EMF from 50 ohm is 3.98 dBm available, -35 dBm is 11.25 mV")


def test_slope():
    assert twotone.im3_slope(-30, -100, -24, -82) == pytest.approx(3.0)

    # Measure IM3 at two levels 6 dB apart
    levels = [-40.0, -34.0]
    im3 = []
    for p_in in levels:
        t, y, _ = cubic(-1, twotone.emf_peak(p_in))
        lines = twotone.spectrum_lines(t, y, 10e-9)
        im3.append(float(twotone.amplitude_dbm(lines.im3)))
        print(f"P_in {p_in} dBm: IM3 {im3[-1]:.3f} dBm")
    slope = twotone.im3_slope(levels[0], im3[0], levels[1], im3[1])
    print(f"IM3 slope {slope:.4f}")
    assert slope == pytest.approx(3.0, abs=0.01)
    with pytest.raises(ValueError):
        twotone.im3_slope(-30, -100, -30, -90)


def test_windows():
    p_in = -35.0
    t, y, _ = cubic(-1, twotone.emf_peak(p_in))
    starts = twotone.window_starts()
    assert starts == pytest.approx([10e-9, 22.5e-9])
    steady = [twotone.spectrum_lines(t, y, start) for start in starts]
    fund_db, im3_db = twotone.window_difference(*steady)
    print(f"steady windows differ by {fund_db:.2e} dB and {im3_db:.2e} dB")
    assert twotone.windows_agree(*steady)

    # Let the gain still settle through the first window
    settling = y * (1 + 0.05 * np.exp(-t / 8e-9))
    moving = [twotone.spectrum_lines(t, settling, start) for start in starts]
    fund_db, im3_db = twotone.window_difference(*moving)
    print(f"settling windows differ by {fund_db:.3f} dB and {im3_db:.3f} dB")
    assert not twotone.windows_agree(*moving)


def test_window_tolerances():
    base = ToneLines(F1, F2, 1.0, 1.0, 1e-3, 1e-3)

    def scaled(fund_db, im3_db):
        return ToneLines(F1, F2, 10 ** (fund_db / 20), 1.0,
                         1e-3, 1e-3 * 10 ** (im3_db / 20))

    assert twotone.windows_agree(base, scaled(0.04, 0.0))
    assert not twotone.windows_agree(base, scaled(0.06, 0.0))
    assert twotone.windows_agree(base, scaled(0.0, -0.45))
    assert not twotone.windows_agree(base, scaled(0.0, -0.55))
    print("window limits are 0.05 dB on the tones and 0.5 dB on IM3")


def test_window_not_covered():
    t, y, _ = cubic(-1, twotone.emf_peak(-35))
    with pytest.raises(ValueError, match="not covered"):
        twotone.spectrum_lines(t, y, 25e-9)
    with pytest.raises(ValueError, match="not covered"):
        twotone.spectrum_lines(t + 1e-9, y, 0.5e-9)
    with pytest.raises(ValueError, match="not covered"):
        twotone.spectrum_lines(t[t < 22.4e-9], y[t < 22.4e-9], 10e-9)
    print("windows outside the data are refused")


def test_bad_tones_and_waveforms():
    t, y, _ = cubic(-1, twotone.emf_peak(-35))
    with pytest.raises(ValueError, match="share no grid"):
        twotone.spectrum_lines(t, y, 10e-9, f1=F1, f2=F1 * math.sqrt(1.07))
    with pytest.raises(ValueError, match="distinct"):
        twotone.spectrum_lines(t, y, 10e-9, f1=F1, f2=F1)
    with pytest.raises(ValueError, match="cannot resolve"):
        twotone.spectrum_lines(t, y, 10e-9, points=48)
    with pytest.raises(ValueError, match="strictly increasing"):
        twotone.spectrum_lines(t[::-1], y, 10e-9)
    with pytest.raises(ValueError, match="nan"):
        twotone.spectrum_lines(t, np.where(t > 15e-9, np.nan, y), 10e-9)
    with pytest.raises(ValueError, match="positive"):
        twotone.iip3_dbm(-35, 0.1, 0.0)
    print("off-grid tones, short spectra and bad waveforms are refused")


def test_transient_lines():
    text = twotone.transient_lines()
    print(text.strip())
    options, tran = text.strip().splitlines()
    assert options.startswith(".options ")
    for key, value in twotone.SETTINGS.items():
        if key != "tmax":
            assert f"{key}={value}" in options
    step = twotone.SETTINGS["tmax"]
    assert tran.split() == [".tran", f"{step:g}", "3.5e-08", "0", f"{step:g}"]


@pytest.mark.parametrize("a3_sign", [-1, 1])
def test_phasors_known(a3_sign):
    # The IM3 phasors of y = a1 x + a3 x^3 carry the sign of a3 and the tones' phases
    emf = twotone.emf_peak(IIP3_KNOWN - 30)
    t, y, a3 = cubic(a3_sign, emf)
    start = 10e-9
    phasors = twotone.spectrum_phasors(t, y, start)
    phase_1 = 2 * np.pi * F1 * start + 0.3
    phase_2 = 2 * np.pi * F2 * start - 1.1
    lower = 0.75 * a3 * emf ** 3 * np.exp(1j * (2 * phase_1 - phase_2))
    upper = 0.75 * a3 * emf ** 3 * np.exp(1j * (2 * phase_2 - phase_1))
    error = max(abs(phasors["im3_1"] / lower - 1), abs(phasors["im3_2"] / upper - 1))
    print(f"a3 sign {a3_sign:+d}: IM3 phasors within {error:.2e} of the exact ones")
    assert error < 0.01
    assert abs(phasors["fundamental_1"] - GAIN * emf * np.exp(1j * phase_1)) < 0.01 * GAIN * emf


def test_next_codes_climbs_either_way():
    # A peak at code 17 seen from code 14, and its mirror image seen from code 18
    rising = {13: 0.7, 14: 2.0, 15: 3.3}
    falling = {19: 0.7, 18: 2.0, 17: 3.3}
    print(f"rising: {twotone.next_codes(rising, 3)}, falling: {twotone.next_codes(falling, 3)}")
    assert twotone.next_codes(rising, 3) == [16, 17, 18]
    assert twotone.next_codes(falling, 3) == [16, 15, 14]


def test_next_codes_stops_and_keeps_to_the_range():
    assert twotone.next_codes({16: 5.0, 17: 6.8, 18: 4.8}, 3) == []
    assert twotone.next_codes({30: -4.5, 31: -4.4}, 3) == []
    assert twotone.next_codes({1: 2.0, 2: 1.0}, 3) == []
    assert twotone.next_codes({14: 1.0}, 3) == [13, 12, 15]
    assert twotone.next_codes({14: 1.0}, 1) == [13]
    # A tie goes to the lower code
    assert twotone.next_codes({10: 1.0, 11: 1.0}, 2) == [9, 8]
    print("the search stops with both neighbours in, and never leaves codes 1 to 31")


def test_next_codes_refusals():
    with pytest.raises(ValueError, match="no code"):
        twotone.next_codes({}, 3)
    with pytest.raises(ValueError, match="width"):
        twotone.next_codes({4: 1.0}, 0)
    with pytest.raises(ValueError, match="outside"):
        twotone.next_codes({0: 1.0, 4: 2.0}, 3)
    print("an empty search, a width of 0 and the aux-off code are refused")
