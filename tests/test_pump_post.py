# Pump bench arithmetic

import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

import pump_post
from waves import MeasureError

POST = Path(__file__).resolve().parent.parent / "bench" / "pump_post.py"
FREF = 100e6
VDD = 1.8


def clock(time, delay, width=None):
    """Square wave with 50 ps linear edges, rising 50% point at delay + n / FREF."""
    period = 1 / FREF
    width = period / 2 if width is None else width
    phase = np.mod(time - delay + 25e-12, period)
    rise = np.clip(phase / 50e-12, 0, 1)
    fall = np.clip((phase - width) / 50e-12, 0, 1)
    return VDD * (rise - fall)


def write_case(path, errors, ripples, kvco=57.0, cycles=40):
    time = np.arange(0, cycles / FREF, 5e-12)
    columns = {"time": time}
    for index, (error, ripple) in enumerate(zip(errors, ripples), start=1):
        columns[f"ref{index}"] = clock(time, 1.025e-9)
        # feedback falls 80 ps early, so a falling-edge measurement gives a wrong answer
        columns[f"fb{index}"] = clock(time, 1.025e-9 + error, width=5e-9 - 80e-12 - error)
        columns[f"vc{index}"] = 0.9 + 2e-4 * time / time[-1] + ripple * np.cos(2 * math.pi * FREF * time + 0.3)
        columns[f"lead{index}"] = np.zeros_like(time)
    columns["kvco"] = np.full_like(time, kvco)
    columns["vdd"] = np.full_like(time, VDD)
    names = list(columns)
    data = np.column_stack([columns[name] for name in names])
    np.savetxt(path, data, header=" ".join(names), comments=" ", fmt="%.9e")
    return path


def write_balance(path, slopes=(8.8e-4, 8.6e-4, 7.9e-4), balances=(3e-12, -4e-12, -11e-12)):
    lines = [f"ea{index} = 4.9e-11" for index in (1, 2, 3)]
    lines += [f"slope{index} = {value:.6e}" for index, value in enumerate(slopes, start=1)]
    lines += [f"balance{index} = {value:.6e}" for index, value in enumerate(balances, start=1)]
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_spur(ripple, kvco=57e6):
    return 20 * math.log10(kvco * ripple / FREF / 2)


def test_known_phase_errors_and_signs(tmp_path):
    print("checking signed phase errors at the three lock points")
    path = write_case(tmp_path / "wave.txt", [12e-12, -25e-12, 5e-12], [1e-5, 1e-5, 1e-5])
    figures = pump_post.measure(path)
    assert figures["spe_lo_ps"] == pytest.approx(12, abs=0.2)
    assert figures["spe_mid_ps"] == pytest.approx(-25, abs=0.2)
    assert figures["spe_hi_ps"] == pytest.approx(5, abs=0.2)
    assert figures["spe_ps"] == pytest.approx(25, abs=0.2)


def both_orders(tmp_path, errors):
    """Figures of the three lock points as given and reversed."""
    first = pump_post.measure(write_case(tmp_path / "a.txt", errors, [1e-5] * 3))
    last = pump_post.measure(write_case(tmp_path / "b.txt", errors[::-1], [1e-5] * 3))
    return first, last


def test_worst_phase_error_in_either_order(tmp_path):
    print("checking the worst phase error with the large value first and last")
    for figures in both_orders(tmp_path, [-30e-12, 4e-12, 9e-12]):
        assert figures["spe_ps"] == pytest.approx(30, abs=0.2)


def test_known_window_spread(tmp_path):
    print("checking the spread of the signed errors across the window")
    figures = pump_post.measure(write_case(tmp_path / "wave.txt", [12e-12, -25e-12, 5e-12], [1e-5] * 3))
    assert figures["window_spread_ps"] == pytest.approx(37, abs=0.3)
    same = pump_post.measure(write_case(tmp_path / "same.txt", [-8e-12, -3e-12, -6e-12], [1e-5] * 3))
    assert same["window_spread_ps"] == pytest.approx(5, abs=0.3)


def test_window_spread_in_either_order(tmp_path):
    print("checking the spread with the extremes at either end of the window")
    for figures in both_orders(tmp_path, [-21e-12, 2e-12, 6e-12]):
        assert figures["window_spread_ps"] == pytest.approx(27, abs=0.3)
    assert pump_post.window_spread([3.0, -4.0, 1.0]) == pytest.approx(7.0)
    assert pump_post.window_spread([-4.0, 1.0, 3.0]) == pytest.approx(7.0)


def test_window_spread_missing_point_fails():
    print("checking the spread with a lock point missing or not a number")
    with pytest.raises(MeasureError):
        pump_post.window_spread([3.0, -4.0])
    with pytest.raises(MeasureError):
        pump_post.window_spread([3.0, float("nan"), 1.0])


def test_known_spur(tmp_path):
    print("checking the spur of a 1 mV ripple")
    figures = pump_post.measure(write_case(tmp_path / "wave.txt", [0, 0, 0], [1e-3, 1e-3, 1e-3]))
    assert figures["ripple_mid_uv"] == pytest.approx(1000, rel=0.02)
    assert figures["spur_mid_dbc"] == pytest.approx(expected_spur(1e-3), abs=0.2)
    assert figures["spur_mid_dbc"] == pytest.approx(-70.9, abs=0.2)


def test_worst_spur_in_either_order(tmp_path):
    print("checking the worst spur with the large ripple first and last")
    first = pump_post.measure(write_case(tmp_path / "a.txt", [0, 0, 0], [2e-5, 1e-6, 5e-6]))
    last = pump_post.measure(write_case(tmp_path / "b.txt", [0, 0, 0], [5e-6, 1e-6, 2e-5]))
    assert first["spur_dbc"] == pytest.approx(expected_spur(2e-5), abs=0.2)
    assert last["spur_dbc"] == pytest.approx(expected_spur(2e-5), abs=0.2)


def test_spur_follows_oscillator_gain(tmp_path):
    print("checking that the spur scales with Kvco")
    low = pump_post.measure(write_case(tmp_path / "a.txt", [0, 0, 0], [1e-5] * 3, kvco=28.5))
    high = pump_post.measure(write_case(tmp_path / "b.txt", [0, 0, 0], [1e-5] * 3, kvco=57.0))
    assert high["spur_dbc"] - low["spur_dbc"] == pytest.approx(20 * math.log10(2), abs=0.1)


def test_pre_run_balance_read(tmp_path):
    print("checking the pre-run's balance points and their signs")
    figures = pump_post.read_balance(write_balance(tmp_path / "balance.txt"))
    assert figures["start_lo_ps"] == pytest.approx(3.0)
    assert figures["start_mid_ps"] == pytest.approx(-4.0)
    assert figures["start_hi_ps"] == pytest.approx(-11.0)


def test_pre_run_bad_slope_fails(tmp_path):
    print("checking a pre-run whose charge does not follow the phase")
    for slopes in ((8.8e-4, -1e-5, 7.9e-4), (8.8e-4, 8.6e-4, 0.0)):
        with pytest.raises(MeasureError):
            pump_post.read_balance(write_balance(tmp_path / "balance.txt", slopes=slopes))


def test_pre_run_missing_or_garbled_fails(tmp_path):
    print("checking a missing, short and garbled pre-run file")
    with pytest.raises(MeasureError):
        pump_post.read_balance(tmp_path / "absent.txt")
    path = write_balance(tmp_path / "balance.txt")
    path.write_text(path.read_text().replace("balance3 = ", "balance3 = x"))
    with pytest.raises(MeasureError):
        pump_post.read_balance(path)
    path.write_text("slope1 = 1e-3\n")
    with pytest.raises(MeasureError):
        pump_post.read_balance(path)
    path.write_text("slope1 1e-3\n")
    with pytest.raises(MeasureError):
        pump_post.read_balance(path)


def test_script_prints_figures(tmp_path):
    print("checking the script end to end")
    wave = write_case(tmp_path / "wave.txt", [12e-12, -25e-12, 5e-12], [1e-5] * 3)
    balance = write_balance(tmp_path / "balance.txt")
    result = subprocess.run([sys.executable, str(POST), str(wave), str(balance)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "spe_ps = 25" in result.stdout
    assert "window_spread_ps = 37" in result.stdout
    assert "start_hi_ps = -11" in result.stdout


def test_missing_file_fails(tmp_path):
    print("checking a missing waveform file")
    with pytest.raises(MeasureError):
        pump_post.measure(tmp_path / "absent.txt")
    balance = write_balance(tmp_path / "balance.txt")
    result = subprocess.run([sys.executable, str(POST), str(tmp_path / "absent.txt"), str(balance)],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "spe_ps" not in result.stdout
    assert "window_spread_ps" not in result.stdout


def test_garbled_file_fails(tmp_path):
    print("checking a garbled waveform file")
    path = write_case(tmp_path / "wave.txt", [0, 0, 0], [1e-5] * 3)
    lines = path.read_text().splitlines()
    lines[50] = lines[50].replace("e", "x", 3)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        pump_post.measure(path)
    balance = write_balance(tmp_path / "balance.txt")
    result = subprocess.run([sys.executable, str(POST), str(path), str(balance)], capture_output=True, text=True)
    assert result.returncode != 0
    assert "spe_ps" not in result.stdout


def test_missing_column_fails(tmp_path):
    print("checking a waveform without the third lock point")
    path = tmp_path / "wave.txt"
    time = np.arange(0, 40 / FREF, 5e-12)
    data = np.column_stack([time, clock(time, 1e-9), clock(time, 1e-9)])
    np.savetxt(path, data, header="time ref1 fb1", comments=" ")
    with pytest.raises(MeasureError):
        pump_post.measure(path)


def test_unlocked_feedback_fails(tmp_path):
    print("checking a feedback clock with no edges")
    path = write_case(tmp_path / "wave.txt", [0, 0, 0], [1e-5] * 3)
    text = path.read_text().splitlines()
    header = text[0].split()
    column = header.index("fb2")
    rows = []
    for line in text[1:]:
        fields = line.split()
        fields[column] = "0.0"
        rows.append(" ".join(fields))
    path.write_text("\n".join([text[0]] + rows) + "\n")
    with pytest.raises(MeasureError):
        pump_post.measure(path)
