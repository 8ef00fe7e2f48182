#!/usr/bin/env python3
"""Pictures of the model's records for the datasheet: model_sweep.png and model_droop.png.

usage: model_plots.py SWEEP_CSV DROOP_CSV FOLDER
"""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

SIZE = (5.0, 3.2)
DPI = 100
LIMIT_KB = 60


def rows(path):
    with open(path, newline="") as file:
        found = list(csv.DictReader(file))
    if not found:
        raise SystemExit(f"model_plots: {path} holds no rows")
    return found


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=DPI)
    plt.close(figure)
    size = Path(path).stat().st_size / 1024
    if size > LIMIT_KB:
        raise SystemExit(f"model_plots: {path} is {size:.0f} kB, over {LIMIT_KB} kB")
    print(f"{path}: {size:.0f} kB")


def sweep(source, path):
    table = rows(source)
    tone = [float(row["tone_mhz"]) for row in table]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.semilogx(tone, [float(row["model_db"]) for row in table], "-o", markersize=3, label="model")
    measured = [(float(row["tone_mhz"]), float(row["transistors_db"])) for row in table if row["transistors_db"]]
    axes.semilogx(*zip(*measured), "s", markersize=6, fillstyle="none", label="transistors")
    axes.set_xticks([10, 20, 50, 100, 200, 500, 1000, 2000], ["10", "20", "50", "100", "200", "500", "1000", "2000"])
    axes.set_xlabel("rail tone (MHz)")
    axes.set_ylabel("aliased gain against RAIL/4 (dB)")
    axes.grid(True, which="both", linewidth=0.3)
    axes.legend(frameon=False)
    save(figure, path)


def droop(source, path):
    table = rows(source)
    phase = [float(row["phase_ns"]) for row in table]
    window = [index for index, value in enumerate(phase) if -60 <= value <= 120]
    figure, axes = plt.subplots(figsize=SIZE)
    axes.plot([phase[index] for index in window], [float(table[index]["input_mv"]) for index in window], "-",
              linewidth=1, label="RAIL")
    axes.plot([phase[index] for index in window], [float(table[index]["rail_mv"]) for index in window], "o",
              markersize=3, label="from OUT")
    axes.set_xlabel("time from droop start, equivalent time (ns)")
    axes.set_ylabel("RAIL change (mV)")
    axes.grid(True, linewidth=0.3)
    axes.legend(frameon=False, loc="lower left")
    save(figure, path)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip())
    folder = Path(argv[2])
    sweep(argv[0], folder / "model_sweep.png")
    droop(argv[1], folder / "model_droop.png")


if __name__ == "__main__":
    main(sys.argv[1:])
