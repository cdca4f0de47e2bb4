# Oscillator post-processing tests

import os
import subprocess
import sys

import numpy as np
import pytest

import osc_post
from waves import MeasureError

HERE = os.path.dirname(os.path.abspath(__file__))
SCRIPT = os.path.join(HERE, "..", "bench", "osc_post.py")


def write_run(path, frequency, band, vctrl, stop=5e-9, step=5.5e-12, start=2e-9):
    time = np.arange(start, stop, step)
    phase = 2 * np.pi * frequency * time + 0.3
    rows = np.column_stack([time, 0.65 + 0.45 * np.sin(phase), 0.65 - 0.45 * np.sin(phase),
                            np.full_like(time, vctrl), np.full_like(time, float(band))])
    with open(path, "w") as handle:
        handle.write(" time v(tp) v(tn) v(vctrl) v(bandid)\n")
        for row in rows:
            handle.write(" ".join(f"{value:.8e}" for value in row) + "\n")


def plan(band, vctrl, top=3.6e9, step=19e6, gain=55e6):
    """A linear band plan: band 0 fastest, frequency rising with vctrl."""
    return top - step * band + gain * (vctrl - 1.3)


def plan_points(**kwargs):
    return [(band, vctrl, plan(band, vctrl, **kwargs)) for band in range(40) for vctrl in (0.5, 1.3)]


def test_run_point_reads_band_vctrl_and_frequency(tmp_path):
    path = tmp_path / "osc_end_7.txt"
    write_run(path, 3.2e9, 7, 0.5)
    band, vctrl, frequency = osc_post.run_point(str(path))
    assert band == 7
    assert vctrl == pytest.approx(0.5)
    assert frequency == pytest.approx(3.2e9, rel=1e-4)


def test_run_point_tells_close_frequencies_apart(tmp_path):
    write_run(tmp_path / "a.txt", 3.20e9, 1, 0.5)
    write_run(tmp_path / "b.txt", 3.21e9, 1, 0.5)
    first = osc_post.run_point(str(tmp_path / "a.txt"))[2]
    second = osc_post.run_point(str(tmp_path / "b.txt"))[2]
    assert second - first == pytest.approx(10e6, rel=0.02)


def test_coverage_of_a_linear_plan():
    table = osc_post.band_table(plan_points())
    low, high = osc_post.coverage(table)
    assert high == pytest.approx(3.6e9)
    assert low == pytest.approx(3.6e9 - 39 * 19e6 - 0.8 * 55e6)


def test_coverage_takes_extremes_in_either_order():
    points = plan_points()
    points[0] = (0, 0.5, 2.0e9)
    points[-1] = (39, 1.3, 4.0e9)
    for ordered in (points, points[::-1]):
        low, high = osc_post.coverage(osc_post.band_table(ordered))
        assert low == pytest.approx(2.0e9)
        assert high == pytest.approx(4.0e9)


def test_overlap_of_a_linear_plan():
    table = osc_post.band_table(plan_points(step=22e6, gain=55e6))
    span = 0.8 * 55e6
    expected = 100 * (span - 22e6) / span
    assert osc_post.overlaps(table) == pytest.approx([expected] * 39)


def test_worst_overlap_is_found_whichever_band_is_narrower():
    for narrow in (10, 11):
        table = osc_post.band_table(plan_points())
        f_low, f_high = table[narrow]
        table[narrow] = (f_low + 10e6, f_high)
        worst = min(osc_post.overlaps(table))
        pair = np.argmin(osc_post.overlaps(table))
        assert pair in (narrow - 1, narrow)
        assert worst < 100 * (0.8 * 55e6 - 19e6) / (0.8 * 55e6)


def test_overlap_is_negative_for_a_gap():
    table = osc_post.band_table(plan_points(step=60e6))
    assert min(osc_post.overlaps(table)) < 0


def test_falling_band_is_an_error():
    points = [(band, vctrl, plan(band, vctrl, gain=-55e6)) for band in range(40) for vctrl in (0.5, 1.3)]
    with pytest.raises(MeasureError):
        osc_post.overlaps(osc_post.band_table(points))


def test_kvco_known_slope_and_scaling():
    def frequency(vctrl):
        return 3.2e9 + 50e6 * (vctrl - 0.9)

    voltages = [0.45, 0.55, 0.85, 0.95, 1.25, 1.35]
    points = [(20, vctrl, frequency(vctrl)) for vctrl in voltages]
    for ordered in (points, points[::-1]):
        (low, mid, high), band = osc_post.kvco_at_target(ordered)
        assert band == 20
        assert mid == pytest.approx(50e6, rel=1e-6)
        assert low == pytest.approx(50e6 * (3.2e9 / frequency(0.5)) ** 3, rel=1e-6)
        assert high == pytest.approx(50e6 * (3.2e9 / frequency(1.3)) ** 3, rel=1e-6)
        assert low > mid > high


def test_kvco_sign_follows_the_slope():
    voltages = [0.45, 0.55, 0.85, 0.95, 1.25, 1.35]
    points = [(20, vctrl, 3.2e9 - 40e6 * vctrl) for vctrl in voltages]
    gains, _ = osc_post.kvco_at_target(points)
    assert all(gain < 0 for gain in gains)


def test_kvco_needs_six_points_from_one_band():
    voltages = [0.45, 0.55, 0.85, 0.95, 1.25, 1.35]
    with pytest.raises(MeasureError):
        osc_post.kvco_at_target([(20, vctrl, 3.2e9) for vctrl in voltages[:5]])
    with pytest.raises(MeasureError):
        osc_post.kvco_at_target([(20 + (vctrl > 1), vctrl, 3.2e9) for vctrl in voltages])


def test_missing_band_is_an_error():
    points = [point for point in plan_points() if point[0] != 17]
    with pytest.raises(MeasureError):
        osc_post.band_table(points)


def test_garbled_run_is_an_error():
    with pytest.raises(MeasureError):
        osc_post.run_point(os.path.join(HERE, "cases", "osc_end_garbled.txt"))


def test_fractional_band_id_is_an_error(tmp_path):
    write_run(tmp_path / "odd.txt", 3.2e9, 7.5, 0.5)
    with pytest.raises(MeasureError):
        osc_post.run_point(str(tmp_path / "odd.txt"))


def test_script_fails_on_an_empty_run_folder(tmp_path):
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "=" not in result.stdout


def test_script_prints_every_figure(tmp_path):
    for band in range(40):
        for vctrl in (0.5, 1.3):
            write_run(tmp_path / f"osc_end_{band}_{vctrl}.txt", plan(band, vctrl), band, vctrl)
    for vctrl in (0.45, 0.55, 0.85, 0.95, 1.25, 1.35):
        write_run(tmp_path / f"osc_kvco_{vctrl}.txt", plan(21, vctrl), 21, vctrl)
    result = subprocess.run([sys.executable, SCRIPT], env={**os.environ, "SIGNOFF_DIR": str(tmp_path)},
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    figures = dict(line.split(" = ") for line in result.stdout.splitlines() if " = " in line)
    assert float(figures["f_high_ghz"]) == pytest.approx(3.6, abs=1e-3)
    assert float(figures["overlap_pct"]) == pytest.approx(100 * (44 - 19) / 44, abs=0.5)
    assert float(figures["kvco_mid_mhz_v"]) > 0
    assert (tmp_path / "osc_bands.txt").is_file()
