"""Loop gains of one opened ring stage from small-signal (.ac) data."""

import numpy as np


class MeasurementError(ValueError):
    pass


def _sweep(frequency, gain):
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.ndim != 1 or gain.shape != frequency.shape:
        raise MeasurementError(f"frequency {frequency.shape} and gain {gain.shape} do not match")
    if frequency.size < 3:
        raise MeasurementError("fewer than 3 frequency points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(gain))):
        raise MeasurementError("NaN or infinity in the sweep")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0):
        raise MeasurementError("frequency must be positive and rising")
    return frequency, gain


def phase_crossing(frequency, gain, phase_deg):
    """First frequency (Hz) at which the unwrapped phase of gain falls through phase_deg, and |gain| there.

    Both are interpolated linearly against log frequency.
    """
    frequency, gain = _sweep(frequency, gain)
    phase = np.degrees(np.unwrap(np.angle(gain)))
    below = np.flatnonzero((phase[:-1] > phase_deg) & (phase[1:] <= phase_deg))
    if below.size == 0:
        raise MeasurementError(f"the phase never falls through {phase_deg:g} degrees")
    k = below[0]
    fraction = (phase[k] - phase_deg) / (phase[k] - phase[k + 1])
    log_f = np.log(frequency[k]) + fraction * (np.log(frequency[k + 1]) - np.log(frequency[k]))
    magnitude = abs(gain[k]) + fraction * (abs(gain[k + 1]) - abs(gain[k]))
    return float(np.exp(log_f)), float(magnitude)


def peak_loop_gain(frequency, gain, stages, fmin, fmax):
    """Largest |gain|**stages with fmin <= f <= fmax."""
    frequency, gain = _sweep(frequency, gain)
    inside = (frequency >= fmin) & (frequency <= fmax)
    if not np.any(inside):
        raise MeasurementError(f"no point between {fmin:g} and {fmax:g} Hz")
    return float(np.max(np.abs(gain[inside]) ** stages))


def ring_loop_gains(frequency, dm_gain, cm_gain, stages=4, fmin=10e6, fmax=10e9):
    """Differential loop gain at the oscillation frequency against the peak common-mode loop gain.

    dm_gain is the stage's output over its main input with the auxiliary input
    leading by 180/stages degrees, cm_gain the output common mode over the
    input common mode with every input in phase. The ring oscillates where the
    stage lags its main input by 180/stages degrees.
    """
    if int(stages) != stages or stages < 2:
        raise MeasurementError(f"{stages!r} stages")
    fosc, magnitude = phase_crossing(frequency, dm_gain, -180.0 / stages)
    dm_loop = magnitude**stages
    cm_peak = peak_loop_gain(frequency, cm_gain, stages, fmin, fmax)
    if cm_peak <= 0:
        raise MeasurementError("the common-mode gain is zero")
    return {
        "fosc_hz": fosc,
        "dm_loop_gain": dm_loop,
        "cm_loop_gain_peak": cm_peak,
        "gain_ratio": dm_loop / cm_peak,
    }


def edge_frequency(t, v, level=0.0):
    """Mean frequency (Hz) from every crossing of level, rising and falling, over whole periods.

    Using both edges halves the window that a low frequency needs. The crossings must alternate
    in direction, and at least one whole period must lie between the first and the last.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float) - level
    if t.ndim != 1 or v.shape != t.shape or t.size < 3:
        raise MeasurementError("time and signal must be one-dimensional, of equal length and 3 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("NaN or infinity in the waveform")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase")

    above = v >= 0
    k = np.flatnonzero(above[1:] != above[:-1])
    times = t[k] - v[k] * (t[k + 1] - t[k]) / (v[k + 1] - v[k])
    rising = above[k + 1]
    if np.any(rising[1:] == rising[:-1]):
        raise MeasurementError("crossings do not alternate")
    halves = (times.size - 1) // 2 * 2
    if halves < 2:
        raise MeasurementError(f"{times.size} crossings, at least 3 are needed")
    return (halves / 2) / (times[halves] - times[0])


def tuning_margin(low, high, target):
    """How far target lies inside the tuning range low to high, in their unit, negative outside."""
    values = np.array([low, high, target], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError(f"NaN or infinity in range {low} to {high} or target {target}")
    if high <= low:
        raise MeasurementError(f"tuning range {low} to {high} does not rise")
    return float(min(target - low, high - target))


def drift_margin(ranges, target):
    """Smallest tuning_margin of target over (low, high) ranges, one for each temperature a locked band drifted to."""
    ranges = list(ranges)
    if not ranges:
        raise MeasurementError("no tuning range")
    return min(tuning_margin(low, high, target) for low, high in ranges)
