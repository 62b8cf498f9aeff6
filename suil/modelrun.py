# Model run inside a command bench

import json

from suil.bench import CODES, say
from suil.characterise import characterise, save
from suil.model import Amplifier, best_code

CHARACTERISATION = "model_characterisation.json"
SWEEP = "model_sweep.json"


def report_fits(fits):
    """Print the worst residual of each kind of fit over the codes, against its bound."""
    worst = {}
    for fit in fits:
        kind = fit.name.split(" at code")[0].split(", code")[0]
        if kind not in worst or fit.residual > worst[kind].residual:
            worst[kind] = fit
    for kind, fit in worst.items():
        say(f"model: fit {kind}, worst residual {fit.residual:.1e} of the span "
            f"(bound {fit.bound:.0e}, {fit.points} points)")


def model_codes(bench):
    """Characterise the amplifier at the bench's corner and evaluate the model at every code."""
    data = characterise(bench)
    save(data, bench.folder / CHARACTERISATION)
    amplifier = Amplifier(data)
    results = []
    for code in CODES:
        result = amplifier.evaluate(code)
        results.append(result)
        say(f"model: code {code:2d} gain {result.gain_db:.2f} dB, NF {result.nf_db:.2f} dB, "
            f"IIP3 {result.iip3_dbm:+.2f} dBm")
    best = best_code(results)
    report_fits(amplifier.fits)
    say(f"model: best code {best.code} at {best.iip3_dbm:+.2f} dBm")
    (bench.folder / SWEEP).write_text(json.dumps({
        "corner": bench.corner, "seed": bench.seed, "best": best.code,
        "codes": [{"code": result.code, "gain_db": result.gain_db, "nf_db": result.nf_db,
                   "iip3_dbm": result.iip3_dbm} for result in results]}, indent=1) + "\n")
    return results, best
