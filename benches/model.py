# Model IIP3, gain and noise over every code

from suil.bench import Bench, figure, main
from suil.model import AUX_CODES
from suil.modelrun import model_codes


def run():
    bench = Bench("model")
    results, best = model_codes(bench)
    figure("iip3_dbm", best.iip3_dbm)
    figure("code", best.code)
    figure("gain_db", best.gain_db)
    figure("nf_db", best.nf_db)
    figure("iip3_off_dbm", results[0].iip3_dbm)
    figure("iip3_gain_db", best.iip3_dbm - results[0].iip3_dbm)
    figure("margin_low_codes", best.code - AUX_CODES[0])
    figure("margin_high_codes", AUX_CODES[-1] - best.code)
    bench.finish()


if __name__ == "__main__":
    main(run)
