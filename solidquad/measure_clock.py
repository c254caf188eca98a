"""Duty cycle, edge spacing, supply current and clocked decisions of delivered clocks."""

import numpy as np

from solidquad.measure import MeasurementError, _signal, _window, _window_mean, crossings, edge_times


def high_times(t, v, level, window):
    """Rising edges (s) inside window and the high time (s) of each whole cycle that starts on one,
    one fewer than the edges."""
    t = np.asarray(t, dtype=float)
    start, stop = _window(window, t)
    rising = edge_times(t, v, level, rising=True, start=start, stop=stop)
    falling = crossings(t, v, level, rising=False)
    if rising.size < 2:
        raise MeasurementError("fewer than two rising edges in the window, no whole cycle")

    # each cycle must hold exactly one falling edge
    index = np.searchsorted(falling, rising)
    if np.any(np.diff(index) != 1):
        raise MeasurementError("rising and falling edges do not alternate")
    return rising, falling[index[:-1]] - rising[:-1]


def duty_cycle_pct(t, v, level, window):
    """High time over period (%), from whole cycles that start on a rising edge inside window."""
    rising, high = high_times(t, v, level, window)
    return 100 * np.sum(high) / (rising[-1] - rising[0])


def edge_spacing_deg(t, first, second, level, window):
    """Mean delay from each rising edge of first to the next rising edge of second,
    in degrees of the period of first (0 to 360)."""
    t = np.asarray(t, dtype=float)
    start, stop = _window(window, t)
    leading = edge_times(t, first, level, rising=True, start=start, stop=stop)
    following = crossings(t, second, level, rising=True)
    if leading.size < 2:
        raise MeasurementError("fewer than two rising edges of the first clock in the window")
    period = (leading[-1] - leading[0]) / (leading.size - 1)
    if np.any(np.abs(np.diff(leading) - period) > 0.25 * period):
        raise MeasurementError("the first clock's period varies by more than 25% in the window")

    # a second clock that stops before the window ends has no next edge
    index = np.searchsorted(following, leading)
    if index[-1] >= following.size:
        raise MeasurementError("the second clock has no rising edge after the last one of the first")
    delay = following[index] - leading
    return 360 * float(np.mean(delay)) / period


def mean_current(t, current, window):
    """Mean current (A) that a supply source delivers over window; ngspice reports it negative."""
    t, current = _signal(t, current)
    start, stop = _window(window, t)
    delivered = _window_mean(t, -current, start, stop)
    if delivered < -1e-9:
        raise MeasurementError(f"the supply absorbs {-delivered:.3g} A; check the sign of its current")
    return delivered


def decisions(t, clock, data, high, window, count, setup=1e-9):
    """Logic values (0 or 1) of data a setup time before each of the last count
    rising edges of clock inside window, for levels of 0 and high."""
    t = np.asarray(t, dtype=float)
    data = np.asarray(data, dtype=float)
    if data.shape != t.shape:
        raise MeasurementError("time and data must be of equal length")
    start, stop = _window(window, t)
    edges = crossings(t, clock, 0.5 * high)
    edges = edges[(edges > start + setup) & (edges < stop)]
    if edges.size < count:
        raise MeasurementError(f"{edges.size} clock edges in the window, {count} needed")
    samples = np.interp(edges[-count:] - setup, t, data)

    # a decision still moving when sampled is no decision
    if np.any((samples > 0.2 * high) & (samples < 0.8 * high)):
        raise MeasurementError("data between logic levels when sampled")
    return (samples > 0.5 * high).astype(int)


def amplitude(t, v, window):
    """Half the peak-to-peak value of v inside window."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError("time and wave must be one-dimensional and of equal length")
    start, stop = _window(window, t)
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three points in the window")
    if not np.all(np.isfinite(v[inside])):
        raise MeasurementError("NaN or infinity in the wave")
    return float(np.ptp(v[inside]) / 2)


def smallest_ratio(values, references):
    """Smallest value over its own reference, for pairs given in the same order."""
    values = np.asarray(values, dtype=float)
    references = np.asarray(references, dtype=float)
    if values.ndim != 1 or values.size == 0 or values.shape != references.shape:
        raise MeasurementError("values and references must be equal, non-empty lists")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(references))):
        raise MeasurementError("NaN or infinity among the values")
    if np.any(references <= 0):
        raise MeasurementError("a reference is not positive")
    return float(np.min(values / references))


def step_time_constant(t, v, step, settled=0.1):
    """Time (s) after step for v to cover 1 - 1/e of its change, the final value taken as the
    mean of the last settled share of the record, which must hold within 2% of the change."""
    t, v = _signal(t, v, strict=True)
    if t.size < 10:
        raise MeasurementError("fewer than ten points")
    if not t[0] < step < t[-1]:
        raise MeasurementError(f"step at {step:g} s lies outside the record")
    tail = t >= t[-1] - settled * (t[-1] - step)
    before = float(np.interp(step, t, v))
    final = float(np.mean(v[tail]))
    change = final - before
    if abs(change) <= 1e-12 or abs(change) < 1e-6 * max(abs(before), abs(final)):
        raise MeasurementError("the wave does not change after the step")
    if np.ptp(v[tail]) > 0.02 * abs(change):
        raise MeasurementError("the wave has not settled by the end of the record")
    after = t > step
    remaining = (final - v[after]) / change
    below = np.flatnonzero(remaining <= np.exp(-1))
    if below.size == 0:
        raise MeasurementError("the wave never covers 1 - 1/e of its change")
    k = below[0]
    times = t[after]
    if k == 0:
        return float(times[0] - step)
    fraction = (remaining[k - 1] - np.exp(-1)) / (remaining[k - 1] - remaining[k])
    return float(times[k - 1] + fraction * (times[k] - times[k - 1]) - step)


def cycle_duties(t, v, level, window):
    """Start time (s) and duty cycle (%) of every whole cycle that starts on a rising edge inside window."""
    rising, high = high_times(t, v, level, window)
    return rising[:-1], 100 * high / np.diff(rising)


def duty_error_pct(duties):
    """Largest distance (% of period) of any of the duty cycles (%) from 50%."""
    duties = np.asarray(duties, dtype=float)
    if duties.ndim != 1 or duties.size == 0:
        raise MeasurementError("no duty cycle given")
    if not np.all(np.isfinite(duties)):
        raise MeasurementError("NaN or infinity among the duty cycles")
    if np.any((duties <= 0) | (duties >= 100)):
        raise MeasurementError("a duty cycle lies outside 0 to 100%")
    return float(np.max(np.abs(duties - 50)))


def settling_time(times, values, final, tolerance, start):
    """Time (s) after start from which every value stays within tolerance of final."""
    times, values = _signal(times, values, strict=True)
    if not (np.isfinite(tolerance) and tolerance > 0):
        raise MeasurementError("tolerance must be positive")
    outside = np.flatnonzero(np.abs(values - final) > tolerance)
    if outside.size and outside[-1] == values.size - 1:
        raise MeasurementError("the last value is still outside the tolerance")
    if not outside.size:
        return max(float(times[0] - start), 0.0)
    return float(times[outside[-1] + 1] - start)


def opposite_decisions(up, down):
    """1 when every decision with the threshold shifted up is the same, every one shifted down is
    the same, and the two differ, else 0; a monitor that reads a stuck or wrong comparator fails."""
    up = np.asarray(up)
    down = np.asarray(down)
    if up.ndim != 1 or down.ndim != 1 or up.size == 0 or down.size == 0:
        raise MeasurementError("both shifts need at least one decision")
    if not (np.isin(up, (0, 1)).all() and np.isin(down, (0, 1)).all()):
        raise MeasurementError("a decision is neither 0 nor 1")
    return int(np.all(up == up[0]) and np.all(down == down[0]) and up[0] != down[0])


def mean_share_pct(t, v, full_scale, window):
    """Mean of v over window as a percentage of full_scale (a supply, for a tap or an average)."""
    t, v = _signal(t, v)
    if not (np.isfinite(full_scale) and full_scale > 0):
        raise MeasurementError("full scale must be positive")
    start, stop = _window(window, t)
    return 100 * _window_mean(t, v, start, stop) / full_scale


def largest_departure(times, values, final, start):
    """Largest distance of any value at or after start (s) from final."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or values.shape != times.shape:
        raise MeasurementError("times and values must be equal vectors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise MeasurementError("NaN or infinity among the values")
    after = times >= start
    if not np.any(after):
        raise MeasurementError(f"no value at or after {start:g} s")
    return float(np.max(np.abs(values[after] - final)))


def levels_before_edges(t, clock, v, high, window, lead=50e-12):
    """Values of v a lead time (s) before each rising edge of clock inside window, for a clock
    of levels 0 and high; a clocked comparator decides on these."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if v.shape != t.shape:
        raise MeasurementError("time and wave must be of equal length")
    if not np.all(np.isfinite(v)):
        raise MeasurementError("NaN or infinity in the wave")
    start, stop = _window(window, t)
    edges = crossings(t, clock, 0.5 * high)
    edges = edges[(edges > start + lead) & (edges < stop)]
    if edges.size == 0:
        raise MeasurementError("no clock edge in the window")
    return np.interp(edges - lead, t, v)

def quadrature_error_deg(t, first, second, level, window):
    """Rising-edge spacing from first to second less a quarter period (degrees), positive when second lags
    by more than 90 degrees."""
    return edge_spacing_deg(t, first, second, level, window) - 90.0


def worse_magnitude(values):
    """The largest magnitude among values."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"values must be numbers, not {values!r}") from error
    if values.ndim != 1 or values.size == 0:
        raise MeasurementError("values must be a non-empty list")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or infinity among the values")
    return float(np.max(np.abs(values)))


def decisions_after_edges(t, clock, data, high, window, delay=1e-9):
    """Times of the rising edges of clock inside window and the logic value (0 or 1) of data a delay (s)
    after each, for a comparator that decides at the edge and holds its decision for the cycle."""
    t = np.asarray(t, dtype=float)
    data = np.asarray(data, dtype=float)
    if t.ndim != 1 or data.shape != t.shape:
        raise MeasurementError("time and data must be one-dimensional and of equal length")
    if not np.all(np.isfinite(data)):
        raise MeasurementError("NaN or infinity in the data")
    if not (np.isfinite(delay) and delay > 0):
        raise MeasurementError("delay must be positive")
    start, stop = _window(window, t)
    edges = crossings(t, clock, 0.5 * high)
    edges = edges[(edges >= start) & (edges + delay <= min(stop, t[-1]))]
    if edges.size == 0:
        raise MeasurementError("no clock edge in the window")
    samples = np.interp(edges + delay, t, data)
    if np.any((samples > 0.2 * high) & (samples < 0.8 * high)):
        raise MeasurementError("data between logic levels when sampled")
    return edges, (samples > 0.5 * high).astype(int)
