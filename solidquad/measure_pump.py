import numpy as np


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be matching one-dimensional arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("waveform contains NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise ValueError("time must increase")
    return time, values


def window_mean(time, values, start, stop):
    """Time average of a waveform from start to stop."""
    time, values = _checked(time, values)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def crossings(time, values, level, rising):
    """Interpolated times at which a waveform crosses level in one direction."""
    time, values = _checked(time, values)
    above = values > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    index = index[above[index + 1] == rising]
    fraction = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def pulse_widths(time, values, level):
    """Widths of the high pulses of a waveform, each from a rising to the next falling crossing."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    widths = []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            widths.append(later[0] - rise)
    if not widths:
        raise ValueError("waveform has no complete high pulse")
    return np.array(widths)


def mismatch_pct(up, down):
    """Up current less down current, in percent of their mean."""
    if not (np.isfinite(up) and np.isfinite(down)) or up <= 0 or down <= 0:
        raise ValueError(f"pump currents {up} and {down} must be positive")
    return 100.0 * (up - down) / (0.5 * (up + down))


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to pick the worst from")
    return float(values[np.argmax(np.abs(values))])


def cycle_charge(time, current, start, period, cycles):
    """Mean charge a cycle carried by a current over whole cycles from start."""
    if cycles < 1 or period <= 0:
        raise ValueError("need at least one cycle of positive period")
    return window_mean(time, current, start, start + cycles * period) * period
