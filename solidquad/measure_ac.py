"""Loop gains of one opened ring stage from small-signal (.ac) data."""

import numpy as np

from solidquad.measure import MeasurementError, _signal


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


def input_responses(out, first, second):
    """Transfers of a two-input stage from each input, solved from two excitations.

    Each argument holds one node voltage from both runs, shape (2, points):
    out = h_first * first + h_second * second holds in every run.
    """
    arrays = [np.asarray(a, dtype=complex) for a in (out, first, second)]
    if any(a.ndim != 2 or a.shape[0] != 2 for a in arrays) or len({a.shape for a in arrays}) != 1:
        raise MeasurementError("each response needs two runs of one sweep")
    if not all(np.all(np.isfinite(a)) for a in arrays):
        raise MeasurementError("NaN or infinity in a response")
    out, first, second = arrays
    determinant = first[0] * second[1] - first[1] * second[0]
    scale = np.maximum(np.abs(first[0] * second[1]), np.abs(first[1] * second[0]))
    if np.any(np.abs(determinant) <= 1e-6 * scale) or np.any(scale == 0):
        raise MeasurementError("the two excitations do not drive the inputs independently")
    h_first = (out[0] * second[1] - out[1] * second[0]) / determinant
    h_second = (first[0] * out[1] - first[1] * out[0]) / determinant
    return h_first, h_second


def loop_closures(frequency, gain, stages, tolerance_deg=5.0):
    """(frequency, |gain|**stages) wherever the phase of gain**stages passes a whole turn.

    The lowest point counts as the dc closure when its loop phase lies within
    tolerance_deg of a whole turn, so a sweep must start well below every pole.
    """
    frequency, gain = _sweep(frequency, gain)
    if int(stages) != stages or stages < 1:
        raise MeasurementError(f"{stages!r} stages")
    turns = stages * np.unwrap(np.angle(gain)) / (2 * np.pi)
    magnitude = np.abs(gain) ** stages
    found = []
    if abs(turns[0] - np.round(turns[0])) * 360 <= tolerance_deg:
        found.append((float(frequency[0]), float(magnitude[0])))
    for k in range(frequency.size - 1):
        low, high = sorted((turns[k], turns[k + 1]))
        for whole in range(int(np.floor(low)) + 1, int(np.ceil(high))):
            fraction = (whole - turns[k]) / (turns[k + 1] - turns[k])
            log_f = np.log(frequency[k]) + fraction * (np.log(frequency[k + 1]) - np.log(frequency[k]))
            found.append((float(np.exp(log_f)), float(magnitude[k] + fraction * (magnitude[k + 1] - magnitude[k]))))
    return found


def strongest_closure(frequency, gain, stages):
    """The closure of loop_closures with the largest loop gain, as (frequency, gain)."""
    found = loop_closures(frequency, gain, stages)
    if not found:
        raise MeasurementError(f"the {stages}-stage loop never closes in the sweep")
    return max(found, key=lambda item: item[1])


def dual_path_loop_gains(frequency, dm_main, dm_aux, cm_main, cm_aux, stages=4):
    """Differential loop gain at the oscillation frequency against the common-mode loops of a dual-path ring.

    dm_main and dm_aux are the stage's differential output over its main and its
    auxiliary input alone, cm_main and cm_aux the same for common mode. In the
    differential ring the auxiliary input leads the main one by 180/stages degrees,
    and the ring oscillates where the summed stage lags its main input by as much.
    In common mode the auxiliary pairs close a two-stage loop and the main pairs
    a loop of every stage, and the larger of the two is the peak.
    """
    if int(stages) != stages or stages < 4 or stages % 2:
        raise MeasurementError(f"{stages!r} stages, a dual-path ring needs an even number of 4 or more")
    frequency, dm_main = _sweep(frequency, dm_main)
    lead = np.exp(1j * np.pi / stages)
    summed = dm_main + _sweep(frequency, dm_aux)[1] * lead
    fosc, magnitude = phase_crossing(frequency, summed, -180.0 / stages)
    dm_loop = magnitude**stages
    aux_hz, aux_loop = strongest_closure(frequency, _sweep(frequency, cm_aux)[1], 2)
    main_hz, main_loop = strongest_closure(frequency, _sweep(frequency, cm_main)[1], stages)
    peak = max(aux_loop, main_loop)
    if peak <= 0:
        raise MeasurementError("the common-mode loop gain is zero")
    return {
        "fosc_hz": fosc,
        "dm_loop_gain": dm_loop,
        "cm_aux_loop_gain": aux_loop,
        "cm_aux_hz": aux_hz,
        "cm_main_loop_gain": main_loop,
        "cm_main_hz": main_hz,
        "cm_loop_gain_peak": peak,
        "gain_ratio": dm_loop / peak,
    }


def edge_frequency(t, v, level=0.0):
    """Mean frequency (Hz) from every crossing of level, rising and falling, over whole periods.

    Using both edges halves the window that a low frequency needs. The crossings must alternate
    in direction, and at least one whole period must lie between the first and the last.
    """
    t, v = _signal(t, v, strict=True)
    if t.size < 3:
        raise MeasurementError("fewer than 3 points")
    v = v - level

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


def capacitance_at(frequency, capacitance, at_hz):
    """Capacitance (F) of a swept .ac run at at_hz, interpolated against log frequency.

    A value at or below zero is not a capacitance and fails.
    """
    frequency, values = _sweep(frequency, capacitance)
    if np.any(np.abs(values.imag) > 0):
        raise MeasurementError("a capacitance must be real")
    values = values.real
    if not frequency[0] <= at_hz <= frequency[-1]:
        raise MeasurementError(f"{at_hz:.3g} Hz lies outside the sweep, {frequency[0]:.3g} to {frequency[-1]:.3g} Hz")
    if np.any(values <= 0):
        raise MeasurementError(f"capacitance at or below zero in the sweep ({values.min():.3g} F)")
    return float(np.interp(np.log(at_hz), np.log(frequency), values))
