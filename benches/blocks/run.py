# Block checks at named corners and crossings

import argparse
import sys
from pathlib import Path

from suil.spice import SpiceError, kit_header, run_ngspice, write_spiceinit

ROOT = Path(__file__).resolve().parents[2]
CHECKS = {"dac": "dac_check.sp", "mirror": "mirror_check.sp"}

# Corners of the specification, then the crossings that its ranges allow
CORNERS = {
    "tt": ("tt", "typ", "typ", 27, 1.20),
    "ss_cold": ("ss", "wcs", "wcs", -40, 1.08),
    "ss_hot": ("ss", "wcs", "wcs", 85, 1.08),
    "ff_cold": ("ff", "bcs", "bcs", -40, 1.32),
    "ff_hot": ("ff", "bcs", "bcs", 85, 1.32),
    "ff_hot_low": ("ff", "bcs", "bcs", 85, 1.08),
    "ss_bcs_cold": ("ss", "bcs", "bcs", -40, 1.08),
    "ff_wcs_hot": ("ff", "wcs", "wcs", 85, 1.32),
}


def run(check, corner, folder):
    process, res, cap, temp, vdd = CORNERS[corner]
    deck_lines = (ROOT / "benches" / "blocks" / CHECKS[check]).read_text().splitlines()
    circuit = ROOT / "circuit"

    # Put the corner after the title and point the include at the repository
    body = "\n".join(line.replace(".include circuit/", f".include {circuit}/")
                     for line in deck_lines[1:])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{check}_{corner}.sp"
    deck.write_text(f"{deck_lines[0]}\n{kit_header(process, res, cap, temp, vdd)}{body}\n")
    log = run_ngspice(deck, folder, folder / f"{check}_{corner}.log")
    return [line.strip() for line in log.splitlines()
            if "=" in line and line.split("=")[0].strip().isidentifier()
            and not line.lstrip().startswith(("Doing", "Using", "No.", "Stack"))]


def main():
    parser = argparse.ArgumentParser(description="Run a block check at corners.")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("corners", nargs="+", choices=sorted(CORNERS))
    parser.add_argument("--folder", default="build/blocks", help="run folder")
    arguments = parser.parse_args()
    failed = False
    for corner in arguments.corners:
        print(f"# {arguments.check} at {corner}", flush=True)
        try:
            for line in run(arguments.check, corner, Path(arguments.folder)):
                print(line)
        except SpiceError as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
