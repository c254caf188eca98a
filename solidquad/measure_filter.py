import numpy as np


def filter_impedance(frequency, r, c1, c2):
    """Impedance of R in series with C1, all in parallel with C2."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    return 1.0 / (s * c2 + 1.0 / (r + 1.0 / (s * c1)))


def fit_filter(frequency, impedance, tolerance=0.02):
    """R, C1 and C2 of a second-order loop filter from its driving-point impedance.

    The admittance Y = sC2 + sC1 / (1 + sRC1) is rearranged into the linear form
    Y = -a sY + b s + c s^2 with a = RC1, b = C1 + C2 and c = RC1C2, solved by least
    squares with every row scaled to relative error, and the result is checked
    against the data so that a curve of another shape cannot pass.
    """
    frequency = np.asarray(frequency, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if frequency.ndim != 1 or frequency.shape != impedance.shape:
        raise ValueError("frequency and impedance must be matching one-dimensional arrays")
    if frequency.size < 8:
        raise ValueError(f"{frequency.size} points are too few for a filter fit")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(impedance))):
        raise ValueError("impedance data contain NaN or infinite values")
    if np.any(frequency <= 0) or np.any(impedance == 0):
        raise ValueError("frequencies must be positive and impedances non-zero")

    s = 2j * np.pi * frequency
    admittance = 1.0 / impedance
    weight = 1.0 / np.abs(admittance)
    columns = np.stack([-s * admittance, s, s**2], axis=1) * weight[:, None]
    target = admittance * weight
    matrix = np.concatenate([columns.real, columns.imag])
    vector = np.concatenate([target.real, target.imag])

    # scale the unknowns so that the solve is well conditioned
    scale = np.abs(matrix).max(axis=0)
    if np.any(scale == 0):
        raise ValueError("impedance data do not span the filter's pole and zero")
    solution, *_ = np.linalg.lstsq(matrix / scale, vector, rcond=None)
    a, b, c = solution / scale
    if not (a > 0 and b > 0 and c > 0):
        raise ValueError("impedance data do not describe an R, C1, C2 filter")

    c2 = c / a
    c1 = b - c2
    if c1 <= 0:
        raise ValueError("impedance data do not describe an R, C1, C2 filter")
    r = a / c1

    # the linear form weighs the bands unevenly, so polish on relative error
    values = np.log([r, c1, c2])
    for _ in range(20):
        residual = _relative_residual(frequency, impedance, values)
        jacobian = np.empty((residual.size, 3))
        for k in range(3):
            step = np.zeros(3)
            step[k] = 1e-6
            jacobian[:, k] = (_relative_residual(frequency, impedance, values + step) - residual) / 1e-6
        update, *_ = np.linalg.lstsq(jacobian, -residual, rcond=None)
        values = values + np.clip(update, -1.0, 1.0)
        if np.abs(update).max() < 1e-9:
            break
    r, c1, c2 = np.exp(values)

    error = np.abs(filter_impedance(frequency, r, c1, c2) / impedance - 1.0)
    if error.max() > tolerance:
        raise ValueError(f"filter fit is off the data by {100 * error.max():.1f}%")
    return {"r_ohm": float(r), "c1_f": float(c1), "c2_f": float(c2)}


def _relative_residual(frequency, impedance, log_values):
    r, c1, c2 = np.exp(log_values)
    ratio = filter_impedance(frequency, r, c1, c2) / impedance - 1.0
    return np.concatenate([ratio.real, ratio.imag])
