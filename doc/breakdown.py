#!/usr/bin/env python3
# Third-order pieces of the model

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from suil.characterise import load  # noqa: E402
from suil.model import EMF_PEAK, INPUT, NODES, OUTPUT, R_SOURCE, Amplifier  # noqa: E402
from suil.volterra import solve_third_order  # noqa: E402

GROUPS = {
    "M1's drain current": lambda element: element.name == "main",
    "MA's drain current": lambda element: element.name == "aux",
    "M2": lambda element: element.name == "cascode",
    "On switch of the mixer": lambda element: element.name == "switch",
    "MA's gate charge": lambda element: element.charge and element.name.endswith("by ga"),
    "Other charges": lambda element: element.charge and not element.name.endswith("by ga"),
}


def lower_product(network, elements):
    # Take the lower IM3 phasor over F1^2 conj(F2), which no time origin or level changes
    drive = {mix: {INPUT: EMF_PEAK / 2 / R_SOURCE} for mix in ((1, 0), (0, 1))}
    orders = solve_third_order(network, drive, elements)
    out = NODES.index(OUTPUT)
    tone_1, tone_2 = orders[1][(1, 0)][out], orders[1][(0, 1)][out]
    return orders[3][(2, -1)][out] / (tone_1 ** 2 * np.conj(tone_2))


def describe(value):
    return f"{abs(value):.2f} at {np.degrees(np.angle(value)):.0f} degrees"


def main():
    parser = argparse.ArgumentParser(description="Print each source's share of IM3.")
    parser.add_argument("characterisation", help="model_characterisation.json of a model run")
    parser.add_argument("codes", nargs="+", type=int, help="codes to break down")
    arguments = parser.parse_args()
    amplifier = Amplifier(load(arguments.characterisation))

    rows = {name: [] for name in list(GROUPS) + ["All together"]}
    alone = {name: [] for name in GROUPS}
    for code in arguments.codes:
        print(f"breaking down code {code}", file=sys.stderr, flush=True)
        network = amplifier.network(code)
        elements = amplifier.nonlinearities(code)
        total = lower_product(network, elements)
        for name, member in GROUPS.items():
            others = [element for element in elements if not member(element)]
            rows[name].append(describe(total - lower_product(network, others)))
            alone[name].append(describe(lower_product(network, [e for e in elements if member(e)])))
        rows["All together"].append(describe(total))

    # Print the pieces with their interactions, then each piece alone
    header = " | ".join(f"Code {code}" for code in arguments.codes)
    for title, table in (("Source, with its interactions", rows), ("Source alone", alone)):
        print(f"| {title} | {header} |")
        print("|---" * (len(arguments.codes) + 1) + "|")
        for name, cells in table.items():
            print(f"| {name} | {' | '.join(cells)} |")
        print()


if __name__ == "__main__":
    main()
