"""Division ratio of a divider from the rising edges at its input and output."""

import numpy as np

from solidquad.measure import MeasurementError, _edges


def cycles_per_period(input_edges, output_edges):
    """Input edges e with output[k] <= e < output[k + 1], for each pair of successive output edges."""
    input_edges = _edges("input", input_edges, allow_empty=True)
    output_edges = _edges("output", output_edges, allow_empty=True)
    if output_edges.size < 2:
        raise MeasurementError(f"{output_edges.size} output edges, at least 2 are needed")

    # an output period that the input record does not cover would be undercounted
    if input_edges.size == 0 or input_edges[0] > output_edges[0] or input_edges[-1] < output_edges[-1]:
        raise MeasurementError("the input edges do not span the output periods")

    positions = np.searchsorted(input_edges, output_edges, side="left")
    return np.diff(positions)


def division_ratio(input_edges, output_edges, periods):
    """Mean input cycles per output cycle over the last `periods` output periods."""
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a whole number of at least 1, not {periods!r}")
    counts = cycles_per_period(input_edges, output_edges)
    if counts.size < periods:
        raise MeasurementError(f"{counts.size} output periods, {periods} are needed")
    return float(np.mean(counts[-int(periods):]))


def divides_exactly(input_edges, output_edges, ratio, periods):
    """True when each of the last `periods` output periods holds exactly `ratio` input cycles.

    An output with too few edges is a divider that stopped, so it gives False;
    a garbled edge list still fails.
    """
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a whole number of at least 1, not {periods!r}")
    _edges("input", input_edges, allow_empty=True)
    if _edges("output", output_edges, allow_empty=True).size < periods + 1:
        return False
    counts = cycles_per_period(input_edges, output_edges)
    return bool(np.all(counts[-int(periods):] == ratio))


def output_delay(input_edges, output_edges):
    """Median time from each output edge's last preceding input edge to the output edge."""
    input_edges = _edges("input", input_edges, allow_empty=True)
    output_edges = _edges("output", output_edges, allow_empty=True)
    preceding = np.searchsorted(input_edges, output_edges, side="left") - 1
    delays = output_edges[preceding >= 0] - input_edges[preceding[preceding >= 0]]
    if delays.size == 0:
        raise MeasurementError("no output edge follows an input edge")
    return float(np.median(delays))


def window_count(output_edges, start, stop, window):
    """Output edges between start and stop, scaled to the count that a window of the given length holds."""
    output_edges = _edges("output", output_edges, allow_empty=True)
    start, stop, window = float(start), float(stop), float(window)
    if not (np.isfinite(start) and np.isfinite(stop) and np.isfinite(window)):
        raise MeasurementError("the span and the window must be finite")
    if stop <= start or window <= 0:
        raise MeasurementError(f"span {start:.4g} to {stop:.4g} s or window {window:.4g} s is empty")
    inside = np.count_nonzero((output_edges >= start) & (output_edges <= stop))
    return inside * window / (stop - start)
