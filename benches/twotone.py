# Two-tone IIP3 of the best code against the aux off

from concurrent.futures import ThreadPoolExecutor

from suil import twotone
from suil.bench import (CODES, LEVEL_HIGH_DBM, LEVEL_LOW_DBM, Bench, figure, main, say,
                        settled_transient)
from suil.modelrun import model_codes

PROCESSES = 6
STEP_CODES = 2
TRANSIENT_LIMIT = 10


def transient_count(found, off):
    """Transients run so far, counting each rerun with the longer settle."""
    return sum(result["runs"] for result in (*found.values(), *off.values()))


def search(bench, centre):
    # Run the model's best code with its neighbours and the aux off in one round, then step
    # outward until both neighbours of the best code read lower. Each new code's upper level
    # runs beside it, which costs a transient where the search goes on but saves a round.
    found, off = {}, {}

    def evaluate(jobs):
        jobs = [job for job in dict.fromkeys(jobs)
                if job[0] in CODES and job not in found and job not in off]
        with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), PROCESSES))) as pool:
            results = dict(zip(jobs, pool.map(lambda job: settled_transient(bench, *job), jobs)))
        for job, result in results.items():
            (off if job[0] == 0 else found)[job] = result

    def low():
        return {job[0]: result for job, result in found.items() if job[1] == LEVEL_LOW_DBM}

    def best():
        return max(low(), key=lambda code: (low()[code]["iip3"], -code))

    first = [code for code in (centre - 1, centre, centre + 1) if code > 0]
    evaluate([(code, LEVEL_LOW_DBM) for code in first]
             + [(0, LEVEL_LOW_DBM), (0, LEVEL_HIGH_DBM), (centre, LEVEL_HIGH_DBM)])
    while True:
        budget = (TRANSIENT_LIMIT - transient_count(found, off)) // 2
        picks = twotone.next_codes({code: result["iip3"] for code, result in low().items()},
                                   width=STEP_CODES, codes=CODES[1:])
        if not picks or budget <= 0:
            break
        picks = picks[:budget]
        evaluate([(code, LEVEL_LOW_DBM) for code in picks]
                 + [(code, LEVEL_HIGH_DBM) for code in picks])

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

    # Run the best code's upper level if no round ran it ahead
    evaluate([(chosen, LEVEL_HIGH_DBM)])
    return chosen, found, off


def slopes(low, high):
    """IM3 slope of each product between the two levels, in dB per dB."""
    step = LEVEL_HIGH_DBM - LEVEL_LOW_DBM
    return {product: (high[f"im3_{product}_dbm"] - low[f"im3_{product}_dbm"]) / step
            for product in ("lower", "upper")}


def run():
    bench = Bench("twotone")
    results, model_best = model_codes(bench)
    say(f"search: centred on the model's best code {model_best.code}")
    best, found, off = search(bench, model_best.code)

    low, high = found[(best, LEVEL_LOW_DBM)], found[(best, LEVEL_HIGH_DBM)]
    off_low, off_high = off[(0, LEVEL_LOW_DBM)], off[(0, LEVEL_HIGH_DBM)]
    figure("code", best)
    figure("model_code", model_best.code)
    figure("iip3_dbm", low["iip3"])
    figure("iip3_off_dbm", off_low["iip3"])
    figure("iip3_gain_db", low["iip3"] - off_low["iip3"])
    for product, slope in slopes(low, high).items():
        figure(f"slope_{product}", slope)
    for product, slope in slopes(off_low, off_high).items():
        figure(f"slope_off_{product}", slope)
    figure("iip3_high_dbm", high["iip3"])
    figure("transients", transient_count(found, off))
    bench.finish()


if __name__ == "__main__":
    main(run)
