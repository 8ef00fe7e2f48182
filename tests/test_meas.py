import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import watrail_meas as meas  # noqa: E402

CASES = ROOT / "tests" / "cases"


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


def test_alias_half_amplitude_reads_minus_six_db(capsys):
    code, values, _ = run(capsys, "alias", CASES / "alias_half.txt", CASES / "alias_half.log")
    assert code == 0
    assert values["error_end_of_hold_db"] == pytest.approx(-6.0206, abs=0.01)
    assert values["error_db"] == pytest.approx(-6.0206 + 20 * math.log10(math.sin(0.1 * math.pi) / (0.1 * math.pi)), abs=0.02)
    assert values["reference_mv"] == pytest.approx(11.5, rel=1e-4)
    assert values["hold_coupling_pct"] == pytest.approx(2.0, abs=0.05)


def test_alias_fixed_gain(capsys):
    code, values, _ = run(capsys, "alias", CASES / "alias_half.txt", CASES / "alias_no_gain.log", "--gain", 0.115)
    assert code == 0
    assert values["error_end_of_hold_db"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("log", ["alias_no_gain.log", "alias_two_gains.log", "absent.log"])
def test_alias_fails_without_one_gain(capsys, log):
    code, _, err = run(capsys, "alias", CASES / "alias_half.txt", CASES / log)
    assert code == 1 and "error" in err


@pytest.mark.parametrize("data", ["garbled.txt", "absent.txt"])
def test_alias_fails_on_bad_waveform(capsys, data):
    code, _, err = run(capsys, "alias", CASES / data, CASES / "alias_half.log")
    assert code == 1 and "error" in err


@pytest.mark.parametrize("case", ["wakeup_big_first.txt", "wakeup_big_last.txt"])
def test_wakeup_takes_the_last_disturbance_in_either_order(capsys, case):
    code, values, _ = run(capsys, "wakeup", CASES / case, "--period", 1e-6)
    assert code == 0
    assert values["t_wake_us"] == pytest.approx(2.6, abs=0.003)
    assert values["en_to_ready_us"] == pytest.approx(3.2, abs=0.001)


def test_wakeup_band_matters(capsys):
    code, values, _ = run(capsys, "wakeup", CASES / "wakeup_big_first.txt", "--period", 1e-6, "--band", 4e-3)
    assert code == 0
    assert values["t_wake_us"] == pytest.approx(1.6, abs=0.003)


def test_wakeup_fails_on_garbled_input(capsys):
    code, _, err = run(capsys, "wakeup", CASES / "garbled.txt", "--period", 1e-6)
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
        assert meas.hold_coupling(time, hold, out, holds, 10e-9, 10e-9) == pytest.approx(slope, rel=1e-3)


def test_noise_drops_negative_terms(capsys):
    code, values, _ = run(capsys, "noise", CASES / "noise_terms.txt", "--temp", 27)
    assert code == 0
    assert values["noise_uv"] == pytest.approx(60.0, rel=1e-6)
    assert values["terms_left_out"] == 1
    assert values["ktc_uv"] == pytest.approx(64.36, abs=0.05)


def test_noise_fails_on_garbled_input(capsys):
    code, _, err = run(capsys, "noise", CASES / "garbled.txt")
    assert code == 1 and "error" in err
