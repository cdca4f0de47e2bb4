# Waveform helper tests

import numpy as np
import pytest

from waves import MeasureError, crossings, duty_cycle, mean_frequency, read_wrdata, transition_time


def square(frequency, duty, stop, step=1e-12, delay=0.0):
    time = np.arange(0.0, stop, step)
    phase = ((time - delay) * frequency) % 1.0
    return time, np.where(phase < duty, 1.0, 0.0)


def test_crossing_interpolates_a_ramp():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 1.0, 2.0])
    assert crossings(time, value, 0.25, "rise") == pytest.approx([0.25])
    assert len(crossings(time, value, 0.25, "fall")) == 0


def test_crossing_sees_the_falling_edge_only_as_fall():
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([2.0, 1.0, 0.0])
    assert crossings(time, value, 1.5, "fall") == pytest.approx([0.5])
    assert len(crossings(time, value, 1.5, "rise")) == 0


def test_frequency_of_a_sine():
    time = np.linspace(0, 10e-9, 20001)
    value = np.sin(2 * np.pi * 3.2e9 * time)
    assert mean_frequency(time, value, 0.0) == pytest.approx(3.2e9, rel=1e-4)


def test_duty_of_a_forty_percent_square():
    time, value = square(800e6, 0.40, 20e-9, delay=0.3e-9)
    assert duty_cycle(time, value, 0.5) == pytest.approx(40.0, abs=0.1)


def test_duty_of_a_sixty_percent_square():
    time, value = square(800e6, 0.60, 20e-9, delay=0.3e-9)
    assert duty_cycle(time, value, 0.5) == pytest.approx(60.0, abs=0.1)


def test_too_few_edges_fail():
    time = np.linspace(0, 1e-9, 100)
    with pytest.raises(MeasureError):
        mean_frequency(time, np.sin(2 * np.pi * 1e9 * time), 0.0)


def test_reads_a_written_file(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9 2.0\n")
    data = read_wrdata(str(path))
    assert data["v(a)"] == pytest.approx([1.0, 2.0])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        read_wrdata(str(tmp_path / "none.txt"))


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9 nonsense\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(path))


def test_short_row_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" time v(a)\n 0.0 1.0\n 1e-9\n")
    with pytest.raises(MeasureError):
        read_wrdata(str(path))


def trapezoid(rise, fall, stop=40e-9, step=1e-12):
    """10 ns period, high from 2 ns, with linear edges of the given 0 to 100% times."""
    time = np.arange(0.0, stop, step)
    phase = time % 10e-9
    up = np.clip((phase - 2e-9) / rise, 0.0, 1.0)
    down = np.clip((phase - 7e-9) / fall, 0.0, 1.0)
    return time, up - down


def test_transition_time_of_a_slow_rise():
    time, value = trapezoid(100e-12, 20e-12)
    assert transition_time(time, value, 0.2, 0.8, "rise") == pytest.approx(60e-12, abs=2e-12)


def test_transition_time_does_not_swap_edges():
    time, value = trapezoid(100e-12, 20e-12)
    assert transition_time(time, value, 0.2, 0.8, "fall") == pytest.approx(12e-12, abs=2e-12)


def test_transition_time_skips_edges_before_start():
    time, value = trapezoid(100e-12, 20e-12)
    slow = np.where(time < 10e-9, np.clip((time - 2e-9) / 400e-12, 0, 1), value)
    assert transition_time(time, slow, 0.2, 0.8, "rise", start=10e-9) == pytest.approx(60e-12, abs=2e-12)


def test_transition_time_without_edges_fails():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasureError):
        transition_time(time, np.zeros_like(time), 0.2, 0.8)
