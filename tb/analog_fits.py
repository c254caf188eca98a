import csv
import pathlib
import tomllib

from solidquad.measure import MeasurementError

ROOT = pathlib.Path(__file__).resolve().parent.parent
FITS = ROOT / "tb" / "analog_fits.toml"
VALUES = ROOT / "doc" / "signoff_values.csv"
CORNERS = ("tt", "ss_hot", "ff_cold")
FIGURES = ("funit_hz", "kt1", "kt2", "kvco_mhz_v", "icp_ua", "r_ohm", "c1_pf", "c2_pf", "band_step_pct",
           "band_settle_ns", "trim_step_deg", "corrector_settle_ns", "bias_settle_us")
HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("schematic", "configured", "layout")
TOLERANCE = 0.10


# a table or values file that cannot be read is a measurement error like any other
FitError = MeasurementError


def load_fits(path=FITS):
    """Every figure of the table as {"values": {corner: value}, "run": text, "row": name or None}."""
    with open(path, "rb") as stream:
        table = tomllib.load(stream)
    runs = table.get("runs")
    if not isinstance(runs, dict) or not runs:
        raise FitError(f"{path}: no [runs]")
    fits = {}
    for name in FIGURES:
        entry = table.get(name)
        if not isinstance(entry, dict):
            raise FitError(f"{path}: no figure {name}")
        unknown = set(entry) - set(CORNERS) - {"run", "row"}
        if unknown:
            raise FitError(f"{path}: {name} has unknown keys {sorted(unknown)}")
        values = {}
        for corner in CORNERS:
            value = entry.get(corner)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise FitError(f"{path}: {name} has no number at {corner}")
            values[corner] = float(value)
        if entry.get("run") not in runs:
            raise FitError(f"{path}: {name} names no run of [runs]")
        row = entry.get("row")
        if row is not None and (not isinstance(row, str) or not row):
            raise FitError(f"{path}: {name} has a garbled row")
        fits[name] = {"values": values, "run": runs[entry["run"]], "row": row}
    extra = set(table) - set(FIGURES) - {"runs"}
    if extra:
        raise FitError(f"{path}: figures the model does not take: {sorted(extra)}")
    return fits


def load_values(path=VALUES):
    """{(row, corner): value} from a values file in the form that signoff writes."""
    with open(path, newline="") as stream:
        lines = list(csv.reader(stream))
    if not lines or lines[0] != HEADER:
        raise FitError(f"{path}: header is not {','.join(HEADER)}")
    values = {}
    for number, line in enumerate(lines[1:], start=2):
        if len(line) != len(HEADER):
            raise FitError(f"{path}:{number}: {len(line)} fields")
        row, where, value, _, netlist = line
        if not row or not where or netlist not in NETLISTS:
            raise FitError(f"{path}:{number}: garbled line")
        try:
            number_value = float(value)
        except ValueError:
            raise FitError(f"{path}:{number}: value {value!r} is not a number") from None
        if (row, where) in values:
            raise FitError(f"{path}:{number}: {row} at {where} given twice")
        values[row, where] = number_value
    return values


def misses(fits, values, tolerance=TOLERANCE):
    """Figures with a row that lie more than tolerance from it, or whose row is missing."""
    found = []
    for name, fit in fits.items():
        if fit["row"] is None:
            continue
        for corner, value in fit["values"].items():
            measured = values.get((fit["row"], corner))
            if measured is None:
                found.append(f"{name} at {corner}: no row {fit['row']}")
            elif abs(value - measured) > tolerance * abs(measured):
                found.append(f"{name} at {corner}: {value:g} against {measured:g}")
    return found
