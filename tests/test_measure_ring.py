import numpy as np
import pytest

from solidquad import measure_clock, measure_ring
from solidquad.measure import MeasurementError


def test_amplitude_of_offset_sine():
    t = np.linspace(0, 10e-9, 20001)
    v = 2.3 + 0.12 * np.sin(2 * np.pi * 2.5e9 * t)
    assert measure_clock.amplitude(t, v, (2e-9, 8e-9)) == pytest.approx(0.12, rel=1e-3)
    # a larger swing outside the window is not seen
    v[t < 1e-9] += 1.0
    assert measure_clock.amplitude(t, v, (2e-9, 8e-9)) == pytest.approx(0.12, rel=1e-3)


def test_amplitude_fails_on_garbled_input():
    t = np.linspace(0, 10e-9, 101)
    v = np.sin(t * 1e9)
    with pytest.raises(MeasurementError):
        measure_clock.amplitude(t, v, (8e-9, 12e-9))
    with pytest.raises(MeasurementError):
        measure_clock.amplitude(t, np.full_like(t, np.nan), (1e-9, 9e-9))
    with pytest.raises(MeasurementError):
        measure_clock.amplitude(t, v[:50], (1e-9, 4e-9))


def test_smallest_ratio_in_either_order():
    assert measure_clock.smallest_ratio([0.2, 0.3], [0.25, 0.3]) == pytest.approx(0.8)
    assert measure_clock.smallest_ratio([0.3, 0.2], [0.3, 0.25]) == pytest.approx(0.8)
    # the ratio, not the smallest value, decides
    assert measure_clock.smallest_ratio([0.1, 0.2], [0.1, 0.4]) == pytest.approx(0.5)


def test_smallest_ratio_fails_on_bad_input():
    with pytest.raises(MeasurementError):
        measure_clock.smallest_ratio([], [])
    with pytest.raises(MeasurementError):
        measure_clock.smallest_ratio([0.2], [0.0])
    with pytest.raises(MeasurementError):
        measure_clock.smallest_ratio([0.2, np.nan], [0.3, 0.3])
    with pytest.raises(MeasurementError):
        measure_clock.smallest_ratio([0.2, 0.3], [0.3])


@pytest.mark.parametrize("sign", [1, -1])
def test_time_constant_of_exponential_step(sign):
    t = np.linspace(0, 5e-6, 50001)
    tau, step = 300e-9, 1e-6
    v = 1.0 + sign * 0.2 * np.where(t > step, 1 - np.exp(-(t - step) / tau), 0)
    assert measure_clock.step_time_constant(t, v, step) == pytest.approx(tau, rel=0.01)
    slower = 1.0 + sign * 0.2 * np.where(t > step, 1 - np.exp(-(t - step) / (2 * tau)), 0)
    assert measure_clock.step_time_constant(t, slower, step) == pytest.approx(2 * tau, rel=0.01)


def test_time_constant_fails_unsettled_flat_or_garbled():
    t = np.linspace(0, 2e-6, 2001)
    step = 0.5e-6
    with pytest.raises(MeasurementError):
        measure_clock.step_time_constant(t, 1 + 0.2 * np.where(t > step, 1 - np.exp(-(t - step) / 1e-6), 0), step)
    with pytest.raises(MeasurementError):
        measure_clock.step_time_constant(t, np.ones_like(t), step)
    with pytest.raises(MeasurementError):
        measure_clock.step_time_constant(t, np.full_like(t, np.nan), step)
    with pytest.raises(MeasurementError):
        measure_clock.step_time_constant(t, np.ones_like(t), 3e-6)


def test_range_margins_of_known_range():
    low, high = measure_ring.range_margins_pct(2.07, 2.97, 2.30, 2.70)
    assert low == pytest.approx(10.0)
    assert high == pytest.approx(10.0)
    # a range that misses either end gives a negative margin on that end only
    low, high = measure_ring.range_margins_pct(2.415, 2.835, 2.30, 2.70)
    assert low == pytest.approx(-5.0)
    assert high == pytest.approx(5.0)
    low, high = measure_ring.range_margins_pct(2.185, 2.565, 2.30, 2.70)
    assert low == pytest.approx(5.0)
    assert high == pytest.approx(-5.0)


def test_range_margins_fail_on_bad_input():
    with pytest.raises(MeasurementError):
        measure_ring.range_margins_pct(2.9, 2.1, 2.30, 2.70)
    with pytest.raises(MeasurementError):
        measure_ring.range_margins_pct(2.1, 2.9, 2.70, 2.30)
    with pytest.raises(MeasurementError):
        measure_ring.range_margins_pct(np.nan, 2.9, 2.30, 2.70)
    with pytest.raises(MeasurementError):
        measure_ring.range_margins_pct(0.0, 2.9, 2.30, 2.70)
    with pytest.raises(MeasurementError):
        measure_ring.range_margins_pct("garbled", 2.9, 2.30, 2.70)


def test_deviation_sign_and_size():
    assert measure_ring.deviation_pct(2.5075, 2.5) == pytest.approx(0.3)
    assert measure_ring.deviation_pct(2.5, 2.5075) == pytest.approx(-0.2991, abs=1e-4)
    with pytest.raises(MeasurementError):
        measure_ring.deviation_pct(2.5, np.inf)
    with pytest.raises(MeasurementError):
        measure_ring.deviation_pct(-2.5, 2.5)
