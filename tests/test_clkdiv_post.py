# Core clock duty measurement tests

import numpy as np
import pytest

from clkdiv_post import measure
from waves import MeasureError


def write_wave(path, core_duty, divider_duty, fb_hz=100e6, stop=560e-9):
    time = np.arange(480e-9, stop, 2e-12)
    core = np.where(((time * 800e6) % 1.0) < core_duty, 1.8, 0.0)
    divider = np.where(((time * 800e6 + 0.3) % 1.0) < divider_duty, 1.8, 0.0)
    feedback = np.where(((time * fb_hz) % 1.0) < 0.5, 1.8, 0.0)
    with open(path, "w") as handle:
        handle.write(" time v(clk_core) v(clk800) v(fb) v(vdd)\n")
        for row in zip(time, core, divider, feedback):
            handle.write(" ".join(f"{value:.6e}" for value in row) + " 1.8\n")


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


def test_wrong_feedback_frequency_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.5, 0.5, fb_hz=50e6)
    with pytest.raises(MeasureError):
        measure(str(path))


def test_short_run_fails(tmp_path):
    path = tmp_path / "wave.txt"
    write_wave(str(path), 0.5, 0.5, stop=530e-9)
    with pytest.raises(MeasureError):
        measure(str(path))


def test_missing_column_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(clk_core)\n 0 0\n 1e-9 1.8\n")
    with pytest.raises(MeasureError):
        measure(str(path))
