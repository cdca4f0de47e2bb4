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
from test_pll_ctrl import TARGET_HZ, code_frequency, rail_scales, search_span  # noqa: E402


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
