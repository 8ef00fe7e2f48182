import math
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import watrail_meas as meas  # noqa: E402
import watrail_params as params  # noqa: E402



def pole(frequency, gain, corner):
    return gain / np.sqrt(1 + (frequency / corner) ** 2)


def save_pairs(path, time, *columns):
    np.savetxt(path, np.column_stack([part for column in columns for part in (time, column)]), fmt="%.10e")


def test_corner_of_a_single_pole():
    frequency = np.logspace(3, 10, 351)
    assert params.corner(frequency, pole(frequency, 0.25, 1.8e9), 0.25) == pytest.approx(1.8e9, rel=0.01)


def test_corner_needs_a_fall():
    frequency = np.logspace(3, 8, 100)
    with pytest.raises(meas.MeasureError):
        params.corner(frequency, pole(frequency, 0.25, 1.8e9), 0.25)
    with pytest.raises(meas.MeasureError):
        params.level_frequency(frequency, np.full_like(frequency, 0.1), 0.2)


@pytest.mark.parametrize("corner", [0.9e9, 2.1e9])
def test_fitted_pole_of_a_single_pole(corner):
    frequency = np.logspace(3, 10, 351)
    assert params.fitted_pole(frequency, pole(frequency, 0.25, corner), 0.25, 100e6, 2e9) == pytest.approx(corner, rel=1e-3)


def test_fitted_pole_lies_between_the_poles_of_two():
    frequency = np.logspace(3, 10, 351)
    magnitude = pole(frequency, 0.25, 1.5e9) * pole(frequency, 1.0, 6e9)
    fitted = params.fitted_pole(frequency, magnitude, 0.25, 100e6, 2e9)
    assert 1.5e9 * 0.9 < fitted < 1.5e9
    assert params.corner(frequency, magnitude, 0.25) < 1.5e9 * 0.99


def test_fitted_pole_needs_a_fall():
    frequency = np.logspace(3, 10, 351)
    with pytest.raises(meas.MeasureError):
        params.fitted_pole(frequency, np.full_like(frequency, 0.25), 0.25, 100e6, 2e9)
    with pytest.raises(meas.MeasureError):
        params.fitted_pole(frequency, 0.25 * (1 + frequency / 1e9), 0.25, 100e6, 2e9)
    with pytest.raises(meas.MeasureError):
        params.fitted_pole(frequency[:100], pole(frequency[:100], 0.25, 2e9), 0.25, 100e6, 2e9)


def test_value_at_must_lie_in_the_sweep():
    frequency = np.logspace(3, 8, 100)
    assert params.value_at(frequency, pole(frequency, 0.25, 1e7), 1e7) == pytest.approx(0.25 / math.sqrt(2), rel=1e-3)
    with pytest.raises(meas.MeasureError):
        params.value_at(frequency, frequency, 1e9)


@pytest.mark.parametrize("size", [0.01, -0.01])
def test_step_time_constant_either_way(size):
    time = np.linspace(0, 1e-6, 20001)
    value = 0.45 + size * (1 - np.exp(-np.clip(time - 0.2e-6, 0, None) / 5e-9))
    assert params.step_time_constant(time, value, 0.2e-6, 0.8e-6) == pytest.approx(5e-9, rel=0.01)


def test_step_time_constant_needs_a_step():
    time = np.linspace(0, 1e-6, 1001)
    with pytest.raises(meas.MeasureError):
        params.step_time_constant(time, np.full_like(time, 0.45), 0.2e-6, 0.8e-6)


def ramps(rise, fall):
    # 0.2 V to 0.7 V at 3 us and back at 3.5 us, each edge a ramp of the given rate
    time = np.linspace(2.9e-6, 4e-6, 110001)
    up = np.clip(0.2 + rise * (time - 3e-6), 0.2, 0.7)
    down = np.clip(0.7 - fall * (time - 3.5e-6), 0.2, 0.7)
    return time, np.where(time < 3.5e-6, up, down)


@pytest.mark.parametrize("rise, fall", [(40e6, 90e6), (90e6, 40e6)])
def test_slew_takes_the_slower_edge(rise, fall):
    time, value = ramps(rise, fall)
    slew, up, down = params.slew_rate(time, value, (3e-6, 3.5e-6), (3.5e-6, 4e-6))
    assert slew == pytest.approx(40e6, rel=1e-3)
    assert up == pytest.approx(rise, rel=1e-3)
    assert down == pytest.approx(fall, rel=1e-3)


def test_slew_leaves_out_the_spike_at_the_edge():
    time, value = ramps(40e6, 90e6)
    spike = (time >= 3e-6) & (time < 3.0002e-6)
    value = np.where(spike, value + 150e6 * (time - 3e-6), value)
    slew, up, _ = params.slew_rate(time, value, (3e-6, 3.5e-6), (3.5e-6, 4e-6))
    assert up == pytest.approx(40e6, rel=1e-3)
    assert slew == pytest.approx(40e6, rel=1e-3)


def test_slew_needs_both_edges():
    time, value = ramps(40e6, 90e6)
    with pytest.raises(meas.MeasureError):
        params.slew_rate(time, np.minimum(value, 0.2), (3e-6, 3.5e-6), (3.5e-6, 4e-6))
    with pytest.raises(meas.MeasureError):
        params.slew_rate(time, value, (3.5e-6, 4e-6), (3e-6, 3.5e-6))


def test_settle_time_of_an_exponential():
    time = np.linspace(0, 2e-6, 200001)
    value = 10e-6 * (1 - np.exp(-np.clip(time - 0.1e-6, 0, None) / 30e-9))
    assert params.settle_time(time, value, 0.1e-6, 10e-6, 0.05) == pytest.approx(30e-9 * math.log(20), rel=1e-3)


def test_settle_time_sees_an_overshoot():
    time = np.linspace(0, 2e-6, 200001)
    value = 10e-6 * (1 - np.exp(-np.clip(time - 0.1e-6, 0, None) / 30e-9))
    value = value + 2e-6 * ((time > 0.5e-6) & (time < 0.6e-6))
    assert params.settle_time(time, value, 0.1e-6, 10e-6, 0.05) == pytest.approx(0.5e-6, rel=1e-3)


def test_settle_time_ends_at_stop():
    time = np.linspace(0, 2e-6, 200001)
    value = 10e-6 * (1 - np.exp(-np.clip(time - 0.1e-6, 0, None) / 30e-9))
    value = value + 2e-6 * ((time > 1.5e-6) & (time < 1.6e-6))
    assert params.settle_time(time, value, 0.1e-6, 10e-6, 0.05, 1e-6) == pytest.approx(30e-9 * math.log(20), rel=1e-3)
    with pytest.raises(meas.MeasureError):
        params.settle_time(time, value, 0.1e-6, 10e-6, 0.05, 1.55e-6)


def test_settle_time_fails_without_settling():
    time = np.linspace(0, 2e-6, 2001)
    with pytest.raises(meas.MeasureError):
        params.settle_time(time, time, 0.1e-6, 1e-6, 0.05)
    with pytest.raises(meas.MeasureError):
        params.settle_time(time, np.ones_like(time), 0.1e-6, 1.0, 0.05)


def test_fall_time_of_a_ramp():
    time = np.arange(0, 40e-9, 5e-12)
    value = np.interp(time, [0, 20e-9, 20.1e-9, 40e-9], [3.3, 3.3, 0, 0])
    assert params.fall_time(time, value, 20.05e-9) == pytest.approx(80e-12, rel=0.01)
    with pytest.raises(meas.MeasureError):
        params.fall_time(time, 3.3 - value, 20.05e-9)


def write_small_signal(folder, ratio=0.25, from_mid=0.003, from_well=0.006):
    frequency = np.logspace(3, 10, 351)
    track = pole(frequency, ratio, 1.8e9)
    pad = pole(frequency, 0.999, 3e7)
    well = pole(frequency, 1.0, 5e6)
    save_pairs(folder / "ac_track.txt", frequency, track, pad, well)
    save_pairs(folder / "ac_mid.txt", frequency, pole(frequency, 3750, 1 / (2 * math.pi * 15e-9)))
    save_pairs(folder / "ac_hold.txt", frequency, pole(frequency, 0.35, 1.8e10))
    # coupling ratios that fall away only far above the frequency they are read at
    save_pairs(folder / "ac_from_mid.txt", frequency, pole(frequency, from_mid, 1e9))
    save_pairs(folder / "ac_from_well.txt", frequency, pole(frequency, from_well, 1e9))


def write_hold(folder, droop=-200.0, slope=0.03):
    # clock released: hold edges at 0.15, 1.15 and 2.15 us, PHI 3.3 V with 80 ps 90-10 falls,
    # VSSA bouncing a little, which HOLD carries
    time = np.arange(0, 2.4e-6, 20e-12)
    phase = np.mod(time - 0.1e-6, 1e-6)
    phi = np.interp(phase, [0, 0.1e-9, 50e-9, 50.1e-9, 1e-6], [0, 3.3, 3.3, 0, 0])
    vssa = 2e-4 * np.sin(2 * math.pi * 7e6 * time)
    held = 0.45 + 0.0125 * (time > params.RAIL_STEP_S)
    edge = 1.15005e-6
    inside = (time > edge) & (time < 2.1e-6)
    held[inside] = 0.45 + 0.002 + droop * (time[inside] - edge)
    later = time > 2.15005e-6
    held[later] = 0.4625 + 0.002 + slope * 0.0125 + droop * (time[later] - 2.15005e-6)
    out = 0.999 * held + 0.001
    save_pairs(folder / "hold.txt", time, out, held + vssa, phi, vssa)


# holdstep: rail steps 5 ns before the CKIN falls at 2.15, 4.15 and 6.15 us, READY at 1.2 us
STEP_EDGES = {2.15e-6: 0.05, 4.15e-6: -0.1, 6.15e-6: 0.05}
HOLD_GAPS = {2.15e-6: 0.0011, 4.15e-6: -0.0098}


def write_holdstep(folder, kick=0.03, from_mid=0.003, from_well=0.006, settle=5e-9, well_pole=30e-9):
    time = np.arange(0, 8.2e-6, 0.1e-9)
    phase = np.mod(time - 0.1e-6, 1e-6)
    ckin = np.interp(phase, [0, 0.1e-9, 50e-9, 50.1e-9, 1e-6], [0, 1.8, 1.8, 0, 0])
    phi = np.interp(np.mod(time - 0.101e-6, 1e-6), [0, 0.1e-9, 50e-9, 50.1e-9, 1e-6], [0, 3.3, 3.3, 0, 0])
    ready = np.where(time > 1.2e-6, 1.8, 0.0)
    vssa = 3e-4 * np.sin(2 * math.pi * 3e6 * time)
    mid = np.full_like(time, 0.45)
    well = np.full_like(time, 1.8)
    for fall, step in STEP_EDGES.items():
        after = time > fall - 5e-9
        mid[after] += step / 4
        well[after] += step * (1 - np.exp(-(time[after] - fall + 5e-9) / well_pole))
    held, out = np.array(mid), np.array(mid)
    for fall in 0.15e-6 + 1e-6 * np.arange(1, 8):
        opens = fall + 1.1e-9
        gap = HOLD_GAPS.get(round(fall, 8), -0.0025)
        inside = (time >= opens) & (time < fall + 0.95e-6)
        # OUT stays gap below HOLD for the first 2 ns, then settles while HOLD takes its kickback
        settling = np.exp(-np.clip(time[inside] - opens - 2e-9, 0, None) / settle)
        through = from_mid * (mid[inside] - np.interp(opens, time, mid)) + from_well * (well[inside] - np.interp(opens, time, well))
        held[inside] = mid[inside] + through + kick * gap * (1 - settling)
        out[inside] = held[inside] - gap * settling
    save_pairs(folder / "holdstep.txt", time, out + vssa, held + vssa, ckin, ready, phi, vssa)
    save_pairs(folder / "holdstep_paths.txt", time, mid + vssa, well + vssa, vssa)


def write_buffer(folder):
    # 10 mV step at 2 us with a 5 ns pole, 0.5 V edges at 40 and 90 V/us, bias settling
    time = np.arange(0, 4e-6, 50e-12)
    after = np.clip(time - params.SMALL_STEP_S, 0, None)
    slow = np.clip(0.2 + 40e6 * (time - params.RISE_S), 0.2, 0.7)
    fast = np.clip(0.7 - 90e6 * (time - params.FALL_S), 0.2, 0.7)
    out = np.where(time < params.SMALL_STEP_S + 0.6e-6, 0.45 - 0.01 * (1 - np.exp(-after / 5e-9)),
                   np.where(time < params.FALL_S, slow, fast))
    copy = 10e-6 * (1 - np.exp(-np.clip(time - params.ENABLE_S, 0, None) / 30e-9))
    save_pairs(folder / "buffer.txt", time, out, out, copy)


def write_runs(folder, droop=-200.0, ratio=0.25, slope=0.03, kick=0.03, from_mid=0.003, from_well=0.006):
    write_small_signal(folder, ratio, from_mid, from_well)
    write_hold(folder, droop, slope)
    write_holdstep(folder, kick, from_mid, from_well)
    write_buffer(folder)


def measured(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines())}


def test_parameters_of_known_runs(tmp_path, capsys):
    write_runs(tmp_path)
    assert params.main(["measure", str(tmp_path)]) == 0
    values = measured(capsys)
    assert list(values) == params.ORDER
    written = dict(line.split(" = ") for line in (tmp_path / "watrail_model.params").read_text().splitlines())
    assert {name: float(value) for name, value in written.items()} == values
    assert values["ratio_dc"] == pytest.approx(0.25, rel=1e-4)
    assert values["ratio_hf"] == pytest.approx(0.25 / math.sqrt(1 + (50e6 / 1.8e9) ** 2), rel=1e-4)
    assert values["ratio_hold"] == pytest.approx(0.35, rel=1e-4)
    assert values["f_track_hz"] == pytest.approx(1.8e9, rel=0.01)
    assert values["f_well_hz"] == pytest.approx(5e6, rel=0.01)
    assert values["feedthrough_mid"] == pytest.approx(0.003, rel=1e-3)
    assert values["feedthrough_well"] == pytest.approx(0.006, rel=1e-3)
    assert values["tau_divider_s"] == pytest.approx(15e-9, rel=0.01)
    assert values["buffer_gain"] == pytest.approx(0.999, rel=1e-4)
    assert values["pedestal_v"] == pytest.approx(0.002, rel=0.05)
    assert values["pedestal_at_v"] == pytest.approx(0.45, abs=1e-4)
    assert values["pedestal_slope"] == pytest.approx(0.03, rel=0.05)
    assert values["droop_v_per_s"] == pytest.approx(-200, rel=0.01)
    assert values["kickback"] == pytest.approx(0.03, rel=0.01)
    assert values["buffer_offset_v"] == pytest.approx(0.001, abs=1e-5)
    assert values["t_aperture_s"] == pytest.approx(80e-12, rel=0.01)
    assert values["f_buffer_hz"] == pytest.approx(1 / (2 * math.pi * 5e-9), rel=0.01)
    assert values["slew_v_per_s"] == pytest.approx(40e6, rel=1e-3)
    assert values["t_bias_s"] == pytest.approx(30e-9 * math.log(20), rel=0.01)


def test_signs_are_kept(tmp_path, capsys):
    write_runs(tmp_path, droop=300.0, slope=-0.05, kick=-0.02, from_mid=-0.004, from_well=-0.002)
    assert params.main(["measure", str(tmp_path)]) == 0
    values = measured(capsys)
    assert values["droop_v_per_s"] == pytest.approx(300, rel=0.01)
    assert values["pedestal_slope"] == pytest.approx(-0.05, rel=0.05)
    assert values["kickback"] == pytest.approx(-0.02, rel=0.01)
    assert values["feedthrough_mid"] == pytest.approx(-0.004, rel=1e-3)
    assert values["feedthrough_well"] == pytest.approx(-0.002, rel=1e-3)


def test_kickback_leaves_the_feedthrough_out(tmp_path):
    # the holdstep row's own figure, on the same waveform, takes the well's move for kickback
    write_holdstep(tmp_path, kick=0.03, from_mid=0.003, from_well=0.006)
    time, wave = meas.held_columns(tmp_path / "holdstep.txt")
    holds = meas.holds_after_ready(time, wave)
    assert meas.kickback(time, wave, holds, 1e-9, 1e-9) > 0.05
    kick = params.kick(tmp_path / "holdstep.txt", tmp_path / "holdstep_paths.txt", 0.003, 0.006)
    assert kick["kickback"] == pytest.approx(0.03, rel=0.01)
    kick = params.kick(tmp_path / "holdstep.txt", tmp_path / "holdstep_paths.txt", 0.003, 0.003)
    assert kick["kickback"] != pytest.approx(0.03, rel=0.1)


@pytest.mark.parametrize("spoilt", ["ac_track.txt", "ac_mid.txt", "ac_hold.txt", "ac_from_mid.txt", "ac_from_well.txt",
                                    "hold.txt", "holdstep.txt", "holdstep_paths.txt", "buffer.txt"])
def test_a_garbled_or_missing_run_fails(tmp_path, capsys, spoilt, cases):
    write_runs(tmp_path)
    shutil.copy(cases / "garbled.txt", tmp_path / spoilt)
    assert params.main(["measure", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
    (tmp_path / spoilt).unlink()
    assert params.main(["measure", str(tmp_path)]) == 1
    assert not (tmp_path / "watrail_model.params").exists()


def test_paths_off_the_holdstep_time_points_fail(tmp_path, capsys):
    write_runs(tmp_path)
    time, paths = meas.read_columns(tmp_path / "holdstep_paths.txt", ["mid", "well", "vssa"])
    save_pairs(tmp_path / "holdstep_paths.txt", time[::2], paths["mid"][::2], paths["well"][::2], paths["vssa"][::2])
    assert params.main(["measure", str(tmp_path)]) == 1
    assert "time points" in capsys.readouterr().err


def test_a_hold_run_without_a_level_change_fails(tmp_path, capsys):
    write_runs(tmp_path)
    time, wave = meas.read_columns(tmp_path / "hold.txt", ["out", "hold", "phi", "vssa"])
    flat = np.where(time > 2.1e-6, wave["hold"] - 0.0125, wave["hold"])
    save_pairs(tmp_path / "hold.txt", time, wave["out"], flat, wave["phi"], wave["vssa"])
    assert params.main(["measure", str(tmp_path)]) == 1


@pytest.mark.parametrize("ratio_hf, expected", [(0.25 * 10 ** (0.7 / 20), 0.7), (0.25 * 10 ** (-0.05 / 20), -0.05)])
def test_flatness_of_the_model_ratios(tmp_path, capsys, ratio_hf, expected):
    (tmp_path / "watrail_model.params").write_text(f"ratio_dc = 2.5e-01\nratio_hf = {ratio_hf:.6e}\nkickback = 3e-2\n")
    assert params.main(["flatness", str(tmp_path / "watrail_model.params")]) == 0
    assert measured(capsys)["flat_db"] == pytest.approx(expected, abs=1e-4)


@pytest.mark.parametrize("text", ["ratio_dc = 2.5e-01\n", "ratio_dc = 2.5e-01\nratio_hf = 0.25.1\n",
                                  "ratio_dc = 0\nratio_hf = 2.5e-01\n", "ratio_dc 2.5e-01\nratio_hf = 2.5e-01\n"])
def test_flatness_fails_on_a_missing_or_garbled_ratio(tmp_path, capsys, text):
    (tmp_path / "watrail_model.params").write_text(text)
    assert params.main(["flatness", str(tmp_path / "watrail_model.params")]) == 1
    assert params.main(["flatness", str(tmp_path / "absent.params")]) == 1
    assert "error" in capsys.readouterr().err


def aliased_run(path, amplitude):
    # OUT holds a 100 kHz tone from each CKIN fall of a 0.99975 MHz clock, READY at 1.2 us
    time = np.arange(0, 11.4e-6, 0.5e-9)
    period = 1 / 0.99975e6
    ckin = np.where(np.mod(time - 100e-9, period) < 50e-9, 1.8, 0.0)
    falls = 150e-9 + period * np.floor((time - 150e-9) / period)
    out = 0.45 + amplitude * np.sin(2 * math.pi * 100e3 * falls + 0.4)
    save_pairs(path, time, out, ckin, np.where(time > 1.2e-6, 1.8, 0.0))


@pytest.mark.parametrize("model, transistors", [(0.9, 1.0), (1.0, 0.9)])
def test_agreement_in_either_order(tmp_path, capsys, model, transistors):
    aliased_run(tmp_path / "model.txt", 0.0125 * model)
    aliased_run(tmp_path / "transistors.txt", 0.0125 * transistors)
    assert meas.main(["agreement", str(tmp_path / "model.txt"), str(tmp_path / "transistors.txt")]) == 0
    values = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(values["error_db"]) == pytest.approx(20 * math.log10(model / transistors), abs=1e-3)
    assert float(values["model_mv"]) / float(values["transistors_mv"]) == pytest.approx(model / transistors, rel=1e-4)


def test_agreement_fails_without_ready_or_data(tmp_path, capsys, cases):
    aliased_run(tmp_path / "model.txt", 0.0125)
    time, wave = meas.read_columns(tmp_path / "model.txt", ["out", "ckin", "ready"])
    save_pairs(tmp_path / "asleep.txt", time, wave["out"], wave["ckin"], np.zeros_like(time))
    assert meas.main(["agreement", str(tmp_path / "model.txt"), str(tmp_path / "asleep.txt")]) == 1
    assert meas.main(["agreement", str(tmp_path / "model.txt"), str(cases / "garbled.txt")]) == 1
    assert meas.main(["agreement", str(tmp_path / "absent.txt"), str(tmp_path / "model.txt")]) == 1


def test_held_samples_follow_ready(tmp_path):
    aliased_run(tmp_path / "run.txt", 0.0125)
    time, wave = meas.read_columns(tmp_path / "run.txt", ["out", "ckin", "ready"])
    edges, held = meas.held_samples(time, wave["out"], wave["ckin"], wave["ready"], 1e-9)
    period = 1 / 0.99975e6
    assert edges[0] == pytest.approx(150e-9 + period, abs=1e-9)
    assert np.diff(edges) == pytest.approx(period, abs=1e-9)
    assert held == pytest.approx(0.45 + 0.0125 * np.sin(2 * math.pi * 100e3 * (edges - 0.25e-9) + 0.4), abs=2e-5)


def test_fold_keeps_the_lead():
    phase = meas.fold([5.18e-6 - 30e-9, 15.18e-6 + 20e-9, 25.18e-6 + 6e-6], 10e-6, 5.18e-6)
    assert phase == pytest.approx([-30e-9, 20e-9, -4e-6], abs=1e-12)


def raised_cosine(phase, depth, width, start):
    inside = (phase >= start) & (phase < start + width)
    return np.where(inside, -depth * 0.5 * (1 - np.cos(2 * math.pi * (phase - start) / width)), 0.0)


def test_dip_of_a_raised_cosine():
    rng = np.random.default_rng(5)
    phase = rng.uniform(-100e-9, 200e-9, 400)
    depth, width, centre = meas.dip(phase, 0.45 + raised_cosine(phase, 0.02, 50e-9, 0), 0.45)
    assert depth == pytest.approx(0.02, rel=0.01)
    assert width == pytest.approx(25e-9, rel=0.02)
    assert centre == pytest.approx(25e-9, abs=0.5e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_dip_takes_the_deeper_in_either_order(order):
    phase = np.linspace(-100e-9, 400e-9, 2001)
    starts = [0, 200e-9][::order]
    value = raised_cosine(phase, 0.02, 50e-9, starts[0]) + raised_cosine(phase, 0.01, 50e-9, starts[1])
    depth, _, centre = meas.dip(phase, value, 0.0)
    assert depth == pytest.approx(0.02, rel=1e-3)
    assert centre == pytest.approx(starts[0] + 25e-9, abs=0.5e-9)


def test_a_bump_or_an_open_dip_fails():
    phase = np.linspace(-100e-9, 200e-9, 601)
    with pytest.raises(meas.MeasureError):
        meas.dip(phase, -raised_cosine(phase, 0.02, 50e-9, 0), 0.0)
    with pytest.raises(meas.MeasureError):
        meas.dip(phase, raised_cosine(phase, 0.02, 50e-9, -120e-9), 0.0)


@pytest.mark.parametrize("shelf", [0.05, -0.05])
def test_divider_ratios_from_the_track_run_alone(tmp_path, capsys, shelf):
    # a divider whose gain steps by the shelf above 5 MHz: 50 MHz reads it, 1 kHz does not
    frequency = np.logspace(3, 10, 351)
    rise = (frequency / 5e6) ** 2 / (1 + (frequency / 5e6) ** 2)
    track = 0.25 * (1 + shelf * rise)
    save_pairs(tmp_path / "ac_track.txt", frequency, track, pole(frequency, 0.999, 3e7), pole(frequency, 1.0, 5e6))
    assert params.main(["divider", str(tmp_path)]) == 0
    values = measured(capsys)
    at_50m = 0.25 * (1 + shelf * 100 / 101)
    assert values["ratio_dc"] == pytest.approx(0.25, rel=1e-4)
    assert values["ratio_hf"] == pytest.approx(at_50m, rel=1e-3)
    assert values["flat_db"] == pytest.approx(20 * math.log10(at_50m / 0.25), abs=2e-3)


def test_divider_fails_without_a_track_run(tmp_path, capsys):
    assert params.main(["divider", str(tmp_path)]) == 1
    (tmp_path / "ac_track.txt").write_text("1e3 0.25 1e3\n")
    assert params.main(["divider", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err


# ground channel: rail weight 0.26 and GRAIL weight 0.5 with a 1.2 GHz track pole, a 23 ns
# divider, its own feedthrough, hold, kickback and buffer figures, apart from the rail channel's
GROUND = {"rail": 0.26, "grail": 0.5, "pole": 1.2e9, "tau": 23e-9, "rail_hold": 0.32, "grail_hold": 0.64,
          "from_mid": 0.0023, "from_well": 0.0011, "droop": 150.0, "slope": -0.02, "kick": 0.05}


def write_ground_runs(folder):
    frequency = np.logspace(3, 10, 351)
    save_pairs(folder / "ac_ground_track.txt", frequency, pole(frequency, GROUND["rail"], GROUND["pole"]),
               pole(frequency, 0.998, 3e7), pole(frequency, 1.0, 6e6))
    save_pairs(folder / "ac_ground_grail.txt", frequency, pole(frequency, GROUND["grail"], GROUND["pole"]))
    save_pairs(folder / "ac_ground_mid.txt", frequency, pole(frequency, 2500, 1 / (2 * math.pi * GROUND["tau"])))
    save_pairs(folder / "ac_ground_hold_rail.txt", frequency, pole(frequency, GROUND["rail_hold"], 1.8e10))
    save_pairs(folder / "ac_ground_hold_grail.txt", frequency, pole(frequency, GROUND["grail_hold"], 1.8e10))
    save_pairs(folder / "ac_ground_from_mid.txt", frequency, pole(frequency, GROUND["from_mid"], 1e9))
    save_pairs(folder / "ac_ground_from_well.txt", frequency, pole(frequency, GROUND["from_well"], 1e9))
    # the hold and holdstep runs of the rail channel's shape, with the ground channel's figures
    scratch = folder / "ground_scratch"
    scratch.mkdir()
    write_hold(scratch, GROUND["droop"], GROUND["slope"])
    write_holdstep(scratch, GROUND["kick"], GROUND["from_mid"], GROUND["from_well"])
    (scratch / "hold.txt").rename(folder / "hold_ground.txt")
    (scratch / "holdstep.txt").rename(folder / "holdstep_ground.txt")
    (scratch / "holdstep_paths.txt").rename(folder / "holdstep_ground_paths.txt")
    scratch.rmdir()


# the measure command reads the ground channel's runs too, so every folder of runs above gets them
write_rail_runs = write_runs


def write_runs(folder, *args, **kwargs):
    write_rail_runs(folder, *args, **kwargs)
    write_ground_runs(folder)


@pytest.fixture(scope="module")
def known_runs(tmp_path_factory):
    folder = tmp_path_factory.mktemp("runs")
    write_runs(folder)
    return folder


def test_ground_parameters_of_known_runs(tmp_path, capsys, known_runs):
    shutil.copytree(known_runs, tmp_path, dirs_exist_ok=True)
    assert params.main(["measure", str(tmp_path)]) == 0
    values = measured(capsys)
    at_50m = 1 / math.sqrt(1 + (50e6 / GROUND["pole"]) ** 2)
    assert values["ground_rail_dc"] == pytest.approx(GROUND["rail"], rel=1e-4)
    assert values["ground_rail_hf"] == pytest.approx(GROUND["rail"] * at_50m, rel=1e-4)
    assert values["ground_rail_hold"] == pytest.approx(GROUND["rail_hold"], rel=1e-4)
    assert values["ground_grail_dc"] == pytest.approx(GROUND["grail"], rel=1e-4)
    assert values["ground_grail_hf"] == pytest.approx(GROUND["grail"] * at_50m, rel=1e-4)
    assert values["ground_grail_hold"] == pytest.approx(GROUND["grail_hold"], rel=1e-4)
    assert values["ground_tau_divider_s"] == pytest.approx(GROUND["tau"], rel=0.01)
    assert values["ground_f_track_hz"] == pytest.approx(GROUND["pole"], rel=0.01)
    assert values["ground_f_well_hz"] == pytest.approx(6e6, rel=0.01)
    assert values["ground_feedthrough_mid"] == pytest.approx(GROUND["from_mid"], rel=1e-3)
    assert values["ground_feedthrough_well"] == pytest.approx(GROUND["from_well"], rel=1e-3)
    assert values["ground_buffer_gain"] == pytest.approx(0.998, rel=1e-4)
    assert values["ground_pedestal_v"] == pytest.approx(0.002, rel=0.05)
    assert values["ground_pedestal_at_v"] == pytest.approx(0.45, abs=1e-4)
    assert values["ground_pedestal_slope"] == pytest.approx(GROUND["slope"], rel=0.05)
    assert values["ground_droop_v_per_s"] == pytest.approx(GROUND["droop"], rel=0.01)
    assert values["ground_kickback"] == pytest.approx(GROUND["kick"], rel=0.01)
    # write_hold's OUT is 0.999 HOLD + 1 mV, read here against a gain of 0.998 at HOLD near 0.452 V
    assert values["ground_buffer_offset_v"] == pytest.approx(0.001 + 0.001 * 0.452, abs=2e-5)
    # the rail channel's values stay its own
    assert values["ratio_dc"] == pytest.approx(0.25, rel=1e-4)
    assert values["kickback"] == pytest.approx(0.03, rel=0.01)
    assert values["slew_v_per_s"] == pytest.approx(40e6, rel=1e-3)


@pytest.mark.parametrize("spoilt", ["ac_ground_track.txt", "ac_ground_grail.txt", "ac_ground_mid.txt",
                                    "ac_ground_hold_rail.txt", "ac_ground_hold_grail.txt", "ac_ground_from_mid.txt",
                                    "ac_ground_from_well.txt", "hold_ground.txt", "holdstep_ground.txt",
                                    "holdstep_ground_paths.txt"])
def test_a_garbled_or_missing_ground_run_fails(tmp_path, capsys, spoilt, cases, known_runs):
    shutil.copytree(known_runs, tmp_path, dirs_exist_ok=True)
    shutil.copy(cases / "garbled.txt", tmp_path / spoilt)
    assert params.main(["measure", str(tmp_path)]) == 1
    assert "error" in capsys.readouterr().err
    (tmp_path / spoilt).unlink()
    assert params.main(["measure", str(tmp_path)]) == 1
    assert not (tmp_path / "watrail_model.params").exists()
