# Two-tone IIP3 of the best code against the aux off

import sys
from concurrent.futures import ThreadPoolExecutor

from suil import twotone
from suil.bench import (CODES, LEVEL_HIGH_DBM, LEVEL_LOW_DBM, Bench, BenchError, figure, main,
                        say, settled_transient, trim)
from suil.modelrun import model_codes

PROCESSES = 8
STEP_CODES = 1
TRANSIENT_LIMIT = 14
LEVELS = (LEVEL_LOW_DBM, LEVEL_HIGH_DBM)


def transient_count(found, off):
    """Transients run so far, counting each rerun with the longer settle."""
    return sum(result["runs"] for result in (*found.values(), *off.values()))


def search(bench, centre):
    # Every code runs at both levels, and a code's figure is the smaller of its two IIP3s, so the
    # best code is the one that holds from -38 to -32 dBm per tone. The first round runs the
    # centre code (the model's best, else the configuration's or the trim's), its neighbours and
    # the aux off; then the search steps outward until both neighbours of the best code read
    # lower.
    found, off = {}, {}

    def evaluate(codes):
        jobs = [(code, level) for code in dict.fromkeys(codes) for level in LEVELS
                if code in CODES and (code, level) not in found and (code, level) not in off]
        with ThreadPoolExecutor(max_workers=max(1, min(len(jobs), PROCESSES))) as pool:
            results = dict(zip(jobs, pool.map(lambda job: settled_transient(bench, *job), jobs)))
        for job, result in results.items():
            (off if job[0] == 0 else found)[job] = result

    def scores():
        codes = {code for code, _ in found}
        return {code: min(found[(code, level)]["iip3"] for level in LEVELS) for code in codes}

    evaluate([0] + [code for code in (centre - 1, centre, centre + 1) if code > 0])
    while True:
        budget = (TRANSIENT_LIMIT - transient_count(found, off)) // len(LEVELS)
        picks = twotone.next_codes(scores(), width=STEP_CODES, codes=CODES[1:])
        if not picks or budget <= 0:
            break
        evaluate(picks[:budget])

    final = scores()
    for code, score in sorted(final.items()):
        say(f"search: code {code:2d} IIP3 {found[(code, LEVEL_LOW_DBM)]['iip3']:.2f} dBm at "
            f"{LEVEL_LOW_DBM:g} dBm and {found[(code, LEVEL_HIGH_DBM)]['iip3']:.2f} dBm at "
            f"{LEVEL_HIGH_DBM:g} dBm, the smaller {score:.2f} dBm")
    chosen = max(final, key=lambda code: (final[code], -code))
    neighbours = [code for code in (chosen - 1, chosen + 1) if code > 0 and code in CODES]
    if all(code in final for code in neighbours) and len(neighbours) == 2:
        say(f"search: both neighbours of code {chosen} read lower")
    elif all(code in final for code in neighbours):
        say(f"search: code {chosen} lies at the end of the aux range, and its one neighbour reads lower")
    else:
        say(f"search: stopped at {TRANSIENT_LIMIT} transients before both neighbours of code "
            f"{chosen} were run")
    return chosen, found, off


def slopes(low, high):
    """IM3 slope of each product between the two levels, in dB per dB."""
    step = LEVEL_HIGH_DBM - LEVEL_LOW_DBM
    return {product: (high[f"im3_{product}_dbm"] - low[f"im3_{product}_dbm"]) / step
            for product in ("lower", "upper")}


def centre_argument(arguments):
    """The code that --centre N names, and the other arguments."""
    words = list(arguments)
    if "--centre" not in words:
        return None, words
    at = words.index("--centre")
    if at + 1 >= len(words) or not words[at + 1].isdigit() or int(words[at + 1]) not in CODES[1:]:
        raise BenchError(f"twotone: --centre takes a code from 1 to {CODES[-1]}, "
                         f"not {' '.join(words[at + 1:at + 2]) or 'nothing'}")
    return int(words[at + 1]), words[:at] + words[at + 2:]


def run():
    # Centre a top that has no model on the code that the configuration gives, else on the trim's
    given, arguments = centre_argument(sys.argv[1:])
    bench = Bench("twotone", arguments)
    model_best = None
    if bench.top.model:
        if given is not None:
            raise BenchError(f"twotone: {bench.top.name} has a model, whose best code centres "
                             "the search, so --centre is not taken")
        model_best = model_codes(bench)[1]
        centre = model_best.code
        say(f"search: centred on the model's best code {centre}")
    elif given is not None:
        centre = given
        say(f"search: {bench.top.name} has no model, so centred on the configuration's code {centre}")
    else:
        centre = trim(bench).code
        say(f"search: {bench.top.name} has no model, so centred on the trim's code {centre}")
    best, found, off = search(bench, centre)

    low, high = found[(best, LEVEL_LOW_DBM)], found[(best, LEVEL_HIGH_DBM)]
    off_low, off_high = off[(0, LEVEL_LOW_DBM)], off[(0, LEVEL_HIGH_DBM)]
    iip3 = min(low["iip3"], high["iip3"])
    iip3_off = min(off_low["iip3"], off_high["iip3"])
    figure("code", best)
    if model_best is not None:
        figure("model_code", model_best.code)
    figure("iip3_dbm", iip3)
    figure("iip3_off_dbm", iip3_off)
    figure("iip3_gain_db", iip3 - iip3_off)
    figure("iip3_low_dbm", low["iip3"])
    figure("iip3_high_dbm", high["iip3"])
    figure("iip3_off_low_dbm", off_low["iip3"])
    figure("iip3_off_high_dbm", off_high["iip3"])
    for product, slope in slopes(low, high).items():
        figure(f"slope_{product}", slope)
    for product, slope in slopes(off_low, off_high).items():
        figure(f"slope_off_{product}", slope)
    figure("transients", transient_count(found, off))
    bench.finish()


if __name__ == "__main__":
    main(run)
