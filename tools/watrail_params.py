#!/usr/bin/env python3
"""Values of the real-number model (rtl/watrail_model.sv) from the block simulations that
bench/model_params.sh runs: bench/model_ac.sp, model_hold.sp, holdstep.sp and model_buffer.sp.
The ground channel's values carry the prefix ground_.

measure: writes FOLDER/watrail_model.params as "name = value" lines and prints the same lines.
flatness: the divider's flatness that the model's ratios give, 50 MHz against 1 kHz.
divider: the same ratios and flatness from bench/model_ac.sp's track run alone, as measure
takes them, for a bench that runs that deck alone.
"""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

from watrail_meas import (MeasureError, falling_edges, held_columns, holds_after_ready, kickback, read_columns,
                          rising_edges, window_mean)

# timeline of bench/model_hold.sp
RAIL_STEP_S = 1.6e-6

# the track pole is fitted over the band that the model's sweep covers, because MID rises there
# while the switch rolls HOLD off, so no single pole fits the whole response
TRACK_BAND_HZ = (100e6, 2e9)

# feedthrough in hold, where the buffer still follows HOLD and the probe's current leaves VSSA quiet
FEEDTHROUGH_HZ = 1e6

# kickback from 1 ns after PHI falls to 1 ns before the track edge, as the holdstep row takes it
KICK_DELAY_S = 1e-9
KICK_LEAD_S = 1e-9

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


def fitted_pole(frequency, magnitude, reference, low, high):
    """The single pole, over reference, that fits the magnitude best in dB from low to high."""
    frequency, magnitude = np.asarray(frequency, float), np.asarray(magnitude, float)
    band = (frequency >= low) & (frequency <= high)
    if np.count_nonzero(band) < 3 or np.any(magnitude[band] <= 0):
        raise MeasureError(f"too few points between {low:g} and {high:g} Hz to fit a pole")
    loss = 20 * np.log10(magnitude[band] / reference)
    error = lambda pole: float(np.sum((loss + 10 * np.log10(1 + (frequency[band] / pole) ** 2)) ** 2))
    # golden-section search on a log axis, from a tenth of low to a hundred times high
    ratio = (math.sqrt(5) - 1) / 2
    left, right = math.log(low / 10), math.log(100 * high)
    for _ in range(200):
        inner = right - ratio * (right - left), left + ratio * (right - left)
        if error(math.exp(inner[0])) < error(math.exp(inner[1])):
            right = inner[1]
        else:
            left = inner[0]
    pole = math.exp(0.5 * (left + right))
    if not low / 10 * 1.01 < pole < 100 * high * 0.99:
        raise MeasureError(f"no pole between {low / 10:g} and {100 * high:g} Hz fits the magnitude")
    return pole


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


def edge_slew(time, value, start, stop, sign, window=50e-9):
    """Steepest slope of the edge of one sign (+1 rising, -1 falling) between start and stop, as a
    magnitude, taken between its 10 % and 90 % crossings.

    The input step couples a spike of a few mV straight onto OUT, steeper than the slew, so the
    first 10 % of the swing is left out.
    """
    time, value = np.asarray(time, float), np.asarray(value, float)
    initial = window_mean(time, value, start - window, start)
    final = window_mean(time, value, stop - window, stop)
    if sign * (final - initial) <= 0:
        raise MeasureError(f"no {'rising' if sign > 0 else 'falling'} edge between {start:g} s and {stop:g} s")
    inside = (time >= start) & (time <= stop)
    crossings = rising_edges if sign > 0 else falling_edges
    low = crossings(time[inside], value[inside], initial + 0.1 * (final - initial))
    high = crossings(time[inside], value[inside], initial + 0.9 * (final - initial))
    if not low or not high or high[-1] <= low[0]:
        raise MeasureError(f"the edge after {start:g} s does not pass 10 % and then 90 % of its swing")
    between = np.nonzero((time >= low[0]) & (time <= high[-1]))[0]
    if between.size < 3:
        raise MeasureError(f"too few points on the edge after {start:g} s")
    return float(np.max(sign * np.diff(value[between]) / np.diff(time[between])))


def slew_rate(time, value, rise, fall):
    """The lower of the rising slew in window rise and the falling slew in window fall."""
    up = edge_slew(time, value, *rise, +1)
    down = edge_slew(time, value, *fall, -1)
    return min(up, down), up, down


def settle_time(time, value, start, final, band, stop=None):
    """Time from start until value stays within a relative band around final, up to stop."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if final == 0:
        raise MeasureError("the final value is zero, so a relative band means nothing")
    within = (time >= start) & (time <= (time[-1] if stop is None else stop))
    outside = np.nonzero(within & (np.abs(value / final - 1) > band))[0]
    if outside.size == 0:
        raise MeasureError(f"the waveform is already settled at {start:g} s, so no start is seen")
    if outside[-1] == np.nonzero(within)[0][-1]:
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


def divider_ratios(frequency, track):
    """The divider's ratio from RAIL to HOLD in track at 1 kHz and at 50 MHz."""
    return {"ratio_dc": value_at(frequency, track, 1e3), "ratio_hf": value_at(frequency, track, 50e6)}


def small_signal(track_path, mid_path, hold_path, from_mid_path, from_well_path):
    frequency, track = read_columns(track_path, ["track", "pad", "well"])
    mid_frequency, mid = read_columns(mid_path, ["impedance"])
    hold_frequency, hold = read_columns(hold_path, ["hold_ratio"])
    from_mid_frequency, from_mid = read_columns(from_mid_path, ["from_mid"])
    from_well_frequency, from_well = read_columns(from_well_path, ["from_well"])
    values = divider_ratios(frequency, track["track"]) | {
        "ratio_hold": value_at(hold_frequency, hold["hold_ratio"], 200e6),
        "buffer_gain": value_at(frequency, track["pad"], 100e3),
        "feedthrough_mid": value_at(from_mid_frequency, from_mid["from_mid"], FEEDTHROUGH_HZ),
        "feedthrough_well": value_at(from_well_frequency, from_well["from_well"], FEEDTHROUGH_HZ),
    }
    values["f_track_hz"] = fitted_pole(frequency, track["track"], values["ratio_hf"], *TRACK_BAND_HZ)
    values["f_well_hz"] = corner(frequency, track["well"], value_at(frequency, track["well"], 1e3))
    impedance = mid["impedance"]
    values["tau_divider_s"] = 1 / (2 * math.pi * corner(mid_frequency, impedance, value_at(mid_frequency, impedance, 1e3)))
    return values


def ground_small_signal(track_path, grail_path, mid_path, hold_rail_path, hold_grail_path, from_mid_path,
                        from_well_path):
    """The ground channel's small-signal values, with RAIL and GRAIL each driven alone.

    The track pole is fitted to the response from GRAIL, the channel's own input.
    """
    frequency, track = read_columns(track_path, ["rail", "pad", "well"])
    grail_frequency, grail = read_columns(grail_path, ["grail"])
    mid_frequency, mid = read_columns(mid_path, ["impedance"])
    rail_hold_frequency, rail_hold = read_columns(hold_rail_path, ["rail_hold"])
    grail_hold_frequency, grail_hold = read_columns(hold_grail_path, ["grail_hold"])
    from_mid_frequency, from_mid = read_columns(from_mid_path, ["from_mid"])
    from_well_frequency, from_well = read_columns(from_well_path, ["from_well"])
    values = {
        "ground_rail_dc": value_at(frequency, track["rail"], 1e3),
        "ground_rail_hf": value_at(frequency, track["rail"], 50e6),
        "ground_rail_hold": value_at(rail_hold_frequency, rail_hold["rail_hold"], 200e6),
        "ground_grail_dc": value_at(grail_frequency, grail["grail"], 1e3),
        "ground_grail_hf": value_at(grail_frequency, grail["grail"], 50e6),
        "ground_grail_hold": value_at(grail_hold_frequency, grail_hold["grail_hold"], 200e6),
        "ground_buffer_gain": value_at(frequency, track["pad"], 100e3),
        "ground_feedthrough_mid": value_at(from_mid_frequency, from_mid["from_mid"], FEEDTHROUGH_HZ),
        "ground_feedthrough_well": value_at(from_well_frequency, from_well["from_well"], FEEDTHROUGH_HZ),
    }
    values["ground_f_track_hz"] = fitted_pole(grail_frequency, grail["grail"], values["ground_grail_hf"], *TRACK_BAND_HZ)
    values["ground_f_well_hz"] = corner(frequency, track["well"], value_at(frequency, track["well"], 1e3))
    impedance = mid["impedance"]
    values["ground_tau_divider_s"] = 1 / (2 * math.pi * corner(mid_frequency, impedance,
                                                               value_at(mid_frequency, impedance, 1e3)))
    return values


def held(hold_path, buffer_gain):
    """Values of the sampler in hold, from the second hold of bench/model_hold.sp, HOLD against VSSA."""
    time, wave = read_columns(hold_path, ["out", "hold", "phi", "vssa"])
    wave["held"] = wave["hold"] - wave["vssa"]
    falls, _ = hold_edges(time, wave["phi"])
    edge = next((fall for fall in falls if 0.5e-6 < fall < RAIL_STEP_S), None)
    if edge is None:
        raise MeasureError(f"{hold_path}: no hold starts between 0.5 us and the rail step")
    later = next((fall for fall in falls if RAIL_STEP_S < fall), None)
    if later is None or time[-1] < later + 200e-9:
        raise MeasureError(f"{hold_path}: no hold after the rail step is measured")
    mean = lambda start, stop: window_mean(time, wave["held"], start, stop)
    level = mean(edge - 10e-9, edge - 2e-9)
    level_change = mean(later - 10e-9, later - 2e-9) - level
    if abs(level_change) < 1e-3:
        raise MeasureError(f"{hold_path}: HOLD moved by {1e3 * level_change:.3g} mV between the hold edges")
    quiet = (edge + 150e-9, RAIL_STEP_S - 50e-9)
    droop = line_slope(time, wave["held"], *quiet)
    # the step across each hold edge, less the droop between the two windows
    step_at = lambda fall: mean(fall + 100e-9, fall + 200e-9) - mean(fall - 10e-9, fall - 2e-9) - droop * 156e-9
    return {
        "pedestal_v": step_at(edge),
        "pedestal_at_v": level,
        "pedestal_slope": (step_at(later) - step_at(edge)) / level_change,
        "droop_v_per_s": droop,
        "buffer_offset_v": window_mean(time, wave["out"] - buffer_gain * wave["held"], *quiet),
        "t_aperture_s": fall_time(time, wave["phi"], edge),
    }


def kick(step_path, paths_path, feedthrough_mid, feedthrough_well):
    """The buffer's kickback from bench/holdstep.sp, by the holdstep row's own measurement, once
    MID's and the well's feedthrough are taken out of HOLD.

    Each rail step moves the well through the hold, so the row's figure holds both paths as well.
    The same waveform is taken out of OUT, so that HOLD less OUT at the edge stays as measured.
    """
    time, wave = held_columns(step_path)
    paths_time, paths = read_columns(paths_path, ["mid", "well", "vssa"])
    if paths_time.shape != time.shape or not np.allclose(paths_time, time, rtol=0, atol=1e-15):
        raise MeasureError(f"{paths_path}: not on the time points of {step_path}")
    through = feedthrough_mid * (paths["mid"] - paths["vssa"]) + feedthrough_well * (paths["well"] - paths["vssa"])
    wave["held"] = wave["held"] - through
    wave["output"] = wave["output"] - through
    holds = holds_after_ready(time, wave)
    if len(holds) < 3:
        raise MeasureError(f"{step_path}: {len(holds)} whole holds after READY, too few for the kickback")
    return {"kickback": kickback(time, wave, holds, KICK_DELAY_S, KICK_LEAD_S)}


def buffer(buffer_path):
    """Values of the buffer and bias alone, from bench/model_buffer.sp."""
    time, wave = read_columns(buffer_path, ["inp", "out", "copy"])
    tau = step_time_constant(time, wave["out"], SMALL_STEP_S, SMALL_STEP_S + 0.5e-6)
    slew, _, _ = slew_rate(time, wave["out"], (RISE_S, FALL_S), (FALL_S, STOP_S))
    final = window_mean(time, wave["copy"], SMALL_STEP_S - 200e-9, SMALL_STEP_S)
    return {
        "f_buffer_hz": 1 / (2 * math.pi * tau),
        "slew_v_per_s": slew,
        "t_bias_s": settle_time(time, wave["copy"], ENABLE_S, final, 0.05, SMALL_STEP_S),
    }


def ground(folder):
    """The ground channel's values from its own outputs of the same runs.

    PHI's fall, the bias start and the buffer's step response and slew have no ground copy: both
    samplers switch on one PHI, and both buffers are the same cell on one bias with the same load.
    """
    found = ground_small_signal(folder / "ac_ground_track.txt", folder / "ac_ground_grail.txt",
                                folder / "ac_ground_mid.txt", folder / "ac_ground_hold_rail.txt",
                                folder / "ac_ground_hold_grail.txt", folder / "ac_ground_from_mid.txt",
                                folder / "ac_ground_from_well.txt")
    in_hold = held(folder / "hold_ground.txt", found["ground_buffer_gain"])
    del in_hold["t_aperture_s"]
    found |= {f"ground_{name}": value for name, value in in_hold.items()}
    kicked = kick(folder / "holdstep_ground.txt", folder / "holdstep_ground_paths.txt",
                  found["ground_feedthrough_mid"], found["ground_feedthrough_well"])
    found["ground_kickback"] = kicked["kickback"]
    return found


ORDER = ["ratio_dc", "ratio_hf", "ratio_hold", "tau_divider_s", "f_track_hz", "f_well_hz", "feedthrough_mid",
         "feedthrough_well", "t_aperture_s", "pedestal_v", "pedestal_at_v", "pedestal_slope", "droop_v_per_s", "kickback",
         "buffer_gain", "buffer_offset_v", "f_buffer_hz", "slew_v_per_s", "t_bias_s",
         "ground_rail_dc", "ground_rail_hf", "ground_rail_hold", "ground_grail_dc", "ground_grail_hf",
         "ground_grail_hold", "ground_tau_divider_s", "ground_f_track_hz", "ground_f_well_hz", "ground_feedthrough_mid",
         "ground_feedthrough_well", "ground_pedestal_v", "ground_pedestal_at_v", "ground_pedestal_slope",
         "ground_droop_v_per_s", "ground_kickback", "ground_buffer_gain", "ground_buffer_offset_v"]


def measure(folder):
    folder = Path(folder)
    values = small_signal(folder / "ac_track.txt", folder / "ac_mid.txt", folder / "ac_hold.txt",
                          folder / "ac_from_mid.txt", folder / "ac_from_well.txt")
    values |= held(folder / "hold.txt", values["buffer_gain"])
    values |= kick(folder / "holdstep.txt", folder / "holdstep_paths.txt", values["feedthrough_mid"],
                   values["feedthrough_well"])
    values |= buffer(folder / "buffer.txt")
    values |= ground(folder)
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasureError(f"{name} is not finite")
    return {name: values[name] for name in ORDER}


def read_params(path):
    """The model's values from a file of "name = value" lines."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        name, equals, value = line.partition("=")
        try:
            values[name.strip()] = float(value)
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a line of name = value") from None
        if not equals or not math.isfinite(values[name.strip()]):
            raise MeasureError(f"{path}:{number}: not a line of name = value")
    return values


def flatness_db(values):
    """The divider's gain above its corner against its DC gain, in dB."""
    missing = [name for name in ("ratio_dc", "ratio_hf") if name not in values]
    if missing:
        raise MeasureError(f"no {' or '.join(missing)} among the model's values")
    if not (values["ratio_dc"] > 0 and values["ratio_hf"] > 0):
        raise MeasureError("the divider's ratios must be positive")
    return 20 * math.log10(values["ratio_hf"] / values["ratio_dc"])


def run_measure(arguments):
    values = measure(arguments.folder)
    lines = "".join(f"{name} = {value:.6e}\n" for name, value in values.items())
    Path(arguments.out or Path(arguments.folder) / "watrail_model.params").write_text(lines)
    print(lines, end="")


def run_flatness(arguments):
    print(f"flat_db = {flatness_db(read_params(arguments.params)):.4f}")


def run_divider(arguments):
    frequency, track = read_columns(Path(arguments.folder) / "ac_track.txt", ["track", "pad", "well"])
    values = divider_ratios(frequency, track["track"])
    print(f"ratio_dc = {values['ratio_dc']:.6e}")
    print(f"ratio_hf = {values['ratio_hf']:.6e}")
    print(f"flat_db = {flatness_db(values):.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("measure", help="the model's values from the block runs in FOLDER")
    one.add_argument("folder", help="folder holding the simulations' wrdata files")
    one.add_argument("--out", help="parameter file, by default FOLDER/watrail_model.params")
    one.set_defaults(run=run_measure)
    two = commands.add_parser("flatness", help="20 log10(ratio_hf / ratio_dc) of a parameter file")
    two.add_argument("params")
    two.set_defaults(run=run_flatness)
    three = commands.add_parser("divider", help="ratio_dc, ratio_hf and flat_db from FOLDER/ac_track.txt alone")
    three.add_argument("folder")
    three.set_defaults(run=run_divider)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"watrail_params: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
