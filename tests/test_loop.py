# Loop bench fit tests

import numpy as np
import pytest

import loop
from loop import edge_steepness
from waves import MeasureError, transition_time


def fitted_edge(rise_time):
    time = np.arange(0.0, 30e-9, 0.5e-12)
    k = edge_steepness(rise_time, 100e6)
    return time, 0.5 * (1 + np.tanh(k * np.sin(2 * np.pi * 100e6 * time)))


def test_fitted_edge_rises_in_70_ps():
    time, value = fitted_edge(70e-12)
    assert transition_time(time, value, 0.2, 0.8, "rise") == pytest.approx(70e-12, rel=0.02)


def test_fitted_edge_rises_in_35_ps():
    time, value = fitted_edge(35e-12)
    assert transition_time(time, value, 0.2, 0.8, "rise") == pytest.approx(35e-12, rel=0.02)


def test_zero_rise_time_fails():
    with pytest.raises(MeasureError):
        edge_steepness(0.0, 100e6)


def test_log_errors_drops_cosh_overflow_before_the_operating_point():
    log = "Error: -718.256 out of range for cosh\nNote: Starting dynamic gmin stepping\nInitial Transient Solution\nok"
    assert loop.log_errors(log) == []


def test_log_errors_keeps_cosh_overflow_after_the_operating_point():
    log = "Initial Transient Solution\nError: -718.256 out of range for cosh\n"
    assert loop.log_errors(log) == ["Error: -718.256 out of range for cosh"]


def test_log_errors_keeps_cosh_overflow_when_no_solution_is_reached():
    log = "Error: -718.256 out of range for cosh\nNote: Starting dynamic gmin stepping\n"
    assert loop.log_errors(log) == ["Error: -718.256 out of range for cosh"]


def test_log_errors_keeps_every_other_error():
    log = "Error: unknown subckt\nInitial Transient Solution\nTimestep too small\n"
    assert loop.log_errors(log) == ["Error: unknown subckt", "Timestep too small"]
