"""Figures of a bench, printed as the sign-off reads them."""

import sys

import numpy as np

from solidquad.measure import MeasurementError


def print_figures(figures):
    """Prints each figure as `name = value` in order, and fails at the first one that is not a finite number."""
    for name, value in figures.items():
        try:
            number = float(value)
        except (TypeError, ValueError) as error:
            raise MeasurementError(f"{name} is not a number: {value!r}") from error
        if not np.isfinite(number):
            raise MeasurementError(f"{name} is not finite")
        print(f"{name} = {number:.6g}", flush=True)


def log(*text):
    """Progress and reasons, on stderr, so that stdout holds the figures alone."""
    print(*text, file=sys.stderr, flush=True)
