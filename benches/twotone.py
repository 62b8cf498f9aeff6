# Two-tone IIP3 at the trimmed code, its neighbours and code 0

import math
from concurrent.futures import ThreadPoolExecutor

from suil import twotone
from suil.bench import CODES, Bench, fixture, figure, main, say, trim

LEVEL_LOW_DBM = -38.0
LEVEL_HIGH_DBM = -32.0
T_SETTLE = 20e-9
PROCESSES = 3


def transient(bench, code, level_dbm):
    stem = f"twotone_code{code}_{abs(level_dbm):.0f}dbm"
    emf = twotone.emf_peak(level_dbm)
    source = (f"Vsrc1 emf1 0 dc 0 sin(0 {emf:.6g} {twotone.F1:g})\n"
              f"Vsrc2 emf emf1 dc 0 sin(0 {emf:.6g} {twotone.F2:g})\n"
              f"Rsrc emf rfin 50")
    bench.run(stem, f"two-tone at code {code}, {level_dbm:g} dBm per tone",
              fixture(code, source=source)
              + twotone.transient_lines(t_settle=T_SETTLE)
              + f""".save v(rfout)
.control
set filetype=binary
run
write {stem}.raw v(rfout)
.endc
""")

    # Reduce both windows and require them to agree
    plot = bench.raw(stem)[0]
    time, rfout = plot["time"].real, plot["v(rfout)"].real
    windows = [twotone.spectrum_lines(time, rfout, start)
               for start in twotone.window_starts(t_settle=T_SETTLE)]
    fundamental_db, im3_db = twotone.window_difference(*windows)
    if not twotone.windows_agree(*windows):
        raise RuntimeError(f"{stem}: windows differ by {fundamental_db:.3f} dB in the tones "
                           f"and {im3_db:.3f} dB in IM3, so the bias has not settled")
    lines = windows[-1]
    iip3 = twotone.iip3_from_lines(level_dbm, lines)
    im3_dbm = float(twotone.amplitude_dbm(lines.im3))
    say(f"code {code:2d} at {level_dbm:g} dBm: gain {20 * math.log10(lines.fundamental / emf):.2f} dB, "
        f"IM3 {lines.im3_dbc:.1f} dBc, IIP3 {iip3:.2f} dBm, windows within {im3_db:.3f} dB")
    return iip3, im3_dbm


def run():
    bench = Bench("twotone")
    centre = trim(bench)
    candidates = [code for code in (centre - 1, centre, centre + 1) if code in CODES and code > 0]

    # Search the neighbours at the low level, three at once
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        found = dict(zip(candidates, pool.map(lambda code: transient(bench, code, LEVEL_LOW_DBM),
                                              candidates)))
    best = max(candidates, key=lambda code: found[code][0])

    # Add the high level for the best code and both levels with the aux off
    jobs = [(best, LEVEL_HIGH_DBM), (0, LEVEL_LOW_DBM), (0, LEVEL_HIGH_DBM)]
    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        more = dict(zip(jobs, pool.map(lambda job: transient(bench, *job), jobs)))

    step = LEVEL_HIGH_DBM - LEVEL_LOW_DBM
    iip3 = found[best][0]
    iip3_off = more[(0, LEVEL_LOW_DBM)][0]
    figure("code", best)
    figure("iip3_dbm", iip3)
    figure("iip3_off_dbm", iip3_off)
    figure("iip3_gain_db", iip3 - iip3_off)
    figure("slope", (more[(best, LEVEL_HIGH_DBM)][1] - found[best][1]) / step)
    figure("slope_off", (more[(0, LEVEL_HIGH_DBM)][1] - more[(0, LEVEL_LOW_DBM)][1]) / step)
    figure("iip3_high_dbm", more[(best, LEVEL_HIGH_DBM)][0])
    bench.finish()


main(run)
