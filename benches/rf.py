# Small-signal bench over every code

import os

import numpy as np

from suil.bench import (CODES, Bench, code_alters, control, figure, main, nodesets, say,
                        supply_power, trim, window_average)
from suil.noise import noise_figure_db

F_CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)
BAND_POINTS = 17
IDLE_WINDOW = (0.8e-6, 1.0e-6)
IDLE_CODES = (0, CODES[-1])
WIDE = (1.5e9, 3.5e9)
WIDE_POINTS = 41


def run():
    bench = Bench("rf")
    top = bench.top
    trimmed = trim(bench).code
    supplies = " ".join(f"i({supply.source})" for supply in top.supplies)

    # Leave .noise and the aux-off idle run out of a mismatch sample, because only the gain and
    # power rows read samples, and code 31 always draws the most, so the samples would repeat
    # eight times what no row reads
    noise_run = not bench.seed
    idle_codes = IDLE_CODES if noise_run else (CODES[-1],)
    if not noise_run:
        say("mismatch sample: noise and the aux-off idle run left out, since no row reads them")

    # Run AC at every code with KLU, which solves each operating point far faster
    ac_blocks, noise_blocks = [], []
    for code in CODES:
        ac_blocks += code_alters(bench, code)
        ac_blocks += [f"ac lin {BAND_POINTS} {BAND[0]} {BAND[1]}",
                      f"write rf_ac_{code}.raw v(emf) v(rfin) v(rfout)"]
        if noise_run:
            noise_blocks += code_alters(bench, code)
            noise_blocks += [f"noise v(rfout) Vsrc lin 1 {F_CENTRE} {F_CENTRE}",
                             f"write rf_noise_{code}.raw inoise_spectrum"]

    # Sweep wide at the trimmed code for the datasheet's curves, only when make curves asks
    # A noise sweep of many points leaves its integrated plot current, so step back to the spectrum.
    if os.environ.get("SUIL_CURVES") == "1":
        ac_blocks += code_alters(bench, trimmed)
        ac_blocks += [f"ac lin {WIDE_POINTS} {WIDE[0]} {WIDE[1]}",
                      "write rf_wide_ac.raw v(emf) v(rfin) v(rfout)"]
        noise_blocks += code_alters(bench, trimmed)
        noise_blocks += [f"noise v(rfout) Vsrc lin {WIDE_POINTS} {WIDE[0]} {WIDE[1]}",
                         "setplot previous",
                         "write rf_wide_noise.raw inoise_spectrum"]

    # Run .noise and the idle transients with the default solver, because KLU breaks .noise and
    # stopped the transients at their first step
    for code in idle_codes:
        noise_blocks += code_alters(bench, code)
        noise_blocks += [f"save {supplies} {top.source_coil}",
                         f"tran 2n {IDLE_WINDOW[1]}",
                         f"write rf_idle_{code}.raw {supplies} {top.source_coil}"]
    seeds = nodesets(bench)
    bench.run("rf_ac", "rf AC over every code",
              bench.fixture(0) + seeds + ".option klu\n" + control(ac_blocks))
    bench.run("rf", "rf noise over every code and idle current",
              bench.fixture(0) + seeds + control(noise_blocks))

    # Reduce gain, match and noise at each code
    gain, s11, nf = {}, {}, {}
    for code in CODES:
        ac = bench.raw(f"rf_ac_{code}")[0]
        frequency = ac.data[ac.variables[0]].real
        emf, rfin, rfout = ac["v(emf)"], ac["v(rfin)"], ac["v(rfout)"]
        centre = int(np.argmin(abs(frequency - F_CENTRE)))
        if abs(frequency[centre] - F_CENTRE) > 1e3:
            raise RuntimeError(f"no AC point at {F_CENTRE:g} Hz")
        gain[code] = float(20 * np.log10(abs(rfout[centre] / emf[centre])))
        impedance = 50 * rfin / (emf - rfin)
        s11[code] = float(np.max(20 * np.log10(abs((impedance - 50) / (impedance + 50)))))

        # Refer the source noise to 290 K
        if noise_run:
            noise = bench.raw(f"rf_noise_{code}")[0]
            density = float(abs(noise["inoise_spectrum"][0])) ** 2
            nf[code] = noise_figure_db(density, bench.temp)
        noise_text = f", NF {nf[code]:.3f} dB" if noise_run else ""
        say(f"code {code:2d}: gain {gain[code]:.2f} dB, S11 {s11[code]:.2f} dB{noise_text}")

    # Average the idle currents, and sum the power over the supplies
    shares, power, source = {}, {}, {}
    for code in idle_codes:
        idle = bench.raw(f"rf_idle_{code}")[0]
        time = idle.data[idle.variables[0]].real
        currents = {supply.port: idle[f"i({supply.source.lower()})"].real
                    for supply in top.supplies}
        shares[code] = supply_power(bench.volts, time, currents, IDLE_WINDOW)
        power[code] = sum(shares[code].values())
        source[code] = window_average(time, idle[f"i({top.source_coil})"].real, IDLE_WINDOW)
        split = ", ".join(f"{port} {share:.3f} mW" for port, share in shares[code].items())
        say(f"code {code:2d}: supply power {power[code]:.3f} mW ({split}), "
            f"source current {source[code] * 1e3:.3f} mA")

    # Take the worst code of each figure
    worst_gain = min(CODES, key=lambda code: gain[code])
    worst_s11 = max(CODES, key=lambda code: s11[code])
    say(f"worst codes: gain {worst_gain}, S11 {worst_s11}")
    figure("code", trimmed)
    figure("gain_db", gain[worst_gain])
    figure("s11_db", s11[worst_s11])
    if noise_run:
        worst_nf = max(CODES, key=lambda code: nf[code])
        say(f"worst code of NF: {worst_nf}")
        figure("nf_db", nf[worst_nf])
        figure("nf_trim_db", nf[trimmed])
    highest = max(idle_codes, key=lambda code: power[code])
    figure("power_mw", power[highest])
    for port, share in shares[highest].items():
        figure(f"power_{port}_mw", share)
    figure("gain_trim_db", gain[trimmed])
    figure("s11_trim_db", s11[trimmed])
    if noise_run:
        figure("power_off_code_mw", power[0])
        figure("m1_current_ma", source[0] * 1e3)
    bench.finish()


main(run)
