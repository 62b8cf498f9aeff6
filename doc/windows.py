#!/usr/bin/env python3
# Model's best code with every fit window halved and doubled

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from suil.characterise import CharacteriseError, load  # noqa: E402
from suil.fit import FitError  # noqa: E402
from suil.model import Amplifier, ModelError, best_code  # noqa: E402
from suil.modelrun import CHARACTERISATION  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")
SCALES = (0.5, 1.0, 2.0)


def main():
    parser = argparse.ArgumentParser(description="Model's best code with its fit windows scaled")
    parser.add_argument("model", help="folder of the model runs, one per corner (make sweep)")
    arguments = parser.parse_args()
    try:
        for corner in CORNERS:
            path = Path(arguments.model) / corner / "spec" / "model" / corner / CHARACTERISATION
            data = load(path)
            cells = []
            for scale in SCALES:
                amplifier = Amplifier(data, window_scale=scale)
                best = best_code([amplifier.evaluate(code) for code in range(32)])
                cells.append(f"x{scale:g}: code {best.code}, {best.iip3_dbm:+.2f} dBm")
            print(f"{corner}: " + " | ".join(cells), flush=True)
    except (CharacteriseError, FitError, ModelError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
