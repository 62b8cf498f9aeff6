# Rollett stability over every code

import numpy as np

from suil.bench import CODES, PORTS, Bench, code_alters, control, figure, main, nodesets, say
from suil.stability import rollett, worst

SWEEP = "dec 40 0.1e9 20e9"


def run():
    bench = Bench("stability")

    # Sweep S-parameters at each code in one deck, with KLU for its faster operating points
    blocks = []
    for code in CODES:
        blocks += code_alters(bench, code)
        blocks.append(f"sp {SWEEP}")
        blocks.append(f"write stability_{code}.raw s_1_1 s_1_2 s_2_1 s_2_2")
    bench.run("stability", "stability over every code",
              bench.fixture(0, source=PORTS) + nodesets(bench) + ".option klu\n" + control(blocks))

    # Reduce each code and take the worst
    k_all, delta_all = [], []
    for code in CODES:
        plot = bench.raw(f"stability_{code}")[0]
        k, delta = rollett(plot["s_1_1"], plot["s_1_2"], plot["s_2_1"], plot["s_2_2"])
        frequency = plot.data[plot.variables[0]].real
        k_all.append(k)
        delta_all.append(delta)
        lowest = int(np.argmin(k))
        say(f"code {code:2d}: K {k[lowest]:.3f} at {frequency[lowest] / 1e9:.2f} GHz, "
            f"|delta| up to {np.max(delta):.3f}")
    k_min, delta_max = worst(k_all, delta_all)
    figure("k_min", k_min)
    figure("delta_max", delta_max)
    bench.finish()


main(run)
