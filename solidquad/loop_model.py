"""Continuous-time phase-domain model of the charge-pump loop.

Chen, Dual-Delay Path Ring Oscillators, section 2.2.2, with the divider
ratio fixed and a second-order passive filter: R in series with C1, and C2
across both. Icp in A, Kvco in Hz/V, R in ohm, C1 and C2 in F.
"""

from typing import NamedTuple

import numpy as np
from scipy import linalg, optimize

from solidquad.measure import _signal


class LoopFigures(NamedTuple):
    bandwidth_hz: float
    peaking_db: float
    unity_gain_hz: float
    phase_margin_deg: float

    def __getitem__(self, key):
        if isinstance(key, str):
            return getattr(self, key)
        return tuple.__getitem__(self, key)


def _check(Icp, Kvco, R, C1, C2, N):
    for name, value in (("Icp", Icp), ("Kvco", Kvco), ("R", R), ("C1", C1), ("C2", C2), ("N", N)):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"{name} = {value!r} must be a positive number")


def impedance(s, R, C1, C2):
    return (1 + s * R * C1) / (s * (C1 + C2) * (1 + s * R * C1 * C2 / (C1 + C2)))


def open_loop(f, Icp, Kvco, R, C1, C2, N):
    """L(j 2 pi f), from reference phase to divided phase."""
    _check(Icp, Kvco, R, C1, C2, N)
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return Icp / (2 * np.pi) * impedance(s, R, C1, C2) * (2 * np.pi * Kvco) / s / N


def closed_loop(f, Icp, Kvco, R, C1, C2, N):
    """H = L / (1 + L), from reference phase to divided phase (times N to the output)."""
    L = open_loop(f, Icp, Kvco, R, C1, C2, N)
    return L / (1 + L)


def bandwidth_peaking(Icp, Kvco, R, C1, C2, N):
    """Closed-loop -3 dB bandwidth, peaking, unity-gain frequency and phase margin."""
    _check(Icp, Kvco, R, C1, C2, N)
    args = (Icp, Kvco, R, C1, C2, N)

    def gain_db(f):
        return 20 * np.log10(np.abs(closed_loop(f, *args)))

    def open_db(f):
        return 20 * np.log10(np.abs(open_loop(f, *args)))

    # coarse grid around the natural frequency, then refine each figure
    natural = np.sqrt(Icp * Kvco / (N * (C1 + C2))) / (2 * np.pi)
    f = np.logspace(np.log10(natural) - 4, np.log10(natural) + 4, 4001)
    gain = gain_db(f)

    above = np.flatnonzero(gain >= -3.0103)
    if above.size == 0 or above[-1] == f.size - 1:
        raise ValueError("no -3 dB point on the frequency grid")
    last = above[-1]
    bandwidth = optimize.brentq(lambda x: gain_db(x) + 3.0103, f[last], f[last + 1], xtol=1e-9 * f[last])

    top = int(np.argmax(gain))
    if gain[top] > 0 and 0 < top < f.size - 1:
        best = optimize.minimize_scalar(
            lambda x: -gain_db(np.exp(x)), bounds=(np.log(f[top - 1]), np.log(f[top + 1])), method="bounded",
            options={"xatol": 1e-10},
        )
        peaking = max(float(-best.fun), float(gain[top]))
    else:
        peaking = 0.0

    loop = open_db(f)
    cross = np.flatnonzero((loop[:-1] >= 0) & (loop[1:] < 0))
    if cross.size != 1:
        raise ValueError(f"open loop crosses unity gain {cross.size} times")
    i = cross[0]
    unity = optimize.brentq(open_db, f[i], f[i + 1], xtol=1e-9 * f[i])
    margin = 180 + np.degrees(np.angle(open_loop(unity, *args)))
    return LoopFigures(bandwidth, peaking, unity, float(margin))


def gain_spread(icp, kvco, reference):
    """Icp Kvco (A Hz/V) at each Kvco of one Icp, and each over reference."""
    kvco = np.asarray(kvco, dtype=float)
    if kvco.ndim != 1 or kvco.size == 0:
        raise ValueError("at least one Kvco is needed")
    for value in (icp, reference, *kvco):
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"Icp, Kvco and the reference must be positive numbers, not {value!r}")
    products = icp * kvco
    return products, products / reference


def phase_step(Icp, Kvco, R, C1, C2, N, f_ref, step_s, freq_error_hz=0.0, cycles=64):
    """Ref-to-fb time error (s) at reference edges n / f_ref, n = 0 .. cycles - 1.

    The reference phase steps by step_s seconds at t = 0. A positive step
    advances the reference edges, so fb lags and the first error is +step_s.
    freq_error_hz > 0 starts the output that far above N f_ref, which pulls
    fb early as a ramp until the filter has taken it up.
    """
    _check(Icp, Kvco, R, C1, C2, N)
    _check_step(f_ref, step_s, freq_error_hz, cycles)

    # E(s) = S(s) (b / s - a / s^2) with S = 1 / (1 + L), a = df / f0, b = step
    Ct, tau2, a, b = C1 + C2, R * C1 * C2 / (C1 + C2), freq_error_hz / (N * f_ref), step_s
    numerator = Ct * np.array([b * tau2, b - a * tau2, -a])
    return _sampled(numerator, _characteristic(Icp, Kvco, R, C1, C2, N), f_ref, cycles)


def control_step(Icp, Kvco, R, C1, C2, N, f_ref, step_s, freq_error_hz=0.0, cycles=64):
    """Change of vctrl (V) at each reference edge for the same step as phase_step.

    This is the cycle-averaged voltage. The pump pulse of each cycle adds a
    ripple on C2 that the model does not hold.
    """
    _check(Icp, Kvco, R, C1, C2, N)
    _check_step(f_ref, step_s, freq_error_hz, cycles)

    # V(s) = Z(s) Icp f_ref E(s)
    a, b = freq_error_hz / (N * f_ref), step_s
    numerator = Icp * f_ref * np.array([b * R * C1, b - a * R * C1, -a])
    return _sampled(numerator, _characteristic(Icp, Kvco, R, C1, C2, N), f_ref, cycles, pole_at_zero=True)


def _check_step(f_ref, step_s, freq_error_hz, cycles):
    if not (np.isfinite(f_ref) and f_ref > 0):
        raise ValueError("f_ref must be a positive number")
    if not (np.isfinite(step_s) and np.isfinite(freq_error_hz)):
        raise ValueError("step_s and freq_error_hz must be finite")
    if int(cycles) != cycles or cycles < 1:
        raise ValueError("cycles must be a positive whole number")


def _characteristic(Icp, Kvco, R, C1, C2, N):
    K = Icp * Kvco / N
    Ct = C1 + C2
    return np.array([R * C1 * C2, Ct, K * R * C1, K])


def _sampled(numerator, denominator, f_ref, cycles, pole_at_zero=False):
    """Inverse Laplace transform of numerator / denominator at t = n / f_ref.

    With pole_at_zero the transform is divided by s as well.
    """
    if pole_at_zero:
        denominator = np.append(denominator, 0.0)
    order = denominator.size - 1
    numerator = np.concatenate((np.zeros(order - numerator.size), numerator))

    # time counted in reference cycles keeps the state matrix well scaled
    scale = float(f_ref) ** np.arange(order, -1, -1)
    denominator = denominator * scale
    numerator = numerator * scale[1:] / denominator[0]
    denominator = denominator / denominator[0]

    # controllable canonical form, impulse response sampled once a cycle
    A = np.zeros((order, order))
    A[0, :] = -denominator[1:]
    A[np.arange(1, order), np.arange(order - 1)] = 1.0
    advance = linalg.expm(A)
    state = np.zeros(order)
    state[0] = 1.0
    response = np.empty(int(cycles))
    for n in range(int(cycles)):
        response[n] = numerator @ state
        state = advance @ state
    return response * f_ref


def settling_time(error, step_s, f_ref, fraction):
    """Time (s) of the first reference edge after which |error| stays within fraction of |step_s|."""
    outside = np.flatnonzero(np.abs(np.asarray(error)) > fraction * abs(step_s))
    if outside.size == 0:
        return 0.0
    if outside[-1] == len(error) - 1:
        raise ValueError("the error has not settled within the samples given")
    return (outside[-1] + 1) / f_ref


def model_error_pct(measured_s, modelled_s, step_s):
    """Largest per-cycle difference between measured and modelled errors, in % of the step."""
    measured = np.asarray(measured_s, dtype=float)
    modelled = np.asarray(modelled_s, dtype=float)
    if measured.ndim != 1 or measured.size == 0:
        raise ValueError("no measured cycles")
    if measured.shape != modelled.shape:
        raise ValueError(f"{measured.size} measured cycles against {modelled.size} modelled")
    if not (np.all(np.isfinite(measured)) and np.all(np.isfinite(modelled))):
        raise ValueError("NaN or infinity in the step response")
    if not (np.isfinite(step_s) and step_s != 0):
        raise ValueError("the step must be a nonzero number")
    return float(np.max(np.abs(measured - modelled)) / abs(step_s) * 100)


def ring_fit_frequency(fit, band, vctrl, vmid=1.4):
    """Frequency (Hz) of the fitted ring at vctrl."""
    dv = np.asarray(vctrl, dtype=float) - vmid
    return fit["funit"] * (fit["base"] + band) * (1 + fit["kt1"] * dv + fit["kt2"] * dv**2)


def ring_fit(band, vctrl, f_hz, base, vmid=1.4):
    """Parameters of models/ring_divider_phase.sp from one band's tuning curve.

    f = funit (base + band) (1 + kt1 dv + kt2 dv^2) with dv = vctrl - vmid, base the band DAC's fixed units,
    fitted by least squares. Returns funit (Hz), kt1 (1/V), kt2 (1/V^2) and base.
    """
    vctrl = np.asarray(vctrl, dtype=float)
    f_hz = np.asarray(f_hz, dtype=float)
    if int(band) != band or not 0 <= band <= 63:
        raise ValueError(f"band {band!r} is not a 6-bit code")
    if vctrl.ndim != 1 or vctrl.shape != f_hz.shape or vctrl.size < 3:
        raise ValueError("need at least 3 points of vctrl and frequency, one for one")
    if not (np.all(np.isfinite(vctrl)) and np.all(np.isfinite(f_hz)) and np.all(f_hz > 0)):
        raise ValueError("NaN, infinity or a frequency of zero in the tuning curve")
    dv = vctrl - vmid
    if np.unique(dv).size < 3:
        raise ValueError("need at least 3 distinct control voltages")

    if int(base) != base or base < 1:
        raise ValueError(f"DAC base {base!r} is not a positive unit count")
    c2, c1, c0 = np.polyfit(dv, f_hz, 2)
    return {"funit": c0 / (base + band), "kt1": c1 / c0, "kt2": c2 / c0, "base": int(base)}


def ring_fit_vctrl(fit, band, f_hz, vmid=1.4):
    """Control voltage (V) at which the fitted ring runs at f_hz, the root nearest vmid."""
    if not (np.isfinite(f_hz) and f_hz > 0):
        raise ValueError("the frequency must be a positive number")
    c0 = fit["funit"] * (fit["base"] + band)
    roots = np.roots([c0 * fit["kt2"], c0 * fit["kt1"], c0 - f_hz]) if fit["kt2"] else np.array([(f_hz / c0 - 1) / fit["kt1"]])
    real = roots[np.abs(np.imag(roots)) < 1e-12].real
    if real.size == 0:
        raise ValueError(f"the fitted ring never reaches {f_hz:.6g} Hz")
    return float(vmid + real[np.argmin(np.abs(real))])


def ring_edges(t, phase):
    """Times (s) at which a ring phase in cycles passes each whole number, interpolated."""
    t, phase = _signal(t, phase)
    if np.any(np.diff(phase) < 0):
        raise ValueError("the phase runs backwards")
    whole = np.arange(np.ceil(phase[0]), np.floor(phase[-1]) + 1)
    if whole.size == 0:
        raise ValueError("the phase passes no whole cycle")

    # a held phase or a repeated time point at a breakpoint gives repeated values, and np.interp needs
    # them strictly rising
    keep = np.concatenate(([True], np.diff(phase) > 0))
    return np.interp(whole, phase[keep], t[keep])


def deck_lock_point(v_low, f_low, v_high, f_high, target, shape=None, span=(1.0, 1.8)):
    """Control voltage (V) of target (Hz) between or beyond two runs, and the gain there (Hz/V).

    Without shape the frequency is taken as linear in vctrl. With shape, a tuning curve f(v) from
    another bench, the ratio of the runs to that curve is taken as linear instead, which keeps the curve's
    bend when the target lies beyond the two runs. The answer must lie within span.
    """
    values = np.array([v_low, f_low, v_high, f_high, target], dtype=float)
    if not np.all(np.isfinite(values)) or np.any(values[[1, 3, 4]] <= 0):
        raise ValueError("NaN, infinity or a frequency of zero")
    if v_high <= v_low:
        raise ValueError("the second control voltage must be the higher")
    if f_high <= f_low:
        raise ValueError(f"frequency does not rise with vctrl ({f_low:.6g} to {f_high:.6g} Hz)")
    shape = shape or (lambda v: 1.0)
    ratio_low, ratio_high = f_low / shape(v_low), f_high / shape(v_high)

    def frequency(v):
        return shape(v) * (ratio_low + (v - v_low) / (v_high - v_low) * (ratio_high - ratio_low))

    grid = np.linspace(span[0], span[1], 801)
    above = np.flatnonzero(np.diff(np.sign(np.array([frequency(v) for v in grid]) - target)) != 0)
    if above.size != 1:
        raise ValueError(f"{target:.6g} Hz is crossed {above.size} times between {span[0]} and {span[1]} V")
    v = optimize.brentq(lambda x: frequency(x) - target, grid[above[0]], grid[above[0] + 1], xtol=1e-9)
    gain = (frequency(v + 1e-3) - frequency(v - 1e-3)) / 2e-3
    return float(v), float(gain)


def nearest_pair(volts, target, items):
    """The two items whose control voltages bracket target most closely, or the two nearest it when none
    bracket it, in rising order of voltage."""
    volts = np.asarray(volts, dtype=float)
    if volts.ndim != 1 or volts.size < 2 or volts.size != len(items) or not np.all(np.isfinite(volts)):
        raise ValueError("at least two finite control voltages, one for each item, are needed")
    if not np.isfinite(target):
        raise ValueError("the target voltage is not finite")
    order = np.argsort(volts)
    below, above = order[volts[order] <= target], order[volts[order] >= target]
    if below.size and above.size and below[-1] != above[0]:
        pair = [below[-1], above[0]]
    else:
        pair = sorted(np.argsort(np.abs(volts - target))[:2], key=lambda k: volts[k])
    if volts[pair[0]] == volts[pair[1]]:
        raise ValueError(f"two probes at the same control voltage {volts[pair[0]]:.6g} V")
    return items[pair[0]], items[pair[1]]


def edge_at(period_low, edge_low, period_high, edge_high, period):
    """Time (s) of an edge at period, from the same edge at two ring periods, taken as linear in the period.

    An edge that lies a fixed number of ring cycles after a fixed start moves in proportion to the period.
    """
    values = np.array([period_low, edge_low, period_high, edge_high, period], dtype=float)
    if not np.all(np.isfinite(values)) or period_low == period_high:
        raise ValueError("two distinct finite periods are needed")
    return float(edge_low + (period - period_low) / (period_high - period_low) * (edge_high - edge_low))


def net_charge(t, v_zero, v_ctrl, c1, c2, edges, before):
    """Charge (C) added to the filter between the first and the last of edges, each taken before it by before (s).

    The filter's charge is C1 v(zero) + C2 v(vctrl); taking it just ahead of each reference edge leaves out
    the pump pulse of that edge.
    """
    t = np.asarray(t, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2:
        raise ValueError("need at least two reference edges")
    charge = c1 * np.asarray(v_zero, dtype=float) + c2 * np.asarray(v_ctrl, dtype=float)
    if charge.shape != t.shape or not np.all(np.isfinite(charge)):
        raise ValueError("filter voltages missing or not finite")
    points = edges[[0, -1]] - before
    if points[0] < t[0] or points[1] > t[-1]:
        raise ValueError("the edges lie outside the waveform")
    start, stop = np.interp(points, t, charge)
    return float(stop - start)
