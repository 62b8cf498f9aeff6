#!/usr/bin/env python3
# Datasheet curves

import argparse
import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from suil.noise import noise_figure_db  # noqa: E402
from suil.raw import read_raw  # noqa: E402

CORNERS = {"tt": (27, "tt, 1.2 V, 27 C"), "ss_hot": (85, "ss, 1.08 V, 85 C"),
           "ff_cold": (-40, "ff, 1.32 V, -40 C")}
BAND = (2.40e9, 2.48e9)
SIZE = (6.0, 3.6)
DPI = 110


def rf_curves(folder, corner):
    run = Path(folder) / corner / "spec" / "rf" / corner
    ac = read_raw(run / "rf_wide_ac.raw")[0]
    noise = read_raw(run / "rf_wide_noise.raw")[0]
    frequency = ac.data[ac.variables[0]].real
    emf, rfin, rfout = ac["v(emf)"], ac["v(rfin)"], ac["v(rfout)"]
    impedance = 50 * rfin / (emf - rfin)
    density = np.abs(noise["inoise_spectrum"]) ** 2
    return {"frequency": frequency,
            "gain": 20 * np.log10(np.abs(rfout / emf)),
            "s11": 20 * np.log10(np.abs((impedance - 50) / (impedance + 50))),
            "nf": np.array([noise_figure_db(value, CORNERS[corner][0]) for value in density])}


def shade_band(axis):
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.9", zorder=0)


def finish(figure, axis, title, output, legend_columns=1, legend_size=7):
    axis.set_title(title)
    axis.legend(fontsize=legend_size, ncol=legend_columns)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=DPI)
    plt.close(figure)


def plot_gain(curves, output):
    figure, axis = plt.subplots(figsize=SIZE)
    shade_band(axis)
    for corner, data in curves.items():
        line, = axis.plot(data["frequency"] / 1e9, data["gain"], label=f"gain, {CORNERS[corner][1]}")
        axis.plot(data["frequency"] / 1e9, data["s11"], linestyle="--", color=line.get_color(),
                  label=f"S11, {CORNERS[corner][1]}")
    axis.axhline(16, color="k", linewidth=0.6)
    axis.axhline(-8, color="k", linewidth=0.6)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("dB")
    finish(figure, axis, "Gain, EMF to rfout, and S11 (extracted core, trimmed code)", output,
           legend_columns=2)


def plot_noise(curves, output):
    figure, axis = plt.subplots(figsize=SIZE)
    shade_band(axis)
    for corner, data in curves.items():
        axis.plot(data["frequency"] / 1e9, data["nf"], label=CORNERS[corner][1])
    axis.axhline(5, color="k", linewidth=0.6)
    axis.set_ylim(0, 8)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("NF (dB)")
    finish(figure, axis, "NF, source at 290 K (extracted core, .noise, trimmed code)", output)


def read_sweep(path):
    rows = [line for line in Path(path).read_text().splitlines() if not line.startswith("#")]
    table = {}
    for row in csv.DictReader(rows):
        table.setdefault(row["corner"], []).append(row)
    if not table:
        raise SystemExit(f"error: {path} holds no sweep")
    return table


def plot_iip3(sweep, output):
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, rows in sweep.items():
        codes = [int(row["code"]) for row in rows]
        model = [float(row["model_iip3_dbm"]) for row in rows]
        line, = axis.plot(codes, model, label=f"model, {corner}")
        points = [(int(row["code"]), float(row["twotone_iip3_dbm"])) for row in rows
                  if row["twotone_iip3_dbm"]]
        axis.plot(*zip(*points), "o", color=line.get_color(), markersize=4,
                  label=f"two-tone, {corner}")
    axis.axhline(-4, color="k", linewidth=0.6)
    axis.set_xlabel("aux code")
    axis.set_ylabel("IIP3 per tone (dBm)")
    finish(figure, axis, "IIP3 against code: model lines, extracted two-tone points", output,
           legend_columns=2, legend_size=6)


def main():
    parser = argparse.ArgumentParser(description="Draw the datasheet's curves.")
    parser.add_argument("rf", help="folder of rf runs, one per corner")
    parser.add_argument("sweep", help="CSV written by doc/sweep.py")
    parser.add_argument("output", help="folder for the PNG files")
    parser.add_argument("--corners", default="tt,ss_cold",
                        help="corners of the IIP3 plot, comma separated")
    arguments = parser.parse_args()
    output = Path(arguments.output)
    output.mkdir(parents=True, exist_ok=True)

    curves = {corner: rf_curves(arguments.rf, corner) for corner in CORNERS}
    plot_gain(curves, output / "gain_s11.png")
    plot_noise(curves, output / "noise_figure.png")
    sweep = read_sweep(arguments.sweep)
    chosen = arguments.corners.split(",")
    missing = [corner for corner in chosen if corner not in sweep]
    if missing:
        raise SystemExit(f"error: {arguments.sweep} has no corner {', '.join(missing)}")
    plot_iip3({corner: sweep[corner] for corner in chosen}, output / "iip3_code.png")
    for name in ("gain_s11", "noise_figure", "iip3_code"):
        print(f"wrote {output / name}.png", flush=True)


if __name__ == "__main__":
    main()
