import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import ring  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402

F = 2.5e9


def growing(release, tau, t_stop=12e-9, step=2e-12, amplitude=0.3):
    """A still wave until release, then a sine whose envelope rises as 1 - exp(-t / tau)."""
    t = np.arange(0, t_stop, step)
    after = np.clip(t - release, 0, None)
    envelope = amplitude * (1 - np.exp(-after / tau))
    return t, envelope * np.sin(2 * np.pi * F * after + 0.3)


def test_start_time_follows_the_envelope():
    # 0.9 of full swing at tau ln 10, within half a period
    for tau in (0.5e-9, 1e-9):
        t, v = growing(3e-9, tau)
        started = ring.start_time(t, v, 3e-9, (10e-9, 11.9e-9))
        assert started == pytest.approx(tau * np.log(10), abs=0.5 / F)


def test_start_time_counts_from_release():
    t, v = growing(2e-9, 0.5e-9)
    early = ring.start_time(t, v, 2e-9, (10e-9, 11.9e-9))
    t, v = growing(4e-9, 0.5e-9)
    late = ring.start_time(t, v, 4e-9, (10e-9, 11.9e-9))
    assert late == pytest.approx(early, abs=0.1 / F)


def test_start_time_fails_without_steady_swing():
    t = np.arange(0, 12e-9, 2e-12)
    v = 1e-3 * t / t[-1]
    with pytest.raises(MeasurementError):
        ring.start_time(t, v, 3e-9, (10e-9, 11.9e-9))
    t, v = growing(3e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        ring.start_time(t, v, 11e-9, (10e-9, 11.9e-9))
    v[100] = np.nan
    with pytest.raises(MeasurementError):
        ring.start_time(t, v, 3e-9, (10e-9, 11.9e-9))


def test_stop_swing_takes_the_largest_stage_in_either_order():
    t = np.linspace(0, 4e-9, 4001)
    small = 0.002 * np.sin(2 * np.pi * F * t)
    large = 0.010 * np.sin(2 * np.pi * F * t) + 0.15
    assert ring.stop_swing(t, [small, large], (1e-9, 3e-9)) == pytest.approx(0.020, rel=0.15)
    assert ring.stop_swing(t, [large, small], (1e-9, 3e-9)) == pytest.approx(0.020, rel=0.15)
    # a steady offset or a slow drift is no swing
    assert ring.stop_swing(t, [np.full_like(t, 0.14)], (1e-9, 3e-9)) == pytest.approx(0.0, abs=1e-9)
    assert ring.stop_swing(t, [0.14 + 2e6 * t], (1e-9, 3e-9)) == pytest.approx(0.0, abs=1e-9)
    assert ring.stop_swing(t, [small + 2e6 * t], (1e-9, 3e-9)) == pytest.approx(0.004, rel=0.15)


def test_stop_swing_fails_on_missing_input():
    t = np.linspace(0, 4e-9, 4001)
    with pytest.raises(MeasurementError):
        ring.stop_swing(t, [], (1e-9, 3e-9))
    with pytest.raises(MeasurementError):
        ring.stop_swing(t, [np.full_like(t, np.nan)], (1e-9, 3e-9))
    with pytest.raises(MeasurementError):
        ring.stop_swing(t, [np.zeros(10)], (1e-9, 3e-9))
    with pytest.raises(MeasurementError):
        ring.stop_swing(t, [np.zeros_like(t)], (5e-9, 6e-9))
