#!/usr/bin/env python3
"""Waveform measurements that ngspice cannot make for the watrail benches.

alias:  least-squares fit of the aliased tone to the whole OUT waveform, to OUT at
        the end of each hold and to HOLD at its start, against the AC reference gain,
        the largest move of HOLD over one hold, and the rail tone's leak into the
        ground estimate 2 (OUTG - OUT).
release: whether READY follows an on-grid hold after the clock release, and the
        error of the held value that it presents.
wakeup: last time OUT (and OUTG) leaves a band around the final period's waveform, each
        output's largest excess over its hold node from ENA to READY, and VBP's undershoot
        of its settled level.
noise:  hold-node noise from the integrated terms of an ngspice .noise run.
agreement: the aliased tone of the real-number model against that of the transistors.
"""

import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


def read_columns(path, names):
    """Read an ngspice wrdata file holding (time, value) pairs for each name."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: unreadable ({error})") from None
    if data.shape[1] != 2 * len(names) or data.shape[0] < 4:
        raise MeasureError(f"{path}: expected {2 * len(names)} columns and some rows, found {data.shape}")
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(names)}


def read_figure(path, name):
    """Take 'name = number' from an ngspice log; exactly one such line must be there."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)", path.read_text(errors="replace"))
    if len(found) != 1:
        raise MeasureError(f"{path}: expected one value of {name}, found {len(found)}")
    try:
        value = float(found[0])
    except ValueError:
        raise MeasureError(f"{path}: {name} = {found[0]} is not a number") from None
    if not math.isfinite(value):
        raise MeasureError(f"{path}: {name} is not finite")
    return value


def sine_fit(time, value, frequency):
    """Amplitude, phase (of cos) and offset of the best sine of a known frequency, any spacing."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    if time.size < 3 or time.size != value.size:
        raise MeasureError("a sine fit needs three or more points")
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * time), np.sin(omega * time), np.ones_like(time)])
    (cosine, sine, offset), *_ = np.linalg.lstsq(basis, value, rcond=None)
    return math.hypot(cosine, sine), math.atan2(-sine, cosine), offset


def whole_periods(time, value, frequency, start, points_per_period=2000):
    """The waveform resampled evenly over as many whole periods as fit after start."""
    period = 1.0 / frequency
    count = math.floor((time[-1] - start) / period * (1 + 1e-9))
    if start < time[0] or count < 1:
        raise MeasureError(f"no whole period of {frequency:g} Hz between {start:g} s and {time[-1]:g} s")
    grid = start + np.arange(count * points_per_period) * (period / points_per_period)
    return grid, np.interp(grid, time, value)


def samples_before(time, value, edges, lead):
    """OUT just before each edge (the end of each hold)."""
    edges = [edge for edge in edges if time[0] <= edge - lead <= time[-1]]
    return np.array(edges) - lead, np.interp(np.array(edges) - lead, time, value)


def rising_edges(time, value, threshold):
    above = value > threshold
    found = np.nonzero(~above[:-1] & above[1:])[0]
    return [time[i] + (threshold - value[i]) * (time[i + 1] - time[i]) / (value[i + 1] - value[i]) for i in found]


def falling_edges(time, value, threshold):
    return rising_edges(time, -np.asarray(value), -threshold)


def clean_rises(time, value):
    """Rising edges at half the swing, each counted once however much it rings.

    A rise counts when the value passes 70 % of its swing after it was last below 30 %,
    and it is timed at its first crossing of 50 % after that.
    """
    value = np.asarray(value, float)
    bottom, swing = value.min(), np.ptp(value)
    below, above = value < bottom + 0.3 * swing, value > bottom + 0.7 * swing
    edges, armed = [], None
    for index in np.nonzero(below | above)[0]:
        if below[index]:
            armed = index
        elif armed is not None:
            edges.append(rising_edges(time[armed:index + 1], value[armed:index + 1], bottom + 0.5 * swing)[0])
            armed = None
    return edges


def wake_time(time, value, period, start, band):
    """Time from start until value stays within band of the final period's waveform, phase for phase."""
    time, value = np.asarray(time, float), np.asarray(value, float)
    last = time[-1] - period
    if last <= start:
        raise MeasureError("the run ends less than one period after the start")
    reference = np.interp(last + np.mod(time - last, period), time, value)
    outside = (time >= start) & (time < last) & (np.abs(value - reference) > band)
    if not np.any(outside):
        return 0.0
    return float(time[np.nonzero(outside)[0][-1]] - start)


def window_mean(time, value, start, stop, points=200):
    grid = np.linspace(start, stop, points)
    return float(np.mean(np.interp(grid, time, value)))


def hold_ends(time, hold, holds, settle, lead, window=10e-9):
    """HOLD averaged over a short window after each hold edge and before the next track edge.

    The windows keep a rail tone that leaks onto HOLD during hold from aliasing into
    the figures that use them.
    """
    first = np.array([window_mean(time, hold, start + settle, start + settle + window) for start, _ in holds])
    last = np.array([window_mean(time, hold, stop - lead - window, stop - lead) for _, stop in holds])
    return first, last


def hold_coupling(first, last, out_at_edge):
    """Change of HOLD over each hold against HOLD less OUT at the hold edge, by regression."""
    step = first - out_at_edge
    if len(step) < 3 or np.ptp(step) == 0:
        raise MeasureError("too few holds to measure the coupling")
    slope, _ = np.polyfit(step, last - first, 1)
    return float(slope)


def switch_opens(time, phi, holds, reach=20e-9):
    """The PHI fall that starts each hold, the first within reach after its CKIN fall."""
    level = 0.5 * (np.max(phi) + np.min(phi))
    falls = np.array(falling_edges(time, phi, level))
    opens = []
    for start, _ in holds:
        found = falls[(falls >= start) & (falls <= start + reach)]
        if found.size == 0:
            raise MeasureError(f"PHI does not fall within {1e9 * reach:g} ns of the CKIN fall at {1e6 * start:.4f} us")
        opens.append(found[0])
    return np.array(opens)


def kickback(time, wave, holds, delay, lead, window=10e-9):
    """HOLD's move from delay after PHI falls to the end of each hold, against HOLD less OUT
    at that instant, by regression over the holds.

    HOLD less OUT is averaged over the nanosecond from delay, because the clock edge couples
    a spike of a few mV onto OUT while PHI falls, and VSSA carries a 1 GHz tone's current.
    """
    opens = switch_opens(time, wave["phi"], holds) + delay
    end = np.array([window_mean(time, wave["held"], stop - lead - window, stop - lead) for _, stop in holds])
    start = np.interp(opens, time, wave["held"])
    step = np.array([window_mean(time, wave["held"] - wave["output"], at, at + 1e-9) for at in opens])
    return hold_coupling(start, end, start - step)


def hold_move(first, last):
    """The largest move of HOLD over one hold, either sign, and the index of that hold."""
    if len(first) == 0:
        raise MeasureError("no hold to measure the move of HOLD over")
    worst = int(np.argmax(np.abs(last - first)))
    return float(last[worst] - first[worst]), worst


def ready_hold(time, ckin, ready):
    """The CKIN fall of the hold that READY follows, and the CKIN threshold."""
    threshold = 0.5 * (np.max(ckin) + np.min(ckin))
    rises = rising_edges(time, ready, threshold)
    if not rises:
        raise MeasureError("READY never rose")
    start = max([edge for edge in falling_edges(time, ckin, threshold) if edge < rises[0]], default=None)
    if start is None:
        raise MeasureError("no hold starts before READY")
    return start, threshold


def whole_fit(time, out, start, tone):
    """Amplitude of the aliased tone fitted to OUT over whole periods from start, and the grid."""
    grid, resampled = whole_periods(time, out, tone, start)
    return sine_fit(grid, resampled, tone)[0], grid


def held_columns(path):
    """OUT, HOLD, CKIN, READY, PHI and VSSA, with HOLD also taken against VSSA as "held".

    The hold capacitor returns to VSSA, which bounces on its package inductance with the
    divider's current, so HOLD's own move is read against VSSA.
    """
    time, wave = read_columns(path, ["out", "hold", "ckin", "ready", "phi", "vssa"])
    wave["held"] = wave["hold"] - wave["vssa"]
    wave["output"] = wave["out"] - wave["vssa"]
    return time, wave


def holds_after_ready(time, wave):
    """(CKIN fall, next CKIN rise) of every whole hold from the one that READY follows."""
    start, threshold = ready_hold(time, wave["ckin"], wave["ready"])
    falls = [edge for edge in falling_edges(time, wave["ckin"], threshold) if edge >= start]
    rises = [edge for edge in rising_edges(time, wave["ckin"], threshold) if edge > start]
    return [(fall, next(rise for rise in rises if rise > fall)) for fall in falls if any(rise > fall for rise in rises)]


def alias(arguments):
    time, wave = held_columns(arguments.data)
    gain = arguments.gain if arguments.gain is not None else read_figure(arguments.log, "ac_gain")
    reference = arguments.amplitude * gain
    # READY follows the first on-grid hold, so the fit starts at that hold
    fit_start, _ = ready_hold(time, wave["ckin"], wave["ready"])
    whole, grid = whole_fit(time, wave["out"], fit_start, arguments.tone)
    holds = holds_after_ready(time, wave)
    edges = np.array([start for start, _ in holds])
    held_time, held = samples_before(time, wave["out"], [stop for _, stop in holds], arguments.lead)
    ends, _, _ = sine_fit(held_time, held, arguments.tone)
    first, last = hold_ends(time, wave["held"], holds, arguments.settle, arguments.lead)
    coupling = kickback(time, wave, holds, arguments.kick_delay, arguments.lead)
    starts, _, _ = sine_fit(edges + arguments.settle, first, arguments.tone)
    move, worst = hold_move(first, last)
    print(f"reference_mv = {1e3 * reference:.5g}")
    print(f"fit_whole_mv = {1e3 * whole:.5g}")
    print(f"fit_start_of_hold_mv = {1e3 * starts:.5g}")
    print(f"fit_end_of_hold_mv = {1e3 * ends:.5g}")
    print(f"error_start_of_hold_db = {20 * math.log10(starts / reference):.4f}")
    print(f"error_end_of_hold_db = {20 * math.log10(ends / reference):.4f}")
    print(f"hold_coupling_pct = {100 * coupling:.3f}")
    print(f"hold_move_mv = {1e3 * move:.4f}")
    print(f"hold_move_at_us = {1e6 * edges[worst]:.4f}")
    print(f"periods_fitted = {round((grid[-1] - grid[0]) * arguments.tone)}")
    if arguments.leak is not None:
        print(f"ground_leak_pct = {100 * ground_leak(arguments.leak, arguments.tone, arguments.amplitude):.3f}")
    print(f"error_db = {20 * math.log10(whole / reference):.4f}")


def ground_leak(path, tone, amplitude):
    """The aliased rail tone in the ground estimate 2 (OUTG - OUT), over the rail tone's amplitude.

    The file holds OUT, OUTG, CKIN and READY of a run with a rail tone and GRAIL at DC, and
    the fit runs over whole periods from the hold that READY follows, as in alias.
    """
    time, wave = read_columns(path, ["out", "outg", "ckin", "ready"])
    start, _ = ready_hold(time, wave["ckin"], wave["ready"])
    leak, _ = whole_fit(time, 2 * (wave["outg"] - wave["out"]), start, tone)
    return leak / amplitude


def holdstep(arguments):
    time, wave = held_columns(arguments.data)
    holds = holds_after_ready(time, wave)
    print(f"holds = {len(holds)}")
    print(f"hold_coupling_pct = {100 * kickback(time, wave, holds, arguments.kick_delay, arguments.lead):.3f}")


def aliased_amplitude(path, tone):
    """The aliased tone on OUT of a run that writes OUT, CKIN and READY, fitted as in alias."""
    time, wave = read_columns(path, ["out", "ckin", "ready"])
    start, _ = ready_hold(time, wave["ckin"], wave["ready"])
    amplitude, _ = whole_fit(time, wave["out"], start, tone)
    if not amplitude > 0:
        raise MeasureError(f"{path}: no aliased tone on OUT")
    return amplitude


def held_samples(time, out, ckin, ready, lead):
    """CKIN falls from the hold that READY follows, and OUT at the end of each of those holds."""
    start, threshold = ready_hold(time, ckin, ready)
    falls = [edge for edge in falling_edges(time, ckin, threshold) if edge >= start]
    rises = np.array(rising_edges(time, ckin, threshold))
    pairs = [(fall, rises[rises > fall][0]) for fall in falls if np.any(rises > fall)]
    if len(pairs) < 2:
        raise MeasureError("fewer than two whole holds after READY")
    edges, ends = np.array(pairs).T
    return edges, np.interp(ends - lead, time, out)


def fold(times, period, origin):
    """Phase of each time within a periodic event that starts at origin, from -period/2 to period/2."""
    return np.mod(np.asarray(times, float) - origin + period / 2, period) - period / 2


def dip(phase, value, baseline):
    """Depth, width at half depth and centre of the deepest dip below baseline, in phase order."""
    order = np.argsort(phase)
    phase, deviation = np.asarray(phase, float)[order], np.asarray(value, float)[order] - baseline
    bottom = int(np.argmin(deviation))
    depth = -deviation[bottom]
    if not depth > 0:
        raise MeasureError("no dip below the baseline")
    half = -depth / 2
    left = np.nonzero(deviation[:bottom] > half)[0]
    right = np.nonzero(deviation[bottom:] > half)[0]
    if left.size == 0 or right.size == 0:
        raise MeasureError("the dip does not come back to half its depth on both sides")
    crossing = lambda a, b: phase[a] + (half - deviation[a]) * (phase[b] - phase[a]) / (deviation[b] - deviation[a])
    start = crossing(left[-1], left[-1] + 1)
    stop = crossing(bottom + right[0] - 1, bottom + right[0])
    return depth, stop - start, 0.5 * (start + stop)


def agreement(arguments):
    model = aliased_amplitude(arguments.model, arguments.tone)
    transistors = aliased_amplitude(arguments.transistors, arguments.tone)
    print(f"model_mv = {1e3 * model:.5g}")
    print(f"transistors_mv = {1e3 * transistors:.5g}")
    print(f"error_db = {20 * math.log10(model / transistors):.4f}")
    if arguments.ground is None:
        return

    # OUTG carries the rail's alias beside the ground rail's, so both are fitted together, over
    # whole periods of the rail's alias from the hold that READY follows
    if not (arguments.ground_tone > 0 and abs(arguments.ground_tone / arguments.tone - 1) > 1e-3):
        raise MeasureError(f"the ground tone at {arguments.ground_tone:g} Hz must be apart from {arguments.tone:g} Hz")

    def ground_amplitude(path):
        time, wave = read_columns(path, ["outg", "ckin", "ready"])
        start, _ = ready_hold(time, wave["ckin"], wave["ready"])
        grid, value = whole_periods(time, wave["outg"], arguments.tone, start)
        basis = [np.ones_like(grid)]
        for frequency in (arguments.ground_tone, arguments.tone):
            basis += [np.cos(2 * math.pi * frequency * grid), np.sin(2 * math.pi * frequency * grid)]
        (_, cosine, sine, _, _), *_ = np.linalg.lstsq(np.column_stack(basis), value, rcond=None)
        amplitude = math.hypot(cosine, sine)
        if not amplitude > 0:
            raise MeasureError(f"{path}: no aliased ground tone on OUTG")
        return amplitude

    ground_model = ground_amplitude(arguments.ground[0])
    ground_transistors = ground_amplitude(arguments.ground[1])
    print(f"ground_model_mv = {1e3 * ground_model:.5g}")
    print(f"ground_transistors_mv = {1e3 * ground_transistors:.5g}")
    print(f"ground_error_db = {20 * math.log10(ground_model / ground_transistors):.4f}")


def release_figures(time, wave, tone, lead, grid_window=10e-9):
    """Where READY rises against the hold edges that follow the clock release.

    A hold edge (PHI falling) is on the grid when it comes within grid_window after a
    CKIN fall. The held value that READY presents is OUT at the end of the hold that
    READY follows, and its error is taken against a sine of the aliased tone fitted to
    the held values of the on-grid holds after READY.
    """
    threshold = 0.5 * (wave["ckin"].max() + wave["ckin"].min())
    released = rising_edges(time, wave["ckrel"], threshold)
    if len(released) != 1:
        raise MeasureError(f"expected one clock release, found {len(released)}")
    ready = [edge for edge in rising_edges(time, wave["ready"], threshold) if edge > released[0]]
    if not ready:
        raise MeasureError("READY never rose after the release")
    falls = np.array(falling_edges(time, wave["ckin"], threshold))
    phi_level = 0.5 * (wave["phi"].max() + wave["phi"].min())
    edges = [edge for edge in falling_edges(time, wave["phi"], phi_level) if edge >= released[0] - grid_window]
    rises = np.array(rising_edges(time, wave["ckin"], threshold))
    on_grid = lambda edge: bool(np.any((edge - falls >= 0) & (edge - falls <= grid_window)))
    before = [edge for edge in edges if edge < ready[0]]
    after = [edge for edge in edges if edge > ready[0]]
    if not before:
        raise MeasureError("READY rose before any hold after the release")

    def held(edge):
        later = rises[rises > edge]
        if later.size == 0:
            raise MeasureError("a hold has no end in the record")
        return float(np.interp(later[0] - lead, time, wave["out"]))

    fitted = [edge for edge in after if on_grid(edge) and np.any(rises > edge)]
    if len(fitted) < 4:
        raise MeasureError(f"{len(fitted)} on-grid holds after READY, four or more needed for the fit")
    amplitude, phase, offset = sine_fit(fitted, [held(edge) for edge in fitted], tone)
    expected = offset + amplitude * math.cos(2 * math.pi * tone * before[-1] + phase)
    return {
        "release_to_ready_us": 1e6 * (ready[0] - released[0]),
        "off_grid_holds_before_ready": sum(not on_grid(edge) for edge in before),
        "ready_hold_on_grid": int(on_grid(before[-1])),
        "off_grid_holds_after_ready": sum(not on_grid(edge) for edge in after),
        "ready_sample_error_mv": 1e3 * (held(before[-1]) - expected),
    }


def release(arguments):
    time, wave = read_columns(arguments.data, ["out", "hold", "ckin", "ready", "phi", "ckrel"])
    for name, value in release_figures(time, wave, arguments.tone, arguments.lead).items():
        print(f"{name} = {value:.5g}")


def out_excess(time, out, hold, vssa, start, stop):
    """Largest OUT above HOLD from start to stop, and when.

    OUT is read at the pad and HOLD against VSSA, the value it holds. VSSA rings on its
    package inductance by up to 0.1 V for a fraction of a nanosecond at each PHI edge,
    which the pad cannot follow.
    """
    inside = (time >= start) & (time <= stop)
    if np.count_nonzero(inside) < 2:
        raise MeasureError("no samples between ENA and READY")
    excess = (out - (hold - vssa))[inside]
    worst = int(np.argmax(excess))
    return float(excess[worst]), float(time[inside][worst])


def undershoot(time, value, start, period):
    """How far value falls below its mean over the last period, from start on, and when."""
    last = time[-1] - period
    if last <= start:
        raise MeasureError("the run ends less than one period after the start")
    settled = window_mean(time, value, last, time[-1], points=2000)
    after = time >= start
    lowest = int(np.argmin(value[after]))
    return float(settled - value[after][lowest]), float(time[after][lowest]), settled


def wakeup(arguments):
    names = ["out", "ckin", "en", "ready", "hold", "ena", "vbp", "vssa"] + (["outg", "holdg"] if arguments.ground else [])
    time, wave = read_columns(arguments.data, names)
    logic = 0.5 * (wave["en"].max() + wave["en"].min())
    enable = rising_edges(time, wave["en"], logic)
    ready = rising_edges(time, wave["ready"], logic)
    analog = clean_rises(time, wave["ena"])
    if len(enable) != 1:
        raise MeasureError(f"expected one EN edge, found {len(enable)}")
    if len(analog) != 1:
        raise MeasureError(f"expected one ENA edge, found {len(analog)}")
    if not ready:
        raise MeasureError("READY never rose")
    if not enable[0] < analog[0] < ready[0]:
        raise MeasureError("ENA does not rise between EN and READY")
    settled = wake_time(time, wave["out"], arguments.period, enable[0], arguments.band)
    excess, excess_at = out_excess(time, wave["out"], wave["hold"], wave["vssa"], analog[0], ready[0])
    drop, drop_at, vbp_settled = undershoot(time, wave["vbp"], analog[0], arguments.period)
    print(f"en_to_ready_us = {1e6 * (ready[0] - enable[0]):.4f}")
    if arguments.ground:
        # the macro is awake when the later of its two outputs has settled
        settled_ground = wake_time(time, wave["outg"], arguments.period, enable[0], arguments.band)
        excess_ground, excess_ground_at = out_excess(time, wave["outg"], wave["holdg"], wave["vssa"], analog[0], ready[0])
        print(f"t_wake_out_us = {1e6 * settled:.4f}")
        print(f"t_wake_outg_us = {1e6 * settled_ground:.4f}")
        print(f"outg_excess_mv = {1e3 * excess_ground:.2f}")
        print(f"outg_excess_at_ns = {1e9 * (excess_ground_at - analog[0]):.1f}")
        settled = max(settled, settled_ground)
    print(f"t_wake_us = {1e6 * settled:.4f}")
    print(f"out_excess_mv = {1e3 * excess:.2f}")
    print(f"out_excess_at_ns = {1e9 * (excess_at - analog[0]):.1f}")
    print(f"vbp_settled_v = {vbp_settled:.4f}")
    print(f"vbp_undershoot_v = {drop:.4f}")
    print(f"vbp_lowest_at_ns = {1e9 * (drop_at - analog[0]):.1f}")


def noise_terms(path):
    """Integrated output noise terms, V rms, from 'print all' of ngspice's noise2 plot."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such file")
    terms = {}
    for line in path.read_text(errors="replace").splitlines():
        match = re.fullmatch(r"\s*(onoise_\S+)\s*=\s*(\S+)\s*", line)
        if match:
            try:
                terms[match[1]] = float(match[2])
            except ValueError:
                raise MeasureError(f"{path}: {match[1]} = {match[2]} is not a number") from None
    if "onoise_total" not in terms or len(terms) < 2:
        raise MeasureError(f"{path}: no onoise_total and device terms")
    return terms


def hold_noise(terms):
    """Root sum of squares over devices, and how many terms were left out as not real noise.

    ngspice prints each device's total and then its parts (name.id, name_thermal and
    so on). A device whose total is not a positive number is counted by its parts.
    """
    names = [name for name in terms if name != "onoise_total"]
    parts = {name: [other for other in names if other.startswith((name + ".", name + "_"))] for name in names}
    devices = [name for name in names if not any(name in children for children in parts.values())]
    good = lambda value: math.isfinite(value) and value > 0
    kept, dropped = [], 0
    for name in devices:
        if good(terms[name]):
            kept.append(terms[name])
        else:
            values = [terms[part] for part in parts[name]]
            kept += [value for value in values if good(value)]
            dropped += sum(not good(value) and value != 0 for value in values) or 1
    return math.sqrt(sum(value * value for value in kept)), dropped


def noise(arguments):
    terms = noise_terms(arguments.data)
    estimate, dropped = hold_noise(terms)
    kelvin = arguments.temp + 273.15
    if math.isfinite(terms["onoise_total"]):
        print(f"noise_total_uv = {1e6 * terms['onoise_total']:.4g}")
    print(f"terms_left_out = {dropped}")
    print(f"ktc_uv = {1e6 * math.sqrt(1.380649e-23 * kelvin / arguments.capacitance):.4g}")
    print(f"noise_uv = {1e6 * estimate:.4g}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    one = commands.add_parser("alias")
    one.add_argument("data")
    one.add_argument("log", help="ngspice log holding ac_gain, unless --gain is given")
    one.add_argument("--gain", type=float, help="reference gain from rail to pad")
    one.add_argument("--tone", type=float, default=100e3, help="aliased tone, Hz")
    one.add_argument("--amplitude", type=float, default=0.05, help="rail tone, V")
    one.add_argument("--lead", type=float, default=1e-9, help="end-of-hold sample before the track edge, s")
    one.add_argument("--settle", type=float, default=10e-9, help="hold-start sample after the hold edge, s")
    one.add_argument("--kick-delay", type=float, default=1e-9, help="start of the coupling's move after PHI falls, s")
    one.add_argument("--leak", help="OUT, OUTG, CKIN and READY of the same run, for the rail tone in 2 (OUTG - OUT)")
    one.set_defaults(run=alias)
    six = commands.add_parser("holdstep", help="HOLD's move in hold against HOLD less OUT at the edge")
    six.add_argument("data")
    six.add_argument("--lead", type=float, default=1e-9, help="end-of-hold window before the track edge, s")
    six.add_argument("--kick-delay", type=float, default=1e-9, help="start of the move after PHI falls, s")
    six.set_defaults(run=holdstep)
    five = commands.add_parser("agreement", help="the model's aliased tone against the transistors'")
    five.add_argument("model")
    five.add_argument("transistors")
    five.add_argument("--tone", type=float, default=100e3, help="aliased tone, Hz")
    five.add_argument("--ground", nargs=2, metavar=("MODEL", "TRANSISTORS"),
                      help="OUTG records of the same runs, whose aliased ground-rail tone is compared too")
    five.add_argument("--ground-tone", type=float, default=300e3, help="aliased ground-rail tone, Hz")
    five.set_defaults(run=agreement)
    four = commands.add_parser("release")
    four.add_argument("data")
    four.add_argument("--tone", type=float, default=100e3, help="aliased tone, Hz")
    four.add_argument("--lead", type=float, default=1e-9, help="end-of-hold sample before the track edge, s")
    four.set_defaults(run=release)
    two = commands.add_parser("wakeup")
    two.add_argument("data")
    two.add_argument("--period", type=float, required=True, help="sampling period, s")
    two.add_argument("--band", type=float, default=2e-3, help="settling band, V")
    two.add_argument("--ground", action="store_true", help="the file also holds OUTG and HOLDG")
    two.set_defaults(run=wakeup)
    three = commands.add_parser("noise")
    three.add_argument("data")
    three.add_argument("--temp", type=float, default=float(os.environ.get("SIGNOFF_TEMP", 27)), help="Celsius")
    three.add_argument("--capacitance", type=float, default=1e-12, help="hold capacitor, F")
    three.set_defaults(run=noise)
    arguments = parser.parse_args(argv)
    try:
        arguments.run(arguments)
    except MeasureError as error:
        print(f"watrail_meas: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
