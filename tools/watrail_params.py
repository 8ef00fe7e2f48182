#!/usr/bin/env python3
"""Values of the real-number model (rtl/watrail_model.sv) from the block simulations that
bench/model_params.sh runs: bench/model_ac.sp, model_hold.sp and model_buffer.sp.

Writes FOLDER/watrail_model.params as "name = value" lines and prints the same lines.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from watrail_meas import MeasureError, falling_edges, read_columns, rising_edges, window_mean

# timeline of bench/model_hold.sp
RAIL_STEP_S = 1.6e-6

# timeline of bench/model_buffer.sp
ENABLE_S = 100e-9
SMALL_STEP_S = 2.0e-6
RISE_S = 3.0e-6
FALL_S = 3.5e-6
STOP_S = 4.0e-6


def value_at(frequency, magnitude, at):
    """Magnitude at one frequency, interpolated on a log frequency axis."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    if not frequency[0] <= at <= frequency[-1]:
        raise MeasureError(f"{at:g} Hz lies outside the sweep from {frequency[0]:g} to {frequency[-1]:g} Hz")
    return float(np.interp(math.log(at), np.log(frequency), magnitude))


def level_frequency(frequency, magnitude, level):
    """First frequency at which the magnitude falls through level, on a log frequency axis."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0:
        raise MeasureError(f"the magnitude never falls to {level:g}")
    index = below[0]
    if index == 0:
        raise MeasureError(f"the magnitude starts below {level:g}")
    low, high = magnitude[index - 1], magnitude[index]
    share = (low - level) / (low - high)
    return float(math.exp(math.log(frequency[index - 1]) + share * math.log(frequency[index] / frequency[index - 1])))


def corner(frequency, magnitude, reference):
    """Where the magnitude is 3 dB below reference."""
    return level_frequency(frequency, magnitude, reference / math.sqrt(2))


def step_time_constant(time, value, start, stop, window=50e-9):
    """Single-pole time constant of a step at start, from its 10 % to 90 % time.

    The levels are the means over a window before the step and before stop.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    initial = window_mean(time, value, start - window, start)
    final = window_mean(time, value, stop - window, stop)
    if abs(final - initial) < 1e-6:
        raise MeasureError(f"no step between {start:g} s and {stop:g} s")
    inside = (time >= start) & (time <= stop)
    crossings = rising_edges if final > initial else falling_edges
    times = []
    for share in (0.1, 0.9):
        found = crossings(time[inside], value[inside], initial + share * (final - initial))
        if not found:
            raise MeasureError(f"the step after {start:g} s never reaches {100 * share:.0f} %")
        times.append(found[0])
    return (times[1] - times[0]) / math.log(9)


def slope_extreme(time, value, start, stop, sign):
    """Steepest slope of one sign (+1 rising, -1 falling) between start and stop, as a magnitude."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = np.nonzero((time >= start) & (time <= stop))[0]
    if inside.size < 3:
        raise MeasureError(f"too few points between {start:g} s and {stop:g} s")
    rate = sign * np.diff(value[inside]) / np.diff(time[inside])
    steepest = float(np.max(rate))
    if steepest <= 0:
        raise MeasureError(f"no {'rising' if sign > 0 else 'falling'} edge between {start:g} s and {stop:g} s")
    return steepest


def slew_rate(time, value, rise, fall):
    """The lower of the rising slew in window rise and the falling slew in window fall."""
    up = slope_extreme(time, value, *rise, +1)
    down = slope_extreme(time, value, *fall, -1)
    return min(up, down), up, down


def settle_time(time, value, start, final, band):
    """Time from start until value stays within a relative band around final."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band means nothing")
    after = time >= start
    outside = np.nonzero(after & (np.abs(value / final - 1) > band))[0]
    if outside.size == 0:
        raise MeasureError(f"the waveform is already settled at {start:g} s, so no start is seen")
    if outside[-1] == time.size - 1:
        raise MeasureError("the waveform never settles")
    return float(time[outside[-1] + 1] - start)


def line_slope(time, value, start, stop):
    time, value = np.asarray(time, float), np.asarray(value, float)
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"too few points between {start:g} s and {stop:g} s")
    return float(np.polyfit(time[inside], value[inside], 1)[0])


def fall_time(time, value, edge, span=5e-9):
    """90 % to 10 % time of the falling edge at edge, between the levels span either side."""
    high = window_mean(time, value, edge - 4 * span, edge - span)
    low = window_mean(time, value, edge + span, edge + 4 * span)
    if high - low <= 0:
        raise MeasureError(f"no falling edge at {edge:g} s")
    inside = (np.asarray(time) >= edge - span) & (np.asarray(time) <= edge + span)
    time, value = np.asarray(time)[inside], np.asarray(value)[inside]
    start = falling_edges(time, value, low + 0.9 * (high - low))
    stop = falling_edges(time, value, low + 0.1 * (high - low))
    if not start or not stop or stop[0] <= start[0]:
        raise MeasureError(f"the edge at {edge:g} s does not fall through 90 % and then 10 %")
    return stop[0] - start[0]


def hold_edges(time, phi):
    """Hold (PHI falling) and track (PHI rising) edges at half of PHI's swing."""
    level = 0.5 * (np.max(phi) + np.min(phi))
    return falling_edges(time, phi, level), rising_edges(time, phi, level)


def small_signal(track_path, mid_path, hold_path):
    frequency, track = read_columns(track_path, ["track", "pad"])
    mid_frequency, mid = read_columns(mid_path, ["impedance"])
    hold_frequency, hold = read_columns(hold_path, ["hold_ratio"])
    values = {
        "ratio_dc": value_at(frequency, track["track"], 1e3),
        "ratio_hf": value_at(frequency, track["track"], 50e6),
        "ratio_hold": value_at(hold_frequency, hold["hold_ratio"], 200e6),
        "buffer_gain": value_at(frequency, track["pad"], 100e3),
    }
    values["f_track_hz"] = corner(frequency, track["track"], values["ratio_hf"])
    impedance = mid["impedance"]
    values["tau_divider_s"] = 1 / (2 * math.pi * corner(mid_frequency, impedance, value_at(mid_frequency, impedance, 1e3)))
    return values


def held(hold_path, buffer_gain):
    """Values of the sampler in hold, from the second hold of bench/model_hold.sp."""
    time, wave = read_columns(hold_path, ["out", "hold", "mid", "phi"])
    falls, _ = hold_edges(time, wave["phi"])
    edge = next((fall for fall in falls if 0.5e-6 < fall < RAIL_STEP_S), None)
    if edge is None:
        raise MeasureError(f"{hold_path}: no hold starts between 0.5 us and the rail step")
    later = next((fall for fall in falls if RAIL_STEP_S < fall), None)
    if later is None or time[-1] < later + 200e-9:
        raise MeasureError(f"{hold_path}: no hold after the rail step is measured")
    mean = lambda name, start, stop: window_mean(time, wave[name], start, stop)
    level = mean("hold", edge - 10e-9, edge - 2e-9)
    level_change = mean("hold", later - 10e-9, later - 2e-9) - level
    if abs(level_change) < 1e-3:
        raise MeasureError(f"{hold_path}: HOLD moved by {1e3 * level_change:.3g} mV between the hold edges")
    quiet = (edge + 150e-9, RAIL_STEP_S - 50e-9)
    before = (RAIL_STEP_S - 150e-9, RAIL_STEP_S - 50e-9)
    after = (RAIL_STEP_S + 100e-9, RAIL_STEP_S + 200e-9)
    if time[-1] < after[1]:
        raise MeasureError(f"{hold_path}: the run ends before the hold after the rail step is measured")
    droop = line_slope(time, wave["hold"], *quiet)
    # the step across each hold edge, less the droop between the two windows
    step_at = lambda fall: (mean("hold", fall + 100e-9, fall + 200e-9) - mean("hold", fall - 10e-9, fall - 2e-9)
                            - droop * 156e-9)
    mid_step = mean("mid", *after) - mean("mid", *before)
    if abs(mid_step) < 1e-3:
        raise MeasureError(f"{hold_path}: MID moved by {1e3 * mid_step:.3g} mV at the rail step")
    hold_step = mean("hold", *after) - mean("hold", *before) - droop * (after[0] - before[0])
    return {
        "pedestal_v": step_at(edge),
        "pedestal_at_v": level,
        "pedestal_slope": (step_at(later) - step_at(edge)) / level_change,
        "droop_v_per_s": droop,
        "feedthrough": hold_step / mid_step,
        "buffer_offset_v": window_mean(time, wave["out"] - buffer_gain * wave["hold"], *before),
        "t_aperture_s": fall_time(time, wave["phi"], edge),
    }


def buffer(buffer_path):
    """Values of the buffer and bias alone, from bench/model_buffer.sp."""
    time, wave = read_columns(buffer_path, ["inp", "out", "copy"])
    tau = step_time_constant(time, wave["out"], SMALL_STEP_S, SMALL_STEP_S + 0.5e-6)
    slew, _, _ = slew_rate(time, wave["out"], (RISE_S, FALL_S), (FALL_S, STOP_S))
    final = window_mean(time, wave["copy"], SMALL_STEP_S - 200e-9, SMALL_STEP_S)
    return {
        "f_buffer_hz": 1 / (2 * math.pi * tau),
        "slew_v_per_s": slew,
        "t_bias_s": settle_time(time, wave["copy"], ENABLE_S, final, 0.05),
    }


ORDER = ["ratio_dc", "ratio_hf", "ratio_hold", "tau_divider_s", "f_track_hz", "t_aperture_s", "pedestal_v", "pedestal_at_v",
         "pedestal_slope", "droop_v_per_s",
         "feedthrough", "buffer_gain", "buffer_offset_v", "f_buffer_hz", "slew_v_per_s", "t_bias_s"]


def measure(folder):
    folder = Path(folder)
    values = small_signal(folder / "ac_track.txt", folder / "ac_mid.txt", folder / "ac_hold.txt")
    values |= held(folder / "hold.txt", values["buffer_gain"])
    values |= buffer(folder / "buffer.txt")
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return {name: values[name] for name in ORDER}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("folder", help="folder holding the simulations' wrdata files")
    parser.add_argument("--out", help="parameter file, by default FOLDER/watrail_model.params")
    arguments = parser.parse_args(argv)
    try:
        values = measure(arguments.folder)
    except MeasureError as error:
        print(f"watrail_params: error: {error}", file=sys.stderr)
        return 1
    lines = "".join(f"{name} = {value:.6e}\n" for name, value in values.items())
    Path(arguments.out or Path(arguments.folder) / "watrail_model.params").write_text(lines)
    print(lines, end="")
    return 0


if __name__ == "__main__":
    sys.exit(main())
