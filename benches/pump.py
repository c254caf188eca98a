import argparse
import concurrent.futures
import pathlib
import re
import resource
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from solidquad import loaded_ring, ngspice  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402
from solidquad.measure_filter import fit_filter  # noqa: E402
from solidquad.report import print_figures  # noqa: E402
from solidquad.measure_pump import (  # noqa: E402
    charge_line, cycle_charges, filter_time_constant, mismatch_pct, pulses_from, remaining_excursion, static_offset,
    window_mean, worst)

BENCHES = pathlib.Path(__file__).resolve().parent
BENCH_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_tiehi", "sg13g2_tielo"]
VMID = 1.4
ENDS = (1.0, 1.8)
PROCESSES = 2
PERIOD = 6.4e-9
FIRST_EDGE = 2e-9
EDGE = 50e-12

# fb delay of each step of the ladder; each is held for some cycles and the last is measured
LADDER_PS = [0.0, -40.0, -20.0, 0.0, 20.0, 40.0]
REPEAT = 2
IDLE_CYCLES = 2
# The ladder starts once the enable's first charge has drained from C2 into C1, which the filter's own time
# constant sets, and after the three cycles that the two disabled drivers need to relax their diode nodes.
DRIVER_CYCLES = 3
SETTLE_TIME_CONSTANTS = 8
# The pump's own output capacitance lies beside C2 and lengthens the decay, so the check of vctrl takes the
# filter's time constant 1.5 times longer. The in-phase charge moves by about 0.03 fC a millivolt of vctrl's
# excursion, so 0.2 mV left is under 0.1 ps of offset.
CHECK_TIME_CONSTANT = 1.5
SETTLED_V = 0.2e-3
# with cp_en low there is no enable step to wait out
OFF_SETTLE = {"cycles": 5}
MAX_STEP = 20e-12

# None feeds ibias from the bias block, a number from a bench current source of that many uA
BENCH_IBIAS_UA = None


def log(message):
    print(message, file=sys.stderr)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def bias_is_stub(netlist_text):
    match = re.search(r"^\.subckt\s+bias\s.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        return True
    body = [line for line in match.group(0).splitlines()[1:-1] if line.strip() and not line.startswith(("*", "+"))]
    return len(body) < 5 or any(line.lower().startswith("rstub") for line in body)


def bias_ports(netlist_text):
    """Port names of the bias block, in order."""
    match = re.search(r"^\.subckt\s+bias\s+(.*)$", netlist_text, re.IGNORECASE | re.MULTILINE)
    if not match:
        raise ngspice.SimulationError("the netlist has no bias block to feed the pump")
    return match.group(1).lower().split()


def bias_lines(netlist_text, band):
    """The pump's input current: the ring's own copy of the band current, from the bias block through the
    band DAC, or a bench current when one is asked for. With band None only the bias block is placed."""
    if BENCH_IBIAS_UA is not None:
        return (f"ibias_bench vcc ibias {BENCH_IBIAS_UA}u\nvmid_bench vmid 0 {VMID}\n",
                f"bench source of {BENCH_IBIAS_UA} uA")
    if bias_is_stub(netlist_text):
        raise ngspice.SimulationError("the netlist has no bias block to feed the pump")
    ports = bias_ports(netlist_text)
    if ports[-4:] != ["vmid", "vswing", "vcc", "gnd"] or "iref_ring" not in ports:
        raise ngspice.SimulationError(f"unexpected bias ports: {' '.join(ports)}")
    others = [name for name in ports if name.startswith("iref_") and name != "iref_ring"]
    bits = " ".join(f"band{b}" for b in range(5, -1, -1))
    lines = ["XBIAS " + " ".join(ports[:-1]) + " 0 bias"]

    # other branches end in 1 V sinks, the middle of every receiving pin's range
    lines += [f"vsink_{name} {name} 0 1.0" for name in others]
    lines += ["XVMIDLOAD vmid 0 cparasitic c=0.1p", "XVSWINGLOAD vswing 0 cparasitic c=0.1p"]

    if band is None:
        return "\n".join(lines) + "\n", "bias block alone"

    # band dac and pump copy of the ring, without the running ring
    lines += [f"rband{b} band{b} {'vdd' if band >> b & 1 else '0'} 1k" for b in range(6)]
    lines += [f"XDAC iref_ring {bits} vbn vmid vcc 0 ring_dac", "XPUMPCOPY ibias vbn vmid vcc 0 ring_pump_copy"]
    return "\n".join(lines) + "\n", f"ring pump copy at band {band}"


def deck(template, corner, band, **values):
    netlist_text = corner["netlist"].read_text()
    bias, _ = bias_lines(netlist_text, band)
    values.update(header=corner["header"], netlist=corner["netlist"], bias=bias,
                  kit=ngspice.kit_cells(BENCH_CELLS, netlist_text))
    return ngspice.render(BENCHES / template, values)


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


def filter_values(corner, folder):
    """R, C1 and C2 of loop_filter fitted from its impedance at vctrl, preset low."""
    folder = pathlib.Path(folder)
    ngspice.run(deck("pump_filter.sp", corner, None), folder, "pump_filter")
    wave = ngspice.read_wrdata(folder / "pump_filter.txt")
    fitted = fit_filter(wave["frequency"], wave["zr"] + 1j * wave["zi"])
    return {"r_ohm": fitted["r_ohm"], "c1_f": fitted["c1_f"], "c2_f": fitted["c2_f"]}


def square_wave(edges, high, vdd):
    """PWL text of a clock that rises at each edge and stays high for the given time."""
    points = [(0.0, 0.0)]
    for edge in edges:
        points += [(edge, 0.0), (edge + EDGE, vdd), (edge + high, vdd), (edge + high + EDGE, 0.0)]
    return " ".join(f"{t:.6e} {'{vdd}' if v else 0}" for t, v in points)


def settling(r, c1, c2):
    """In-phase cycles after the enable before the ladder starts, and the decay ratio a cycle against which
    vctrl's settling is checked, from the R, C1 and C2 fitted to the filter's impedance."""
    tau = filter_time_constant(r, c1, c2)
    cycles = DRIVER_CYCLES + int(np.ceil(SETTLE_TIME_CONSTANTS * tau / PERIOD))
    log(f"filter {1e-3 * r:.1f} k, {1e12 * c1:.2f} pF, {1e12 * c2:.3f} pF: "
        f"time constant {1e9 * tau:.1f} ns, ladder after {cycles} in-phase cycles")
    return {"cycles": cycles, "ratio": float(np.exp(-PERIOD / (CHECK_TIME_CONSTANT * tau)))}


def saved_schedule(folder):
    """The schedule of the ladder run in folder, from the settling count it was run with."""
    path = pathlib.Path(folder) / "settle_cycles.txt"
    if not path.exists():
        raise ngspice.SimulationError(f"{path} was not written")
    return ladder_schedule(int(path.read_text()))


def ladder_schedule(settle_cycles):
    """fb delay of every cycle, and the index of each measured cycle with its delay."""
    if settle_cycles < DRIVER_CYCLES:
        raise ValueError(f"{settle_cycles} cycles after the enable leave the drivers unsettled")
    delays = [0.0] * (IDLE_CYCLES + settle_cycles)
    measured = [(len(delays) - 1, 0.0)]
    for delay in LADDER_PS:
        delays += [delay] * REPEAT
        measured.append((len(delays) - 1, delay))
    return [1e-12 * d for d in delays], [(index, 1e-12 * d) for index, d in measured]


def ladder_run(corner, vctrl, band, folder, settle, enabled=True):
    """The ladder deck at a control voltage, the pump enabled after the idle cycles or kept off, and its
    reference edges and measured cycles."""
    folder = pathlib.Path(folder)
    delays, measured = ladder_schedule(settle["cycles"])
    ref_edges = FIRST_EDGE + PERIOD * np.arange(len(delays))
    fb_edges = ref_edges + np.array(delays)
    release = ref_edges[IDLE_CYCLES - 1] + 0.5 * PERIOD
    stop = ref_edges[-1] + 0.75 * PERIOD
    enable = release if enabled else 2 * stop
    text = deck("pump_offset.sp", corner, band, vctrl=f"{vctrl:.4f}", stop=f"{stop:.6e}", step=f"{MAX_STEP:.3e}",
                ref_pwl=square_wave(ref_edges, 0.5 * PERIOD, corner["vdd"]),
                fb_pwl=square_wave(fb_edges, 0.5 * PERIOD, corner["vdd"]),
                enable=f"{enable:.6e}", enable_end=f"{enable + EDGE:.6e}",
                release=f"{release:.6e}", release_end=f"{release + EDGE:.6e}")
    ngspice.run(text, folder, "pump_offset", fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
    (folder / "settle_cycles.txt").write_text(f"{settle['cycles']}\n")
    wave = ngspice.read_wrdata(folder / "pump_offset.txt")
    if wave["time"][-1] < 0.999 * stop:
        raise ngspice.SimulationError(f"pump_offset stopped at {wave['time'][-1]:.4g} s of {stop:.4g} s")
    return wave, ref_edges, measured


def off_charge(corner, vctrl, band, folder, settle):
    """Mean charge a cycle into vctrl with cp_en low and the pfd running through the ladder, and how far vctrl
    moved after the filter's release."""
    wave, ref_edges, measured = ladder_run(corner, vctrl, band, folder, settle, enabled=False)
    time = wave["time"]
    indices = [index for index, _ in measured]
    charges = cycle_charges(time, wave["isense"], ref_edges[indices], PERIOD)
    return {"charge_c": float(np.mean(charges)),
            "vctrl_drift_v": float(np.ptp(wave["v(vctrl)"][time > ref_edges[IDLE_CYCLES]]))}


def ladder(corner, vctrl, band, folder, settle):
    """Net pump charge a cycle against fb delay at a control voltage, with its line, offset and pulse widths."""
    folder = pathlib.Path(folder)
    wave, ref_edges, measured = ladder_run(corner, vctrl, band, folder, settle)
    time = wave["time"]

    # what is left of the enable step across R at the first ladder cycle, just ahead of its edges
    first = measured[0][0]
    samples = np.interp(ref_edges[first - 1:first + 1] - 0.1 * PERIOD, time, wave["v(vctrl)"] - wave["v(xlf.zero)"])
    left = remaining_excursion(samples, settle["ratio"])
    if abs(left) > SETTLED_V:
        raise MeasurementError(f"vctrl at {vctrl:.1f} V has not settled from the enable after {settle['cycles']} "
                               f"cycles: {1e3 * left:+.3f} mV left across R")

    indices = [index for index, _ in measured]
    offsets = np.array([delay for _, delay in measured])
    charges = cycle_charges(time, wave["isense"], ref_edges[indices], PERIOD)
    slope, _, residual = charge_line(offsets, charges)
    in_phase = float(np.mean(charges[offsets == 0]))

    # pulse widths at the pfd outputs in the in-phase cycles
    level = 0.5 * corner["vdd"]
    in_phase_edges = ref_edges[[index for index, delay in measured if delay == 0]]
    widths = {}
    for name in ("up", "dn"):
        starts, pulses = pulses_from(time, wave[f"v({name})"], level)
        widths[name] = float(np.mean([pulses[np.argmin(np.abs(starts - edge))] for edge in in_phase_edges]))
    return {
        "offsets": offsets,
        "charges": charges,
        "in_phase_c": in_phase,
        "slope_a": slope,
        "residual_c": residual,
        "offset_s": static_offset(in_phase, slope),
        "up_s": widths["up"],
        "dn_s": widths["dn"],
        "vctrl_drift_v": float(np.ptp(wave["v(vctrl)"][time > ref_edges[IDLE_CYCLES]])),
        "excursion_v": left,
        "supply_a": window_mean(time, wave["ipump"], ref_edges[IDLE_CYCLES], ref_edges[-1]),
    }


def charge_slope(corner, vctrl, band, folder, settle):
    """Charge slope of the pump at the in-lock width at this control voltage and band, in amperes."""
    return ladder(corner, vctrl, band, folder, settle)["slope_a"]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--ibias", type=float, help="feed ibias from a bench current of this many uA")
    arguments = parser.parse_args()
    global BENCH_IBIAS_UA
    BENCH_IBIAS_UA = arguments.ibias

    corner = ngspice.corner()
    folder = corner["dir"] / "pump"

    # the pump runs on the lock band's copy of the band current
    band, _ = loaded_ring.lock_point(corner, folder / "lock_point", processes=PROCESSES)
    log(f"pump bias: {bias_lines(corner['netlist'].read_text(), band)[1]}")
    print(f"lock_band = {band}")

    values = filter_values(corner, folder / "filter")
    settle = settling(values["r_ohm"], values["c1_f"], values["c2_f"])

    # every run side by side, PROCESSES ngspice processes at a time; the pump held off with the pfd running is
    # how the loop bench's probe runs have it, and the static currents at vmid are what the slope is read against
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        ladders = {vctrl: pool.submit(ladder, corner, vctrl, band, folder / f"ladder_{vctrl:.1f}", settle) for vctrl in ENDS}
        offs = {vctrl: pool.submit(off_charge, corner, vctrl, band, folder / f"off_{vctrl:.1f}", OFF_SETTLE) for vctrl in ENDS}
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
