# Two-tone IIP3 of the best code against the aux off

import math
from concurrent.futures import ThreadPoolExecutor

from suil import twotone
from suil.bench import CODES, Bench, fixture, figure, main, say, trim

LEVEL_LOW_DBM = -38.0
LEVEL_HIGH_DBM = -32.0
T_SETTLE = 20e-9
PROCESSES = 3
COARSE_STEP = 4
COARSE_ROUNDS = 2
FINE_ROUNDS = 3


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


def search(bench, centre):
    # Step outward from the trimmed code by 4 until the best code is bracketed, then by 1.
    # The trim sees M1 and MA alone, so the optimum with the mixer and cascode lies codes away.
    found = {}

    def evaluate(codes):
        codes = [code for code in dict.fromkeys(codes) if code in CODES and code > 0 and code not in found]
        with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            found.update(zip(codes, pool.map(lambda code: transient(bench, code, LEVEL_LOW_DBM), codes)))
        return codes

    def best():
        return max(found, key=lambda code: found[code][0])

    evaluate([centre - COARSE_STEP, centre, centre + COARSE_STEP])
    for _ in range(COARSE_ROUNDS):
        direction = 1 if best() == max(found) else -1 if best() == min(found) else 0
        if not direction or not evaluate([best() + direction * COARSE_STEP * step for step in (1, 2, 3)]):
            break
    for _ in range(FINE_ROUNDS):
        if not evaluate([best() - 1, best() + 1]):
            break

    for code in sorted(found):
        say(f"search: code {code:2d} IIP3 {found[code][0]:.2f} dBm at {LEVEL_LOW_DBM:g} dBm")
    return best(), found


def run():
    bench = Bench("twotone")
    best, found = search(bench, trim(bench))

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
    figure("transients", len(found) + len(jobs))
    bench.finish()


if __name__ == "__main__":
    main(run)
