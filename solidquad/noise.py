"""Phase noise and jitter from the ring's impulse sensitivity and the noise of the loop's blocks.

The ring follows Hajimiri and Lee, A General Theory of Phase Noise in Electrical Oscillators (IEEE JSSC,
1998): a charge dq injected at phase x of the cycle moves the phase by Gamma(x) dq / qmax. Spectra are
single-sided, in rad^2/Hz for phase and A^2/Hz or V^2/Hz for sources, and L(f) is half the phase spectrum.
"""

import numpy as np

from solidquad import loop_model
from solidquad.measure import MeasurementError, edge_times

BAND = (10e3, 40e6)


def _wave(name, t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 4:
        raise MeasurementError(f"{name}: time and signal must be one-dimensional and of one length")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError(f"{name}: NaN or infinity in the waveform")
    return t, v


def _all_edges(t, v):
    rising = edge_times(t, v, 0.0, rising=True)
    falling = edge_times(t, v, 0.0, rising=False)
    return rising, np.sort(np.concatenate((rising, falling)))


def kick_response(t_still, v_still, t_kicked, v_kicked, centres, charge, settle_cycles=2):
    """Phase of each kick in the cycle (rad) and the phase step it caused per coulomb (rad/C).

    v_still and v_kicked are the same differential ring signal without and with the kicks. Every zero
    crossing of the kicked run is compared with the still run's, and the step of a kick is the mean shift
    over the last settle_cycles cycles before the next kick less the same before it. An earlier edge is a
    phase advance, and a positive charge that advances the phase gives a positive result.
    """
    t_still, v_still = _wave("still run", t_still, v_still)
    t_kicked, v_kicked = _wave("kicked run", t_kicked, v_kicked)
    centres = np.asarray(centres, dtype=float)
    if centres.ndim != 1 or centres.size < 2 or np.any(np.diff(centres) <= 0):
        raise MeasurementError("at least two kicks in rising order are needed")
    if not (np.isfinite(charge) and charge != 0):
        raise MeasurementError("the kick charge must be a nonzero number")

    rising, still = _all_edges(t_still, v_still)
    _, kicked = _all_edges(t_kicked, v_kicked)
    if rising.size < 3:
        raise MeasurementError("the still run has fewer than three rising edges")
    period = float(np.median(np.diff(rising)))
    if kicked.size < 2:
        raise MeasurementError("the kicked run has fewer than two zero crossings")

    # pair each crossing with the kicked run's nearest, so that an edge lost at either end does not matter
    nearest = np.clip(np.searchsorted(kicked, still), 1, kicked.size - 1)
    nearest = np.where(np.abs(kicked[nearest - 1] - still) < np.abs(kicked[nearest] - still), nearest - 1, nearest)
    shift = kicked[nearest] - still
    paired = np.abs(shift) < period / 4
    if np.count_nonzero(~paired) > 2:
        raise MeasurementError(f"{np.count_nonzero(~paired)} zero crossings of the still run have no kicked partner")
    still, shift = still[paired], shift[paired]
    if np.max(np.abs(shift)) > period / 8:
        raise MeasurementError(f"edges move by {np.max(np.abs(shift)) * 1e12:.3g} ps, the kicks are not small")

    window = settle_cycles * period
    ends = np.append(centres[1:] - period / 4, still[-1])
    if ends[-1] - centres[-1] < window + period / 2:
        raise MeasurementError("the run ends too soon after the last kick")

    def mean_shift(stop):
        inside = (still > stop - window) & (still <= stop)
        if np.count_nonzero(inside) < 2:
            raise MeasurementError(f"no edges in the window before {stop * 1e9:.4g} ns")
        return float(np.mean(shift[inside]))

    steps = []
    phases = []
    for k, centre in enumerate(centres):
        if centre - window - period / 4 < still[0]:
            raise MeasurementError(f"kick at {centre * 1e9:.4g} ns comes before the ring runs steadily")
        before = mean_shift(centre - period / 4)
        after = mean_shift(ends[k])
        steps.append(-2 * np.pi * (after - before) / period)
        last = rising[rising <= centre]
        if last.size == 0:
            raise MeasurementError(f"no rising edge before the kick at {centre * 1e9:.4g} ns")
        phases.append(2 * np.pi * ((centre - last[-1]) / period % 1.0))
    return np.array(phases), np.array(steps) / charge, period


def cycle_mean(phase, values):
    """Mean over one cycle of values sampled at phase (rad), taken as periodic and linear between samples."""
    phase = np.asarray(phase, dtype=float) % (2 * np.pi)
    values = np.asarray(values, dtype=float)
    if phase.ndim != 1 or phase.size < 2 or values.shape[0] != phase.size:
        raise MeasurementError("at least two phases, one value each, are needed")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or infinity in the values over the cycle")
    order = np.argsort(phase)
    phase, values = phase[order], values[order]
    closed = np.append(phase, phase[0] + 2 * np.pi)
    wrapped = np.concatenate((values, values[:1]), axis=0)
    return np.trapezoid(wrapped, closed, axis=0) / (2 * np.pi)


def isf_figures(phase, gamma):
    """rms and dc of an impulse sensitivity function sampled over the cycle."""
    return {"rms": float(np.sqrt(cycle_mean(phase, np.square(gamma)))), "dc": float(cycle_mean(phase, gamma))}


def periodic_interp(phase, sample_phase, samples):
    """samples (one row per sample_phase) at phase, linear and periodic over 2 pi."""
    sample_phase = np.asarray(sample_phase, dtype=float) % (2 * np.pi)
    samples = np.asarray(samples, dtype=float)
    order = np.argsort(sample_phase)
    sample_phase, samples = sample_phase[order], samples[order]
    extended = np.concatenate((sample_phase[-1:] - 2 * np.pi, sample_phase, sample_phase[:1] + 2 * np.pi))
    rows = np.concatenate((samples[-1:], samples, samples[:1]), axis=0)
    phase = np.asarray(phase, dtype=float) % (2 * np.pi)
    if rows.ndim == 1:
        return np.interp(phase, extended, rows)
    return np.stack([np.interp(phase, extended, rows[:, k]) for k in range(rows.shape[1])], axis=1)


def split_spectrum(frequency, psd, white_from):
    """White floor and flicker part of a noise spectrum.

    The floor is the smallest density at or above white_from, and the flicker part is what lies above it,
    never below zero.
    """
    frequency, psd = _spectrum(frequency, psd)
    high = frequency >= white_from
    if not np.any(high):
        raise MeasurementError(f"the spectrum stops below {white_from:.3g} Hz")
    floor = float(np.min(psd[high]))
    return floor, np.clip(psd - floor, 0.0, None)


def _spectrum(frequency, psd):
    frequency = np.asarray(frequency, dtype=float)
    psd = np.asarray(psd, dtype=float)
    if frequency.ndim != 1 or frequency.shape != psd.shape[:1] or frequency.size < 2:
        raise MeasurementError("a noise spectrum needs one density for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise MeasurementError("NaN or infinity in a noise spectrum")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0 or np.any(psd < 0):
        raise MeasurementError("frequencies must rise from above zero, densities must not be negative")
    return frequency, psd


def at(offsets, frequency, psd):
    """A spectrum interpolated on a log scale at offsets, which it must cover."""
    frequency, psd = _spectrum(frequency, psd)
    offsets = np.asarray(offsets, dtype=float)
    if offsets.min() < frequency[0] * (1 - 1e-9) or offsets.max() > frequency[-1] * (1 + 1e-9):
        raise MeasurementError(f"the spectrum covers {frequency[0]:.3g} to {frequency[-1]:.3g} Hz, "
                               f"not {offsets.min():.3g} to {offsets.max():.3g} Hz")
    return np.exp(np.interp(np.log(offsets), np.log(frequency), np.log(np.maximum(psd, 1e-300))))


def pair_spectra(side, differential, common):
    """Real cross density of a pair's differential and common-mode currents, and the correlation of its sides.

    side is the density of one side's current, differential that of half the difference of the sides and common
    that of their mean, all at the same frequencies. The side current is the sum of the other two, which gives
    the cross density. A cross density beyond what the two densities allow by more than 1% fails.
    """
    side, differential, common = (np.asarray(x, dtype=float) for x in (side, differential, common))
    if not side.shape == differential.shape == common.shape:
        raise MeasurementError("the side, differential and common densities must have one shape")
    if not all(np.all(np.isfinite(x)) for x in (side, differential, common)):
        raise MeasurementError("NaN or infinity in a pair's densities")
    if np.any(side < 0) or np.any(differential < 0) or np.any(common < 0):
        raise MeasurementError("negative noise density")
    cross = (side - differential - common) / 2
    bound = np.sqrt(differential * common)
    if np.any(np.abs(cross) > 1.01 * bound + 1e-300):
        raise MeasurementError("the side's density does not fit the differential and common densities")
    cross = np.clip(cross, -bound, bound)
    other = differential + common - 2 * cross
    rho = (common - differential) / np.sqrt(np.maximum(side * other, 1e-300))
    return cross, rho


def pair_split(frequency, side, differential, common, white_from):
    """White floor and flicker part of a pair's differential, common and cross densities.

    The floor of all three is taken at one frequency, where the differential and common densities sum lowest at
    or above white_from, and the flicker part is what lies above it. The flicker parts of the two densities
    never fall below zero, and their cross part is held within what they allow.
    """
    frequency, _ = _spectrum(frequency, np.asarray(side, dtype=float))
    cross, _ = pair_spectra(side, differential, common)
    differential = np.asarray(differential, dtype=float)
    common = np.asarray(common, dtype=float)
    high = np.flatnonzero(frequency >= white_from)
    if high.size == 0:
        raise MeasurementError(f"the spectrum stops below {white_from:.3g} Hz")
    k = high[np.argmin((differential + common)[high])]
    white = np.array([differential[k], common[k], cross[k]])
    flicker_d = np.clip(differential - white[0], 0.0, None)
    flicker_c = np.clip(common - white[1], 0.0, None)
    bound = np.sqrt(flicker_d * flicker_c)
    return white, np.stack([flicker_d, flicker_c, np.clip(cross - white[2], -bound, bound)])


def stage_phase_noise(offsets, kick_phase, differential, common, bias_phase, white, flicker, stages):
    """Open-loop phase spectrum of the ring from the differential and common-mode current noise of its stages.

    differential and common are Gamma / qmax (rad/C) at kick_phase for a charge into the two outputs of a stage
    in opposite and in equal senses. white (A^2/Hz) has a row for each bias point at bias_phase: the
    differential and common densities and their real cross density. flicker (A^2/Hz) has the same three rows
    over offsets for each bias point. Every one of stages alike stages adds the same share, taken as
    uncorrelated with the others.

    White noise enters as mean(gd^2 Sd + gc^2 Sc + 2 gd gc Sdc). Flicker is taken side by side, each side's
    flicker as one slow source shaped over the cycle, so it enters as ap^2 + an^2 + 2 rho ap an, where
    ap = mean(gp sqrt(Fp)) with gp = (gd + gc) / 2 for the p side, gn = (gc - gd) / 2 for the n side, and rho
    the cycle's mean correlation of the two sides' flicker.
    """
    offsets = np.asarray(offsets, dtype=float)
    differential = np.asarray(differential, dtype=float)
    common = np.asarray(common, dtype=float)
    white = np.asarray(white, dtype=float)
    flicker = np.asarray(flicker, dtype=float)
    points = np.size(bias_phase)
    if differential.shape != np.shape(kick_phase) or common.shape != differential.shape:
        raise MeasurementError("one differential and one common sensitivity are needed a kick")
    if white.shape != (points, 3) or flicker.shape != (points, 3, offsets.size):
        raise MeasurementError("three white densities and three flicker rows over the offsets are needed a bias point")
    for densities in (white, np.moveaxis(flicker, 1, -1)):
        if np.any(densities[..., :2] < 0):
            raise MeasurementError("negative noise density")
        if np.any(densities[..., 2] ** 2 > densities[..., 0] * densities[..., 1] * (1 + 1e-9)):
            raise MeasurementError("a cross density beyond the differential and common densities")
    if int(stages) != stages or stages < 1:
        raise MeasurementError("the number of stages must be a positive whole number")

    white_at = periodic_interp(kick_phase, bias_phase, white)
    white_part = cycle_mean(kick_phase, differential**2 * white_at[:, 0] + common**2 * white_at[:, 1]
                            + 2 * differential * common * white_at[:, 2])

    # sides: p = c + d, n = c - d
    f_d, f_c, f_dc = flicker[:, 0, :], flicker[:, 1, :], flicker[:, 2, :]
    sides = {"p": (f_d + f_c + 2 * f_dc, (common + differential) / 2),
             "n": (f_d + f_c - 2 * f_dc, (common - differential) / 2)}
    amplitude = {name: cycle_mean(kick_phase, gain[:, None] * np.sqrt(np.clip(periodic_interp(kick_phase, bias_phase,
                                                                                          density), 0.0, None)))
                 for name, (density, gain) in sides.items()}
    rho = np.clip(cycle_mean(bias_phase, (f_c - f_d) / np.sqrt(np.maximum(sides["p"][0] * sides["n"][0], 1e-300))),
                  -1.0, 1.0)
    flicker_part = amplitude["p"] ** 2 + amplitude["n"] ** 2 + 2 * rho * amplitude["p"] * amplitude["n"]
    return stages * (white_part + flicker_part) / (2 * np.pi * offsets) ** 2


def tracking(offsets, frequency, response):
    """A complex response at offsets, interpolated in magnitude (log) and phase (linear) against log frequency."""
    frequency = np.asarray(frequency, dtype=float)
    response = np.asarray(response, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != response.shape or frequency.size < 2:
        raise MeasurementError("a response needs one value for each frequency")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(response))) or np.any(response == 0):
        raise MeasurementError("NaN, infinity or zero in a response")
    magnitude = at(offsets, frequency, np.abs(response))
    phase = np.interp(np.log(offsets), np.log(frequency), np.unwrap(np.angle(response)))
    return magnitude * np.exp(1j * phase)


def frequency_to_phase(offsets, frequency_psd):
    """Phase spectrum (rad^2/Hz) of a frequency noise (Hz^2/Hz)."""
    offsets = np.asarray(offsets, dtype=float)
    return np.asarray(frequency_psd, dtype=float) / offsets**2


def current_to_phase(current_psd, icp, on_fraction):
    """Reference-referred phase spectrum (rad^2/Hz) of the pump's current noise while it is on."""
    if not (np.isfinite(icp) and icp > 0):
        raise MeasurementError("Icp must be a positive number")
    if not (np.isfinite(on_fraction) and 0 < on_fraction <= 1):
        raise MeasurementError(f"on-time fraction {on_fraction!r} is not within 0 to 1")
    return np.asarray(current_psd, dtype=float) * on_fraction * (2 * np.pi / icp) ** 2


def floor_to_phase(offsets, level_dbc):
    """Phase spectrum (rad^2/Hz) of a flat L(f) in dBc/Hz."""
    return np.full(np.shape(offsets), 2 * 10 ** (level_dbc / 10))


def shaping(offsets, Icp, Kvco, R, C1, C2, N):
    """Power transfers to the output phase: (from the reference's phase, from the oscillator's phase)."""
    H = loop_model.closed_loop(offsets, Icp, Kvco, R, C1, C2, N)
    return np.abs(N * H) ** 2, np.abs(1 - H) ** 2


def load_division(offsets, R, C1, C2, c_load):
    """Power transfer of the filter's open-circuit noise voltage onto vctrl when c_load hangs on vctrl:
    |1 / (1 + s c_load Z(s))|^2, Z the filter's own impedance."""
    if not (np.isfinite(c_load) and c_load >= 0):
        raise MeasurementError(f"the load on vctrl, {c_load!r} F, must be a number at or above zero")
    s = 2j * np.pi * np.asarray(offsets, dtype=float)
    return np.abs(1 / (1 + s * c_load * loop_model.impedance(s, R, C1, C2))) ** 2


def integrated_jitter(offsets, phase_psd, f0, band=BAND):
    """rms jitter (s) of a phase spectrum integrated over band, log-linear between points."""
    offsets, phase_psd = _spectrum(offsets, phase_psd)
    if not (np.isfinite(f0) and f0 > 0):
        raise MeasurementError("the carrier frequency must be a positive number")
    if band[0] < offsets[0] * (1 - 1e-9) or band[1] > offsets[-1] * (1 + 1e-9):
        raise MeasurementError(f"the spectrum covers {offsets[0]:.3g} to {offsets[-1]:.3g} Hz, "
                               f"not the band {band[0]:.3g} to {band[1]:.3g} Hz")
    grid = np.logspace(np.log10(band[0]), np.log10(band[1]), 2001)
    density = at(grid, offsets, phase_psd)
    return float(np.sqrt(np.trapezoid(density, grid)) / (2 * np.pi * f0))


def fom_db(jitter_s, power_w):
    """10 log10 of (jitter / 1 s)^2 (power / 1 mW)."""
    if not (np.isfinite(jitter_s) and jitter_s > 0 and np.isfinite(power_w) and power_w > 0):
        raise MeasurementError("jitter and power must be positive numbers")
    return float(10 * np.log10(jitter_s**2 * power_w / 1e-3))


def on_fraction(width_s, f_ref):
    """Share of each reference cycle that the pump's sources are on."""
    if not (np.isfinite(width_s) and width_s > 0 and np.isfinite(f_ref) and f_ref > 0):
        raise MeasurementError("the pulse width and reference frequency must be positive numbers")
    share = width_s * f_ref
    if share > 1:
        raise MeasurementError(f"pulses of {width_s * 1e9:.3g} ns are longer than a reference cycle")
    return float(share)


def dbc(phase_psd):
    """L(f) in dBc/Hz of a single-sided phase spectrum."""
    return 10 * np.log10(np.asarray(phase_psd, dtype=float) / 2)
