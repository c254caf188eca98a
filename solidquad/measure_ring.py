"""Range margins of the ring and its agreement with the whole deck."""

import numpy as np

from solidquad.measure import MeasurementError


def _finite(name, value):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"{name} is not a number: {value!r}") from error
    if not np.isfinite(value) or value <= 0:
        raise MeasurementError(f"{name} must be a positive finite frequency, not {value}")
    return value


def range_margins_pct(fmin, fmax, low_limit, high_limit):
    """How far fmin lies below low_limit and fmax above high_limit, each in % of its limit, negative when missed."""
    fmin, fmax = _finite("fmin", fmin), _finite("fmax", fmax)
    low_limit, high_limit = _finite("low_limit", low_limit), _finite("high_limit", high_limit)
    if fmax <= fmin or high_limit <= low_limit:
        raise MeasurementError(f"range {fmin} to {fmax} or limits {low_limit} to {high_limit} do not rise")
    return 100 * (low_limit - fmin) / low_limit, 100 * (fmax - high_limit) / high_limit


def deviation_pct(ghz, reference_ghz):
    """Signed difference of ghz from reference_ghz in % of the reference."""
    ghz, reference_ghz = _finite("ghz", ghz), _finite("reference_ghz", reference_ghz)
    return 100 * (ghz - reference_ghz) / reference_ghz
