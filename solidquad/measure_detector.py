"""Input-referred offset of the quadrature detector: the comparator's trip point against the averaged XOR level."""

import math
import pathlib
import re

import numpy as np

from solidquad.measure import MeasurementError

BISECT_LINE = re.compile(r"^bisect\b(.*)$", re.MULTILINE)


def bisection_records(log_text):
    """(comparator input in V, decision level in V) for each `bisect OFFSET INPUT DECISION` line of a log."""
    records = []
    for match in BISECT_LINE.finditer(log_text):
        fields = match.group(1).split()
        if len(fields) != 3:
            raise MeasurementError(f"bisect line with {len(fields)} fields: {match.group(0)!r}")
        try:
            _, level, decision = (float(field) for field in fields)
        except ValueError as error:
            raise MeasurementError(f"bisect line that is not numbers: {match.group(0)!r}") from error
        if not (math.isfinite(level) and math.isfinite(decision)):
            raise MeasurementError(f"bisect line with NaN or infinity: {match.group(0)!r}")
        records.append((level, decision))
    if not records:
        raise MeasurementError("no bisect line in the log")
    return records


def trip_point(records, high):
    """Comparator input (V) midway between the highest input decided low and the lowest decided high.

    Each decision must sit within 10% of a rail, and every input decided high must lie above every one
    decided low, or the comparator has no single trip point."""
    if not (math.isfinite(high) and high > 0):
        raise MeasurementError("the logic high level must be positive")
    lows, highs = [], []
    for level, decision in records:
        if 0.1 * high < decision < 0.9 * high:
            raise MeasurementError(f"decision {decision:.3g} V at input {level:.4g} V is between logic levels")
        (highs if decision >= 0.5 * high else lows).append(level)
    if not lows or not highs:
        side = "high" if highs else "low"
        raise MeasurementError(f"every decision is {side}, the trip point lies outside the inputs tried")
    if max(lows) >= min(highs):
        raise MeasurementError(f"input {max(lows):.4g} V decided low at or above {min(highs):.4g} V decided high")
    return (max(lows) + min(highs)) / 2


def slope_per_deg(first_level, first_error, second_level, second_error):
    """Change of the averaged level (V) a degree of error between two settled errors."""
    values = np.array([first_level, first_error, second_level, second_error], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or infinity among the levels and errors")
    if first_error == second_error:
        raise MeasurementError("the two errors are equal, no slope")
    return (second_level - first_level) / (second_error - first_error)


def threshold_deg(trip, level, error, slope, smallest_slope=1e-4):
    """Error (degrees) at which the averaged level, level at error with slope (V a degree), meets trip."""
    values = np.array([trip, level, error, slope], dtype=float)
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or infinity among trip, level, error and slope")
    if abs(slope) < smallest_slope:
        raise MeasurementError(f"the average moves {slope * 1e3:.3g} mV a degree, too little for a threshold")
    return error + (trip - level) / slope


def statistics(values):
    """Mean, sample standard deviation and the value of largest magnitude, with its sign."""
    try:
        values = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"values must be numbers, not {values!r}") from error
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("at least two values are needed for a standard deviation")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("NaN or infinity among the values")
    worst = values[int(np.argmax(np.abs(values)))]
    return {"mean": float(np.mean(values)), "sigma": float(np.std(values, ddof=1)), "worst": float(worst)}


def sample_values(run_folder, figure, samples):
    """Values of figure printed by samples 1 to samples of a signoff seed run, from each sample's
    command.log in run_folder (tt_sample_1, tt_sample_2 and so on)."""
    run_folder = pathlib.Path(run_folder)
    pattern = re.compile(rf"^{re.escape(figure)}\s*=\s*(\S+)\s*$", re.MULTILINE)
    values = []
    for sample in range(1, samples + 1):
        log = run_folder / f"tt_sample_{sample}" / "command.log"
        if not log.exists():
            raise MeasurementError(f"{log} was not written")
        found = pattern.findall(log.read_text())
        if len(found) != 1:
            raise MeasurementError(f"{log}: {figure} printed {len(found)} times")
        try:
            value = float(found[0])
        except ValueError as error:
            raise MeasurementError(f"{log}: {figure} = {found[0]!r}") from error
        if not math.isfinite(value):
            raise MeasurementError(f"{log}: {figure} is not finite")
        values.append(value)
    extra = run_folder / f"tt_sample_{samples + 1}"
    if extra.exists():
        raise MeasurementError(f"{extra} exists, the run has more than {samples} samples")
    return values


def decision_rule(levels, decisions):
    """Trip level (V) and sense of a comparator from (averaged level, decision) pairs: sense is 1 when levels
    above the trip decide 1, and -1 when they decide 0. The trip lies midway between the nearest levels of
    opposite decisions. Pairs that all decide alike give the trip just past the outermost level, so every level
    in their span decides alike. Pairs that no single trip separates fail."""
    try:
        levels = np.asarray(levels, dtype=float)
        decisions = np.asarray(decisions, dtype=float)
    except (TypeError, ValueError) as error:
        raise MeasurementError(f"levels and decisions must be numbers: {levels!r}, {decisions!r}") from error
    if levels.ndim != 1 or levels.shape != decisions.shape or levels.size == 0:
        raise MeasurementError("levels and decisions must be non-empty lists of equal length")
    if not np.all(np.isfinite(levels)) or not np.all(np.isin(decisions, (0, 1))):
        raise MeasurementError("levels must be finite and decisions 0 or 1")
    ones, zeros = levels[decisions == 1], levels[decisions == 0]
    if zeros.size == 0:
        return float(np.min(levels)) - 1.0, 1
    if ones.size == 0:
        return float(np.max(levels)) + 1.0, 1
    if np.min(ones) > np.max(zeros):
        return float(np.min(ones) + np.max(zeros)) / 2, 1
    if np.max(ones) < np.min(zeros):
        return float(np.max(ones) + np.min(zeros)) / 2, -1
    raise MeasurementError("no single trip level separates the decisions from their averaged levels")


def decisions_over_codes(codes, levels, decisions, count=64):
    """The comparator's decision at every code from 0 to count - 1, with the averaged level interpolated
    linearly between the recorded codes and the trip taken from their decisions. levels and decisions hold one
    list a recorded code, of the levels and decisions read at that code's clk edges. Codes beyond the recorded
    ones take the level of the nearest recorded code."""
    if len(codes) < 2 or len(codes) != len(levels) or len(codes) != len(decisions):
        raise MeasurementError("at least two recorded codes, each with its levels and decisions")
    if sorted(set(codes)) != list(codes) or codes[0] < 0 or codes[-1] > count - 1:
        raise MeasurementError(f"recorded codes {codes} must rise within 0 to {count - 1}")
    flat_levels = [level for group in levels for level in group]
    flat_decisions = [decision for group in decisions for decision in group]
    if any(len(a) != len(b) or not a for a, b in zip(levels, decisions)):
        raise MeasurementError("every recorded code needs as many levels as decisions, and at least one")
    trip, sense = decision_rule(flat_levels, flat_decisions)
    means = [float(np.mean(group)) for group in levels]
    interpolated = np.interp(np.arange(count), codes, means)
    return [int(sense * (level - trip) > 0) for level in interpolated], trip, sense
