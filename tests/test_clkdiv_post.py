# Core clock duty measurement tests

import numpy as np
import pytest

from clkdiv_post import SETTLE_LIMIT, corrector_spread, measure
from waves import MeasureError


def steady(value):
    return lambda time: np.full_like(time, value)


def write_wave(path, core_duty, divider_duty, fb_hz=100e6, start=60e-9, stop=140e-9, bias=steady(0.86)):
    time = np.arange(start, stop, 2e-12)
    core_duty = core_duty(time) if callable(core_duty) else core_duty
    core = np.where(((time * 800e6) % 1.0) < core_duty, 1.8, 0.0)
    divider = np.where(((time * 800e6 + 0.3) % 1.0) < divider_duty, 1.8, 0.0)
    feedback = np.where(((time * fb_hz) % 1.0) < 0.5, 1.8, 0.0)
    supply = np.full_like(time, 1.8)
    with open(path, "w") as handle:
        handle.write(" time v(clk_core) v(clk800) v(fb) v(vdd) v(xbuf.vb)\n")
        for row in zip(time, core, divider, feedback, supply, bias(time)):
            handle.write(" ".join(f"{value:.7e}" for value in row) + "\n")


def ringing(amplitude):
    """Corrector bias ringing about 0.86 V with a 120 ns period, as at ss_hot."""
    return lambda time: 0.86 + amplitude * np.sin(2 * np.pi * (time - 40e-9) / 120e-9)


def test_known_duties_in_either_column(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.48, 0.54)
    core, divider, feedback = measure(str(path))
    assert core == pytest.approx(48.0, abs=0.2)
    assert divider == pytest.approx(54.0, abs=0.2)
    assert feedback == pytest.approx(100e6, rel=1e-3)


def test_swapped_duties_follow_their_columns(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.54, 0.48)
    core, divider, _ = measure(str(path))
    assert core == pytest.approx(54.0, abs=0.2)
    assert divider == pytest.approx(48.0, abs=0.2)


def test_window_is_the_last_40_ns(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), lambda time: np.where(time < 295e-9, 0.45, 0.52), 0.5, start=220e-9, stop=340e-9)
    core, _, _ = measure(str(path))
    assert core == pytest.approx(52.0, abs=0.2)


def test_run_ending_at_the_first_check_passes(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.49, 0.53, start=30e-9, stop=120.01e-9)
    core, divider, _ = measure(str(path))
    assert core == pytest.approx(49.0, abs=0.2)
    assert divider == pytest.approx(53.0, abs=0.2)


def test_wrong_feedback_frequency_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.5, 0.5, fb_hz=50e6)
    with pytest.raises(MeasureError):
        measure(str(path))


def test_short_run_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.5, 0.5, start=80e-9, stop=140e-9)
    with pytest.raises(MeasureError):
        measure(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(clk_core)\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(MeasureError):
        measure(str(path))


def test_missing_bias_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.5, 0.5)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(" ".join(line.split()[:-1]) for line in lines) + "\n")
    with pytest.raises(MeasureError):
        measure(str(path))


def test_garbled_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.5, 0.5)
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace("e-", "x-", 1)
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(MeasureError):
        measure(str(path))


def test_spread_of_a_ramp_either_way():
    time = np.linspace(0, 200e-9, 2001)
    rising = 0.86 + 1e4 * time
    falling = 0.86 - 1e4 * time
    assert corrector_spread(time, rising, 200e-9) == pytest.approx(0.6e-3, rel=1e-6)
    assert corrector_spread(time, falling, 200e-9) == pytest.approx(0.6e-3, rel=1e-6)
    assert corrector_spread(time, rising, 120e-9) == pytest.approx(0.6e-3, rel=1e-6)


def test_spread_takes_the_extremes_in_either_order():
    time = np.array([0.0, 20e-9, 40e-9, 60e-9])
    assert corrector_spread(time, np.array([0.860, 0.861, 0.8595, 0.860]), 60e-9) == pytest.approx(1.5e-3)
    assert corrector_spread(time, np.array([0.860, 0.8595, 0.861, 0.860]), 60e-9) == pytest.approx(1.5e-3)


def test_settled_bias_passes(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.5, 0.5, bias=ringing(0.05e-3))
    core, _, _ = measure(str(path))
    assert core == pytest.approx(50.0, abs=0.2)


@pytest.mark.parametrize("slope", [1e4, -1e4])
def test_drifting_bias_fails(tmp_path, slope):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.5, 0.5, bias=lambda time: 0.86 + slope * (time - 100e-9))
    assert abs(slope) * 60e-9 > SETTLE_LIMIT
    with pytest.raises(MeasureError):
        measure(str(path))


def test_ringing_bias_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.5, 0.5, bias=ringing(2e-3))
    with pytest.raises(MeasureError):
        measure(str(path))
