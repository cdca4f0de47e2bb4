# Lock-point search tests

import math

import pytest

import loop
from waves import MeasureError


class Corner:
    vdd = 1.8
    workdir = "unused"

    def __init__(self, name="tt"):
        self.name = name


def bank(crossing, kvco=50e6):
    """Oscillator whose 1/f^2 is linear in band code and reaches the target at the fractional band crossing."""
    unit = 0.002 * loop.TARGET_HZ ** -2

    def frequency(band, vctrl):
        inverse_square = loop.TARGET_HZ ** -2 + unit * (band - crossing)
        return inverse_square ** -0.5 + kvco * (vctrl - Corner.vdd / 2)
    return frequency


@pytest.fixture
def runs(monkeypatch):
    measured = []

    def use(frequency):
        def oscillator_frequencies(corner, points):
            measured.append(list(points))
            return [frequency(band, vctrl) for band, vctrl in points]
        monkeypatch.setattr(loop, "oscillator_frequencies", oscillator_frequencies)
        return measured
    return use


def test_pair_bracketing_the_target_is_kept():
    frequency = bank(15.6)
    assert loop.next_band(15, frequency(15, 0.9), frequency(16, 0.9)) is None


def test_pair_below_the_target_jumps_down_to_the_bracket():
    frequency = bank(7.3)
    assert loop.next_band(15, frequency(15, 0.9), frequency(16, 0.9)) == 7


def test_pair_above_the_target_jumps_up_to_the_bracket():
    frequency = bank(27.8)
    assert loop.next_band(15, frequency(15, 0.9), frequency(16, 0.9)) == 27


def test_crossing_band_is_exact_for_an_even_bank():
    frequency = bank(21.37)
    assert loop.crossing_band(3, frequency(3, 0.9), frequency(4, 0.9)) == pytest.approx(21.37, abs=1e-6)


def test_target_above_the_bank_stops_at_band_zero():
    frequency = bank(-4.0)
    assert loop.next_band(0, frequency(0, 0.9), frequency(1, 0.9)) is None


def test_frequency_rising_with_band_fails():
    with pytest.raises(MeasureError):
        loop.next_band(15, 3.1e9, 3.3e9)


@pytest.mark.parametrize("crossing, band", [(15.6, 16), (15.3, 15), (4.8, 5), (33.2, 33)])
def test_lock_point_matches_the_nearest_band(runs, crossing, band):
    measured = runs(bank(crossing))
    found, kvco, vctrl = loop.lock_point(Corner())
    assert found == band
    assert kvco == pytest.approx(50e6, rel=1e-9)
    at_vmid = bank(crossing)(band, 0.9)
    assert vctrl == pytest.approx(0.9 + (loop.TARGET_HZ - at_vmid) / 50e6, abs=1e-9)
    print(f"crossing {crossing}: {sum(len(points) for points in measured)} oscillator runs")
    assert len(measured) <= 3


def test_lock_point_at_the_first_pair_takes_four_runs(runs):
    measured = runs(bank(15.6))
    loop.lock_point(Corner())
    assert [len(points) for points in measured] == [2, 2]
    assert measured[0] == [(15, 0.9), (16, 0.9)]


@pytest.mark.parametrize("name, first", [("tt", 15), ("ss_hot", 7), ("ff_cold", 24)])
def test_each_corner_starts_from_its_own_pair(runs, name, first):
    measured = runs(bank(first + 0.5))
    found, _, _ = loop.lock_point(Corner(name))
    assert measured[0] == [(first, 0.9), (first + 1, 0.9)]
    assert len(measured) == 2
    assert found in (first, first + 1)


def test_unknown_corner_starts_from_the_typical_pair(runs):
    measured = runs(bank(15.6))
    loop.lock_point(Corner("nocorner"))
    assert measured[0] == [(loop.FIRST_BANDS["tt"], 0.9), (loop.FIRST_BANDS["tt"] + 1, 0.9)]


def test_estimate_that_returns_to_a_measured_pair_steps_by_one(runs, monkeypatch):
    measured = runs(bank(17.5))
    estimates = iter([20, 15])
    real = loop.next_band
    monkeypatch.setattr(loop, "next_band", lambda band, upper, lower: next(estimates, None) or real(band, upper, lower))
    found, _, _ = loop.lock_point(Corner())
    assert [points[0][0] for points in measured[:-1]] == [15, 20, 19, 17]
    assert found == 18


def test_search_that_never_brackets_fails(runs, monkeypatch):
    runs(bank(17.5))
    bands = iter(range(20, 40, 2))
    monkeypatch.setattr(loop, "next_band", lambda band, upper, lower: next(bands))
    with pytest.raises(MeasureError):
        loop.lock_point(Corner())


def test_lock_point_with_a_flat_oscillator_fails(runs):
    runs(lambda band, vctrl: 3.1e9)
    with pytest.raises(MeasureError):
        loop.lock_point(Corner())


def test_bank_model_reaches_the_target_at_its_crossing():
    assert bank(12.5)(12.5, 0.9) == pytest.approx(loop.TARGET_HZ, rel=1e-12)
    assert math.isclose(bank(12.5)(12.5, 1.0) - bank(12.5)(12.5, 0.8), 10e6, rel_tol=1e-9)
