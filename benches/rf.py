# Small-signal bench at the trimmed code

import numpy as np

from suil.bench import Bench, fixture, figure, main, say, trim
from suil.noise import noise_figure_db

F_CENTRE = 2.44e9
BAND = (2.40e9, 2.48e9)
BAND_POINTS = 17
IDLE_WINDOW = (0.8e-6, 1.0e-6)


def run():
    bench = Bench("rf")
    code = trim(bench)

    # Run AC, noise and an idle transient at the trimmed code
    bench.run("rf", "rf small signal", fixture(code) + f"""
.control
ac lin {BAND_POINTS} {BAND[0]} {BAND[1]}
write rf_ac.raw v(emf) v(rfin) v(rfout)
noise v(rfout) Vsrc lin 1 {F_CENTRE} {F_CENTRE}
setplot noise1
write rf_noise.raw inoise_spectrum onoise_spectrum
save i(Vdd) @n.xlna.xrf.xm1.nsg13_lv_nmos[ids]
tran 2n {IDLE_WINDOW[1]}
write rf_idle.raw i(Vdd) @n.xlna.xrf.xm1.nsg13_lv_nmos[ids]
.endc
""")

    # Reduce gain and match
    ac = bench.raw("rf_ac")[0]
    frequency = ac.data[ac.variables[0]].real
    emf, rfin, rfout = ac["v(emf)"], ac["v(rfin)"], ac["v(rfout)"]
    centre = int(np.argmin(abs(frequency - F_CENTRE)))
    if abs(frequency[centre] - F_CENTRE) > 1e3:
        raise RuntimeError(f"no AC point at {F_CENTRE:g} Hz")
    gain_db = 20 * np.log10(abs(rfout[centre] / emf[centre]))
    impedance = 50 * rfin / (emf - rfin)
    s11_db = 20 * np.log10(abs((impedance - 50) / (impedance + 50)))

    # Refer the source noise to 290 K
    noise = bench.raw("rf_noise")[0]
    density = float(abs(noise["inoise_spectrum"][0])) ** 2
    nf_db = noise_figure_db(density, bench.temp)

    # Average the idle current
    idle = bench.raw("rf_idle")[0]
    time = idle.data[idle.variables[0]].real
    window = (time >= IDLE_WINDOW[0]) & (time <= IDLE_WINDOW[1])
    supply = -np.trapezoid(idle["i(vdd)"].real[window], time[window]) / (IDLE_WINDOW[1] - IDLE_WINDOW[0])
    m1 = float(np.mean(idle["i(@n.xlna.xrf.xm1.nsg13_lv_nmos[ids])"].real[window]))

    say(f"worst S11 at {frequency[int(np.argmax(s11_db))] / 1e9:.3f} GHz")
    figure("code", code)
    figure("gain_db", gain_db)
    figure("s11_db", float(np.max(s11_db)))
    figure("nf_db", nf_db)
    figure("power_mw", supply * bench.vdd * 1e3)
    figure("m1_current_ma", m1 * 1e3)
    bench.finish()


main(run)
