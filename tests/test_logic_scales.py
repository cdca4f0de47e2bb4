# Band plan scales of the logic bench

import copy
import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path[:0] = [ROOT, os.path.join(ROOT, "tb"), HERE]

from closed_loop import BenchError  # noqa: E402
from model_cases import simple_params  # noqa: E402
from test_pll_ctrl import (TARGET_HZ, answer_scale, code_frequency, nearest_band, rail_scales,  # noqa: E402
                           search_span, tie_pairs, tie_points)


def shifted(params, factor):
    """A plant whose every frequency is factor times that of params."""
    moved = copy.deepcopy(params)
    oscillator = moved["oscillator"]
    oscillator["band0_s2"] = [[value / factor ** 2 for value in row] for row in oscillator["band0_s2"]]
    oscillator["unit_s2"] = [value / factor ** 2 for value in oscillator["unit_s2"]]
    return moved


def test_rail_scales_put_the_end_codes_at_their_lock_voltages():
    print("code 0 scaled by the slow rail scale and code 39 by the fast one give 3.2 GHz at 0.81 and 0.199 of vdd")
    params = simple_params()
    slow, fast = rail_scales(params, 27.0)
    assert slow * code_frequency(params, 0, 0.81 * 1.8, 27.0) == pytest.approx(TARGET_HZ, rel=1e-4)
    assert fast * code_frequency(params, 39, 0.199 * 1.8, 27.0) == pytest.approx(TARGET_HZ, rel=1e-4)
    assert slow < 1 < fast
    # a plant 5% faster needs scales 5% smaller, not larger
    faster = rail_scales(shifted(params, 1.05), 27.0)
    assert faster[0] == pytest.approx(slow / 1.05, abs=2e-4) and faster[1] == pytest.approx(fast / 1.05, abs=2e-4)


def test_search_span_follows_the_bank():
    print("the search span is 0.93 to 1.07 where the bank covers it, and shrinks to what codes 1 to 38 reach")
    params = simple_params()
    assert search_span(params, 27.0) == (0.93, 1.07)
    fast = shifted(params, 1.06)
    low, high = search_span(fast, 27.0)
    assert low == 0.93
    assert high == pytest.approx(TARGET_HZ / code_frequency(fast, 38, 0.9, 27.0), rel=1e-9) and high < 1.07
    slow = shifted(params, 0.94)
    low, high = search_span(slow, 27.0)
    assert low == pytest.approx(TARGET_HZ / code_frequency(slow, 1, 0.9, 27.0), rel=1e-9) and low > 0.93
    assert high == 1.07


def test_search_span_fails_when_no_scale_reaches_the_target():
    print("a bank that no scale within 0.93 to 1.07 brings to 3.2 GHz fails")
    with pytest.raises(BenchError):
        search_span(shifted(simple_params(), 1.4), 27.0)


def test_tie_points_sit_half_the_width_outside_the_measured_trips():
    print("asymmetric vc_mid trips at 0.8902 and 0.8996 V put the tie points at 0.9043 and 0.8855 V")
    params = simple_params()
    params["monitor"].update({"hysteresis_v": 0.0102, "trips_v": {
        "vc_lo": [0.495, 0.505], "vc_mid": [0.8902, 0.8996], "vc_hi": [1.295, 1.305]}})
    above, below = tie_points(params)
    assert above == pytest.approx(0.8996 + 0.0047, abs=1e-9)
    assert below == pytest.approx(0.8902 - 0.0047, abs=1e-9)
    for band, high, low in tie_pairs(params, 27.0, 5):
        assert high * code_frequency(params, band, above, 27.0) == pytest.approx(TARGET_HZ, rel=1e-12)
        assert low * code_frequency(params, band, below, 27.0) == pytest.approx(TARGET_HZ, rel=1e-12)


def test_tie_points_without_measured_trips_are_centred():
    print("a monitor without trips_v puts the tie points at vc_mid plus and minus its own hysteresis")
    params = simple_params()
    assert tie_points(params) == pytest.approx((0.91, 0.89), abs=1e-12)
    params["monitor"]["vc_mid_hysteresis_v"] = 0.006
    assert tie_points(params) == pytest.approx((0.906, 0.894), abs=1e-12)
    params["monitor"]["vc_mid_hysteresis_v"] = 0.0
    with pytest.raises(BenchError):
        tie_points(params)


@pytest.mark.parametrize("code", [0, 1, 20, 38, 39])
def test_answer_scale_puts_the_target_a_quarter_step_below_the_code(code):
    print(f"code {code} reads fast at vc_mid by a quarter of a band step and is the nearest band")
    params = simple_params()
    scale = answer_scale(params, code, 27.0)
    lower = min(code, 38)
    step = code_frequency(params, lower, 0.9, 27.0) - code_frequency(params, lower + 1, 0.9, 27.0)
    assert scale * code_frequency(params, code, 0.9, 27.0) - TARGET_HZ == pytest.approx(scale * step / 4, rel=1e-9)
    assert nearest_band(params, scale, 27.0) == code
