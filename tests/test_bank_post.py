# Bank post-processing tests

import os
import subprocess
import sys

import numpy as np
import pytest

import bank_post
from waves import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "bench", "bank_post.py")
VDD = 1.8
STEP_S = 12.5e-12
F_HOLD = 3.44e9
HOLD_FALL, HOLD_RISE, STEP_ON, STOP = 40e-9, 80e-9, 85e-9, 385e-9


def ramp(time, start, length, begin, end):
    """A level that moves linearly from begin to end over length after start."""
    return begin + (end - begin) * np.clip((time - start) / length, 0.0, 1.0)


def tank_run(shift=4.5e6, band=18e6, kick_s=0.0, fall_s=100e-9):
    """Waveforms of a tank run whose bank has known shift, band step, phase kick and slew."""
    time = np.arange(0.0, STOP + STEP_S / 2, STEP_S)
    released = (time >= HOLD_FALL) & (time < HOLD_RISE)
    frequency = F_HOLD - shift * released
    frequency = frequency - band * ramp(time, STEP_ON + 20e-9, 60e-9, 0.0, 1.0)
    phase = 2 * np.pi * np.concatenate([[0.0], np.cumsum(frequency[:-1] * STEP_S)]) + 0.4
    phase = phase + 2 * np.pi * F_HOLD * kick_s * (time >= STEP_ON + 40e-9)
    hold = VDD * ((time < HOLD_FALL) | (time >= HOLD_RISE))
    step = VDD * (time >= STEP_ON)
    bias = ramp(time, STEP_ON, fall_s, VDD, 0.0)
    return {"time": time, "v(tp)": 0.65 + 0.48 * np.sin(phase), "v(tn)": 0.65 - 0.48 * np.sin(phase),
            "v(hold)": hold, "v(bank1)": step, "v(xvco.xu1.s)": bias, "v(xvco.xu2.s)": np.full_like(time, VDD)}


def write_run(path, data):
    names = list(bank_post.COLUMNS)
    with open(path, "w") as handle:
        handle.write(" " + " ".join(names) + "\n")
        for row in np.column_stack([data[name] for name in names]):
            handle.write(" ".join(f"{value:.12e}" for value in row) + "\n")


def test_crossings_of_a_sine():
    time = np.arange(0.0, 20e-9, STEP_S)
    value = np.sin(2 * np.pi * 3.2e9 * time - 1.0)
    expected = (1.0 + 2 * np.pi * np.arange(64)) / (2 * np.pi * 3.2e9)
    found = bank_post.fine_crossings(time, value)
    assert len(found) == len(expected)
    assert np.max(np.abs(found - expected)) < 0.5e-15


def test_hold_shift_in_bands():
    figures = bank_post.measure(tank_run(shift=4.5e6, band=18e6))
    assert figures["hold_shift_bands"] == pytest.approx(0.25, abs=0.003)
    assert figures["hold_shift_mhz"] == pytest.approx(4.5, abs=0.05)
    assert figures["band_step_mhz"] == pytest.approx(18.0, abs=0.05)


def test_hold_shift_keeps_its_sign_and_the_row_its_size():
    figures = bank_post.measure(tank_run(shift=-9e6, band=18e6))
    assert figures["hold_shift_mhz"] == pytest.approx(-9.0, abs=0.05)
    assert figures["hold_shift_bands"] == pytest.approx(0.5, abs=0.005)


def test_step_period_change():
    figures = bank_post.measure(tank_run(band=18e6))
    expected = (1 / (F_HOLD - 18e6) - 1 / F_HOLD) * 1e15
    assert figures["step_period_change_fs"] == pytest.approx(expected, rel=0.01)
    assert figures["step_period_change_fs"] > 0


def test_period_jump_sees_a_phase_kick_in_the_step_only():
    plain = bank_post.measure(tank_run())
    kicked = bank_post.measure(tank_run(kick_s=300e-15))
    assert plain["step_period_jump_fs"] < 20
    assert kicked["step_period_jump_fs"] == pytest.approx(300, abs=20)
    assert kicked["quiet_period_jump_fs"] < 5


def test_tank_settle_time():
    assert bank_post.measure(tank_run(fall_s=100e-9))["tank_settle_on_us"] == pytest.approx(0.09, abs=0.001)
    assert bank_post.measure(tank_run(fall_s=200e-9))["tank_settle_on_us"] == pytest.approx(0.18, abs=0.001)


def test_a_unit_that_raises_the_frequency_fails():
    with pytest.raises(MeasureError):
        bank_post.measure(tank_run(band=-18e6))


def test_a_unit_that_settles_inside_the_last_window_fails():
    with pytest.raises(MeasureError):
        bank_post.measure(tank_run(fall_s=310e-9))


def test_a_unit_that_never_settles_fails():
    with pytest.raises(MeasureError):
        bank_post.measure(tank_run(fall_s=2e-6))


def test_missing_column_fails():
    data = tank_run()
    del data["v(hold)"]
    with pytest.raises(MeasureError):
        bank_post.measure(data)


def test_script_prints_figures(tmp_path):
    write_run(tmp_path / "bank_tank.txt", tank_run())
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "hold_shift_bands = 0.25" in result.stdout


def test_script_fails_on_a_garbled_run(tmp_path):
    source = os.path.join(HERE, "cases", "bank_tank_garbled.txt")
    with open(source) as handle, open(tmp_path / "bank_tank.txt", "w") as copy:
        copy.write(handle.read())
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_script_fails_without_a_run(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
