import numpy as np
import pytest

from solidquad import measure_clock
from solidquad.measure import MeasurementError

PERIOD = 400e-12


def trapezoid(t, delay, duty, edge=30e-12, high=1.2, period=PERIOD):
    # 50% points of the edges sit at delay and delay + duty * period
    phase = np.mod(t - delay + edge / 2, period)
    rise = np.clip(phase / edge, 0, 1)
    fall = np.clip((phase - duty * period) / edge, 0, 1)
    return high * (rise - fall)


@pytest.fixture
def time():
    return np.linspace(0, 20e-9, 200001)


# duty cycle

@pytest.mark.parametrize("duty", [0.3, 0.5, 0.62])
def test_duty_of_known_trapezoid(time, duty):
    v = trapezoid(time, 37e-12, duty)
    assert measure_clock.duty_cycle_pct(time, v, 0.6, (2e-9, 18e-9)) == pytest.approx(100 * duty, abs=0.01)


def test_duty_of_complement_is_the_rest(time):
    v = trapezoid(time, 37e-12, 0.3)
    assert measure_clock.duty_cycle_pct(time, 1.2 - v, 0.6, (2e-9, 18e-9)) == pytest.approx(70, abs=0.01)


def test_duty_of_slower_clock(time):
    slow = trapezoid(time, 0, 0.4, period=2 * PERIOD)
    assert measure_clock.duty_cycle_pct(time, slow, 0.6, (2e-9, 18e-9)) == pytest.approx(40, abs=0.01)


def test_duty_garbled_fails(time):
    v = trapezoid(time, 0, 0.5)
    with pytest.raises(MeasurementError):
        measure_clock.duty_cycle_pct(time, np.full_like(time, 1.2), 0.6, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.duty_cycle_pct(time[:-1], v, 0.6, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.duty_cycle_pct(time, np.where(time > 5e-9, np.nan, v), 0.6, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.duty_cycle_pct(time, v, 0.6, (2e-9, 30e-9))
    with pytest.raises(MeasurementError):
        measure_clock.duty_cycle_pct(time, v, 0.6, (2e-9, 2.1e-9))


# edge spacing

# the last case moves only the second clock's falling edge, which the spacing must ignore
@pytest.mark.parametrize("first_delay, second_delay, second_duty, degrees", [
    (20e-12, 120e-12, 0.5, 90),
    (20e-12, 125.56e-12, 0.5, 95),
    (125.56e-12, 20e-12, 0.5, 265),
    (20e-12, 120e-12, 0.4, 90),
], ids=["quadrature", "late", "swapped", "duty"])
def test_spacing_of_known_delay(time, first_delay, second_delay, second_duty, degrees):
    first = trapezoid(time, first_delay, 0.5)
    second = trapezoid(time, second_delay, second_duty)
    assert measure_clock.edge_spacing_deg(time, first, second, 0.6, (2e-9, 18e-9)) == pytest.approx(degrees, abs=0.01)


def test_spacing_garbled_fails(time):
    i = trapezoid(time, 20e-12, 0.5)
    q = trapezoid(time, 120e-12, 0.5)
    with pytest.raises(MeasurementError):
        measure_clock.edge_spacing_deg(time, i, np.zeros_like(time), 0.6, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.edge_spacing_deg(time, i, np.where(time < 10e-9, q, 0.0), 0.6, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.edge_spacing_deg(time, i, q[::2], 0.6, (2e-9, 18e-9))


# supply current

def test_mean_current_of_pulsed_draw(time):
    draw = np.where(np.mod(time, PERIOD) < PERIOD / 4, -2e-3, 0.0) - 1e-3
    assert measure_clock.mean_current(time, draw, (2e-9, 18e-9)) == pytest.approx(1.5e-3, rel=1e-3)


def test_mean_current_garbled_fails(time):
    with pytest.raises(MeasurementError):
        measure_clock.mean_current(time, np.full_like(time, 1e-3), (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.mean_current(time, np.full(time.size - 1, -1e-3), (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.mean_current(time, np.full_like(time, -1e-3), (18e-9, 2e-9))


# clocked decisions

def clocked(time, period, levels, high=1.2, delay=2e-9):
    # data changes 1 ns after each rising clock edge to the next listed level
    clock = trapezoid(time, delay, 0.5, edge=50e-12, high=high, period=period)
    index = np.clip(np.floor((time - delay - 1e-9) / period).astype(int) + 1, 0, len(levels) - 1)
    data = high * np.asarray(levels, dtype=float)[index]
    return clock, data


def test_decisions_follow_the_data():
    time = np.linspace(0, 100e-9, 100001)
    clock, data = clocked(time, 12.8e-9, [0, 1, 1, 0, 1, 0, 0, 1])
    np.testing.assert_array_equal(measure_clock.decisions(time, clock, data, 1.2, (0, 100e-9), 7), [1, 1, 0, 1, 0, 0, 1])
    np.testing.assert_array_equal(measure_clock.decisions(time, clock, data, 1.2, (0, 60e-9), 3), [1, 0, 1])


def test_decisions_of_inverted_data():
    time = np.linspace(0, 100e-9, 100001)
    clock, data = clocked(time, 12.8e-9, [0, 1, 1, 0, 1, 0, 0, 1])
    np.testing.assert_array_equal(measure_clock.decisions(time, clock, 1.2 - data, 1.2, (0, 60e-9), 3), [0, 1, 0])


def test_decisions_garbled_fail():
    time = np.linspace(0, 100e-9, 100001)
    clock, data = clocked(time, 12.8e-9, [0, 1, 1, 0, 1, 0, 0, 1])
    with pytest.raises(MeasurementError):
        measure_clock.decisions(time, clock, data, 1.2, (0, 20e-9), 3)
    with pytest.raises(MeasurementError):
        measure_clock.decisions(time, clock, np.full_like(time, 0.6), 1.2, (0, 60e-9), 3)
    with pytest.raises(MeasurementError):
        measure_clock.decisions(time, clock, data[:-1], 1.2, (0, 60e-9), 3)
    with pytest.raises(MeasurementError):
        measure_clock.decisions(time, np.zeros_like(time), data, 1.2, (0, 60e-9), 1)



def test_decisions_after_edges_take_the_new_decision():
    time = np.linspace(0, 100e-9, 100001)
    clock, data = clocked(time, 12.8e-9, [0, 1, 1, 0, 1, 0, 0, 1])
    edges, decided = measure_clock.decisions_after_edges(time, clock, data, 1.2, (0, 90e-9), 1.5e-9)
    np.testing.assert_allclose(edges, 2e-9 + 12.8e-9 * np.arange(7), atol=2e-12)
    np.testing.assert_array_equal(decided, [1, 1, 0, 1, 0, 0, 1])


def test_decisions_after_edges_of_inverted_data():
    time = np.linspace(0, 100e-9, 100001)
    clock, data = clocked(time, 12.8e-9, [0, 1, 1, 0, 1, 0, 0, 1])
    _, decided = measure_clock.decisions_after_edges(time, clock, 1.2 - data, 1.2, (10e-9, 60e-9), 1.5e-9)
    np.testing.assert_array_equal(decided, [0, 1, 0, 1])


def test_decisions_after_edges_garbled_fail():
    time = np.linspace(0, 100e-9, 100001)
    clock, data = clocked(time, 12.8e-9, [0, 1, 1, 0, 1, 0, 0, 1])
    with pytest.raises(MeasurementError):
        measure_clock.decisions_after_edges(time, clock, np.full_like(time, 0.6), 1.2, (0, 60e-9))
    with pytest.raises(MeasurementError):
        measure_clock.decisions_after_edges(time, clock, data[:-1], 1.2, (0, 60e-9))
    with pytest.raises(MeasurementError):
        measure_clock.decisions_after_edges(time, np.zeros_like(time), data, 1.2, (0, 60e-9))
    with pytest.raises(MeasurementError):
        measure_clock.decisions_after_edges(time, clock, data, 1.2, (0, 60e-9), -1e-9)
    with pytest.raises(MeasurementError):
        measure_clock.decisions_after_edges(time, clock, np.where(time > 30e-9, np.nan, data), 1.2, (0, 60e-9))


# duty of each cycle

def test_cycle_duties_of_known_trapezoid(time):
    v = trapezoid(time, 37e-12, 0.46)
    starts, duties = measure_clock.cycle_duties(time, v, 0.6, (2e-9, 18e-9))
    assert duties.size == starts.size == 39
    np.testing.assert_allclose(duties, 46, atol=0.01)
    np.testing.assert_allclose(np.diff(starts), PERIOD, rtol=1e-6)


def test_cycle_duties_follow_a_settling_clock(time):
    # duty falls from 60% to 50% halfway through
    v = np.where(time < 10e-9, trapezoid(time, 0, 0.6), trapezoid(time, 0, 0.5))
    starts, duties = measure_clock.cycle_duties(time, v, 0.6, (2e-9, 18e-9))
    assert duties[starts < 9e-9] == pytest.approx(60, abs=0.01)
    assert duties[starts > 11e-9] == pytest.approx(50, abs=0.01)


def test_cycle_duties_of_swapped_edges_are_the_rest(time):
    # the complement's rising edges are the clock's falling ones
    _, rest = measure_clock.cycle_duties(time, 1.2 - trapezoid(time, 0, 0.6), 0.6, (2e-9, 18e-9))
    np.testing.assert_allclose(rest, 40, atol=0.01)


def test_high_times_of_known_trapezoid(time):
    v = trapezoid(time, 37e-12, 0.3)
    rising, high = measure_clock.high_times(time, v, 0.6, (2e-9, 18e-9))
    assert rising.size == high.size + 1 == 40
    np.testing.assert_allclose(high, 0.3 * PERIOD, rtol=1e-4)
    np.testing.assert_allclose(np.diff(rising), PERIOD, rtol=1e-6)
    _, low = measure_clock.high_times(time, 1.2 - v, 0.6, (2e-9, 18e-9))
    np.testing.assert_allclose(low, 0.7 * PERIOD, rtol=1e-4)


def test_high_times_garbled_fails(time):
    v = trapezoid(time, 0, 0.5)
    with pytest.raises(MeasurementError, match="alternate"):
        measure_clock.high_times(time, np.where((time > 8.2e-9) & (time < 8.62e-9), 1.2, v), 0.6, (2e-9, 18e-9))
    with pytest.raises(MeasurementError, match="whole cycle"):
        measure_clock.high_times(time, v, 0.6, (2e-9, 2.3e-9))


def test_cycle_duties_extra_edge_fails(time):
    # a glitch puts a second falling edge into one cycle
    v = trapezoid(time, 0, 0.5)
    v = np.where((time > 8.2e-9) & (time < 8.62e-9), 1.2, v)
    with pytest.raises(MeasurementError, match="alternate"):
        measure_clock.cycle_duties(time, v, 0.6, (2e-9, 18e-9))


def test_cycle_duties_garbled_fails(time):
    v = trapezoid(time, 0, 0.5)
    with pytest.raises(MeasurementError):
        measure_clock.cycle_duties(time, np.zeros_like(time), 0.6, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.cycle_duties(time, v[:-1], 0.6, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.cycle_duties(time, np.where(time > 5e-9, np.nan, v), 0.6, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.cycle_duties(time, v, 0.6, (18e-9, 2e-9))


# worst duty error

def test_duty_error_takes_the_worst_in_both_orders():
    assert measure_clock.duty_error_pct([49.2, 51.1]) == pytest.approx(1.1)
    assert measure_clock.duty_error_pct([51.1, 49.2]) == pytest.approx(1.1)
    assert measure_clock.duty_error_pct([48.7, 50.4]) == pytest.approx(1.3)
    assert measure_clock.duty_error_pct([50.4, 48.7]) == pytest.approx(1.3)


def test_duty_error_of_measured_complements(time):
    p = trapezoid(time, 0, 0.485)
    duties = [measure_clock.duty_cycle_pct(time, wave, 0.6, (2e-9, 18e-9)) for wave in (p, 1.2 - p)]
    assert measure_clock.duty_error_pct(duties) == pytest.approx(1.5, abs=0.01)


def test_duty_error_garbled_fails():
    for duties in ([], [50.2, np.nan], [0.0, 50], [50, 100], [[50, 50]]):
        with pytest.raises(MeasurementError):
            measure_clock.duty_error_pct(duties)


# settling

def test_settling_of_a_decaying_error():
    times = np.arange(200) * 1e-9
    values = 50 + 4 * np.exp(-times / 20e-9)
    # 4 exp(-t/20 ns) falls to 0.2 at 20 ns ln 20 = 59.9 ns
    assert measure_clock.settling_time(times, values, 50, 0.2, 0) == pytest.approx(60e-9)
    assert measure_clock.settling_time(times, 100 - values, 50, 0.2, 0) == pytest.approx(60e-9)
    assert measure_clock.settling_time(times, values, 50, 0.2, 10e-9) == pytest.approx(50e-9)


def test_settling_counts_the_last_excursion():
    times = np.arange(100) * 1e-9
    values = np.full(100, 50.0)
    values[[5, 40]] = [53, 49.5]
    assert measure_clock.settling_time(times, values, 50, 0.2, 0) == pytest.approx(41e-9)


def test_settling_garbled_fails():
    times = np.arange(100) * 1e-9
    values = 50 + 4 * np.exp(-times / 20e-9)
    with pytest.raises(MeasurementError):
        measure_clock.settling_time(times, values, 50, 0.01, 0)
    with pytest.raises(MeasurementError):
        measure_clock.settling_time(times, values[:-1], 50, 0.2, 0)
    with pytest.raises(MeasurementError):
        measure_clock.settling_time(times, np.where(times > 50e-9, np.nan, values), 50, 0.2, 0)
    with pytest.raises(MeasurementError):
        measure_clock.settling_time(times, values, 50, 0, 0)


# monitor decisions

def test_opposite_decisions_pass_either_way():
    assert measure_clock.opposite_decisions([0, 0], [1, 1]) == 1
    assert measure_clock.opposite_decisions([1, 1], [0, 0]) == 1


def test_stuck_or_wavering_decisions_fail_the_monitor():
    assert measure_clock.opposite_decisions([1, 1], [1, 1]) == 0
    assert measure_clock.opposite_decisions([0, 0], [0, 0]) == 0
    assert measure_clock.opposite_decisions([0, 1], [1, 1]) == 0
    assert measure_clock.opposite_decisions([0, 0], [1, 0]) == 0


def test_decisions_garbled_input_fails():
    with pytest.raises(MeasurementError):
        measure_clock.opposite_decisions([], [1])
    with pytest.raises(MeasurementError):
        measure_clock.opposite_decisions([0, 0.5], [1, 1])


# mean as a share of the supply

def test_mean_share_of_a_tap(time):
    v = np.full_like(time, 0.618) + 0.01 * np.sin(2 * np.pi * time / PERIOD)
    assert measure_clock.mean_share_pct(time, v, 1.2, (2e-9, 18e-9)) == pytest.approx(51.5, abs=0.01)
    assert measure_clock.mean_share_pct(time, v - 0.6, 1.2, (2e-9, 18e-9)) == pytest.approx(1.5, abs=0.01)
    assert measure_clock.mean_share_pct(time, 0.6 - v, 1.2, (2e-9, 18e-9)) == pytest.approx(-1.5, abs=0.01)


def test_mean_share_garbled_fails(time):
    v = np.full_like(time, 0.6)
    with pytest.raises(MeasurementError):
        measure_clock.mean_share_pct(time, v[:-1], 1.2, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.mean_share_pct(time, v, 0, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.mean_share_pct(time, np.where(time > 5e-9, np.inf, v), 1.2, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.mean_share_pct(time, v, 1.2, (2e-9, 30e-9))


def test_largest_departure_after_a_time():
    times = np.arange(10) * 1e-9
    values = np.array([45, 47, 49, 50.3, 49.9, 50.1, 49.6, 50, 50, 50.2])
    assert measure_clock.largest_departure(times, values, 50, 3e-9) == pytest.approx(0.4)
    assert measure_clock.largest_departure(times, 100 - values, 50, 3e-9) == pytest.approx(0.4)
    assert measure_clock.largest_departure(times, values, 50, 0) == pytest.approx(5)


def test_largest_departure_garbled_fails():
    times = np.arange(10) * 1e-9
    with pytest.raises(MeasurementError):
        measure_clock.largest_departure(times, np.full(9, 50.0), 50, 0)
    with pytest.raises(MeasurementError):
        measure_clock.largest_departure(times, np.full(10, np.nan), 50, 0)
    with pytest.raises(MeasurementError):
        measure_clock.largest_departure(times, np.full(10, 50.0), 50, 20e-9)


def test_levels_before_edges_see_the_sampled_value():
    # a level that steps 1 ns after each clock edge is seen at its old value
    time = np.linspace(0, 100e-9, 100001)
    clock, data = clocked(time, 12.8e-9, [0, 1, 1, 0, 1, 0, 0, 1], high=1.2)
    levels = measure_clock.levels_before_edges(time, clock, data, 1.2, (0, 60e-9))
    np.testing.assert_allclose(levels, [0, 1.2, 1.2, 0, 1.2], atol=1e-9)
    spike = data + np.where(np.mod(time - 2e-9, 12.8e-9) < 0.5e-9, 0.3, 0)
    np.testing.assert_allclose(measure_clock.levels_before_edges(time, clock, spike, 1.2, (0, 60e-9)), levels, atol=1e-9)


def test_levels_before_edges_garbled_fails():
    time = np.linspace(0, 100e-9, 100001)
    clock, data = clocked(time, 12.8e-9, [0, 1, 1, 0], high=1.2)
    with pytest.raises(MeasurementError):
        measure_clock.levels_before_edges(time, clock, data[:-1], 1.2, (0, 60e-9))
    with pytest.raises(MeasurementError):
        measure_clock.levels_before_edges(time, np.zeros_like(time), data, 1.2, (0, 60e-9))
    with pytest.raises(MeasurementError):
        measure_clock.levels_before_edges(time, clock, np.where(time > 5e-9, np.nan, data), 1.2, (0, 60e-9))

# quadrature error and the worse of two

def test_quadrature_error_of_known_delay(time):
    i = trapezoid(time, 37e-12, 0.5)
    q = trapezoid(time, 37e-12 + 105e-12, 0.5)
    assert measure_clock.quadrature_error_deg(time, i, q, 0.6, (2e-9, 18e-9)) == pytest.approx(4.5, abs=0.01)


def test_quadrature_error_on_time_is_zero(time):
    i = trapezoid(time, 37e-12, 0.5)
    q = trapezoid(time, 137e-12, 0.5)
    assert measure_clock.quadrature_error_deg(time, i, q, 0.6, (2e-9, 18e-9)) == pytest.approx(0, abs=0.01)


def test_quadrature_error_of_swapped_clocks(time):
    i = trapezoid(time, 37e-12, 0.5)
    q = trapezoid(time, 137e-12, 0.5)
    assert measure_clock.quadrature_error_deg(time, q, i, 0.6, (2e-9, 18e-9)) == pytest.approx(180, abs=0.01)


def test_quadrature_error_follows_the_rising_edge(time):
    # a duty error on Q moves its falling edge only
    i = trapezoid(time, 37e-12, 0.5)
    q = trapezoid(time, 137e-12, 0.45)
    assert measure_clock.quadrature_error_deg(time, i, q, 0.6, (2e-9, 18e-9)) == pytest.approx(0, abs=0.01)
    assert measure_clock.quadrature_error_deg(time, 1.2 - i, 1.2 - q, 0.6, (2e-9, 18e-9)) == pytest.approx(-18, abs=0.01)


def test_quadrature_error_of_garbled_wave_fails(time):
    i = trapezoid(time, 37e-12, 0.5)
    with pytest.raises(MeasurementError):
        measure_clock.quadrature_error_deg(time, i, np.full_like(time, np.nan), 0.6, (2e-9, 18e-9))
    with pytest.raises(MeasurementError):
        measure_clock.quadrature_error_deg(time, i, i[:-5], 0.6, (2e-9, 18e-9))


@pytest.mark.parametrize("values", [[1.5, -2.5], [-2.5, 1.5]])
def test_worse_magnitude_in_both_orders(values):
    assert measure_clock.worse_magnitude(values) == pytest.approx(2.5)


@pytest.mark.parametrize("values", [[], [1.0, np.nan], "two", [[1.0, 2.0]]])
def test_worse_magnitude_of_garbled_values_fails(values):
    with pytest.raises(MeasurementError):
        measure_clock.worse_magnitude(values)
