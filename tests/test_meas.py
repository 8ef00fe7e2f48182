import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import watrail_meas as meas  # noqa: E402



def run(capsys, *argv):
    code = meas.main([str(arg) for arg in argv])
    out = capsys.readouterr()
    values = dict(line.split(" = ") for line in out.out.splitlines())
    return code, {name: float(value) for name, value in values.items()}, out.err


def test_sine_fit_amplitude_phase_offset():
    time = np.linspace(0, 20e-6, 4001)
    value = 0.45 + 0.0123 * np.cos(2 * math.pi * 100e3 * time + 0.7)
    amplitude, phase, offset = meas.sine_fit(time, value, 100e3)
    assert amplitude == pytest.approx(0.0123, rel=1e-6)
    assert phase == pytest.approx(0.7, abs=1e-6)
    assert offset == pytest.approx(0.45, abs=1e-9)


def test_sine_fit_sign_is_seen():
    time = np.linspace(0, 10e-6, 2001)
    _, up, _ = meas.sine_fit(time, np.sin(2 * math.pi * 100e3 * time), 100e3)
    _, down, _ = meas.sine_fit(time, -np.sin(2 * math.pi * 100e3 * time), 100e3)
    assert up == pytest.approx(-math.pi / 2, abs=1e-6)
    assert down == pytest.approx(math.pi / 2, abs=1e-6)


def test_whole_periods_on_uneven_steps():
    rng = np.random.default_rng(3)
    time = np.sort(rng.uniform(0, 25e-6, 20000))
    value = 0.2 * np.sin(2 * math.pi * 100e3 * time)
    grid, resampled = meas.whole_periods(time, value, 100e3, 2e-6)
    assert round((grid[-1] - grid[0]) * 100e3) == 2
    assert meas.sine_fit(grid, resampled, 100e3)[0] == pytest.approx(0.2, rel=1e-3)


def test_whole_periods_needs_one_period():
    time = np.linspace(0, 5e-6, 100)
    with pytest.raises(meas.MeasureError):
        meas.whole_periods(time, time, 100e3, 0.0)


def test_alias_half_amplitude_reads_minus_six_db(capsys, cases):
    code, values, _ = run(capsys, "alias", cases / "alias_half.txt", cases / "alias_half.log")
    assert code == 0
    assert values["error_end_of_hold_db"] == pytest.approx(-6.0206, abs=0.01)
    assert values["error_start_of_hold_db"] == pytest.approx(-6.0206, abs=0.01)
    assert values["error_db"] == pytest.approx(-6.0206 + 20 * math.log10(math.sin(0.1 * math.pi) / (0.1 * math.pi)), abs=0.02)
    assert values["reference_mv"] == pytest.approx(11.5, rel=1e-4)
    assert values["hold_coupling_pct"] == pytest.approx(2.0, abs=0.05)


def test_alias_fixed_gain(capsys, cases):
    code, values, _ = run(capsys, "alias", cases / "alias_half.txt", cases / "alias_no_gain.log", "--gain", 0.115)
    assert code == 0
    assert values["error_end_of_hold_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("log", ["alias_no_gain.log", "alias_two_gains.log", "absent.log"])
def test_alias_fails_without_one_gain(capsys, log, cases):
    code, _, err = run(capsys, "alias", cases / "alias_half.txt", cases / log)
    assert code == 1 and "error" in err


@pytest.mark.parametrize("data", ["garbled.txt", "absent.txt"])
def test_alias_fails_on_bad_waveform(capsys, data, cases):
    code, _, err = run(capsys, "alias", cases / data, cases / "alias_half.log")
    assert code == 1 and "error" in err


@pytest.mark.parametrize("case", ["leak_up.txt", "leak_down.txt"])
def test_ground_leak_reads_either_sign(case, cases):
    assert meas.ground_leak(cases / case, 100e3, 0.05) == pytest.approx(0.015, rel=1e-3)


def test_alias_prints_the_ground_leak(capsys, cases):
    code, values, _ = run(capsys, "alias", cases / "alias_half.txt", cases / "alias_half.log", "--leak", cases / "leak_up.txt")
    assert code == 0
    assert values["ground_leak_pct"] == pytest.approx(1.5, abs=0.002)


@pytest.mark.parametrize("data", ["garbled.txt", "absent.txt", "alias_half.txt"])
def test_alias_fails_on_a_bad_leak_file(capsys, data, cases):
    code, _, err = run(capsys, "alias", cases / "alias_half.txt", cases / "alias_half.log", "--leak", cases / data)
    assert code == 1 and "error" in err


@pytest.mark.parametrize("case", ["wakeup_big_first.txt", "wakeup_big_last.txt"])
def test_wakeup_takes_the_last_disturbance_in_either_order(capsys, case, cases):
    code, values, _ = run(capsys, "wakeup", cases / case, "--period", 1e-6)
    assert code == 0
    assert values["t_wake_us"] == pytest.approx(2.6, abs=0.003)
    assert values["en_to_ready_us"] == pytest.approx(3.2, abs=0.001)


def test_wakeup_band_matters(capsys, cases):
    code, values, _ = run(capsys, "wakeup", cases / "wakeup_big_first.txt", "--period", 1e-6, "--band", 4e-3)
    assert code == 0
    assert values["t_wake_us"] == pytest.approx(1.6, abs=0.003)


@pytest.mark.parametrize("case, at", [("wakeup_big_first.txt", 450), ("wakeup_big_last.txt", 750)])
def test_wakeup_excess_takes_the_largest_in_either_order(capsys, case, at, cases):
    # decoys: 100 mV before ENA, 90 mV after READY, and 80 mV of VSSA ringing under HOLD
    code, values, _ = run(capsys, "wakeup", cases / case, "--period", 1e-6)
    assert code == 0
    assert values["out_excess_mv"] == pytest.approx(30.0, abs=0.05)
    assert values["out_excess_at_ns"] == pytest.approx(at, abs=1)


@pytest.mark.parametrize("case, at", [("wakeup_big_first.txt", 100), ("wakeup_big_last.txt", 250)])
def test_wakeup_vbp_undershoot_takes_the_deepest_in_either_order(capsys, case, at, cases):
    # the settled level is the mean over the last period, not its last value (1.80 V),
    # and the 1 V dip before ENA is not counted
    code, values, _ = run(capsys, "wakeup", cases / case, "--period", 1e-6)
    assert code == 0
    assert values["vbp_settled_v"] == pytest.approx(1.78, abs=0.0005)
    assert values["vbp_undershoot_v"] == pytest.approx(0.25, abs=0.001)
    assert values["vbp_lowest_at_ns"] == pytest.approx(at, abs=1)


@pytest.mark.parametrize("case, out_us, outg_us, out_mv, outg_mv", [
    ("wakeup_ground_late.txt", 1.6, 2.6, 30.0, 40.0), ("wakeup_rail_late.txt", 2.6, 1.6, 30.0, 20.0)])
def test_wakeup_takes_the_later_channel_in_either_order(capsys, case, out_us, outg_us, out_mv, outg_mv, cases):
    code, values, _ = run(capsys, "wakeup", cases / case, "--period", 1e-6, "--ground")
    assert code == 0
    assert values["t_wake_out_us"] == pytest.approx(out_us, abs=0.003)
    assert values["t_wake_outg_us"] == pytest.approx(outg_us, abs=0.003)
    assert values["t_wake_us"] == pytest.approx(2.6, abs=0.003)
    assert values["out_excess_mv"] == pytest.approx(out_mv, abs=0.05)
    assert values["outg_excess_mv"] == pytest.approx(outg_mv, abs=0.05)
    assert values["outg_excess_at_ns"] == pytest.approx(550, abs=1)


def test_wakeup_ground_needs_its_columns(capsys, cases):
    code, _, err = run(capsys, "wakeup", cases / "wakeup_big_first.txt", "--period", 1e-6, "--ground")
    assert code == 1 and "error" in err


def test_out_excess_may_be_negative():
    time = np.linspace(0, 1e-6, 1001)
    hold = np.full_like(time, 0.5)
    excess, _ = meas.out_excess(time, hold - 0.01, hold, np.zeros_like(time), 0.1e-6, 0.9e-6)
    assert excess == pytest.approx(-0.01)


@pytest.mark.parametrize("data", ["garbled.txt", "absent.txt", "wakeup_four_columns.txt", "wakeup_no_ena.txt"])
def test_wakeup_fails_on_bad_input(capsys, data, cases):
    code, _, err = run(capsys, "wakeup", cases / data, "--period", 1e-6)
    assert code == 1 and "error" in err


def test_hold_coupling_sign():
    time = np.linspace(0, 10e-6, 10001)
    holds = [(0.2e-6 + k * 1e-6, 1.1e-6 + k * 1e-6) for k in range(8)]
    out = np.zeros_like(time)
    for slope in (0.03, -0.03):
        hold = np.zeros_like(time)
        for index, (start, stop) in enumerate(holds):
            step = 0.01 * (index - 3.5)
            inside = (time >= start) & (time <= stop)
            hold[inside] = step + slope * step * np.clip((time[inside] - start - 20e-9) / 300e-9, 0, 1)
        first, last = meas.hold_ends(time, hold, holds, 10e-9, 10e-9)
        out_at_edge = np.interp([start for start, _ in holds], time, out)
        assert meas.hold_coupling(first, last, out_at_edge) == pytest.approx(slope, rel=1e-3)


def test_hold_ends_see_a_drift_through_a_rail_tone():
    time = np.linspace(0, 3e-6, 300001)
    holds = [(0.1e-6, 1.05e-6), (1.1e-6, 2.05e-6)]
    hold = 0.45 + 1e-3 * np.sin(2 * math.pi * 1e9 * time)
    for start, stop in holds:
        inside = (time >= start) & (time <= stop)
        hold[inside] += 0.4e-3 * (time[inside] - start) / (stop - start)
    first, last = meas.hold_ends(time, hold, holds, 10e-9, 1e-9)
    # window centres 15 ns after the start and 6 ns before the end of a 950 ns hold
    assert last - first == pytest.approx([0.4e-3 * 929 / 950] * 2, rel=0.005)


@pytest.mark.parametrize("order", [1, -1])
def test_hold_move_takes_the_largest_of_either_sign(order):
    first = np.zeros(4)
    moves = np.array([0.1e-3, -0.5e-3, 0.3e-3, 0.45e-3])[::order]
    move, worst = meas.hold_move(first, moves)
    assert move == pytest.approx(-0.5e-3)
    assert moves[worst] == pytest.approx(-0.5e-3)
    move, _ = meas.hold_move(first, -moves)
    assert move == pytest.approx(0.5e-3)


def test_hold_move_needs_a_hold():
    with pytest.raises(meas.MeasureError):
        meas.hold_move(np.array([]), np.array([]))


def test_noise_drops_negative_terms(capsys, cases):
    code, values, _ = run(capsys, "noise", cases / "noise_terms.txt", "--temp", 27)
    assert code == 0
    assert values["noise_uv"] == pytest.approx(60.0, rel=1e-6)
    assert values["terms_left_out"] == 1
    assert values["ktc_uv"] == pytest.approx(64.36, abs=0.05)


def test_noise_fails_on_garbled_input(capsys, cases):
    code, _, err = run(capsys, "noise", cases / "garbled.txt")
    assert code == 1 and "error" in err


def release_waves(ready_at, off_grid_error, extra_hold=None):
    # CKIN pulses of 50 ns every 1001 ns from 654 ns, release at 1725 ns, PHI 2.5 ns late
    # and cut for 20 ns at extra_hold,
    # OUT holding a 100 kHz sine sampled at each hold edge
    time = np.arange(0, 9e-6, 0.5e-9)
    period, released = 1 / 0.999e6, 1725e-9
    ckin = np.mod(time - 654e-9, period) < 50e-9
    ckrel = time >= released
    phi = ckin | ~ckrel
    if extra_hold is not None:
        phi = phi & ~((time >= extra_hold) & (time < extra_hold + 20e-9))
    phi = np.interp(time - 2.5e-9, time, phi.astype(float))
    sample = lambda at: 0.45 + 0.01 * np.cos(2 * math.pi * 100e3 * at + 0.3)
    edges = np.array(meas.falling_edges(time, phi, 0.5))
    out = np.full_like(time, 0.45)
    for edge in edges:
        on_grid = np.any(np.abs(np.mod(edge - 2.5e-9 - 704e-9, period)) < 1e-9)
        out[time >= edge] = sample(edge) + (0 if on_grid else off_grid_error)
    wave = {"out": out, "hold": out, "ckin": 1.8 * ckin, "ready": 1.8 * (time >= ready_at),
            "phi": 3.3 * phi, "ckrel": 1.8 * ckrel}
    return time, wave


def test_release_ready_after_the_first_on_grid_hold():
    time, wave = release_waves(2.8e-6, 5e-3)
    figures = meas.release_figures(time, wave, 100e3, 1e-9)
    assert figures["ready_hold_on_grid"] == 1
    assert figures["off_grid_holds_before_ready"] == 1
    assert figures["off_grid_holds_after_ready"] == 0
    assert figures["ready_sample_error_mv"] == pytest.approx(0, abs=0.01)
    assert figures["release_to_ready_us"] == pytest.approx(1.075, abs=1e-3)


@pytest.mark.parametrize("error", [5e-3, -2.5e-3])
def test_release_ready_over_the_off_grid_hold(error):
    time, wave = release_waves(1.8e-6, error)
    figures = meas.release_figures(time, wave, 100e3, 1e-9)
    assert figures["ready_hold_on_grid"] == 0
    assert figures["ready_sample_error_mv"] == pytest.approx(1e3 * error, abs=0.02)


def test_release_counts_an_off_grid_hold_after_ready():
    time, wave = release_waves(2.8e-6, 5e-3, extra_hold=3.67e-6)
    figures = meas.release_figures(time, wave, 100e3, 1e-9)
    assert figures["off_grid_holds_after_ready"] == 1
    assert figures["ready_hold_on_grid"] == 1


def test_release_needs_ready_after_the_release():
    time, wave = release_waves(1.0e-6, 5e-3)
    with pytest.raises(meas.MeasureError):
        meas.release_figures(time, wave, 100e3, 1e-9)


@pytest.mark.parametrize("data", ["garbled.txt", "absent.txt"])
def test_release_fails_on_bad_waveform(capsys, data, cases):
    code, _, err = run(capsys, "release", cases / data)
    assert code == 1 and "error" in err


def kick_waves(share, phi_lag=1.5e-9):
    # eight holds of 1 us; HOLD steps to a new level at each PHI fall and then moves by
    # share of HOLD less OUT, while OUT follows HOLD 20 ns later
    edges = (np.arange(8) * 1e-6)[:, None] + np.arange(0, 30e-9, 0.05e-9)[None, :]
    time = np.unique(np.concatenate([np.arange(0, 8e-6, 1e-9), edges.ravel()]))
    levels = 0.45 + 0.01 * np.array([0, 1, -1, 2, -2, 0.5, 1.5, -0.5])
    index = np.clip(np.floor((time - phi_lag) / 1e-6).astype(int), 0, 7)
    since = time - (index * 1e-6 + phi_lag)
    previous = levels[np.maximum(index - 1, 0)]
    step = levels[index] - previous
    hold = levels[index] + share * step * np.clip((since - 5e-9) / 100e-9, 0, 1)
    out = np.where(since < 20e-9, previous, hold)
    ckin = np.where(np.mod(time + 50e-9, 1e-6) < 50e-9, 1.8, 0.0)
    phi = np.where(np.mod(time + 50e-9 - phi_lag, 1e-6) < 50e-9, 3.3, 0.0)
    return time, {"out": out, "hold": hold, "ckin": ckin, "ready": np.full_like(time, 1.8), "phi": phi,
                  "held": hold, "output": out}


@pytest.mark.parametrize("share", [0.03, -0.02])
def test_kickback_reads_its_share_either_sign(share):
    time, wave = kick_waves(share)
    holds = [(k * 1e-6, (k + 1) * 1e-6 - 50e-9) for k in range(1, 7)]
    assert meas.kickback(time, wave, holds, 1e-9, 1e-9) == pytest.approx(share, rel=0.01)


def test_kickback_needs_the_phi_fall():
    time, wave = kick_waves(0.03)
    wave["phi"] = np.full_like(time, 3.3)
    with pytest.raises(meas.MeasureError):
        meas.kickback(time, wave, [(1e-6, 1.95e-6), (2e-6, 2.95e-6), (3e-6, 3.95e-6)], 1e-9, 1e-9)


def test_holdstep_reads_the_coupling_of_the_alias_case(capsys, cases):
    code, values, _ = run(capsys, "holdstep", cases / "alias_half.txt")
    assert code == 0
    assert values["hold_coupling_pct"] == pytest.approx(2.0, abs=0.05)


@pytest.mark.parametrize("data", ["garbled.txt", "absent.txt"])
def test_holdstep_fails_on_bad_waveform(capsys, cases, data):
    code, _, err = run(capsys, "holdstep", cases / data)
    assert code == 1 and "error" in err


def two_tone_run(path, ground, rail, ready_at=1.2e-6):
    # held samples from each CKIN fall of a 0.99975 MHz clock: the ground rail's alias at 300 kHz
    # of amplitude ground, and the rail's at 100 kHz of amplitude rail
    time = np.arange(0, 11.4e-6, 0.5e-9)
    period = 1 / 0.99975e6
    ckin = np.where(np.mod(time - 100e-9, period) < 50e-9, 1.8, 0.0)
    falls = 150e-9 + period * np.floor((time - 150e-9) / period)
    outg = 0.45 + ground * np.sin(2 * math.pi * 300e3 * falls + 1.1) + rail * np.sin(2 * math.pi * 100e3 * falls + 0.4)
    np.savetxt(path, np.column_stack([time, outg, time, ckin, time, np.where(time > ready_at, 1.8, 0.0)]), fmt="%.10e")


def ground_agreement(capsys, folder, *extra):
    return run(capsys, "agreement", folder / "model.txt", folder / "transistors.txt",
               "--ground", folder / "model_ground.txt", folder / "transistors_ground.txt", *extra)


@pytest.mark.parametrize("model, transistors", [(0.9, 1.0), (1.0, 0.9)])
def test_ground_agreement_in_either_order(tmp_path, capsys, model, transistors):
    # the rail's alias on OUTG is larger on the transistors' side, and must not be read
    two_tone_run(tmp_path / "model.txt", 0.0, 0.0125)
    two_tone_run(tmp_path / "transistors.txt", 0.0, 0.0125 * 0.5)
    two_tone_run(tmp_path / "model_ground.txt", 0.025 * model, 0.0125)
    two_tone_run(tmp_path / "transistors_ground.txt", 0.025 * transistors, 0.025)
    code, values, _ = ground_agreement(capsys, tmp_path)
    assert code == 0
    assert values["ground_error_db"] == pytest.approx(20 * math.log10(model / transistors), abs=2e-3)
    assert values["error_db"] == pytest.approx(20 * math.log10(2), abs=2e-3)
    # the staircase's fundamental at 300 kHz lies sinc(0.3) below the held samples
    staircase = math.sin(0.3 * math.pi) / (0.3 * math.pi)
    assert values["ground_model_mv"] == pytest.approx(25 * model * staircase, rel=5e-3)
    assert values["ground_transistors_mv"] == pytest.approx(25 * transistors * staircase, rel=5e-3)


def test_ground_agreement_is_left_out_without_its_records(tmp_path, capsys):
    two_tone_run(tmp_path / "model.txt", 0.0, 0.0125)
    two_tone_run(tmp_path / "transistors.txt", 0.0, 0.0125)
    code, values, _ = run(capsys, "agreement", tmp_path / "model.txt", tmp_path / "transistors.txt")
    assert code == 0
    assert "ground_error_db" not in values and values["error_db"] == pytest.approx(0, abs=1e-4)


@pytest.mark.parametrize("spoil", ["absent", "garbled", "asleep", "same_tone"])
def test_ground_agreement_fails_on_bad_input(tmp_path, capsys, cases, spoil):
    for name in ("model", "transistors", "model_ground", "transistors_ground"):
        two_tone_run(tmp_path / f"{name}.txt", 0.025, 0.0125)
    extra = []
    if spoil == "absent":
        (tmp_path / "transistors_ground.txt").unlink()
    elif spoil == "garbled":
        (tmp_path / "model_ground.txt").write_text((cases / "garbled.txt").read_text())
    elif spoil == "asleep":
        two_tone_run(tmp_path / "transistors_ground.txt", 0.025, 0.0125, ready_at=20e-6)
    else:
        extra = ["--ground-tone", "100e3"]
    code, _, err = ground_agreement(capsys, tmp_path, *extra)
    assert code == 1 and "error" in err
