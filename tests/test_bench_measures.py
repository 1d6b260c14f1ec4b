"""Figures computed inside the block benches"""

import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import bias_start  # noqa: E402
import calsw_clamp  # noqa: E402
import pump_dc  # noqa: E402
import vco  # noqa: E402


def test_selectable_bands_with_neighbours():
    print("selectable bands: nearest to each target and both neighbours")
    # 0.2 GHz a band from 2.4 GHz, so 3.0 GHz is band 3 and 5.0 GHz band 13
    vmid = [2.4 + 0.2 * band for band in range(32)]
    bands = vco.selectable(vmid)
    assert bands[0] == 2 and bands[-1] == 14
    assert 3 in bands and 13 in bands
    assert 1 not in bands and 15 not in bands


def test_selectable_bands_at_the_ends():
    print("selectable bands stop at band 0 and band 31")
    assert vco.selectable([3.0 + 0.01 * band for band in range(32)])[0] == 0
    assert vco.selectable([1.0 + 0.1 * band for band in range(32)])[-1] == 31


def test_coverage_continuous_and_with_a_gap():
    print("coverage runs over overlapping bands and stops at a gap")
    low = [2.0, 2.5, 3.0, 4.5]
    high = [2.8, 3.3, 3.8, 5.5]
    assert vco.coverage([0, 1, 2], low, high) == (2.0, 3.8)
    assert vco.coverage([0, 1, 2, 3], low, high) == (2.0, 3.8)


def test_monotone_curve_through_points():
    print("monotone curve passes its points and rises between them")
    xs = [0.0, 1.0, 2.0, 3.0]
    ys = [0.0, 0.5, 2.0, 2.1]
    curve = vco.monotone_curve(xs, ys)
    for x, y in zip(xs, ys):
        assert curve(x) == pytest.approx(y, abs=1e-12)
    samples = [curve(x / 100) for x in range(301)]
    assert all(later >= earlier - 1e-12 for earlier, later in zip(samples, samples[1:]))
    with pytest.raises(Exception):
        curve(3.5)


def test_pump_mismatch_both_orders():
    print("pump mismatch is the same with up and down swapped")
    assert pump_dc.mismatch_pct(36.0, 34.0) == pytest.approx(100 * 2 / 35)
    assert pump_dc.mismatch_pct(34.0, 36.0) == pytest.approx(100 * 2 / 35)


def test_pump_window_edges():
    print("pump window is the run of points under the limit around the middle")
    points = [(0.1, 9.0), (0.2, 4.0), (0.3, 1.0), (0.4, 2.0), (0.5, 6.0)]
    assert pump_dc.window_edges(points, 5.0) == (0.2, 0.4)
    assert pump_dc.window_edges([(0.1, 1.0), (0.2, 7.0), (0.3, 1.0)], 5.0) is None


def test_bias_settling_time():
    print("bias settling: last time outside 1 % of the final value")
    times = [index * 1e-9 for index in range(200)]
    values = [20e-6 * (1 - math.exp(-time / 10e-9)) for time in times]
    settled = bias_start.settling_time(times, values, 20e-6)
    assert settled == pytest.approx(45e-9, abs=1.5e-9)
    assert bias_start.settling_time(times, values[:-1] + [25e-6], 20e-6) is None


def test_clamp_settle_after():
    print("clamp settling counts from the start time")
    times = [index * 1e-9 for index in range(100)]
    error = [0.13 * math.exp(-time / 2e-9) for time in times]
    settled = calsw_clamp.settle_after(times, error, 10e-9)
    assert settled == pytest.approx(0.0, abs=1e-12)
    settled = calsw_clamp.settle_after(times, error, 0.0)
    assert settled == pytest.approx(9e-9, abs=1e-12)


def test_bias_value_at_a_time():
    print("value at the first sample at or after the time, and a record that ends early fails")
    times = [0.0, 1e-9, 2e-9, 3e-9]
    values = [0.0, 1.0, 2.0, 3.0]
    assert bias_start.value_at(times, values, 1.5e-9) == 2.0
    assert bias_start.value_at(times, values, 2e-9) == 2.0
    with pytest.raises(Exception):
        bias_start.value_at(times, values, 4e-9)


def test_bias_settling_rejects_bad_input():
    print("unequal lengths and a zero final value fail")
    with pytest.raises(ValueError):
        bias_start.settling_time([0.0, 1.0], [1.0], 1.0)
    with pytest.raises(ValueError):
        bias_start.settling_time([0.0, 1.0], [1.0, 1.0], 0.0)
