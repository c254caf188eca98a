#!/usr/bin/env python3
import concurrent.futures
import os
import pathlib
import re
import resource
import sys
import time

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import divider_deck, loaded_ring, loop_model, measure, ngspice, noise, noise_runs, plots  # noqa: E402
from solidquad import pump_runs  # noqa: E402
from solidquad.whole_deck import (  # noqa: E402
    F_REF, FB_STEADY, ICP_PIN, PROBE_REF, PROBE_STOP, RATIO, REF_EDGE, T_REF, branch_currents, bits, deck_run,
    fb_edges, kitcells, probe, reference_edges, run, start_states)
from solidquad.measure import MeasurementError  # noqa: E402
from solidquad.report import log  # noqa: E402
from solidquad.measure_div import cycles_per_period, output_delay  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
RING = BENCHES.parent / "cells" / "ring.sp"
STEP = 0.4e-9
VMID = 1.4
RUN = 1.5e-6
HELD = 64
LOCK_WINDOW = 20e-12
PROCESSES = 3

# settling run: phase-domain ring and divider, pump enabled once the pfd runs steadily
PUMP_ON = 60e-9
SETTLING_STEP = 40e-12
FB_EDGE = 40e-12
FB_ROUT = 500
FB_COUT = 10e-15

# whole deck: lock-point probes, then ten cycles from the deck's own lock point
# The ring bench carries the bias cell, both out_buffers and the divider inputs, and runs within 0.07% of
# the whole deck, so the probes are centred on its lock point.
PROBE_SHIFT = 0.0
PROBE_SPAN = 0.15
PROBE_LIMITS = (1.05, 1.78)
START_EDGE = 2 * REF_EDGE
TRANSISTOR_CYCLES = 10
OFFSETS = (30e-12, -30e-12)
START_TOLERANCE = 10e-12

FULL_TIMEOUT = 4 * 3600


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figure(name, value, source):
    print(f"{name} = {value:.6g}", flush=True)
    log(f"{name} = {value:.6g} from {source}")


# block parameters and the model

def dac_base(text=None):
    """Fixed units of the ring's band DAC: the base leg's multiplier over the least significant leg's."""
    text = RING.read_text() if text is None else text
    body = re.search(r"^\.subckt\s+ring_dac\s.*?^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not body:
        raise ngspice.SimulationError(f"{RING} has no ring_dac subcircuit")
    legs = {}
    for name in ("xl6", "xl0"):
        line = re.search(rf"^{name}\s.*?\bm=(\d+)", body.group(0), re.IGNORECASE | re.MULTILINE)
        if not line:
            raise ngspice.SimulationError(f"ring_dac in {RING} has no {name.upper()} leg with a multiplier")
        legs[name] = int(line.group(1))
    if legs["xl6"] % legs["xl0"]:
        raise ngspice.SimulationError(f"ring_dac base leg of {legs['xl6']} is not a whole number of units")
    return legs["xl6"] // legs["xl0"]


def copy_current(corner, band, folder):
    """Current (A) of the ring's pump copy at this band, from the bias block through the band DAC."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "copy.txt"
    deck = ngspice.render(BENCHES / "loop_copy.sp", {
        "header": corner["header"], "netlist": corner["netlist"], "icp_pin": ICP_PIN, "solution": path.name,
        **bits(band),
    })
    run(deck, folder, "copy")
    current = branch_currents(path).get("vsense_icp")
    if current is None or not current > 0:
        raise MeasurementError(f"the ring's pump copy gives {current} A at band {band}")
    return current


def vctrl_load(corner, band, v_lock, folder):
    """Capacitance (F) that the ring, running in the lock band, and the enabled pump with the pfd idle put on
    vctrl at v_lock."""
    load = {"ring": loaded_ring.vctrl_load(corner, band, v_lock, folder),
            "pump": pump_runs.output_capacitance(corner, band, v_lock, folder)}
    log(f"load on vctrl at {v_lock:.4f} V, band {band}: ring {load['ring'] * 1e15:.1f} fF, pump "
        f"{load['pump'] * 1e15:.1f} fF")
    return load


def division(corner, folder):
    """Ring cycles per fb cycle of the main chain driven balanced at 2.5 GHz, and fb's delay after a rising ph1 edge."""
    frequency = divider_deck.BALANCED_GHZ * 1e9
    wave = divider_deck.simulate(corner, folder, [("balanced", frequency, "balanced")])["balanced"]
    taps, outputs = divider_deck.chains(wave, corner["vdd"], frequency)["main"]
    ratio = divider_deck.count(taps, outputs)
    if ratio <= 0:
        raise MeasurementError(f"fb stopped with the taps driven at {frequency / 1e9:g} GHz")
    return ratio, output_delay(taps, outputs)


def pump_icp(corner, vctrl, band, folder, params):
    """Icp (A) of the model at the lock point: the pump's charge slope at the in-lock width, on the band's own
    copy of the band current, with the filter already fitted in params and the ring's measured load on vctrl,
    its ladder read once they have settled."""
    settle = pump_runs.settling(params["R"], params["C1"], params["C2_filter"], params["c_ring"])
    return pump_runs.charge_slope(corner, vctrl, band, folder, settle)


def tuning_fit(corner, band, folder):
    """The lock band's tuning curve from the ring bench's loaded ring, and its fit for the phase-domain block."""
    volts = np.array([1.0, 1.2, 1.4, 1.6, 1.8])
    curve = np.array(loaded_ring.frequency(corner, band, list(volts), folder / "tuning")) * 1e9
    return volts, curve, loop_model.ring_fit(band, volts, curve, dac_base(), VMID)


class Deferred:
    """A block run made when its result is first asked for, in the order the bench asks."""

    def __init__(self, function, *args):
        self.call = (function, args)
        self.value = None
        self.done = False

    def result(self):
        if not self.done:
            function, args = self.call
            self.value = function(*args)
            self.done = True
        return self.value


class InOrder:
    """Stands in for a thread pool where the bench's ngspice processes are already counted."""

    def submit(self, function, *args):
        return Deferred(function, *args)


def gain_window(v_lock, volts, curve, above):
    """vctrl at the lock point and where band search can leave it (vmid plus and minus one band step)."""
    f_mid = np.interp(VMID, volts, curve)
    band_step = abs(above - f_mid)
    return [float(v) for v in (np.interp(f_mid - band_step, curve, volts), v_lock,
                                   np.interp(f_mid + band_step, curve, volts))]


def kvco_at(corner, band, v, folder):
    return loaded_ring.kvco(corner, band, v, folder / f"kvco_{v:.3f}")


def fit_shape(fit, band):
    """The fitted tuning curve of the lock band, f(vctrl) in Hz."""
    return lambda v: loop_model.ring_fit_frequency(fit, band, v, VMID)


def early_parameters(corner, band, v_lock, folder, shape=None, pool=None):
    """The tuning curve of the lock band, its fit, and every parameter of the phase-domain block. shape, a
    Future, gets the fitted tuning curve. Without a pool the runs go one ngspice process at a time."""
    pool = pool or InOrder()
    tuning = pool.submit(tuning_fit, corner, band, folder)
    division_job = pool.submit(division, corner, folder / "division")
    copy_job = pool.submit(copy_current, corner, band, folder / "copy")
    filter_job = pool.submit(pump_runs.filter_values, corner, folder / "filter")
    load_job = pool.submit(vctrl_load, corner, band, v_lock, folder / "load")
    try:
        volts, curve, fit = tuning.result()
    except Exception as error:
        if shape:
            shape.set_exception(error)
        raise
    if shape:
        shape.set_result(fit_shape(fit, band))
    ratio, divider_delay = division_job.result()
    icp_copy = copy_job.result()
    filt = filter_job.result()
    load = load_job.result()
    params = {
        "band": band,
        "v_lock": v_lock,
        "v_start": loop_model.ring_fit_vctrl(fit, band, RATIO * F_REF, VMID),
        "fit": fit,
        "divider_delay": divider_delay,
        "N": ratio,
        "R": filt["r_ohm"],
        "C1": filt["c1_f"],
        "C2_filter": filt["c2_f"],
        "c_ring": load["ring"],
        "c_pump": load["pump"],
        "C2": filt["c2_f"] + load["ring"] + load["pump"],
        "icp_copy": icp_copy,
    }
    return params, (volts, curve)


def late_parameters(corner, params, tuning, folder, pool=None):
    """Kvco and the load on vctrl over the band-search window, and Icp at the lock point, which the model needs
    and the settling run does not."""
    pool = pool or InOrder()
    band, v_lock = params["band"], params["v_lock"]
    above = pool.submit(loaded_ring.frequency, corner, min(band + 1, 63), [VMID], folder / "above")
    icp = pool.submit(pump_icp, corner, v_lock, band, folder / "pump", params)
    window = gain_window(v_lock, *tuning, above.result()[0] * 1e9)
    kvco = [pool.submit(kvco_at, corner, band, v, folder) for v in window]
    ends = [pool.submit(vctrl_load, corner, band, v, folder / f"load_{v:.3f}") for v in window[::2]]
    loads = [sum(job.result().values()) for job in ends]
    return {"window": window, "kvco": [job.result() for job in kvco], "icp": icp.result(),
            "c_window": [loads[0], params["c_ring"] + params["c_pump"], loads[1]]}


def loop_parameters(corner, folder):
    """Kvco, Icp, R, C and N of this corner from block simulations, and the ring fit of the lock band, at most
    PROCESSES ngspice processes at a time."""
    band, v_lock = loaded_ring.lock_point(corner, folder / "lock_point", processes=PROCESSES)
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        params, tuning = early_parameters(corner, band, v_lock, folder, pool=pool)
        return params | late_parameters(corner, params, tuning, folder, pool=pool)


# Icp Kvco of the loop's design at tt, against which every point is printed, since a bench at one corner has
# no result of another
DESIGN_ICP_KVCO = 50e-6 * 150e6
WINDOW_POINTS = ("low", "lock", "high")


def model(params):
    """Bandwidth and peaking at each Kvco of the window, with the load on vctrl there, and the worst of them."""
    results = [
        loop_model.bandwidth_peaking(params["icp"], k, params["R"], params["C1"], params["C2_filter"] + load,
                                     params["N"])
        for k, load in zip(params["kvco"], params["c_window"])
    ]
    bandwidths = [r["bandwidth_hz"] / 1e6 for r in results]
    peakings = [r["peaking_db"] for r in results]
    return measure.worst(bandwidths, limit_min=1.5, limit_max=6.0), max(peakings), results


# settling run

def phase_fit(params):
    """Instance parameters of the phase-domain ring and divider from this corner's block runs."""
    fit = params["fit"]
    delay = params["divider_delay"] - FB_ROUT * FB_COUT
    return (f"funit={fit['funit']:.9e} base={fit['base']} kt1={fit['kt1']:.6e} kt2={fit['kt2']:.6e} fnom={RATIO * F_REF:.9e} "
            f"delay={delay:.4e} edge={FB_EDGE:.3g} rout={FB_ROUT} cout={FB_COUT:.3g} ratio={RATIO} "
            f"cvctrl={params['c_ring']:.4e}")


def settling_deck(corner, params, ref_delay, stop, waves, max_step=SETTLING_STEP):
    return ngspice.render(BENCHES / "loop_settling.sp", {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": kitcells(corner, waves.parent),
        "phase_fit": phase_fit(params),
        "ref_delay": f"{ref_delay:.6e}",
        "ref_high": f"{T_REF / 2 - 40e-12:.6e}",
        "ref_period": f"{T_REF:.6e}",
        "pump_on": f"{PUMP_ON:.3e}",
        "pump_on_end": f"{PUMP_ON + 50e-12:.3e}",
        "initial": f"v(vctrl)={params['v_start']:.5f} v(xfilter.zero)={params['v_start']:.5f}",
        "step": "2p",
        "stop": f"{stop:.4e}",
        "max_step": f"{max_step:.3g}",
        "waves": waves,
        **{f"band{b}": ("vdd" if params["band"] >> b & 1 else "0") for b in range(6)},
    })


def settling_run(corner, params, ref_delay, stop, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / f"{name}.txt"
    run(settling_deck(corner, params, ref_delay, stop, waves), folder, name)
    return loaded_ring.completed(waves, stop)


def settle(corner, params, folder):
    """The settling run: where fb lands with the pump off, then RUN from a stepped reference."""
    pre = settling_run(corner, params, 0.0, PUMP_ON + 3 * T_REF, folder / "pre", "pre")
    t = pre["time"]
    fb = measure.edge_times(t, pre["v(fbin)"], corner["vdd"] / 2, rising=True)
    later = fb[fb > PUMP_ON]
    if later.size == 0:
        raise MeasurementError("no fb edge after the pump is enabled in the settling run")
    fb_first = float(later[0])
    late = t > PUMP_ON - 2 * T_REF
    freq_error = float(np.polyfit(t[late], pre["v(phase)"][late], 1)[0]) - RATIO * F_REF
    vmid = float(pre["v(vmid)"][-1])
    log(f"settling run: fb at {fb_first * 1e9:.4f} ns with the pump off, ring {freq_error / 1e3:.1f} kHz off "
        f"{RATIO * F_REF / 1e9:g} GHz at vctrl {params['v_start']:.4f} V (the fit's lock point in band {params['band']}, "
        f"where the ring bench interpolated {params['v_lock']:.4f} V), vmid {vmid:.4f} V")

    # a reference lagging fb pulls vctrl down, a leading one pulls it up
    sign = 1.0 if params["v_start"] > vmid else -1.0
    ref_first = fb_first + sign * STEP
    waves = settling_run(corner, params, ref_first % T_REF, RUN, folder / "full", "full")
    return waves, ref_first, freq_error


def lock_figures(t, ref_wave, fb_wave, ring_edges, vdd, ref_first):
    """Per-cycle ref-to-fb error from ref_first on, and the lock figures of the last HELD cycles."""
    ref = measure.edge_times(t, ref_wave, vdd / 2, rising=True)
    fb = measure.edge_times(t, fb_wave, vdd / 2, rising=True)
    ref = ref[ref >= ref_first - T_REF / 4]
    error = measure.ref_to_fb(ref, fb)
    if ref.size < HELD + 8:
        raise MeasurementError(f"{ref.size} reference edges after the step, {HELD + 8} are needed")

    held_ref = ref[-HELD - 1 :]
    held_error = error[-HELD - 1 :]
    counts = cycles_per_period(ring_edges, held_ref)
    locked = int(np.all(np.abs(held_error) <= LOCK_WINDOW) and np.all(counts == RATIO))
    in_window = ring_edges[(ring_edges >= held_ref[0]) & (ring_edges <= held_ref[-1])]
    return ref, error, held_error, counts, locked, in_window


def judge_lock(params, t, ref_wave, fb_wave, vctrl_wave, ring_edges, vdd, ref_first, freq_error, plot, name):
    """Lock, spur and agreement with the model of one run from a stepped reference."""
    ref, error, held_error, counts, locked, in_window = lock_figures(t, ref_wave, fb_wave, ring_edges, vdd, ref_first)
    log(f"{name}: last {HELD} cycles, ref-to-fb {held_error.min() * 1e12:.1f} to {held_error.max() * 1e12:.1f} ps, "
        f"{counts.min()} to {counts.max()} ring cycles a reference cycle")
    spur = measure.spur_dbc(in_window, F_REF, RATIO * F_REF)

    # the model over the step response, started from the run's own first error
    response = error[: len(error) - HELD]
    predicted = loop_model.phase_step(
        params["icp"], params["kvco"][1], params["R"], params["C1"], params["C2"], params["N"],
        F_REF, error[0], freq_error, len(response),
    )
    model_error = loop_model.model_error_pct(response, predicted, abs(error[0]))
    plots.lock_transient(t, vctrl_wave, (ref, error), predicted, plot)
    return {"locked": locked, "spur_dbc": spur, "model_error_pct": model_error,
            "settled_error_ps": float(np.mean(held_error)) * 1e12}


def judge_settling(corner, params, waves, ref_first, freq_error, folder):
    t = waves["time"]
    edges = loop_model.ring_edges(t, waves["v(phase)"])
    return judge_lock(params, t, waves["v(refin)"], waves["v(fbin)"], waves["v(vctrl)"], edges, corner["vdd"],
                      ref_first, freq_error, folder / "lock_transient.png", "settling run")


def deck_lock(corner, band, v_lock, folder, pool, shape=None):
    """Lock point of the whole deck from probe runs, and where its first fb edge lands there.

    Two probes sit either side of the ring bench's lock point. When the deck's lock point lies
    outside them, a third probe runs there, and the two probes that bracket it (or lie nearest) give the answer.
    """
    def run_probes(volts):
        jobs = [pool.submit(probe, corner, band, v, folder / f"probe_{v:.4f}") for v in volts]
        return [dict(zip(("edges", "f", "delay", "v"), job.result())) for job in jobs]

    centre = v_lock + PROBE_SHIFT
    probes = run_probes(tuple(float(np.clip(v, *PROBE_LIMITS)) for v in (centre - PROBE_SPAN, centre + PROBE_SPAN)))
    if isinstance(shape, concurrent.futures.Future):
        shape = shape.result()
    low, high = probes
    v_deck, gain = loop_model.deck_lock_point(low["v"], low["f"], high["v"], high["f"], RATIO * F_REF, shape=shape)
    log(f"whole-deck probes: {low['f'] / 1e9:.5f} GHz at {low['v']:.4f} V, {high['f'] / 1e9:.5f} GHz at "
        f"{high['v']:.4f} V, lock point {v_deck:.4f} V ({gain / 1e6:.1f} MHz/V); the ring bench gave {v_lock:.4f} V")
    if not low["v"] <= v_deck <= high["v"]:
        probes += run_probes((float(np.clip(v_deck, *PROBE_LIMITS)),))
        low, high = loop_model.nearest_pair([p["v"] for p in probes], v_deck, probes)
        v_deck, gain = loop_model.deck_lock_point(low["v"], low["f"], high["v"], high["f"], RATIO * F_REF,
                                                  shape=shape)
        log(f"whole-deck probes: third at {probes[-1]['v']:.4f} V ({probes[-1]['f'] / 1e9:.5f} GHz), lock point "
            f"{v_deck:.4f} V ({gain / 1e6:.1f} MHz/V) from the probes at {low['v']:.4f} and {high['v']:.4f} V")

    # The first fb edge and the first steady one of both probes, which start alike, taken to the lock point.
    # The first comes from the divider's starting state, so its period is not yet the ring's.
    picked = np.array([[p["edges"][0], p["edges"][p["edges"] > FB_STEADY][0]] for p in (low, high)])
    if np.any(np.abs(picked[1] - picked[0]) > T_REF / 4):
        raise MeasurementError(f"fb edges of the two probes {picked * 1e9} ns differ by more than a quarter cycle")
    periods = [1 / low["f"], 1 / high["f"]]
    first, steady = (loop_model.edge_at(periods[0], picked[0][k], periods[1], picked[1][k], 1 / (RATIO * F_REF))
                     for k in range(2))
    delay = low["delay"]
    log(f"whole-deck probes: reference buffer {delay * 1e12:.1f} ps, fb first at {first * 1e9:.4f} ns and steady from "
        f"{steady * 1e9:.4f} ns at the lock point")
    return v_deck, float(first), float(steady), delay


def judge_transistors(corner, params, waves, ref_first, offset):
    """Ring cycles a reference cycle, and the net pump charge against the sign that corrects the offset."""
    t = waves["time"]
    ring_edges = measure.edge_times(t, waves["v(xdut.ph1p)"] - waves["v(xdut.ph1n)"], 0.0, rising=True)
    ref = measure.edge_times(t, waves["v(xdut.refin)"], corner["vdd"] / 2, rising=True)
    ref = ref[ref >= ref_first - T_REF / 4][: TRANSISTOR_CYCLES + 1]
    if ref.size < TRANSISTOR_CYCLES + 1:
        raise MeasurementError(f"{ref.size} reference edges in the transistor run, {TRANSISTOR_CYCLES + 1} are needed")
    counts = cycles_per_period(ring_edges, ref)
    error = measure.ref_to_fb(ref, fb_edges(corner, waves))

    # fb placed offset ahead of the reference, so a positive offset needs charge taken off the filter
    intended = -offset
    started = abs(error[0] - intended) <= START_TOLERANCE
    charge = loop_model.net_charge(t, waves["v(xdut.xfilter.zero)"], waves["v(xdut.vctrl)"], params["C1"],
                                   params["C2"], ref, 0.1 * T_REF)
    expected = -np.sign(offset)
    log(f"transistor run, fb {offset * 1e12:+.0f} ps ahead: ring cycles a reference cycle {counts.tolist()}, "
        f"ref-to-fb {np.round(error * 1e12, 1).tolist()} ps, net pump charge {charge * 1e15:.2f} fC over "
        f"{TRANSISTOR_CYCLES} cycles ({params['icp'] * abs(offset) * TRANSISTOR_CYCLES * 1e15 * expected:.2f} fC "
        "from the offset alone)")
    if not started:
        log(f"transistor run, fb {offset * 1e12:+.0f} ps ahead: first ref-to-fb {error[0] * 1e12:.1f} ps, not within "
            f"{START_TOLERANCE * 1e12:.0f} ps of {intended * 1e12:.0f} ps")

    window = (ref[-6], ref[-1])
    power = measure.supply_power(t, waves["i(vcc)"], corner["vcc"], waves["i(vdd)"], corner["vdd"], window)
    return {
        "count_ok": int(np.all(counts == RATIO)),
        "correction_ok": int(started and np.sign(charge) == expected),
        "power_mw": power * 1e3,
    }


def lead_edge(state, first, steady, offset, delay, vdd):
    """The reference edge ahead of the judged cycles, or None.

    The pump group is solved with fb low, so when the dividers start fb high the pfd sees an fbin edge at once, and
    a reference edge at the start ends the down pulse that it begins. Otherwise the divider's first fb edge, when
    it comes more than half a cycle ahead of the steady ones, gets a reference edge of its own.
    """
    fb_high = state["fb"] > vdd / 2
    early = steady - first > T_REF / 2
    if fb_high and early:
        raise MeasurementError(f"fb starts high and rises again at {first * 1e9:.3f} ns, ahead of the steady edges")
    if fb_high:
        return START_EDGE
    return first + offset - delay if early else None


def transistor_runs(corner, band, v_lock, folder, pool, shape):
    """Lock point of the whole deck, then ten reference cycles from it with fb placed either side of the reference.

    Returns the reference edge that starts the ten cycles (at the pfd) and the waves, for each offset.
    """
    v_deck, first, steady, delay = deck_lock(corner, band, v_lock, folder, pool, shape)
    _, state_on, _ = start_states(corner, band, v_deck, folder / "start")
    jobs = {}
    for offset in OFFSETS:
        stop = steady + offset + (TRANSISTOR_CYCLES + 0.5) * T_REF
        lead = lead_edge(state_on, first, steady, offset, delay, corner["vdd"])
        edges = reference_edges(lead, steady + offset - delay, stop)
        name = f"cycles_{offset * 1e12:+.0f}ps"
        jobs[offset] = (steady + offset, pool.submit(deck_run, corner, band, state_on, 1, edges, stop,
                                                     folder / name, "cycles"))
    return {offset: (ref_first, job.result()) for offset, (ref_first, job) in jobs.items()}


# whole 1.5 us transistor loop, a make target and not a bench

def full_loop(corner, params, folder, stop):
    """The whole deck from its own lock point with the reference stepped STEP toward vmid, pump on from the start."""
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        v_deck, first, steady, delay = deck_lock(corner, params["band"], params["v_lock"], folder, pool,
                                                 fit_shape(params["fit"], params["band"]))
    _, state_on, vmid = start_states(corner, params["band"], v_deck, folder / "start")
    sign = 1.0 if v_deck > vmid else -1.0
    ref_first = steady + sign * STEP
    lead = lead_edge(state_on, first, steady, sign * STEP, delay, corner["vdd"])
    edges = reference_edges(lead, ref_first - delay, stop)
    waves = deck_run(corner, params["band"], state_on, 1, edges, stop, folder / "full", "full",
                     timeout=FULL_TIMEOUT)
    t = waves["time"]
    ring_edges = measure.edge_times(t, waves["v(xdut.ph1p)"] - waves["v(xdut.ph1n)"], 0.0, rising=True)
    ref = measure.edge_times(t, waves["v(xdut.refin)"], corner["vdd"] / 2, rising=True)
    ref = ref[ref >= ref_first - T_REF / 4]
    if ref.size < 2:
        raise MeasurementError(f"{ref.size} reference edges in the full transistor loop, at least 2 are needed")
    error = measure.ref_to_fb(ref, fb_edges(corner, waves))
    counts = cycles_per_period(ring_edges, ref)
    log(f"full transistor loop: {ref.size - 1} reference cycles, ring cycles a reference cycle {counts.min()} to "
        f"{counts.max()}, ref-to-fb {np.round(error * 1e12, 1).tolist()} ps")
    window = (ref[max(0, ref.size - 6)], ref[-1])
    power = measure.supply_power(t, waves["i(vcc)"], corner["vcc"], waves["i(vdd)"], corner["vdd"], window)
    source = f"the full transistor loop at {corner['name']} ({stop * 1e6:g} us)"
    figure("power_mw", power * 1e3, source)
    figure("count_ok", int(np.all(counts == RATIO)), source)
    if stop < RUN:
        log(f"full transistor loop stopped at {stop * 1e9:g} ns, shorter than {RUN * 1e6:g} us, so lock is not judged")
        return
    lock = judge_lock(params, t, waves["v(xdut.refin)"], waves["v(xdut.fbin)"], waves["v(xdut.vctrl)"], ring_edges,
                      corner["vdd"], ref_first, 0.0, folder / "lock_transient.png", "full transistor loop")
    for name in ("locked", "spur_dbc", "model_error_pct"):
        figure(name, lock[name], source)


def main():
    which = sys.argv[1] if len(sys.argv) > 1 else "model"
    if which not in ("model", "loop", "full"):
        raise SystemExit(f"usage: loop.py model|loop|full [signoff run folder] [output folder], not {which}")
    began = time.monotonic()
    if which == "full":
        corner = ngspice.corner_from(pathlib.Path(sys.argv[2]), pathlib.Path(sys.argv[3]))
    else:
        corner = ngspice.corner()
    folder = corner["dir"]

    if which == "loop":
        loop_bench(corner, folder, began)
        return
    params = loop_parameters(corner, folder)
    model_figures(corner, params)
    if which == "model" and corner["name"] == JITTER_CORNER:
        jitter_figures(corner, params, folder)
    if which == "model":
        figure("model_cpu_min", children_cpu() / 60, "every ngspice run of the bench")
        log(f"model bench: {(time.monotonic() - began) / 60:.1f} minutes of wall time")
    if which == "full":
        stop = float(os.environ.get("SOLIDQUAD_FULL_STOP", RUN))
        full_loop(corner, params, folder / "full_loop", stop)
        log(f"full transistor loop: {children_cpu() / 60:.1f} CPU-minutes, {(time.monotonic() - began) / 60:.1f} minutes")


def model_figures(corner, params):
    log(f"{corner['name']}: {params}")
    bandwidth, peaking, results = model(params)
    blocks = f"the model at {corner['name']} (ring, pump, filter and divider block runs)"
    products, ratios = loop_model.gain_spread(params["icp"], params["kvco"], DESIGN_ICP_KVCO)
    for name, v, k, load, product, ratio, result in zip(WINDOW_POINTS, params["window"], params["kvco"],
                                                        params["c_window"], products, ratios, results):
        log(f"{name} point, vctrl {v:.4f} V: Kvco {k / 1e6:.1f} MHz/V, load {load * 1e15:.1f} fF, Icp Kvco "
            f"{product * 1e-3:.3f} uA GHz/V "
            f"({ratio:.3f} of the design's tt value), bandwidth {result.bandwidth_hz / 1e6:.3f} MHz, peaking "
            f"{result.peaking_db:.3f} dB, fc {result.unity_gain_hz / 1e6:.3f} MHz, margin {result.phase_margin_deg:.1f} deg")
    figure("bandwidth_mhz", bandwidth, blocks)
    figure("peaking_db", peaking, blocks)
    gain_source = (f"the pump bench's Icp and the ring bench's Kvco at {corner['name']}, against the design's "
                   f"{DESIGN_ICP_KVCO * 1e-3:g} uA GHz/V at tt (50 uA x 150 MHz/V)")
    for name, product, ratio in zip(WINDOW_POINTS, products, ratios):
        figure(f"icp_kvco_{name}_ua_ghz_v", product * 1e-3, gain_source)
        figure(f"icp_kvco_{name}_ratio", ratio, gain_source)
    figure("kvco_mhz_v", params["kvco"][1] / 1e6, f"the ring bench's loaded ring at {corner['name']}")
    figure("kvco_low_mhz_v", min(params["kvco"]) / 1e6, f"the ring bench's loaded ring at {corner['name']}")
    figure("kvco_high_mhz_v", max(params["kvco"]) / 1e6, f"the ring bench's loaded ring at {corner['name']}")
    figure("icp_ua", params["icp"] * 1e6, f"the pump bench at {corner['name']}, ibias the ring's copy")
    figure("icp_copy_ua", params["icp_copy"] * 1e6, f"the ring's band DAC and pump copy at {corner['name']}")
    figure("lock_band", params["band"], f"the ring bench at {corner['name']}")
    figure("lock_vctrl_v", params["v_lock"], f"the ring bench at {corner['name']}")
    load_source = f"an .ac run of the ring and of the pump at the lock point at {corner['name']}"
    figure("vctrl_load_pf", (params["c_ring"] + params["c_pump"]) * 1e12, load_source)
    figure("c2_pf", params["C2"] * 1e12, f"loop_filter's fitted C2 with the load of {load_source}")


# jitter estimate, judged at tt alone

JITTER_CORNER = "tt"


def deck_power(corner, band, vctrl, folder):
    """Power (W) of the whole transistor deck at vctrl with the pump off, over its last whole reference cycle, and
    that cycle's start and end."""
    state, _, _ = start_states(corner, band, vctrl, folder / "start")
    source = reference_edges(None, PROBE_REF, PROBE_STOP)
    waves = deck_run(corner, band, state, 0, source, PROBE_STOP, folder, "power")
    t = waves["time"]
    ref = measure.edge_times(t, waves["v(xdut.refin)"], corner["vdd"] / 2, rising=True)
    if ref.size < 2:
        raise MeasurementError(f"{ref.size} reference edges in the power run, 2 are needed")
    window = (float(ref[-2]), float(ref[-1]))
    power = measure.supply_power(t, waves["i(vcc)"], corner["vcc"], waves["i(vdd)"], corner["vdd"], window)
    return power, window


def jitter_figures(corner, params, folder):
    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        power_job = pool.submit(deck_power, corner, params["band"], params["v_lock"], folder / "power")
        offsets, spectra, details = noise_runs.estimate(corner, params, folder / "noise", folder / "pump", pool)
        power, window = power_job.result()
    f0 = details["f0"]
    jitters = {name: noise.integrated_jitter(offsets, psd, f0) * 1e12 for name, psd in spectra.items()}
    total = noise.integrated_jitter(offsets, sum(spectra.values()), f0) * 1e12
    log(f"ring impulse sensitivity of stage 0 from {details['kicks']} kicks of each kind, qmax "
        f"{details['capacitance'] * details['amplitude'] * 1e15:.2f} fC ({details['capacitance'] * 1e15:.1f} fF of "
        f"s0p, {details['amplitude'] * 1e3:.0f} mV): " + ", ".join(
            f"{mode} Gamma rms {gamma['rms']:.4f} dc {gamma['dc']:.4f}" for mode, gamma in details["gamma"].items()))
    white = details["white"]
    log(f"stage 0 white current noise over the cycle: differential {np.sqrt(white[:, 0].min()) * 1e12:.2f} to "
        f"{np.sqrt(white[:, 0].max()) * 1e12:.2f} pA/rtHz, common {np.sqrt(white[:, 1].min()) * 1e12:.2f} to "
        f"{np.sqrt(white[:, 1].max()) * 1e12:.2f} pA/rtHz, correlation of s0p and s0n "
        + " ".join(f"{rho:.2f}" for rho in details["rho"]))
    log(f"frequency a relative tail current {details['current_gain'][False]:.3f} with the load bias free and "
        f"{details['current_gain'][True]:.3f} with it held, tail unit current a volt of vbn "
        f"{details['unit_gain']:.2f} /V, pump on {details['on_time'] * 1e12:.0f} ps a cycle, floors "
        + ", ".join(f"{name} {level:g} dBc/Hz" for name, level in noise_runs.FLOORS.items()))
    log("bias jitter by source: " + ", ".join(f"{name} {value * 1e12:.2f} ps"
                                               for name, value in details["bias_parts"].items()))
    log(f"frequency a volt of the load bias {details['load_gain'] / 1e9:.3f} GHz/V")
    source = (f"an estimate at {corner['name']} from the ring's impulse sensitivity to differential and common-mode "
              "charge with .noise of its stages, and .noise of the replica, pump, filter, bias and band dac, closed "
              "through the model, 10 kHz to 40 MHz")
    figure("jitter_ps", total, source)
    for name, value in jitters.items():
        origin = "a stated floor, not simulated" if name in noise_runs.FLOORS else source
        figure(f"jitter_{name}_ps", value, origin)
    power_source = (f"the whole transistor deck at {corner['name']}, band {params['band']}, vctrl "
                    f"{params['v_lock']:.4f} V, pump off, lane loads on their own supply, over "
                    f"{window[0] * 1e9:.2f} to {window[1] * 1e9:.2f} ns")
    figure("fom_power_mw", power * 1e3, power_source)
    figure("fom_db", noise.fom_db(total * 1e-12, power), f"the jitter estimate with the power of {power_source}")
    run_folder = folder.resolve()
    if run_folder.is_relative_to(BENCHES.parent):
        run_folder = run_folder.relative_to(BENCHES.parent)
    plots.phase_noise(offsets, spectra, jitters, folder / "noise" / "phase_noise.png",
                      f"estimate, schematic, model bench at {corner['name']} ({run_folder}), "
                      f"{total:.2f} ps rms from 10 kHz to 40 MHz")


def loop_bench(corner, folder, began):
    # The whole-deck runs (two at a time) start from the lock point, beside the block runs and then the settling
    # run, and the late block runs follow whichever of the two ends first, so at most PROCESSES ngspice
    # processes run together. The deck's own thread only waits on its runs, hence one thread more.
    band, v_lock = loaded_ring.lock_point(corner, folder / "lock_point", processes=PROCESSES)
    settling_source = (f"the settling run at {corner['name']} (phase-domain ring and divider, transistor bias, pfd, cp, "
                       "loop_filter and refdiv)")
    deck_source = f"the ten-cycle runs of the whole transistor deck at {corner['name']}"
    with concurrent.futures.ThreadPoolExecutor(PROCESSES + 1) as pool:
        shape = concurrent.futures.Future()
        deck_job = pool.submit(transistor_runs, corner, band, v_lock, folder / "transistors", pool, shape)
        params, tuning = early_parameters(corner, band, v_lock, folder, shape)
        settling_job = pool.submit(settle, corner, params, folder / "settling")
        concurrent.futures.wait([deck_job, settling_job], return_when=concurrent.futures.FIRST_COMPLETED)
        params |= late_parameters(corner, params, tuning, folder)
        waves, ref_first, freq_error = settling_job.result()

        # the model and the settling run are printed before the whole-deck runs are awaited, so that a
        # failure there still leaves them
        settling = judge_settling(corner, params, waves, ref_first, freq_error, folder)
        model_figures(corner, params)
        figure("settled_error_ps", settling["settled_error_ps"], settling_source)
        figure("spur_dbc", settling["spur_dbc"], settling_source)
        figure("model_error_pct", settling["model_error_pct"], f"{settling_source} against the model")
        runs = deck_job.result()
    checks = {offset: judge_transistors(corner, params, cycle_waves, start, offset)
              for offset, (start, cycle_waves) in runs.items()}

    count_ok = int(all(check["count_ok"] for check in checks.values()))
    correction_ok = int(all(check["correction_ok"] for check in checks.values()))
    figure("count_ok", count_ok, deck_source)
    figure("correction_ok", correction_ok, deck_source)
    figure("power_mw", checks[OFFSETS[0]]["power_mw"], f"{deck_source}, fb {OFFSETS[0] * 1e12:+.0f} ps ahead")
    figure("locked", int(settling["locked"] and count_ok and correction_ok), f"{settling_source} and {deck_source}")
    figure("loop_cpu_min", children_cpu() / 60, "every ngspice run of the bench, block runs included")
    log(f"loop bench: {(time.monotonic() - began) / 60:.1f} minutes of wall time")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError, ValueError) as error:
        log(f"loop: {error}")
        sys.exit(1)
