# Waveform helper tests

import numpy as np
import pytest

from waves import MeasureError, crossings, duty_cycle, mean_frequency, read_wrdata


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
