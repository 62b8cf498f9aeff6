# Model IIP3 against a two-tone transient at the model's best code

from suil.bench import LEVEL_LOW_DBM, Bench, figure, main, say, settled_transient
from suil.modelrun import model_codes


def run():
    bench = Bench("agreement")
    results, best = model_codes(bench)
    measured = settled_transient(bench, best.code, LEVEL_LOW_DBM)
    error = abs(best.iip3_dbm - measured["iip3"])
    say(f"agreement: code {best.code}, model {best.iip3_dbm:+.2f} dBm, "
        f"two-tone {measured['iip3']:+.2f} dBm")
    figure("code", best.code)
    figure("model_iip3_dbm", best.iip3_dbm)
    figure("twotone_iip3_dbm", measured["iip3"])
    figure("error_db", error)
    bench.finish()


if __name__ == "__main__":
    main(run)
