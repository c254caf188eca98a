#!/usr/bin/env python3
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from solidquad import measure_clock, ngspice  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402
from solidquad.report import print_figures  # noqa: E402
import cell  # noqa: E402

TEMPLATE = ngspice.ROOT / "benches" / "duty.sp"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_4", "sg13g2_nor2_1", "sg13g2_nand2_1"]
BIAS_PINS = {"iref_bufi": "ibias", "vmid": "vmid", "vswing": "vswing", "vcc": "vccbias", "gnd": "0"}

# 40 points a cycle at 2.5 GHz keeps a run within its 3 CPU-minutes
STEP = 10e-12

# corrector budget from power-up, and the tolerance that counts as settled
SETTLE_LIMIT = 150e-9
SETTLED_WITHIN = 0.2

# The logic clock rises at 8.45 ns + k 12.8 ns, and a decision is read 1 ns before the next edge.
# Shifted up from 151 ns, the decision at 162.05 ns is read; shifted down from 163 ns, the one at
# 174.85 ns.
UP_START = 151e-9
DOWN_START = 163e-9
STOP = 188e-9
READS = {"up": (170e-9, 176e-9), "dn": (183e-9, STOP)}
DECISIONS = 1
EDGE = 50e-12


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def shift_waves(vdd):
    up = [(0, 0), (UP_START, 0), (UP_START + EDGE, vdd), (DOWN_START, vdd), (DOWN_START + EDGE, 0)]
    down = [(0, 0), (DOWN_START, 0), (DOWN_START + EDGE, vdd)]
    return [" ".join(f"{t:.6g} {level:.6g}" for t, level in points) for points in (up, down)]


def simulate(corner, folder):
    netlist = corner["netlist"].read_text()
    (folder / "kitcells.spice").write_text(ngspice.kit_cells(KIT_CELLS, netlist))
    up, down = shift_waves(corner["vdd"])
    data = folder / "duty.dat"
    deck = ngspice.render(TEMPLATE, {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": folder / "kitcells.spice",
        "bias": cell.bias_text(netlist, BIAS_PINS),
        "shift_up": up,
        "shift_dn": down,
        "step": f"{STEP:.3g}",
        "stop": f"{STOP:.6g}",
        "wrdata": data.name,
    })
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    ngspice.run(deck, folder, "duty", timeout=600)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime
    return ngspice.read_wrdata(data), cpu


def main():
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
    settled = (SETTLE_LIMIT, STOP - 1e-9)
    duties = [measure_clock.duty_cycle_pct(t, wave[f"v({name})"], level, settled) for name in ("outp", "outn")]
    figures["error_pct"] = measure_clock.duty_error_pct(duties)
    figures["duty_p_pct"], figures["duty_n_pct"] = duties

    # settling from power-up, printed only where the record shows it
    residual, times = [], []
    for name, final in zip(("outp", "outn"), duties):
        starts, cycles = measure_clock.cycle_duties(t, wave[f"v({name})"], level, (1e-9, STOP - 1e-9))
        residual.append(measure_clock.largest_departure(starts, cycles, final, SETTLE_LIMIT))
        try:
            times.append(measure_clock.settling_time(starts, cycles, final, SETTLED_WITHIN, 0))
        except MeasurementError as error:
            log(f"{name}: {error}")
    figures["residual_pct"] = max(residual)
    figures["settled"] = int(figures["residual_pct"] <= SETTLED_WITHIN)
    if len(times) == 2:
        figures["settle_ns"] = 1e9 * max(times)

    # comparator reads with the threshold shifted up, then down
    reads = {side: measure_clock.decisions(t, wave["v(clk)"], wave["v(dc)"], vdd, window, DECISIONS)
             for side, window in READS.items()}
    figures["dc_up"] = float(np.mean(reads["up"]))
    figures["dc_dn"] = float(np.mean(reads["dn"]))
    figures["monitor_pass"] = measure_clock.opposite_decisions(reads["up"], reads["dn"])

    # threshold against half where the comparator samples it
    shift = wave["v(xb.thresh)"] - wave["v(xb.half)"]
    for side, sign, window in (("up", 1, (UP_START, DOWN_START)), ("dn", -1, (DOWN_START, STOP))):
        levels = measure_clock.levels_before_edges(t, wave["v(clk)"], shift, vdd, window)
        figures[f"shift_pct_{side}"] = sign * 100 * float(np.mean(levels)) / vdd
    figures["half_pct"] = measure_clock.mean_share_pct(t, wave["v(xb.half)"], vdd, settled)

    # averages against half, which the corrector leaves at its own offset
    errors = [measure_clock.mean_share_pct(t, wave[f"v(xb.{name})"] - wave["v(xb.half)"], vdd, settled)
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
