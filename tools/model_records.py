#!/usr/bin/env python3
"""Long records of the real-number model, run by bench/model_records.toml in a folder with
SIGNOFF_HEADER and SIGNOFF_NETLIST set.

sweep: aliased gain of the model against the tone frequency, with transistor points.
droop: a periodic rail droop, sampled in equivalent time and reconstructed from OUT.
"""

import argparse
import csv
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from watrail_meas import MeasureError, aliased_amplitude, dip, fold, held_samples, read_columns

ROOT = Path(__file__).resolve().parents[1]
ALIAS = 100e3
AMPLITUDE = 0.05
WORKERS = 2

MODEL_TONES = [10e6, 20e6, 50e6, 100e6, 200e6, 300e6, 400e6, 500e6, 700e6, 1e9, 1.4e9, 2e9]
TRANSISTOR_TONES = [100e6, 200e6, 400e6, 700e6, 1e9, 1.4e9, 2e9]

DROOP = 0.02
DROOP_WIDTH = 50e-9
DROOP_PERIOD = 10e-6
DROOP_CLOCK = 0.99975e6
# The sixth hold of each droop period lands 2.5 ns later on the droop every period, from 30 ns
# before its start, so 40 periods sweep it in equivalent time.
DROOP_START = 150.15e-9 + 5 / DROOP_CLOCK + 30e-9
DROOP_STOP = 40 * DROOP_PERIOD + 5e-6


def clock_for(tone):
    """Sampling clock that puts the tone at ALIAS above a multiple of it."""
    return (tone - ALIAS) / max(1, round(tone / 1e6))


def label(tone):
    return f"{tone / 1e6:g}mhz"


def run(command, folder, log):
    with open(folder / log, "w") as output:
        done = subprocess.run(command, cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = (folder / log).read_text(errors="replace")
    if done.returncode != 0 or re.search(r"(?im)^error|fatal|mismatched|cannot open|failed to|timestep too small", text):
        raise MeasureError(f"{' '.join(map(str, command))} failed, see {folder / log}")


def prepare():
    """Parameters from the block runs, and the model compiled with its harness."""
    done = subprocess.run(["bash", str(ROOT / "bench/model_params.sh")], capture_output=True, text=True)
    sys.stdout.write(done.stdout)
    if done.returncode != 0:
        raise MeasureError(f"bench/model_params.sh failed: {done.stderr.strip()}")
    sources = [ROOT / "bench/model_tb.sv", ROOT / "rtl/watrail_model.sv", ROOT / "rtl/watrail_seq.sv"]
    run(["iverilog", "-g2012", "-o", "model_tb.vvp", *map(str, sources)], Path.cwd(), "iverilog.log")
    values = dict(line.split(" = ") for line in Path("watrail_model.params").read_text().splitlines())
    return {name: float(value) for name, value in values.items()}


def model_run(name, settings):
    folder = Path(name)
    folder.mkdir(exist_ok=True)
    (folder / "watrail_model.params").write_text(Path("watrail_model.params").read_text())
    arguments = [f"+{key}={value:.10g}" for key, value in settings.items()]
    rails = [f"+vrail={os.environ['SIGNOFF_VRAIL']}", f"+vgrail={os.environ['SIGNOFF_VGRAIL']}"]
    run(["vvp", "-n", str(Path.cwd() / "model_tb.vvp"), *rails, *arguments], folder, "model_tb.log")
    return folder / "alias_model.txt"


def transistor_run(tone):
    """bench/model_alias.sp at another tone and clock, at a step of a 40th of the tone's period,
    with GRAIL at DC as in the model's runs."""
    folder = Path(f"transistors_{label(tone)}")
    folder.mkdir(exist_ok=True)
    step = f"{min(50.0, 1e12 / (40 * tone)):.4g}p"
    deck = (ROOT / "bench/model_alias.sp").read_text().replace("$ROOT/bench/", "").replace("$ROOT", str(ROOT))
    changes = [(r"(?m)^\.param tone = .*$", f".param tone = {tone:.10g}"),
               (r"(?m)^\.param ground_amplitude = .*$", ".param ground_amplitude = 0"),
               (r"(?m)^\.param ck_period = .*$", f".param ck_period = {{1 / {clock_for(tone):.10g}}}"),
               (r"(?m)^tran 50p 11.4u 0 50p$", f"tran {step} 11.4u 0 {step}"),
               (r"(?m)^\.include header\.spice$", ".include ../header.spice"),
               (r"(?m)^\.include cells\.spice$", ".include ../cells.spice")]
    for pattern, replacement in changes:
        deck, count = re.subn(pattern, replacement, deck)
        if count != 1:
            raise MeasureError(f"bench/model_alias.sp has no line {pattern}")
    (folder / "model_alias.sp").write_text(deck)
    harness = (ROOT / "bench/watrail_wake.inc").read_text()
    harness = re.sub(r'"[^"]*watrail_seq.vvp"', '"./watrail_seq.vvp"', harness).replace("$ROOT", str(ROOT))
    (folder / "watrail_wake.inc").write_text(harness)
    link = folder / "watrail_seq.vvp"
    if not link.exists():
        link.symlink_to(ROOT / "build/rtl/watrail_seq.vvp")
    run(["ngspice", "-b", "model_alias.sp"], folder, "model_alias.log")
    return folder / "alias_transistors.txt"


def gain_db(path):
    return 20 * math.log10(aliased_amplitude(path, ALIAS) / (AMPLITUDE / 4))


def sweep(arguments):
    prepare()
    with ThreadPoolExecutor(WORKERS) as pool:
        models = {tone: pool.submit(model_run, f"model_{label(tone)}", {"tone": tone, "ck_frequency": clock_for(tone)})
                  for tone in MODEL_TONES}
        transistors = {tone: pool.submit(transistor_run, tone) for tone in TRANSISTOR_TONES}
        model_db = {tone: gain_db(job.result()) for tone, job in models.items()}
        transistor_db = {tone: gain_db(job.result()) for tone, job in transistors.items()}
    with open("sweep.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["tone_mhz", "clock_mhz", "model_db", "transistors_db"])
        for tone in MODEL_TONES:
            measured = f"{transistor_db[tone]:.4f}" if tone in transistor_db else ""
            writer.writerow([f"{tone / 1e6:g}", f"{clock_for(tone) / 1e6:.6f}", f"{model_db[tone]:.4f}", measured])
    for tone in MODEL_TONES:
        print(f"model_gain_db_{label(tone)} = {model_db[tone]:.4f}")
    for tone in TRANSISTOR_TONES:
        print(f"transistors_gain_db_{label(tone)} = {transistor_db[tone]:.4f}")
        print(f"error_db_{label(tone)} = {model_db[tone] - transistor_db[tone]:.4f}")


def droop_shape(phase):
    phase = np.asarray(phase, float)
    inside = (phase >= 0) & (phase < DROOP_WIDTH)
    return np.where(inside, -DROOP * 0.5 * (1 - np.cos(2 * math.pi * phase / DROOP_WIDTH)), 0.0)


def droop(arguments):
    values = prepare()
    record = model_run("droop", {"tone": 0, "amplitude": 0, "ck_frequency": DROOP_CLOCK, "stop": DROOP_STOP,
                                 "droop": DROOP, "droop_width": DROOP_WIDTH, "droop_period": DROOP_PERIOD,
                                 "droop_start": DROOP_START})
    time, wave = read_columns(record, ["out", "ckin", "ready"])
    edges, held = held_samples(time, wave["out"], wave["ckin"], wave["ready"], 1e-9)
    phase = fold(edges, DROOP_PERIOD, DROOP_START)
    rail = (held - np.median(held)) / (values["ratio_dc"] * values["buffer_gain"])
    depth, width, centre = dip(phase, rail, 0.0)
    expected = droop_shape(phase)
    near = np.abs(phase - DROOP_WIDTH / 2) < DROOP_WIDTH
    with open("droop.csv", "w", newline="") as file:
        writer = csv.writer(file)
        writer.writerow(["phase_ns", "rail_mv", "input_mv"])
        for index in np.argsort(phase):
            writer.writerow([f"{1e9 * phase[index]:.3f}", f"{1e3 * rail[index]:.4f}", f"{1e3 * expected[index]:.4f}"])
    print(f"samples = {len(held)}")
    print(f"samples_on_droop = {int(np.count_nonzero((phase >= 0) & (phase < DROOP_WIDTH)))}")
    print(f"depth_mv = {1e3 * depth:.4f}")
    print(f"width_ns = {1e9 * width:.3f}")
    print(f"centre_ns = {1e9 * centre:.3f}")
    print(f"error_rms_mv = {1e3 * math.sqrt(np.mean((rail[near] - expected[near]) ** 2)):.4f}")
    print(f"error_flat_rms_mv = {1e3 * math.sqrt(np.mean(rail[~near] ** 2)):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("sweep").set_defaults(run=sweep)
    commands.add_parser("droop").set_defaults(run=droop)
    arguments = parser.parse_args(argv)
    try:
        if "SIGNOFF_DIR" not in os.environ:
            raise MeasureError("SIGNOFF_DIR is not set: run it through bench/model_records.toml")
        os.chdir(os.environ["SIGNOFF_DIR"])
        arguments.run(arguments)
    except MeasureError as error:
        print(f"model_records: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
