# Model run inside a command bench

import json

from suil.bench import CODES, say
from suil.characterise import characterise, save
from suil.model import Amplifier, best_code

CHARACTERISATION = "model_characterisation.json"
SWEEP = "model_sweep.json"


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
    say(f"model: best code {best.code} at {best.iip3_dbm:+.2f} dBm")
    (bench.folder / SWEEP).write_text(json.dumps({
        "corner": bench.corner, "seed": bench.seed, "best": best.code,
        "codes": [{"code": result.code, "gain_db": result.gain_db, "nf_db": result.nf_db,
                   "iip3_dbm": result.iip3_dbm} for result in results]}, indent=1) + "\n")
    return results, best
