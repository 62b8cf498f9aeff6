# Two-tone IIP3 of the best code against the aux off

import math
from concurrent.futures import ThreadPoolExecutor

from suil import twotone
from suil.bench import CODES, Bench, fixture, figure, main, say, trim

LEVEL_LOW_DBM = -38.0
LEVEL_HIGH_DBM = -32.0
T_SETTLE = 20e-9
PROCESSES = 3
PROBE_MIN = 4
TRANSIENT_LIMIT = 12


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
    phasors = [twotone.spectrum_phasors(time, rfout, start)
               for start in twotone.window_starts(t_settle=T_SETTLE)]
    windows = [twotone.tone_lines(window) for window in phasors]
    fundamental_db, im3_db = twotone.window_difference(*windows)
    if not twotone.windows_agree(*windows):
        raise RuntimeError(f"{stem}: windows differ by {fundamental_db:.3f} dB in the tones "
                           f"and {im3_db:.3f} dB in IM3, so the bias has not settled")
    lines, phasors = windows[-1], phasors[-1]
    iip3 = twotone.iip3_from_lines(level_dbm, lines)
    im3_dbm = float(twotone.amplitude_dbm(lines.im3))
    say(f"code {code:2d} at {level_dbm:g} dBm: gain {20 * math.log10(lines.fundamental / emf):.2f} dB, "
        f"IM3 {lines.im3_dbc:.1f} dBc, IIP3 {iip3:.2f} dBm, windows within {im3_db:.3f} dB")
    return {"iip3": iip3, "im3_dbm": im3_dbm, "im3": (phasors["im3_1"], phasors["im3_2"])}


def aux_shape(g3, probe):
    # Scale the aux term with its share of the DC g3, which the trim sweep measured at every code
    aux = [value - g3[0] for value in g3]
    if aux[probe] == 0:
        raise RuntimeError(f"the trim sweep shows no aux g3 at the probe code {probe}")
    return [value / aux[probe] for value in aux]


def search(bench, trimmed):
    # Run the aux off at both levels beside a probe code, predict the null from the two IM3
    # phasors, then step outward from it until both neighbours of the best code read lower.
    probe = max(trimmed.code, PROBE_MIN)
    found, off = {}, {}

    def evaluate(jobs):
        jobs = [job for job in dict.fromkeys(jobs)
                if job[0] in CODES and job not in found and job not in off]
        with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
            results = dict(zip(jobs, pool.map(lambda job: transient(bench, *job), jobs)))
        for job, result in results.items():
            (off if job[0] == 0 else found)[job] = result

    evaluate([(0, LEVEL_LOW_DBM), (probe, LEVEL_LOW_DBM), (0, LEVEL_HIGH_DBM)])
    predicted = twotone.predict_code(off[(0, LEVEL_LOW_DBM)]["im3"],
                                     found[(probe, LEVEL_LOW_DBM)]["im3"],
                                     aux_shape(trimmed.g3, probe), probe)
    say(f"search: probe code {probe}, predicted null at code {predicted}")

    def low():
        return {job[0]: result for job, result in found.items() if job[1] == LEVEL_LOW_DBM}

    def best():
        return max(low(), key=lambda code: low()[code]["iip3"])

    evaluate([(code, LEVEL_LOW_DBM) for code in (predicted - 1, predicted, predicted + 1)])
    while len(found) + len(off) < TRANSIENT_LIMIT:
        codes = low()
        edge = [best() + step for step in (-1, 1)
                if best() + step in CODES and best() + step > 0 and best() + step not in codes]
        if not edge:
            break
        evaluate([(code, LEVEL_LOW_DBM) for code in edge])

    for code in sorted(low()):
        say(f"search: code {code:2d} IIP3 {low()[code]['iip3']:.2f} dBm at {LEVEL_LOW_DBM:g} dBm")
    chosen = best()
    neighbours = [code for code in (chosen - 1, chosen + 1) if code > 0 and code in CODES]
    if all(code in low() for code in neighbours) and len(neighbours) == 2:
        say(f"search: both neighbours of code {chosen} read lower")
    elif all(code in low() for code in neighbours):
        say(f"search: code {chosen} lies at the end of the aux range, and its one neighbour reads lower")
    else:
        say(f"search: stopped at {TRANSIENT_LIMIT} transients before both neighbours of code "
            f"{chosen} were run")
    evaluate([(chosen, LEVEL_HIGH_DBM)])
    return chosen, found, off


def run():
    bench = Bench("twotone")
    best, found, off = search(bench, trim(bench))

    low, high = found[(best, LEVEL_LOW_DBM)], found[(best, LEVEL_HIGH_DBM)]
    off_low, off_high = off[(0, LEVEL_LOW_DBM)], off[(0, LEVEL_HIGH_DBM)]
    step = LEVEL_HIGH_DBM - LEVEL_LOW_DBM
    figure("code", best)
    figure("iip3_dbm", low["iip3"])
    figure("iip3_off_dbm", off_low["iip3"])
    figure("iip3_gain_db", low["iip3"] - off_low["iip3"])
    figure("slope", (high["im3_dbm"] - low["im3_dbm"]) / step)
    figure("slope_off", (off_high["im3_dbm"] - off_low["im3_dbm"]) / step)
    figure("iip3_high_dbm", high["iip3"])
    figure("transients", len(found) + len(off))
    bench.finish()


if __name__ == "__main__":
    main(run)
