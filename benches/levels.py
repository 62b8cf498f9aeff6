# IM3, IIP3, gain and headroom against input level, and the input 1 dB compression point
#
# Run by make levels, not by the sign-off (no row reads it). At every corner a single 2.44 GHz
# tone is swept to find the input P1dB at the given code. At tt and at the worst corner the two
# tones are swept as well, at the given code and with the aux off, with the least VDS over VDsat
# of M1 and M2 over each window. The code comes from SUIL_LEVEL_CODE (make levels takes each
# corner's two-tone best code); without it the model's best code is used, or the trim's code for
# a top that has no model.

import json
import math
import os
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from suil import twotone
from suil.bench import (TWO_TONE_SETTLE, TWO_TONE_SETTLE_LONG, Bench, BenchError, CODES, figure,
                        headroom_let, main, say, sense_copies, sense_vectors, sensed, trim)
from suil.levels import compression_point, tone_amplitude
from suil.modelrun import model_codes

PROCESSES = 8
TWO_TONE_CORNERS = ("tt", "ss_cold")
TWO_TONE_LEVELS = (-40.0, -38.0, -35.0, -32.0, -29.0, -26.0, -23.0, -20.0)
SINGLE_LEVELS = (-40.0, -30.0, -26.0, -24.0, -22.0, -20.0, -18.0, -16.0, -14.0, -12.0)
F_SINGLE = 2.44e9
SINGLE_PERIODS = 15
SINGLE_WINDOW_DB = 0.05
BUDGET_LEVELS = (-38.0, -29.0)


def deck(bench, stem, title, code, source, tran_lines):
    # Watch M1 and M2 through the function bench's saturation sense copies
    devices = sensed(bench.top, legs=False)
    saves = " ".join(vector for name, polarity in devices
                     for vector in sense_vectors(name, polarity))
    lets = "\n".join(headroom_let(name, polarity) for name, polarity in devices)
    heads = " ".join(f"head_{name}" for name, _ in devices)
    return bench.run(stem, title, bench.fixture(code, source=source) + "\n"
                     + sense_copies(bench.top, legs=False) + "\n" + tran_lines
                     + f".save v(rfout) {saves}" + f"""
.control
set filetype=binary
run
{lets}
write {stem}.raw v(rfout) {heads}
.endc
""")


def two_tone(bench, code, level_dbm):
    """Two-tone run at one level, once more with the longer settle if its windows disagree."""
    emf = twotone.emf_peak(level_dbm)
    source = (f"Vsrc1 emf1 0 dc 0 sin(0 {emf:.6g} {twotone.F1:g})\n"
              f"Vsrc2 emf emf1 dc 0 sin(0 {emf:.6g} {twotone.F2:g})\n"
              f"Rsrc emf rfin 50")
    for settle in (TWO_TONE_SETTLE, TWO_TONE_SETTLE_LONG):
        stem = f"levels_code{code}_{abs(level_dbm):.0f}dbm_{settle * 1e9:.0f}ns"
        deck(bench, stem, f"two-tone at code {code}, {level_dbm:g} dBm per tone", code, source,
             twotone.transient_lines(t_settle=settle))
        plot = bench.raw(stem)[0]
        time, rfout = plot["time"].real, plot["v(rfout)"].real
        starts = twotone.window_starts(t_settle=settle)
        windows = [twotone.tone_lines(twotone.spectrum_phasors(time, rfout, start))
                   for start in starts]
        settled = twotone.windows_agree(*windows)
        if settled:
            break
    lines = windows[-1]
    inside = time >= starts[-1]
    result = {
        "code": code, "level_dbm": level_dbm, "settled": bool(settled),
        "gain_db": 20 * math.log10(lines.fundamental / emf),
        "im3_lower_dbm": float(twotone.amplitude_dbm(lines.im3_1)),
        "im3_upper_dbm": float(twotone.amplitude_dbm(lines.im3_2)),
        "im3_dbc": lines.im3_dbc,
        "iip3_dbm": twotone.iip3_from_lines(level_dbm, lines),
        "head_m1_mv": 1e3 * float(np.min(plot["head_m1"].real[inside])),
        "head_m2_mv": 1e3 * float(np.min(plot["head_m2"].real[inside])),
    }
    say(f"two-tone code {code:2d} at {level_dbm:g} dBm: gain {result['gain_db']:.2f} dB, "
        f"IM3 {result['im3_dbc']:.1f} dBc, IIP3 {result['iip3_dbm']:+.2f} dBm, least VDS over "
        f"VDsat M1 {result['head_m1_mv']:.0f} mV, M2 {result['head_m2_mv']:.0f} mV"
        + ("" if settled else f", windows still apart after {settle * 1e9:.0f} ns to settle"))
    return result


def single_tone(bench, code, level_dbm):
    """Gain of one 2.44 GHz tone, read over two windows that must agree."""
    emf = twotone.emf_peak(level_dbm)
    period = SINGLE_PERIODS / F_SINGLE
    stop = TWO_TONE_SETTLE + 2 * period
    stem = f"levels_single_code{code}_{abs(level_dbm):.0f}dbm"
    options = " ".join(f"{key}={value}" for key, value in twotone.SETTINGS.items()
                       if key != "tmax")
    step = twotone.SETTINGS["tmax"]
    deck(bench, stem, f"one tone at code {code}, {level_dbm:g} dBm", code,
         f"Vsrc emf 0 dc 0 sin(0 {emf:.6g} {F_SINGLE:g})\nRsrc emf rfin 50",
         f".options {options}\n.tran {step:g} {stop:g} 0 {step:g}\n")
    plot = bench.raw(stem)[0]
    time, rfout = plot["time"].real, plot["v(rfout)"].real
    gains = [20 * math.log10(tone_amplitude(time, rfout, TWO_TONE_SETTLE + index * period,
                                            F_SINGLE, SINGLE_PERIODS) / emf)
             for index in range(2)]
    if abs(gains[0] - gains[1]) > SINGLE_WINDOW_DB:
        raise BenchError(f"{stem}: the two windows' gains differ by "
                         f"{abs(gains[0] - gains[1]):.3f} dB, so the bias has not settled")
    say(f"one tone code {code:2d} at {level_dbm:g} dBm: gain {gains[1]:.3f} dB")
    return {"code": code, "level_dbm": level_dbm, "gain_db": gains[1]}


def run():
    bench = Bench("levels")
    given = os.environ.get("SUIL_LEVEL_CODE", "").strip()
    if given:
        if not given.isdigit() or int(given) not in CODES[1:]:
            raise BenchError(f"SUIL_LEVEL_CODE must be an aux code from 1 to {CODES[-1]}, "
                             f"not {given!r}")
        code = int(given)
        say(f"levels: code {code}, as given")
    elif bench.top.model:
        code = model_codes(bench)[1].code
        say(f"levels: code {code}, the model's best")
    else:
        code = trim(bench).code
        say(f"levels: code {code}, the trim's, since {bench.top.name} has no model")

    jobs = [("single", code, level) for level in SINGLE_LEVELS]
    if bench.corner in TWO_TONE_CORNERS:
        jobs += [("two", swept, level) for swept in (code, 0) for level in TWO_TONE_LEVELS]

    def job(item):
        kind, swept, level = item
        return (single_tone if kind == "single" else two_tone)(bench, swept, level)

    with ThreadPoolExecutor(max_workers=PROCESSES) as pool:
        results = list(pool.map(job, jobs))
    single = [result for item, result in zip(jobs, results) if item[0] == "single"]
    swept = [result for item, result in zip(jobs, results) if item[0] == "two"]

    p1db = compression_point([item["level_dbm"] for item in single],
                             [item["gain_db"] for item in single])
    figure("code", code)
    figure("gain_db", single[0]["gain_db"])
    figure("p1db_dbm", p1db)

    if swept:
        def at(code_, level):
            item = next(item for item in swept
                        if item["code"] == code_ and item["level_dbm"] == level)
            if not item["settled"]:
                raise BenchError(f"code {code_} at {level:g} dBm did not settle, so the level "
                                 f"budget cannot be read")
            return item
        unsettled = [item for item in swept if not item["settled"]]
        for item in unsettled:
            say(f"levels: code {item['code']} at {item['level_dbm']:g} dBm did not settle and is "
                f"left out of the figures")
        settled = [item for item in swept if item["settled"]]
        for name, level in zip(("iip3_38_dbm", "iip3_29_dbm"), BUDGET_LEVELS):
            figure(name, at(code, level)["iip3_dbm"])
        figure("level_drop_db", at(code, BUDGET_LEVELS[0])["iip3_dbm"]
               - at(code, BUDGET_LEVELS[1])["iip3_dbm"])
        figure("head_m1_mv", min(item["head_m1_mv"] for item in settled))
        figure("head_m2_mv", min(item["head_m2_mv"] for item in settled))
        figure("unsettled", len(unsettled))

    (bench.folder / "levels.json").write_text(json.dumps({
        "corner": bench.corner, "code": code, "p1db_dbm": p1db, "single": single,
        "two_tone": swept}, indent=1) + "\n")
    bench.finish()


if __name__ == "__main__":
    main(run)
