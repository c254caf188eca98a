"""Edge, frequency, spur and power measurements on simulated waveforms."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _signal(t, v, strict=False):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.ndim != 1:
        raise MeasurementError("time and signal must be one-dimensional")
    if t.size != v.size:
        raise MeasurementError(f"time has {t.size} points, signal {v.size}")
    if t.size < 2:
        raise MeasurementError("fewer than 2 points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("NaN or infinity in the waveform")
    step = np.diff(t)
    if np.any(step < 0) or t[-1] <= t[0]:
        raise MeasurementError("time does not increase")
    if strict and np.any(step == 0):
        raise MeasurementError("time repeats a point")
    return t, v


def _number(name, value):
    value = float(value)
    if not np.isfinite(value):
        raise MeasurementError(f"{name} is not a finite number")
    return value


def _window(window, t):
    try:
        start, stop = (float(value) for value in window)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"window must be (start, stop), not {window!r}") from error
    if not (np.isfinite(start) and np.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"window {window!r} is empty")
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s lies outside the waveform {t[0]:g} to {t[-1]:g} s")
    return start, stop


def crossings(t, v, level, rising=True, hysteresis=0.0):
    """Times at which v crosses level in one direction, linearly interpolated.

    With a hysteresis band h, an edge counts only once v has been below
    level - h/2 and then reaches level + h/2 (mirrored for falling edges).
    The time returned is that of the last crossing of level itself before
    the edge was confirmed.
    """
    t, v = _signal(t, v)
    level = _number("level", level)
    hysteresis = _number("hysteresis", hysteresis)
    if hysteresis < 0:
        raise MeasurementError("hysteresis must not be negative")

    # falling edges are rising edges of the inverted signal
    if not rising:
        v, level = -v, -level

    # schmitt state: -1 below the band, +1 above it, held in between
    if hysteresis > 0:
        state = np.where(v < level - hysteresis / 2, -1, np.where(v > level + hysteresis / 2, 1, 0))
    else:
        state = np.where(v < level, -1, 1)
    known = np.flatnonzero(state)
    if known.size == 0:
        return np.empty(0)
    held = state[known]
    confirmed = known[1:][(held[:-1] == -1) & (held[1:] == 1)]

    # last crossing of level itself before each confirmed edge
    upward = np.flatnonzero((v[:-1] < level) & (v[1:] >= level))
    last = upward[np.searchsorted(upward + 1, confirmed, side="right") - 1]
    fraction = (level - v[last]) / (v[last + 1] - v[last])
    return t[last] + fraction * (t[last + 1] - t[last])


def edge_times(t, v, level, rising=True, start=None, stop=None, hysteresis=0.0):
    """Crossings of level between start and stop (s); fails if there are none."""
    edges = crossings(t, v, level, rising=rising, hysteresis=hysteresis)
    if start is not None:
        edges = edges[edges >= _number("start", start)]
    if stop is not None:
        edges = edges[edges < _number("stop", stop)]
    if edges.size == 0:
        raise MeasurementError("no edge in the window")
    return edges


def frequency(t, v, level, start=None, hysteresis=0.0):
    """Mean frequency (Hz) from the rising crossings after start."""
    edges = crossings(t, v, level, rising=True, hysteresis=hysteresis)
    if start is not None:
        edges = edges[edges >= _number("start", start)]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising crossings, at least 3 are needed")
    return (edges.size - 1) / (edges[-1] - edges[0])


def periods(t, v, level, start=None, stop=None, hysteresis=0.0):
    """Periods (s) between successive rising crossings in the window."""
    edges = edge_times(t, v, level, rising=True, start=start, stop=stop, hysteresis=hysteresis)
    if edges.size < 2:
        raise MeasurementError("one rising crossing, at least 2 are needed for a period")
    return np.diff(edges)


def count_cycles(t, v, level, window, hysteresis=0.0):
    """Rising crossings with start <= time < stop, window = (start, stop)."""
    t, v = _signal(t, v)

    # a window running past the waveform would undercount silently
    start, stop = _window(window, t)
    edges = crossings(t, v, level, rising=True, hysteresis=hysteresis)
    return int(np.count_nonzero((edges >= start) & (edges < stop)))


def _edges(name, edges, allow_empty=False):
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1:
        raise MeasurementError(f"{name} edges must be one-dimensional")
    if edges.size == 0 and not allow_empty:
        raise MeasurementError(f"no {name} edges")
    if not np.all(np.isfinite(edges)):
        raise MeasurementError(f"NaN or infinity in the {name} edges")
    if np.any(np.diff(edges) <= 0):
        raise MeasurementError(f"{name} edges are not in time order")
    return edges


def ref_to_fb(t_ref, t_fb):
    """For each reference edge, the nearest fb edge time minus the reference edge time (s)."""
    t_ref = _edges("reference", t_ref)
    t_fb = _edges("fb", t_fb)
    after = np.clip(np.searchsorted(t_fb, t_ref), 0, t_fb.size - 1)
    before = np.maximum(after - 1, 0)
    nearest = np.where(np.abs(t_fb[after] - t_ref) < np.abs(t_fb[before] - t_ref), t_fb[after], t_fb[before])
    return nearest - t_ref


def spur_dbc(edge_times_out, f_ref, f0):
    """Reference spur (dBc) of a clock at f0 from its rising-edge times, as narrow-band PM."""
    edges = _edges("output", edge_times_out)
    f_ref = _number("f_ref", f_ref)
    f0 = _number("f0", f0)
    if f_ref <= 0 or f0 <= f_ref:
        raise MeasurementError("need 0 < f_ref < f0")

    # a missing or extra edge would look like a huge spur
    period = 1 / f0
    if np.any(np.abs(np.diff(edges) - period) > 0.25 * period):
        raise MeasurementError("an output period is more than 25% away from 1/f0")

    # whole reference periods only, so the DFT bin is exact
    per_ref = f0 / f_ref
    whole = int(np.floor((edges.size - 1) / per_ref))
    if whole < 2:
        raise MeasurementError(f"{edges.size} edges span fewer than 2 reference periods")
    count = int(round(whole * per_ref))
    edges = edges[:count]

    k = np.arange(count)
    slope, offset = np.polyfit(k, edges, 1)
    deviation = edges - (offset + slope * k)
    component = 2 / count * np.sum(deviation * np.exp(-2j * np.pi * f_ref * k * period))

    beta = 2 * np.pi * f0 * np.abs(component)
    if beta == 0:
        return -np.inf
    return 20 * np.log10(beta / 2)


def _window_mean(t, y, start, stop):
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(stop, t, y)]))
    return np.trapezoid(values, times) / (stop - start)


def supply_power(t, i_vcc, vcc, i_vdd, vdd, window):
    """Mean power (W) delivered by both supplies over window = (start, stop).

    Currents are those of the supply sources as ngspice reports them, so a
    supply that delivers power shows a negative current. vcc and vdd are
    numbers or waveforms on t.
    """
    t, i_vcc = _signal(t, i_vcc)
    _, i_vdd = _signal(t, i_vdd)
    start, stop = _window(window, t)

    total = 0.0
    for name, current, voltage in (("vcc", i_vcc, vcc), ("vdd", i_vdd, vdd)):
        voltage = np.broadcast_to(np.asarray(voltage, dtype=float), t.shape)
        if not np.all(np.isfinite(voltage)):
            raise MeasurementError(f"{name} voltage is not finite")
        power = _window_mean(t, -current * voltage, start, stop)

        # a supply that absorbs power means the current was passed with the wrong sign
        if power < -1e-9:
            raise MeasurementError(f"{name} absorbs {-power:.3g} W; check the sign of its current")
        total += power
    return total


def worst(values, limit_min=None, limit_max=None):
    """The value with the least margin to its limits, margins taken in the value's own unit."""
    values = np.asarray(values, dtype=float).ravel()
    if values.size == 0:
        raise MeasurementError("no values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or infinity among the values")
    if limit_min is None and limit_max is None:
        raise MeasurementError("no limit given")

    margin = np.full(values.shape, np.inf)
    if limit_min is not None:
        margin = np.minimum(margin, values - _number("limit_min", limit_min))
    if limit_max is not None:
        margin = np.minimum(margin, _number("limit_max", limit_max) - values)
    return float(values[np.argmin(margin)])
