#!/usr/bin/env python3
"""Datasheet curves from a whole sign-off run: track-mode response, wake-up, pedestal spread.

The track-mode response is trackbw_project's, on the project's extraction of every drawn
block, since signoff's own extraction carries the hold capacitor's plate term on HOLD.

usage: datasheet_plots.py SPEC_DIR OUT_DIR   (SPEC_DIR is build/signoff/watrail/spec)
"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")


def columns(path):
    if not path.is_file():
        sys.exit(f"datasheet_plots: {path} is missing")
    data = np.loadtxt(path, ndmin=2)
    if data.size == 0:
        sys.exit(f"datasheet_plots: {path} is empty")
    return data


def save(figure, path):
    figure.set_size_inches(5.0, 3.2)
    figure.tight_layout()
    figure.savefig(path, dpi=90)
    plt.close(figure)
    print(f"wrote {path}")


def track_response(spec, out):
    figure, axes = plt.subplots()
    for corner in CORNERS:
        data = columns(spec / "trackbw_project" / corner / "trackbw.txt")
        frequency, track = data[:, 0], data[:, 1]
        axes.semilogx(frequency, 20 * np.log10(track / track[0]), label=corner)
    axes.set_xlim(1e6, 2e10)
    axes.set_ylim(-12, 1)
    axes.axhline(-3, color="grey", linewidth=0.5)
    axes.set_xlabel("RAIL frequency (Hz)")
    axes.set_ylabel("RAIL to HOLD against 1 kHz (dB)")
    axes.set_title("Track mode, project extraction (trackbw_project)")
    axes.legend()
    save(figure, out / "datasheet_track.png")


def wakeup(spec, out):
    data = columns(spec / "wakeup" / "tt" / "wakeup.txt")
    time_us = data[:, 0] * 1e6
    figure, axes = plt.subplots()
    axes.plot(time_us, data[:, 1], label="OUT")
    axes.plot(time_us, data[:, 9] - data[:, 15], label="HOLD", linewidth=0.8)
    axes.plot(time_us, data[:, 5] / 4, label="EN / 4", linewidth=0.8)
    axes.plot(time_us, data[:, 7] / 4, label="READY / 4", linewidth=0.8)
    axes.set_xlim(0.9, 2.8)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("V")
    axes.set_title("Wake-up at tt, SETTLE = 24 (wakeup)")
    axes.legend(loc="upper right")
    save(figure, out / "datasheet_wakeup.png")


def pedestal(spec, out):
    figure, axes = plt.subplots()
    for corner in CORNERS:
        errors = []
        for log in sorted((spec / "pedestal").glob(f"{corner}_sample_*/run.log")):
            found = re.findall(r"^error_mv\s*=\s*(\S+)", log.read_text(), re.MULTILINE)
            if not found:
                sys.exit(f"datasheet_plots: {log} has no error_mv")
            errors.append(float(found[-1]))
        if len(errors) != 30:
            sys.exit(f"datasheet_plots: {corner} has {len(errors)} pedestal samples, not 30")
        axes.hist(errors, bins=np.arange(-12, 14, 1.0), histtype="step", label=corner)
    axes.set_xlabel("pedestal at OUT (mV)")
    axes.set_ylabel("samples")
    axes.set_title("Pedestal, 30 mismatch samples a corner (pedestal)")
    axes.legend()
    save(figure, out / "datasheet_pedestal.png")


def main():
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    spec, out = Path(sys.argv[1]), Path(sys.argv[2])
    track_response(spec, out)
    wakeup(spec, out)
    pedestal(spec, out)


if __name__ == "__main__":
    main()
