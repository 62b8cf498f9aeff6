# Block checks at named corners and crossings

import argparse
import re
import statistics
import sys
from pathlib import Path

import numpy as np

from suil.blocks import BlockError, aux_code_shifts, null_voltage
from suil.raw import read_raw
from suil.spice import SpiceError, kit_header, run_ngspice, write_spiceinit

ROOT = Path(__file__).resolve().parents[2]
BENCHES = ROOT / "benches"
CHECKS = {"dac": "blocks/dac_check.sp", "mirror": "blocks/mirror_check.sp",
          "currents": "blocks/mirror_currents.sp",
          "core": "blocks/core_check.sp", "aux": "blocks/aux_check.sp",
          "mirror_lv": "blocks/mirror_lv_check.sp"}
LV_CHECKS = ("mirror_lv",)
NULL_SWEEP = (-20e-3, 20e-3, 41)
NULL_GATES = (0.0, 0.48, 97)
FIGURE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)")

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

# Corners of the 0.8 V version, each with its RF supply and its bias supply vdd_d
LV_CORNERS = {
    "tt": ("tt", "typ", "typ", 27, 0.80, 1.20),
    "ss_cold": ("ss", "wcs", "wcs", -40, 0.72, 1.08),
    "ss_hot": ("ss", "wcs", "wcs", 85, 0.72, 1.08),
    "ff_cold": ("ff", "bcs", "bcs", -40, 0.88, 1.32),
    "ff_hot": ("ff", "bcs", "bcs", 85, 0.88, 1.32),
    "ff_hot_low": ("ff", "bcs", "bcs", 85, 0.72, 1.08),
    "ss_bcs_hot": ("ss", "bcs", "bcs", 85, 0.72, 1.08),
    "ff_wcs_cold": ("ff", "wcs", "wcs", -40, 0.88, 1.32),
    "ff_hot_bias_low": ("ff", "bcs", "bcs", 85, 0.88, 1.08),
    "ss_bcs_cold": ("ss", "bcs", "bcs", -40, 0.72, 1.08),
    "ff_wcs_hot": ("ff", "wcs", "wcs", 85, 0.88, 1.32),
}


def corner_table(check):
    return LV_CORNERS if check in LV_CHECKS else CORNERS


def run(check, corner, folder, seed=None):
    supplies = ""
    if check in LV_CHECKS:
        process, res, cap, temp, vdd, vdd_d = LV_CORNERS[corner]
        supplies = f".param vdd_d={vdd_d:g}\n"
    else:
        process, res, cap, temp, vdd = CORNERS[corner]
    deck_lines = (BENCHES / CHECKS[check]).read_text().splitlines()
    circuit = ROOT / "circuit"

    # Put the corner after the title and point the include at the repository
    body = "\n".join(line.replace(".include circuit/", f".include {circuit}/")
                     for line in deck_lines[1:])
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    stem = f"{check}_{corner}" + (f"_seed{seed}" if seed else "")
    deck = folder / f"{stem}.sp"
    header = kit_header(process, res, cap, temp, vdd, seed) + supplies
    deck.write_text(f"{deck_lines[0]}\n{header}{body}\n")
    log = run_ngspice(deck, folder, folder / f"{stem}.log")
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match and not line.lstrip().startswith(("Doing", "Using", "No.", "Stack")):
            figures[match.group(1)] = float(match.group(2))
    if not figures:
        raise SpiceError(f"{deck.name}: no figures printed, see {folder / (stem + '.log')}")
    if check == "core":
        figures.update(core_null(folder / "core_check_null.raw"))
    return figures


def core_null(path):
    plot = read_raw(path)[0]
    current = -plot["i(vdrain)"].real
    sweep = np.linspace(*NULL_SWEEP)
    gates = np.linspace(*NULL_GATES)
    voltage, g3 = null_voltage(current, sweep, gates)
    return {"g3_low_aux": float(g3[0]), "null_vga_mv": voltage * 1e3}


def main():
    parser = argparse.ArgumentParser(description="Run a block check at corners.")
    parser.add_argument("check", choices=sorted(CHECKS))
    parser.add_argument("corners", nargs="+", choices=sorted(set(CORNERS) | set(LV_CORNERS)))
    parser.add_argument("--samples", type=int, default=0,
                        help="fixed-seed mismatch samples at each corner (seeds 1 to N)")
    parser.add_argument("--folder", default="build/blocks", help="run folder")
    arguments = parser.parse_args()
    if arguments.samples < 0:
        parser.error("--samples must not be negative")
    if arguments.check == "aux" and arguments.samples == 1:
        parser.error("the aux check needs at least 2 samples for a sigma")
    unknown = [name for name in arguments.corners if name not in corner_table(arguments.check)]
    if unknown:
        parser.error(f"the {arguments.check} check has no corner {', '.join(unknown)}")
    failed = False
    for corner in arguments.corners:
        print(f"# {arguments.check} at {corner}", flush=True)
        try:
            nominal = run(arguments.check, corner, Path(arguments.folder))
            for name, value in nominal.items():
                print(f"{name} = {value:.6g}")
            samples = []
            for seed in range(1, arguments.samples + 1):
                samples.append(run(arguments.check, corner, Path(arguments.folder), seed))
                shown = ", ".join(f"{name} {value:.5g}" for name, value in samples[-1].items())
                print(f"# sample {seed}: {shown}", flush=True)
            if samples and arguments.check == "aux":
                shifts = aux_code_shifts(nominal, samples)
                print(f"aux_shift_codes_min = {min(shifts):.4g}")
                print(f"aux_shift_codes_max = {max(shifts):.4g}")
                print(f"aux_sigma_codes = {statistics.stdev(shifts):.4g}")
        except (SpiceError, BlockError) as error:
            print(f"error: {error}", file=sys.stderr)
            failed = True
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main()
