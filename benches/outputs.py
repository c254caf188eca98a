#!/usr/bin/env python3
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import measure_clock, ngspice  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402
from solidquad.report import print_figures  # noqa: E402

TEMPLATE = ngspice.ROOT / "benches" / "outputs.sp"
KIT_CELLS = ["sg13g2_inv_4", "sg13g2_inv_1", "sg13g2_nand2_1", "sg13g2_nor2_1"]

PERIOD = 400e-12
QUADRATURE_DELAY = 100e-12
SKEW = 5 / 360 * PERIOD
STEP = 8e-12

# trim run: mid-code while the correctors settle, then codes 0 and 63
SETTLE = 60e-9
SEGMENT = 60e-9

# detector runs: swap low, then high, and the mean of the last decisions in each
DECIDE = 60e-9
DECISIONS = 2


def log(*parts):
    print(*parts, file=sys.stderr)


def pwl(points, vdd):
    return " ".join(f"{t:.6g} {level * vdd:.6g}" for t, level in points)


def trim_steps(codes, vdd):
    """PWL text of each trim bit for a list of (start time, code)."""
    bits = {}
    for bit in range(6):
        points = []
        for index, (start, code) in enumerate(codes):
            level = (code >> bit) & 1
            if index == 0:
                points.append((0, level))
            else:
                points += [(start, points[-1][1]), (start + 20e-12, level)]
        bits[f"trimq{bit}"] = pwl(points, vdd)
    return bits


def simulate(corner, name, folder, substitutions):
    data = folder / f"{name}.dat"
    values = {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": folder / "kitcells.spice",
        "step": f"{STEP:.3g}",
        "wrdata": data.name,
    }
    values.update(substitutions)
    deck = ngspice.render(TEMPLATE, values)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(deck, folder, name)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"{name}: ngspice CPU {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} s")
    return ngspice.read_wrdata(data)


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    folder = corner["dir"] / "outputs"
    folder.mkdir(parents=True, exist_ok=True)
    netlist = corner["netlist"].read_text()
    (folder / "kitcells.spice").write_text(ngspice.kit_cells(KIT_CELLS, netlist))
    figures = {}

    # duty, spacing and trim range
    low, high = SETTLE + SEGMENT, SETTLE + 2 * SEGMENT
    codes = [(0, 32), (low, 0), (high, 63)]
    substitutions = {"qdelay": f"{QUADRATURE_DELAY:.6g}", "swap": pwl([(0, 0)], vdd), "start": f"{SETTLE - 5e-9:.6g}", "stop": f"{high + SEGMENT:.6g}"}
    substitutions.update(trim_steps(codes, vdd))
    wave = simulate(corner, "trim", folder, substitutions)
    t = wave["time"]
    level = 0.5 * vdd
    settled = (SETTLE, SETTLE + SEGMENT)
    figures["duty_i_pct"] = measure_clock.duty_cycle_pct(t, wave["v(ip)"], level, settled)
    figures["duty_ib_pct"] = measure_clock.duty_cycle_pct(t, wave["v(in)"], level, settled)
    figures["duty_q_pct"] = measure_clock.duty_cycle_pct(t, wave["v(qp)"], level, settled)
    figures["duty_qb_pct"] = measure_clock.duty_cycle_pct(t, wave["v(qn)"], level, settled)
    figures["iq_deg"] = measure_clock.edge_spacing_deg(t, wave["v(ip)"], wave["v(qp)"], level, settled)
    figures["ibqb_deg"] = measure_clock.edge_spacing_deg(t, wave["v(in)"], wave["v(qn)"], level, settled)
    at_zero = measure_clock.edge_spacing_deg(t, wave["v(ip)"], wave["v(qp)"], level, (low + SEGMENT / 2, high))
    at_top = measure_clock.edge_spacing_deg(t, wave["v(ip)"], wave["v(qp)"], level, (high + SEGMENT / 2, high + SEGMENT - 1e-9))
    figures["trim_range_deg"] = at_top - at_zero
    log(f"iq at trim 0 {at_zero:.3f} deg, at trim 63 {at_top:.3f} deg")

    buffer_a = [measure_clock.mean_current(t, wave[f"i({name})"], settled) for name in ("vccbi", "vccbq")]
    vdd_a = [measure_clock.mean_current(t, wave[f"i({name})"], settled) for name in ("vddbi", "vddbq", "vddd")]
    figures["buffer_ma"] = 1e3 * max(buffer_a)
    figures["detector_ma"] = 1e3 * measure_clock.mean_current(t, wave["i(vccd)"], settled)
    figures["vdd_mw"] = 1e3 * vdd * sum(vdd_a)
    log(f"buffer vcc currents {buffer_a}, vdd currents {vdd_a}")

    # detector decisions at +5 and -5 degrees in both swap states
    swap = pwl([(0, 0), (DECIDE, 0), (DECIDE + 50e-12, 1)], vdd)
    for sign, label in ((1, "plus"), (-1, "minus")):
        substitutions = {"qdelay": f"{QUADRATURE_DELAY + sign * SKEW:.6g}", "swap": swap, "start": "0", "stop": f"{2 * DECIDE:.6g}"}
        substitutions.update(trim_steps([(0, 32)], vdd))
        wave = simulate(corner, f"skew_{label}", folder, substitutions)
        for suffix, window in (("", (0, DECIDE)), ("_swap", (DECIDE, 2 * DECIDE))):
            values = measure_clock.decisions(wave["time"], wave["v(clk)"], wave["v(qd)"], vdd, window, DECISIONS)
            figures[f"qd_{label}{suffix}"] = float(np.mean(values))

    print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        log(f"outputs: {error}")
        sys.exit(1)
