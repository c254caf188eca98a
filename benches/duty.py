#!/usr/bin/env python3
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import deck_parts, measure_clock, ngspice  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402
from solidquad.report import print_figures  # noqa: E402

TEMPLATE = ngspice.ROOT / "benches" / "duty.sp"
TRIM_TEMPLATE = ngspice.ROOT / "benches" / "duty_trim.sp"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_nor2_1", "sg13g2_nand2_1"]
BIAS_PINS = {"iref_bufi": "ibias", "vmid": "vmid", "vswing": "vswing", "vcc": "vccbias", "gnd": "0"}

# 40 points a cycle at 2.5 GHz keeps a run within its 3 CPU-minutes
STEP = 10e-12

# corrector budget from power-up, and the tolerance that counts as settled
SETTLE_LIMIT = 150e-9
SETTLED_WITHIN = 0.2

# Duty is measured from WINDOW_START, so the corrector must have settled by then, within its budget.
# The logic clock rises at 8.45 ns + k 12.8 ns, the comparator decides on the first edge after a shift,
# and the monitor reads that decision 1 ns before the next edge.
WINDOW_START = 110e-9
CLOCK_FIRST = 8.45e-9
CLOCK_PERIOD = 12.8e-9
EDGE = 50e-12


def clock_edge(k):
    return CLOCK_FIRST + k * CLOCK_PERIOD


FIRST_EDGE = int(np.ceil((WINDOW_START - CLOCK_FIRST) / CLOCK_PERIOD))
UP_START = clock_edge(FIRST_EDGE) + 0.95e-9
DOWN_START = clock_edge(FIRST_EDGE + 1) + 0.95e-9
STOP = clock_edge(FIRST_EDGE + 3) + 0.35e-9
READS = {"up": (clock_edge(FIRST_EDGE + 2) - 4e-9, clock_edge(FIRST_EDGE + 2) + 0.35e-9),
         "dn": (clock_edge(FIRST_EDGE + 3) - 4e-9, clock_edge(FIRST_EDGE + 3) + 0.25e-9)}
DECISIONS = 1


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def shift_waves(vdd):
    up = [(0, 0), (UP_START, 0), (UP_START + EDGE, vdd), (DOWN_START, vdd), (DOWN_START + EDGE, 0)]
    down = [(0, 0), (DOWN_START, 0), (DOWN_START + EDGE, vdd)]
    return [" ".join(f"{t:.6g} {level:.6g}" for t, level in points) for points in (up, down)]


def deck(corner, folder, template, pins, **values):
    """A deck of this bench with the corner's cells, kit cells and bias, and its own values."""
    netlist = corner["netlist"].read_text()
    (folder / "kitcells.spice").write_text(ngspice.kit_cells(KIT_CELLS, netlist))
    return ngspice.render(template, {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": folder / "kitcells.spice",
        "bias": deck_parts.bias_text(netlist, pins),
        "step": f"{STEP:.3g}",
        **values,
    })


def simulate(corner, folder):
    up, down = shift_waves(corner["vdd"])
    data = folder / "duty.dat"
    text = deck(corner, folder, TEMPLATE, BIAS_PINS, shift_up=up, shift_dn=down, stop=f"{STOP:.6g}", wrdata=data.name)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(text, folder, "duty", timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return ngspice.read_wrdata(data), cpu


# trim deck: both buffers settle at mid-code, then the Q trim steps to each end and to the code below the
# middle in turn and is held until its corrector has settled, since the search reads the spacing that way
TRIM_CODES = [32, 0, 63, 31]
TRIM_SETTLE = 110e-9
TRIM_SEGMENT = 80e-9
TRIM_WINDOW = 10e-9
TRIM_PINS = {"iref_bufi": "ibi", "iref_bufq": "ibq", "vmid": "vmid", "vswing": "vswing", "vcc": "vccbias", "gnd": "0"}


def trim_waves(vdd):
    starts = [0] + [TRIM_SETTLE + k * TRIM_SEGMENT for k in range(len(TRIM_CODES) - 1)]
    waves = {}
    for bit in range(6):
        points = []
        for start, code in zip(starts, TRIM_CODES):
            level = vdd * ((code >> bit) & 1)
            points += [(0, level)] if start == 0 else [(start, points[-1][1]), (start + EDGE, level)]
        waves[f"trim{bit}"] = " ".join(f"{t:.6g} {v:.6g}" for t, v in points)
    return waves, starts


def trim_figures(spacing, duties, middle, low, high, below):
    """Span (deg) from the middle code down to low and up to high, the larger mean step of the two halves, the
    step from the code below the middle, where every lower bit turns off, and the worst duty error (%) over the
    codes. The spacing (deg, by code) must grow with the code. duties holds the outputs' duty cycles (%) by code."""
    codes = (middle, low, high, below)
    try:
        values = {code: float(spacing[code]) for code in codes}
        errors = [measure_clock.duty_error_pct(duties[code]) for code in codes]
    except (KeyError, TypeError, ValueError) as error:
        raise MeasurementError(f"no spacing or duty for codes {codes}: {spacing!r}, {duties!r}") from error
    if not all(np.isfinite(list(values.values()))) or not low < below < middle < high:
        raise MeasurementError("the spacings and codes must be finite and in order")
    down = values[middle] - values[low]
    up = values[high] - values[middle]
    carry = values[middle] - values[below]
    if min(down, up, carry) <= 0:
        raise MeasurementError(f"the spacing does not grow with the code ({down:.3g}, {up:.3g} and {carry:.3g} degrees)")
    return {"span_down_deg": down, "span_up_deg": up, "step_deg": max(down / (middle - low), up / (high - middle)),
            "carry_step_deg": carry / (middle - below), "duty_error_pct": max(errors)}


def trim(run_folder, out):
    """The I-to-Q spacing at each Q trim code, from a finished duty run's header and netlist."""
    corner = ngspice.corner_from(run_folder, out)
    folder = corner["dir"]
    waves, starts = trim_waves(corner["vdd"])
    stop = starts[-1] + TRIM_SEGMENT
    data = folder / "trim.dat"
    text = deck(corner, folder, TRIM_TEMPLATE, TRIM_PINS, **waves, stop=f"{stop:.6g}", wrdata=data.name)
    ngspice.run(text, folder, "trim", timeout=3600)
    wave = ngspice.read_wrdata(data)
    t = wave["time"]
    level = 0.5 * corner["vdd"]

    # end of every segment
    ends = starts[1:] + [stop]
    spacing = {}
    duties = {}
    for code, end in zip(TRIM_CODES, ends):
        window = (end - TRIM_WINDOW, end - 0.5e-9)
        spacing[code] = measure_clock.edge_spacing_deg(t, wave["v(ip)"], wave["v(qp)"], level, window)
        duties[code] = [measure_clock.duty_cycle_pct(t, wave[f"v({name})"], level, window) for name in ("ip", "in", "qp", "qn")]
        print(f"spacing_deg_{code} = {spacing[code]:.6g}")
        print(f"duty_error_pct_{code} = {measure_clock.duty_error_pct(duties[code]):.6g}")
    print_figures(trim_figures(spacing, duties, *TRIM_CODES))


def main():
    if sys.argv[1:2] == ["trim"]:
        if len(sys.argv) != 4:
            raise MeasurementError("usage: duty.py trim RUN_FOLDER OUT_FOLDER")
        return trim(sys.argv[2], sys.argv[3])
    corner = ngspice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"] / "duty"
    folder.mkdir(parents=True, exist_ok=True)
    log(f"corner {corner['name']}, mismatch seed {corner['seed'] or 'none'}")
    wave, cpu = simulate(corner, folder)
    t = wave["time"]
    level = 0.5 * vdd
    figures = {}

    # duty after correction, both outputs, shifts included
    settled = (WINDOW_START, STOP - 1e-9)
    duties = [measure_clock.duty_cycle_pct(t, wave[f"v({name})"], level, settled) for name in ("outp", "outn")]
    figures["error_pct"] = measure_clock.duty_error_pct(duties)
    figures["duty_p_pct"], figures["duty_n_pct"] = duties

    # settling from power-up, printed only where the record shows it
    residual, times = [], []
    for name, final in zip(("outp", "outn"), duties):
        starts, cycles = measure_clock.cycle_duties(t, wave[f"v({name})"], level, (1e-9, STOP - 1e-9))
        residual.append(measure_clock.largest_departure(starts, cycles, final, WINDOW_START))
        try:
            times.append(measure_clock.settling_time(starts, cycles, final, SETTLED_WITHIN, 0))
        except MeasurementError as error:
            log(f"{name}: {error}")
    figures["residual_pct"] = max(residual)
    if len(times) == 2:
        figures["settle_ns"] = 1e9 * max(times)
    figures["settled"] = int(figures["residual_pct"] <= SETTLED_WITHIN and len(times) == 2
                             and figures["settle_ns"] <= 1e9 * SETTLE_LIMIT)

    # comparator reads with the threshold shifted up, then down
    reads = {side: measure_clock.decisions(t, wave["v(clk)"], wave["v(dc)"], vdd, window, DECISIONS)
             for side, window in READS.items()}
    figures["dc_up"] = float(np.mean(reads["up"]))
    figures["dc_dn"] = float(np.mean(reads["dn"]))
    figures["monitor_pass"] = measure_clock.opposite_decisions(reads["up"], reads["dn"])

    # threshold against the corrector's target where the comparator samples it
    shift = wave["v(xb.thresh)"] - wave["v(xb.target)"]
    for side, sign, window in (("up", 1, (UP_START, DOWN_START)), ("dn", -1, (DOWN_START, STOP - 0.1e-9))):
        levels = measure_clock.levels_before_edges(t, wave["v(clk)"], shift, vdd, window)
        figures[f"shift_pct_{side}"] = sign * 100 * float(np.mean(levels)) / vdd
    figures["target_pct"] = measure_clock.mean_share_pct(t, wave["v(xb.target)"], vdd, settled)

    # averages against the target, which the corrector leaves at its own offset
    errors = [measure_clock.mean_share_pct(t, wave[f"v(xb.{name})"] - wave["v(xb.target)"], vdd, settled)
              for name in ("avgp", "avgn")]
    figures["loop_error_pct"] = max(errors, key=abs)

    figures["buffer_ma"] = 1e3 * measure_clock.mean_current(t, wave["i(vccb)"], settled)
    figures["buffer_vdd_mw"] = 1e3 * vdd * measure_clock.mean_current(t, wave["i(vddb)"], settled)
    figures["cpu_s"] = cpu

    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        log(f"duty: {error}")
        sys.exit(1)
