import argparse
import concurrent.futures
import pathlib
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from solidquad import loaded_ring, ngspice, pump_runs  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402
from solidquad.report import log, print_figures  # noqa: E402
from solidquad.measure_pump import cycle_charges, mismatch_pct, window_mean, worst  # noqa: E402
from solidquad.pump_runs import (  # noqa: E402
    IDLE_CYCLES, PERIOD, VMID, bias_lines, deck, filter_values, ladder, ladder_run, settling)

ENDS = (1.0, 1.8)
PROCESSES = 2
# with cp_en low there is no enable step to wait out
OFF_CYCLES = 5


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def pump_current(corner, vctrl, band, folder):
    """Up and down current into vctrl held at the given voltage, in uA."""
    folder = pathlib.Path(folder)
    ngspice.run(deck("pump_current.sp", corner, band, vctrl=f"{vctrl:.4f}"), folder, "pump_current")
    wave = ngspice.read_wrdata(folder / "pump_current.txt")
    time, current = wave["time"], wave["ihold"]

    idle = 0.5 * (window_mean(time, current, 15e-9, 30e-9) + window_mean(time, current, 105e-9, 120e-9))
    up = window_mean(time, current, 45e-9, 60e-9) - idle
    down = idle - window_mean(time, current, 75e-9, 90e-9)
    up_ua, down_ua = 1e6 * up, 1e6 * down
    return {"up_ua": up_ua, "down_ua": down_ua, "mismatch_pct": mismatch_pct(up_ua, down_ua)}


def off_charge(corner, vctrl, band, folder, settle):
    """Mean charge a cycle into vctrl with cp_en low and the pfd running through the ladder, and how far vctrl
    moved after the filter's release."""
    wave, ref_edges, measured = ladder_run(corner, vctrl, band, folder, settle, enabled=False)
    time = wave["time"]
    indices = [index for index, _ in measured]
    charges = cycle_charges(time, wave["isense"], ref_edges[indices], PERIOD)
    return {"charge_c": float(np.mean(charges)),
            "vctrl_drift_v": float(np.ptp(wave["v(vctrl)"][time > ref_edges[IDLE_CYCLES]]))}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ibias", type=float, help="feed ibias from a bench current of this many uA")
    arguments = parser.parse_args()
    pump_runs.BENCH_IBIAS_UA = arguments.ibias

    corner = ngspice.corner()
    folder = corner["dir"] / "pump"

    # the pump runs on the lock band's copy of the band current
    band, _ = loaded_ring.lock_point(corner, folder / "lock_point", processes=PROCESSES)
    log(f"pump bias: {bias_lines(corner['netlist'].read_text(), band)[1]}")
    print(f"lock_band = {band}")

    values = filter_values(corner, folder / "filter")

    # vctrl carries the running ring's steering gates beside the filter, measured at each end
    loads = {vctrl: loaded_ring.vctrl_load(corner, band, vctrl, folder / f"load_{vctrl:.1f}") for vctrl in ENDS}
    settle = {vctrl: settling(values["r_ohm"], values["c1_f"], values["c2_f"], loads[vctrl]) for vctrl in ENDS}

    # every run side by side, PROCESSES ngspice processes at a time; the pump held off with the pfd running is
    # how the loop bench's probe runs have it, and the static currents at vmid are what the slope is read against
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        ladders = {vctrl: pool.submit(ladder, corner, vctrl, band, folder / f"ladder_{vctrl:.1f}", settle[vctrl])
                   for vctrl in ENDS}
        offs = {vctrl: pool.submit(off_charge, corner, vctrl, band, folder / f"off_{vctrl:.1f}",
                                   settle[vctrl] | {"cycles": OFF_CYCLES}) for vctrl in ENDS}
        static_job = pool.submit(pump_current, corner, VMID, band, folder / "static")
    results = {vctrl: job.result() for vctrl, job in ladders.items()}
    for vctrl, result in results.items():
        charges = ", ".join(f"{1e12 * d:+.0f} ps {1e15 * q:+.3f} fC"
                            for d, q in zip(result["offsets"], result["charges"]))
        log(f"vctrl {vctrl:.1f} V: {charges}")
        log(f"vctrl {vctrl:.1f} V: in phase {1e15 * result['in_phase_c']:+.3f} fC, slope {1e6 * result['slope_a']:.2f} uA, "
            f"largest residual {1e15 * result['residual_c']:.3f} fC, up {1e12 * result['up_s']:.0f} ps, "
            f"down {1e12 * result['dn_s']:.0f} ps, vctrl moved {1e3 * result['vctrl_drift_v']:.2f} mV, "
            f"{1e3 * result['excursion_v']:+.3f} mV of the enable step left, "
            f"pump supply {1e6 * result['supply_a']:.0f} uA")

    low, high = results[ENDS[0]], results[ENDS[1]]
    figures = {
        "offset_ps": 1e12 * abs(worst([low["offset_s"], high["offset_s"]])),
        "offset_low_ps": 1e12 * low["offset_s"],
        "offset_high_ps": 1e12 * high["offset_s"],
        # vmid lies midway between the ends, so the mean of the two slopes stands for the lock point
        "slope_ua": 0.5e6 * (low["slope_a"] + high["slope_a"]),
        "slope_low_ua": 1e6 * low["slope_a"],
        "slope_high_ua": 1e6 * high["slope_a"],
        "overlap_ps": 0.25e12 * (low["up_s"] + low["dn_s"] + high["up_s"] + high["dn_s"]),
    }

    off = {vctrl: job.result() for vctrl, job in offs.items()}
    for vctrl, result in off.items():
        log(f"vctrl {vctrl:.1f} V, pump off: {1e15 * result['charge_c']:+.4f} fC a cycle, "
            f"vctrl moved {1e3 * result['vctrl_drift_v']:.2f} mV")
    figures["off_charge_fc"] = 1e15 * abs(worst([result["charge_c"] for result in off.values()]))

    static = static_job.result()
    figures["static_up_ua"] = static["up_ua"]
    figures["static_down_ua"] = static["down_ua"]
    print_figures(figures)
    log(f"cpu {children_cpu():.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError, ValueError, KeyError) as error:
        log(f"pump: {error}")
        sys.exit(1)
