import numpy as np
import pytest

from solidquad import measure, measure_ac, measure_div, measure_pump
from solidquad.measure import MeasurementError


def wrapped(x, period):
    return np.mod(x + period / 2, period) - period / 2


def square(t, period, delay, high=1.2, duty=0.5):
    phase = np.mod(t - delay, period) / period
    return np.where(phase < duty, high, 0.0)


def clock_edges(f0, f_ref, beta, count, offset=0.0):
    # rising edges of a clock at f0 whose phase carries beta sin(2 pi f_ref t)
    k = np.arange(count)
    ideal = offset + k / f0
    return ideal - beta / (2 * np.pi * f0) * np.sin(2 * np.pi * f_ref * ideal)


# crossings and frequency

def test_frequency_of_sine():
    t = np.linspace(0, 200e-9, 400001)
    v = 0.9 + 0.3 * np.sin(2 * np.pi * 2.5e9 * t + 1.0)
    assert measure.frequency(t, v, 0.9) == pytest.approx(2.5e9, rel=1e-6)
    assert measure.frequency(t, v, 0.9, start=100e-9) == pytest.approx(2.5e9, rel=1e-6)


def test_crossings_of_sine_are_interpolated():
    f = 1e9
    t = np.linspace(0, 5e-9, 2001)
    v = np.sin(2 * np.pi * f * t)
    rising = measure.crossings(t, v, 0.0)
    falling = measure.crossings(t, v, 0.0, rising=False)
    np.testing.assert_allclose(rising, np.arange(1, 5) * 1e-9, atol=1e-15)
    np.testing.assert_allclose(falling, np.arange(0, 5) * 1e-9 + 0.5e-9, atol=1e-15)


def test_falling_edge_is_not_rising():
    t = np.linspace(0, 1e-9, 1001)
    v = np.where(t < 0.3e-9, 1.2, np.where(t < 0.4e-9, 1.2 - (t - 0.3e-9) / 0.1e-9 * 1.2, 0.0))
    assert measure.crossings(t, v, 0.6).size == 0
    np.testing.assert_allclose(measure.crossings(t, v, 0.6, rising=False), [0.35e-9], atol=1e-15)


def test_hysteresis_ignores_chatter():
    t = np.linspace(0, 10e-9, 10001)
    v = np.clip((t - 2e-9) / 4e-9, 0, 1) + 0.03 * np.sin(2 * np.pi * 20e9 * t) * ((t > 3e-9) & (t < 5e-9))
    assert measure.crossings(t, v, 0.5).size > 1
    edges = measure.crossings(t, v, 0.5, hysteresis=0.1)
    assert edges.size == 1
    assert 3.85e-9 < edges[0] < 4.15e-9


def test_edge_times_of_square_wave_with_delay():
    period, delay = 400e-12, 37e-12
    t = np.linspace(0, 4e-9, 40001)
    edges = measure.edge_times(t, square(t, period, delay), 0.6, start=0.5e-9)
    np.testing.assert_allclose(np.diff(edges), period, atol=2e-13)
    np.testing.assert_allclose(wrapped(edges - delay, period), 0, atol=2e-13)
    falling = measure.edge_times(t, square(t, period, delay), 0.6, rising=False, start=0.5e-9, stop=1.2e-9)
    np.testing.assert_allclose(wrapped(falling - delay - period / 2, period), 0, atol=2e-13)


def test_periods_and_count():
    t = np.linspace(0, 100e-9, 100001)
    v = square(t, 6.4e-9, 1e-9)
    np.testing.assert_allclose(measure.periods(t, v, 0.6), 6.4e-9, atol=2e-12)
    assert measure.count_cycles(t, v, 0.6, (1.5e-9, 1.5e-9 + 10 * 6.4e-9)) == 10
    assert measure.count_cycles(t, v, 0.6, (0.5e-9, 1.5e-9)) == 1


def test_garbled_waveforms_fail():
    t = np.linspace(0, 1e-9, 101)
    v = np.sin(2 * np.pi * 5e9 * t)
    with pytest.raises(MeasurementError):
        measure.crossings([], [], 0)
    with pytest.raises(MeasurementError):
        measure.crossings(t, v[:-1], 0)
    with pytest.raises(MeasurementError):
        measure.crossings(t, np.where(t > 0.5e-9, np.nan, v), 0)
    with pytest.raises(MeasurementError):
        measure.crossings(t[::-1], v, 0)
    with pytest.raises(MeasurementError):
        measure.frequency(t[:30], v[:30], 0)
    with pytest.raises(MeasurementError):
        measure.edge_times(t, v, 2.0)
    with pytest.raises(MeasurementError):
        measure.count_cycles(t, v, 0, (0, 2e-9))
    with pytest.raises(MeasurementError):
        measure.count_cycles(t, v, 0, (0.5e-9, 0.2e-9))


def test_repeated_time_point_only_where_strict():
    # ngspice repeats a time point at a breakpoint, which the pump's window mean refuses
    t = np.array([0, 1e-9, 1e-9, 2e-9, 3e-9])
    v = np.array([0, 1, 1, 0, 1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5), [0.5e-9, 2.5e-9])
    with pytest.raises(MeasurementError, match="repeats"):
        measure_pump.window_mean(t, v, 0, 2e-9)
    with pytest.raises(MeasurementError, match="repeats"):
        measure_ac.edge_frequency(t, v, 0.5)


def test_empty_edge_list_only_where_allowed():
    assert not measure_div.divides_exactly([1e-9, 2e-9, 3e-9], [], 16, 1)
    with pytest.raises(MeasurementError, match="no fb edges"):
        measure.ref_to_fb([1e-9], [])
    with pytest.raises(MeasurementError, match="one-dimensional"):
        measure_div.output_delay([1e-9, 2e-9], [[1.5e-9]])


# ref_to_fb

def test_ref_to_fb_sign_and_per_cycle():
    t_ref = np.arange(10) * 6.4e-9
    lag = np.linspace(30e-12, -30e-12, 10)
    np.testing.assert_allclose(measure.ref_to_fb(t_ref, t_ref + lag), lag, atol=1e-18)
    np.testing.assert_allclose(measure.ref_to_fb(t_ref + lag, t_ref), -lag, atol=1e-18)


def test_ref_to_fb_takes_nearest_edge():
    t_ref = np.array([10e-9, 20e-9, 30e-9])
    t_fb = np.array([9.9e-9, 20.3e-9, 29e-9, 31.5e-9])
    np.testing.assert_allclose(measure.ref_to_fb(t_ref, t_fb), [-0.1e-9, 0.3e-9, -1e-9], atol=1e-18)


def test_ref_to_fb_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.ref_to_fb([], [1e-9])
    with pytest.raises(MeasurementError):
        measure.ref_to_fb([1e-9, np.nan], [1e-9])
    with pytest.raises(MeasurementError):
        measure.ref_to_fb([2e-9, 1e-9], [1e-9])


# spur

def test_spur_of_known_phase_modulation():
    edges = clock_edges(2.5e9, 156.25e6, 0.01, 64 * 16 + 5, offset=3.1e-9)
    assert measure.spur_dbc(edges, 156.25e6, 2.5e9) == pytest.approx(-46.02, abs=0.05)
    edges = clock_edges(2.5e9, 156.25e6, 0.1, 64 * 16)
    assert measure.spur_dbc(edges, 156.25e6, 2.5e9) == pytest.approx(-26.02, abs=0.05)


def test_spur_ignores_frequency_offset_and_other_tones():
    edges = clock_edges(2.5e9 * (1 + 20e-6), 156.25e6, 0.01, 64 * 16)
    edges += 1e-12 * np.sin(2 * np.pi * 312.5e6 * edges)
    assert measure.spur_dbc(edges, 156.25e6, 2.5e9) == pytest.approx(-46.02, abs=0.1)


def test_spur_garbled_fails():
    edges = clock_edges(2.5e9, 156.25e6, 0.01, 64 * 16)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(edges[:20], 156.25e6, 2.5e9)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(np.delete(edges, 100), 156.25e6, 2.5e9)
    with pytest.raises(MeasurementError):
        measure.spur_dbc(edges, 156.25e6, 1.25e9)
    with pytest.raises(MeasurementError):
        measure.spur_dbc([], 156.25e6, 2.5e9)


# power

def test_supply_power_from_source_currents():
    t = np.linspace(0, 100e-9, 1001)
    i_vcc = -7.3e-3 - 1e-3 * np.sin(2 * np.pi * 50e6 * t)
    i_vdd = np.full(t.size, -2.75e-3)
    power = measure.supply_power(t, i_vcc, 2.5, i_vdd, 1.2, (20e-9, 60e-9))
    assert power == pytest.approx(7.3e-3 * 2.5 + 2.75e-3 * 1.2, rel=1e-4)


def test_supply_power_with_nonuniform_steps():
    t = np.concatenate((np.linspace(0, 10e-9, 11), np.linspace(10.001e-9, 20e-9, 10000)))
    i_vcc = np.where(t <= 10e-9, -10e-3, -2e-3)
    power = measure.supply_power(t, i_vcc, 2.5, np.zeros(t.size), 1.2, (0, 20e-9))
    assert power == pytest.approx((10e-3 + 2e-3) / 2 * 2.5, rel=2e-3)


def test_supply_power_wrong_sign_fails():
    t = np.linspace(0, 100e-9, 101)
    delivering = np.full(t.size, -5e-3)
    with pytest.raises(MeasurementError):
        measure.supply_power(t, -delivering, 2.5, delivering, 1.2, (0, 100e-9))
    with pytest.raises(MeasurementError):
        measure.supply_power(t, delivering, 2.5, -delivering, 1.2, (0, 100e-9))


def test_supply_power_garbled_fails():
    t = np.linspace(0, 100e-9, 101)
    current = np.full(t.size, -5e-3)
    with pytest.raises(MeasurementError):
        measure.supply_power(t, current[:-1], 2.5, current, 1.2, (0, 100e-9))
    with pytest.raises(MeasurementError):
        measure.supply_power(t, current, 2.5, current, 1.2, (50e-9, 200e-9))
    with pytest.raises(MeasurementError):
        measure.supply_power(t, current, np.nan, current, 1.2, (0, 100e-9))


# worst

def test_worst_picks_least_margin_in_both_orders():
    assert measure.worst([1.9e6, 5.3e6], 1.5e6, 6e6) == 1.9e6
    assert measure.worst([5.3e6, 1.9e6], 1.5e6, 6e6) == 1.9e6
    assert measure.worst([2.0e6, 5.8e6], 1.5e6, 6e6) == 5.8e6
    assert measure.worst([5.8e6, 2.0e6], 1.5e6, 6e6) == 5.8e6
    assert measure.worst([1.6e6, 5.3e6], 1.5e6, 6e6) == 1.6e6
    assert measure.worst([5.3e6, 1.6e6], 1.5e6, 6e6) == 1.6e6


def test_worst_with_one_limit_and_violation():
    assert measure.worst([0.5, 0.9, 0.7], limit_max=1.5) == 0.9
    assert measure.worst([0.9, 0.5], limit_max=1.5) == 0.9
    assert measure.worst([-40.0, -55.0], limit_max=-32) == -40.0
    assert measure.worst([2.4, 2.31], limit_min=2.3) == 2.31
    assert measure.worst([2.31, 2.4], limit_min=2.3) == 2.31
    assert measure.worst([3e6, 7e6, 1.4e6], 1.5e6, 6e6) == 7e6


def test_worst_garbled_fails():
    with pytest.raises(MeasurementError):
        measure.worst([], 1, 2)
    with pytest.raises(MeasurementError):
        measure.worst([1.0, np.nan], 1, 2)
    with pytest.raises(MeasurementError):
        measure.worst([1.0, 2.0])
