"""The pump and filter decks, and the pump's charge ladder, that the pump and loop benches run."""

import pathlib
import re

import numpy as np

from solidquad import loaded_ring, measure_ac, ngspice
from solidquad.measure import MeasurementError
from solidquad.report import log
from solidquad.measure_filter import fit_filter
from solidquad.measure_pump import (
    charge_line, cycle_charges, filter_time_constant, pulses_from, remaining_excursion, static_offset, window_mean)

BENCHES = ngspice.ROOT / "benches"
BENCH_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_tiehi", "sg13g2_tielo"]
VMID = 1.4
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
MAX_STEP = 20e-12

# None feeds ibias from the bias block, a number from a bench current source of that many uA
BENCH_IBIAS_UA = None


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


def settling(r, c1, c2, ring_load):
    """In-phase cycles after the enable before the ladder starts, and the decay ratio a cycle against which
    vctrl's settling is checked, from the R, C1 and C2 fitted to the filter's impedance and the ring's load on
    vctrl (F), which the ladder deck carries beside the filter."""
    tau = filter_time_constant(r, c1, c2 + ring_load)
    cycles = DRIVER_CYCLES + int(np.ceil(SETTLE_TIME_CONSTANTS * tau / PERIOD))
    log(f"filter {1e-3 * r:.1f} k, {1e12 * c1:.2f} pF, {1e12 * c2:.3f} pF with the ring's {1e12 * ring_load:.3f} pF: "
        f"time constant {1e9 * tau:.1f} ns, ladder after {cycles} in-phase cycles")
    return {"cycles": cycles, "ratio": float(np.exp(-PERIOD / (CHECK_TIME_CONSTANT * tau))), "ring_load": ring_load}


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
                ring_load=f"{settle['ring_load']:.4e}",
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


def output_capacitance(corner, band, vctrl, folder):
    """Capacitance (F) of the enabled pump's output at vctrl with the pfd idle, on the band's copy of the band
    current, from an .ac run."""
    folder = pathlib.Path(folder)
    ngspice.run(deck("vctrl_load_pump.sp", corner, band, vctrl=f"{vctrl:.5f}"), folder, "vctrl_load_pump",
                fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
    wave = ngspice.read_wrdata(folder / "vctrl_load_pump.txt")
    return measure_ac.capacitance_at(wave["frequency"], wave["c_pump"], loaded_ring.LOAD_AT)
