import numpy as np

from solidquad.measure import MeasurementError, _signal


def window_mean(time, values, start, stop):
    """Time average of a waveform from start to stop."""
    time, values = _signal(time, values, strict=True)
    if not (time[0] <= start < stop <= time[-1]):
        raise ValueError(f"window {start:g} to {stop:g} s lies outside the waveform")
    grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def crossings(time, values, level, rising):
    """Interpolated times at which a waveform crosses level in one direction."""
    time, values = _signal(time, values, strict=True)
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


def pulses_from(time, values, level):
    """Start times and widths of the complete high pulses of a waveform."""
    rises = crossings(time, values, level, True)
    falls = crossings(time, values, level, False)
    starts, widths = [], []
    for rise in rises:
        later = falls[falls > rise]
        if later.size:
            starts.append(rise)
            widths.append(later[0] - rise)
    if not widths:
        raise MeasurementError("waveform has no complete high pulse")
    return np.array(starts), np.array(widths)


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


def cycle_charges(time, current, centres, period):
    """Charge carried by a current in one period around each of the given times."""
    time, current = _signal(time, current, strict=True)
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size == 0 or not np.all(np.isfinite(centres)):
        raise MeasurementError("no cycle times to measure")
    if not (np.isfinite(period) and period > 0):
        raise MeasurementError(f"period {period} must be positive")
    charges = []
    for centre in centres:
        start, stop = centre - 0.5 * period, centre + 0.5 * period
        if start < time[0] or stop > time[-1]:
            raise MeasurementError(f"cycle around {centre:g} s lies outside the waveform")
        grid = np.concatenate([[start], time[(time > start) & (time < stop)], [stop]])
        charges.append(np.trapezoid(np.interp(grid, time, current), grid))
    return np.array(charges)


def charge_line(offsets, charges):
    """Least-squares line of charge a cycle against the feedback delay: slope (A), intercept (C) and the
    largest residual (C). The pump must add charge as fb falls behind ref, so a falling line fails."""
    offsets = np.asarray(offsets, dtype=float)
    charges = np.asarray(charges, dtype=float)
    if offsets.ndim != 1 or offsets.shape != charges.shape or offsets.size < 3:
        raise MeasurementError("need at least three offsets, each with a charge")
    if not (np.all(np.isfinite(offsets)) and np.all(np.isfinite(charges))):
        raise MeasurementError("NaN or infinity among the offsets or charges")
    if not (np.any(offsets < 0) and np.any(offsets > 0)):
        raise MeasurementError("the offsets must lie on both sides of zero")
    slope, intercept = np.polyfit(offsets, charges, 1)
    if slope <= 0:
        raise MeasurementError(f"charge falls as fb lags ({slope:.3g} A): up and down are swapped")
    residual = charges - (intercept + slope * offsets)
    return float(slope), float(intercept), float(np.max(np.abs(residual)))


def static_offset(charge, slope):
    """Net charge a cycle in phase over the charge slope, in seconds. Positive when the net charge is up,
    so that fb settles ahead of ref in lock."""
    charge = float(charge)
    slope = float(slope)
    if not (np.isfinite(charge) and np.isfinite(slope)):
        raise MeasurementError("charge and slope must be finite")
    if slope <= 0:
        raise MeasurementError(f"charge slope {slope:.3g} A must be positive")
    return charge / slope



def filter_time_constant(r, c1, c2):
    """Time constant (s) with which a step on C2 of an R, C1, C2 loop filter drains into C1."""
    values = np.array([r, c1, c2], dtype=float)
    if not (np.all(np.isfinite(values)) and np.all(values > 0)):
        raise MeasurementError(f"filter values {r}, {c1} and {c2} must be positive")
    return float(r * c1 * c2 / (c1 + c2))


def remaining_excursion(samples, ratio):
    """What is left of a first-order decay at the last of its samples, from the change between the last two and
    the decay ratio from one sample to the next. A waveform falling to its settled level gives a positive value."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 2 or not np.all(np.isfinite(samples)):
        raise MeasurementError("need at least two finite samples of the decay")
    if not (np.isfinite(ratio) and 0 < ratio < 1):
        raise MeasurementError(f"decay ratio {ratio} must lie between 0 and 1")
    return float((samples[-2] - samples[-1]) * ratio / (1 - ratio))
