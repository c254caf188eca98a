#!/usr/bin/env python3
import concurrent.futures
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from solidquad import loop_model, measure, measure_clock, ngspice, plots  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402
from solidquad.measure_div import cycles_per_period  # noqa: E402
import divider  # noqa: E402
import pump  # noqa: E402
import ring  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
F_REF = 156.25e6
T_REF = 1 / F_REF
RATIO = 16
STEP = 0.4e-9
VMID = 1.4
RUN = 1.5e-6
RING_ON = 2e-9
PUMP_ON = 60e-9
HELD = 64
LOCK_WINDOW = 20e-12
MAX_STEP = 20e-12

# receiving diodes of the bias block's pins in its own operating point: emitter resistor of each
BIAS_LOADS = {
    "iref_ring": 2000, "iref_pump": 2000, "iref_main0": 1250, "iref_main1": 2000, "iref_main2": 3333,
    "iref_mode0": 1250, "iref_mode1": 2000, "iref_mode2": 3333, "iref_bufi": 2500, "iref_bufq": 2500,
    "iref_detect": 2000,
}

# nets and instances of the lane loads, which sit outside the top cell
LANE_NAMES = re.compile(r"l[iq]\d|xload_\w+|xcw_[iq][pn]")

# transistor run: pump enabled once fb runs steadily, ten cycles with fb 30 ps early
TRANSISTOR_PUMP_ON = 16e-9
TRANSISTOR_CYCLES = 10
TRANSISTOR_STEPS = [8e-12, 4e-12]
CORRECTION_OFFSET = 30e-12
START_TOLERANCE = 10e-12

TAPS = ["ph0p", "ph0n", "ph1p", "ph1n", "ph2p", "ph2n", "ph3p", "ph3n", "phmid"]

# groups of the cut operating point, each with the bias pins it takes and any bench part it needs, in
# merge order (a later group's value of a shared net wins, so fb comes from the dividers)
REFERENCE_SIDE = [r"xrefbuf[12]", r"xcw_ref", r"xrefdiv"]
CUT_GROUPS = {
    "ring": ([r"xring", r"xcw_ph\d[pn]"], ["iref_ring"], []),
    "pump": (REFERENCE_SIDE + [r"xpfd", r"xcp", r"xfilter"], ["iref_pump"], ["Rcut_fb fb 0 1k"]),
    "dividers": ([r"xdivmain", r"xdivmode"], ["iref_main0", "iref_main1", "iref_main2", "iref_mode0", "iref_mode1",
                                            "iref_mode2"], []),
    "outputs": (REFERENCE_SIDE + [r"xbufi", r"xbufq", r"xdetect", r"xload_\w+", r"xcw_[iq][pn]"],
                ["iref_bufi", "iref_bufq", "iref_detect"], []),
}

# main-chain reference currents that the divider model's own supply current leaves out
MAIN_IREFS = sum(divider.REFERENCE_CURRENTS)


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run(deck_text, folder, name):
    """ngspice.run with gmin stepping's singular-matrix warnings let through, each transient then checked by completed_waves."""
    return ngspice.run(deck_text, folder, name, timeout=3600, fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)


def completed_waves(path, stop):
    waves = ngspice.read_wrdata(path)
    if waves["time"][-1] < stop * (1 - 1e-4):
        raise ngspice.SimulationError(f"{path.name} ends at {waves['time'][-1]:.4g} s of {stop:.4g} s")
    return waves


def division(corner, folder):
    """Ring cycles per fb cycle of the main chain driven balanced at 2.5 GHz, with the chain's delay and current."""
    frequency = divider.BALANCED_GHZ * 1e9
    wave = divider.simulate(corner, folder, [("balanced", frequency, "balanced")])["balanced"]
    taps, outputs = divider.chains(wave, corner["vdd"], frequency)["main"]
    ratio = divider.count(taps, outputs)
    if ratio <= 0:
        raise MeasurementError(f"fb stopped with the taps driven at {frequency / 1e9:g} GHz")

    # fb rises a fixed time after the ph1p edge before it, counted from the falling ph1 crossing
    falls = taps - 0.5 / frequency
    delays = [edge - falls[falls < edge][-1] for edge in outputs if np.any(falls < edge)]
    window = (divider.SETTLE, wave["time"][-1])
    icc = measure_clock.mean_current(wave["time"], wave["i(vmain)"], window)
    icc -= MAIN_IREFS * divider.BIAS_SCALE[corner["name"]]
    return ratio, float(np.median(delays)), float(icc)


def loop_parameters(corner, folder):
    """Kvco, Icp, R, C and N of this corner, from block simulations."""
    band, v_lock = ring.lock_point(corner, folder / "lock_point")

    # kvco at the lock point and where band search can leave it
    volts = np.array([1.0, 1.2, 1.4, 1.6, 1.8])
    tuning = ring.simulate(corner, band, list(volts), folder / "tuning")
    curve = np.array([point["ghz"] for point in tuning]) * 1e9
    above = np.array(ring.frequency(corner, min(band + 1, 63), [VMID], folder / "above"))[0] * 1e9
    band_step = abs(above - np.interp(VMID, volts, curve))
    f_mid = np.interp(VMID, volts, curve)
    window = [np.interp(f_mid - band_step, curve, volts), v_lock, np.interp(f_mid + band_step, curve, volts)]
    kvco = []
    for v in window:
        v = float(np.clip(v, 1.05, 1.75))
        pair = ring.frequency(corner, band, [v - 0.05, v + 0.05], folder / f"kvco_{v:.3f}")
        kvco.append((pair[1] - pair[0]) * 1e9 / 0.1)

    current = pump.pump_current(corner, v_lock, folder / "pump")
    filt = pump.filter_values(corner, folder / "filter")
    ratio, divider_delay, divider_icc = division(corner, folder / "division")
    return {
        "band": band,
        "v_lock": v_lock,
        "kvco": kvco,
        "icp": 0.5 * (current["up_ua"] + current["down_ua"]) * 1e-6,
        "R": filt["r_ohm"],
        "C1": filt["c1_f"],
        "C2": filt["c2_f"],
        "N": ratio,
        "tuning": (volts, curve),
        "ring_icc": 1e-3 * float(np.interp(v_lock, volts, [point["ring_ma"] for point in tuning])),
        "divider_delay": divider_delay,
        "divider_icc": divider_icc,
    }


def model(params):
    """Bandwidth and peaking at each Kvco of the window, and the worst of them."""
    results = [
        loop_model.bandwidth_peaking(params["icp"], k, params["R"], params["C1"], params["C2"], params["N"])
        for k in params["kvco"]
    ]
    bandwidths = [r["bandwidth_hz"] / 1e6 for r in results]
    peakings = [r["peaking_db"] for r in results]
    return measure.worst(bandwidths, limit_min=1.5, limit_max=6.0), max(peakings), results


def bits(band):
    return {f"band{b}": ("vdd" if band >> b & 1 else "0") for b in range(6)}


def behavioural_fit(params):
    """Instance parameters of the ring and divider models from this corner's block runs."""
    volts, curve = params["tuning"]
    fit = loop_model.ring_fit(params["band"], volts, curve, VMID)

    # the model's fb follows the falling ph1 crossing by about 5 tau
    tau = params["divider_delay"] / 5
    ring_text = f"funit={fit['funit']:.6e} kt1={fit['kt1']:.6e} kt2={fit['kt2']:.6e} icc={params['ring_icc']:.4e}"
    divider_text = f"tau={tau:.4e} icc={params['divider_icc']:.4e}"
    return ring_text, divider_text


def sources(params, ref_delay, stop, waves, kitcells):
    v0 = params["v_lock"]
    return {
        "kitcells": kitcells,
        "ref_delay": f"{ref_delay:.6e}",
        "ref_high": f"{T_REF / 2 - 40e-12:.6e}",
        "ref_period": f"{T_REF:.6e}",
        "ring_on": f"{RING_ON:.3e}",
        "ring_on_end": f"{RING_ON + 50e-12:.3e}",
        "pump_on": f"{PUMP_ON:.3e}",
        "pump_on_end": f"{PUMP_ON + 50e-12:.3e}",
        "initial": f"v(vctrl)={v0:.4f} v(xfilter.zero)={v0:.4f}",
        "step": "2p",
        "stop": f"{stop:.4e}",
        "max_step": f"{MAX_STEP:.3g}",
        "waves": waves,
        **bits(params["band"]),
    }


def settling_deck(corner, params, ref_delay, stop, waves):
    netlist_text = corner["netlist"].read_text()
    kitcells = waves.parent / "kitcells.sp"
    kitcells.write_text(ngspice.kit_cells(["sg13g2_inv_2", "sg13g2_inv_4"], netlist_text))
    ring_text, divider_text = behavioural_fit(params)
    values = {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "ring_fit": ring_text,
        "divider_fit": divider_text,
        **sources(params, ref_delay, stop, waves, kitcells),
    }
    return ngspice.render(BENCHES / "loop_settling.sp", values)


def settling_run(corner, params, ref_delay, stop, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / f"{name}.txt"
    run(settling_deck(corner, params, ref_delay, stop, waves), folder, name)
    return completed_waves(waves, stop)


def settle(corner, params, folder):
    """The settling run: where fb lands with the pump off, then 1.5 us from a stepped reference."""
    vdd = corner["vdd"]
    pre = settling_run(corner, params, 0.0, PUMP_ON + 3 * T_REF, folder / "pre", "pre")
    fb_edges = measure.edge_times(pre["time"], pre["v(fb)"], vdd / 2, rising=True)
    fb_first = fb_edges[fb_edges > PUMP_ON][0]
    fb_period = np.median(np.diff(fb_edges[fb_edges > PUMP_ON - 4 * T_REF]))
    freq_error = params["N"] / fb_period - params["N"] * F_REF
    log(f"settling: fb at {fb_first * 1e9:.4f} ns with the pump off, {freq_error / 1e3:.1f} kHz off 2.5 GHz")

    # a reference lagging fb pulls vctrl down, a leading one pulls it up
    sign = 1.0 if params["v_lock"] > VMID else -1.0
    ref_first = fb_first + sign * STEP
    waves = settling_run(corner, params, ref_first % T_REF, RUN, folder / "full", "full")
    return waves, ref_first, freq_error


def lock_figures(t, ref_wave, fb_wave, out_wave, vdd, ref_first):
    """Per-cycle ref-to-fb error from ref_first on, and the lock figures of the last HELD cycles."""
    ref = measure.edge_times(t, ref_wave, vdd / 2, rising=True)
    fb = measure.edge_times(t, fb_wave, vdd / 2, rising=True)
    ref = ref[ref >= ref_first - 1e-12]
    error = measure.ref_to_fb(ref, fb)
    if ref.size < HELD + 8:
        raise MeasurementError(f"{ref.size} reference edges after the step, {HELD + 8} are needed")

    held_ref = ref[-HELD - 1 :]
    held_error = error[-HELD - 1 :]
    out = measure.edge_times(t, out_wave, 0.0, rising=True)
    counts = cycles_per_period(out, held_ref)
    locked = int(np.all(np.abs(held_error) <= LOCK_WINDOW) and np.all(counts == RATIO))
    in_window = out[(out >= held_ref[0]) & (out <= held_ref[-1])]
    return ref, error, held_error, counts, locked, in_window


def judge_settling(corner, params, waves, ref_first, freq_error, folder):
    vdd = corner["vdd"]
    t = waves["time"]
    out_wave = waves["v(ph0p)"] - waves["v(ph0n)"]
    ref, error, held_error, counts, locked, in_window = lock_figures(
        t, waves["v(refin)"], waves["v(fb)"], out_wave, vdd, ref_first
    )
    log(f"settling: last {HELD} cycles, ref-to-fb {held_error.min() * 1e12:.1f} to {held_error.max() * 1e12:.1f} ps, "
        f"{counts.min()} to {counts.max()} ring cycles a reference cycle")
    spur = measure.spur_dbc(in_window, F_REF, RATIO * F_REF)

    # model against the run over the step response
    response = error[: len(error) - HELD]
    kvco = params["kvco"][1]
    predicted = loop_model.phase_step(
        params["icp"], kvco, params["R"], params["C1"], params["C2"], params["N"],
        F_REF, error[0], freq_error, len(response),
    )
    model_error = loop_model.model_error_pct(response, predicted, abs(error[0]))

    plots.lock_transient(t, waves["v(vctrl)"], (ref, error), predicted, folder / "lock_transient.png")
    return {
        "locked": locked,
        "spur_dbc": spur,
        "model_error_pct": model_error,
        "settled_error_ps": float(np.mean(held_error)) * 1e12,
        "final_error": float(np.mean(held_error[-8:])),
    }


def solution(path):
    """Node voltages of an operating point written by print all, device-internal nodes left out."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip().lower()
        if value and name and "#" not in name:
            values[name] = float(value)
    if not values:
        raise ngspice.SimulationError(f"{path} holds no node voltages")
    return values


def branch_currents(path):
    currents = {}
    for line in pathlib.Path(path).read_text().splitlines():
        name, _, value = line.partition("=")
        if name.strip().endswith("#branch"):
            currents[name.strip().lower()[: -len("#branch")]] = float(value)
    return currents


def bias_point(corner, folder):
    """The bias block alone, its pins loaded like the receiving blocks."""
    loads = []
    for pin, resistance in BIAS_LOADS.items():
        loads += [
            f"Vsense_{pin} {pin} load_{pin} 0",
            f"XQload_{pin} load_{pin} load_{pin} emitter_{pin} 0 npn13G2 Nx=1",
            f"Rload_{pin} emitter_{pin} 0 {resistance}",
        ]
    path = folder / "bias.txt"
    deck = ngspice.render(BENCHES / "loop_bias.sp", {
        "header": corner["header"], "netlist": corner["netlist"], "loads": "\n".join(loads), "solution": path.name,
    })
    run(deck, folder, "bias")
    currents = branch_currents(path)
    return solution(path), {pin: currents[f"vsense_{pin}"] for pin in BIAS_LOADS}


def ring_nodeset():
    """The ring bench's balanced-state nodeset, for a ring instance named xring."""
    text = (BENCHES / "ring.sp").read_text()
    found = re.search(r"^\.nodeset.*?(?=^\s*$)", text, re.MULTILINE | re.DOTALL)
    if not found:
        raise ngspice.SimulationError("benches/ring.sp has no .nodeset block")
    return found.group(0)


def cut_point(corner, params, bias, currents, folder):
    """Every block but the bias, fed from the bias operating point, with the taps cut, one group a run."""
    netlist_text = corner["netlist"].read_text()
    kitcells = folder / "kitcells.sp"
    kitcells.write_text(ngspice.kit_cells(["sg13g2_inv_2", "sg13g2_inv_4"], netlist_text))
    template = ngspice.render(BENCHES / "loop_cut.sp", {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": kitcells,
        "vctrl": f"{params['v_lock']:.5f}",
        "vmid": f"{bias['vmid']:.6f}",
        "vswing": f"{bias['vswing']:.6f}",
        "sources": "@sources@",
        "solution": "@solution@",
        **bits(params["band"]),
    })

    # Dividers and buffers take the taps driven apart, because the buffers' self-biased chain and duty
    # integrators, and the first divider latch, have no operating point Newton finds with balanced inputs.
    vcc = corner["vcc"]
    apart = {tap: vcc if tap.endswith("p") else vcc - 0.3 for tap in TAPS}
    apart["phmid"] = vcc - 0.15
    found = {}
    for group, (instances, pins, extra) in CUT_GROUPS.items():
        lines = [f"I{pin} vcc {pin} {currents[pin]:.6e}" for pin in pins] + extra
        if group == "ring":
            lines.append(ring_nodeset())
        deck = keep_instances(template, instances).replace("@sources@", "\n".join(lines))
        for tap, value in apart.items():
            deck = deck.replace(f"@{tap}@", f"{value:.6f}")
        path = folder / f"cut_{group}.txt"
        run(deck.replace("@solution@", path.name), folder, f"cut_{group}")
        found.update(solution(path))
    return found


def keep_instances(text, instances):
    """text without the instance lines (and their continuations) of blocks not in instances."""
    kept = []
    dropping = False
    for line in text.splitlines():
        if line.startswith("+"):
            if not dropping:
                kept.append(line)
            continue
        name = line.split()[0].lower() if line.strip() else ""
        dropping = name.startswith("x") and not any(re.fullmatch(pattern, name) for pattern in instances)
        if not dropping:
            kept.append(line)
    return "\n".join(kept) + "\n"


def top_ports():
    text = (BENCHES.parent / "cells" / "solidquad.sp").read_text()
    header = re.search(r"^\.subckt\s+solidquad\s+(.*?)^(?!\+)", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return set(header.group(1).replace("+", " ").lower().split())


def start_state(corner, params, folder):
    """Initial conditions of every net of the whole transistor deck, merged from the two cut operating points."""
    folder.mkdir(parents=True, exist_ok=True)
    bias, currents = bias_point(corner, folder)
    cut = cut_point(corner, params, bias, currents, folder)
    ports = top_ports()
    skipped = {"vcc", "vdd", "vlane", "0", "refsource"}

    state = {}
    for name, value in bias.items():
        if name.startswith("xbias.") or name in ("vmid", "vswing"):
            state[f"xdut.{name}"] = value
    for name, value in cut.items():
        if name in skipped or name.startswith("cut_"):
            continue
        top = name.split(".")[0]
        if top in ports or LANE_NAMES.fullmatch(top):
            state[name] = value
        else:
            state[f"xdut.{name}"] = value
    state["xdut.vctrl"] = params["v_lock"]
    state["xdut.xfilter.zero"] = params["v_lock"]
    return state


def ic_lines(state):
    items = [f"v({name})={value:.6g}" for name, value in sorted(state.items())]
    return "\n".join(".ic " + " ".join(items[k : k + 6]) for k in range(0, len(items), 6))


def transistor_deck(corner, params, state, ref_delay, stop, waves, step, pump_on):
    netlist_text = corner["netlist"].read_text()
    kitcells = waves.parent / "kitcells.sp"
    kitcells.write_text(ngspice.kit_cells(["sg13g2_inv_2", "sg13g2_inv_4"], netlist_text))
    values = sources(params, ref_delay, stop, waves, kitcells)
    values.update({
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kick": f"{ring.HOLD:.3g}",
        "pump_on": f"{pump_on:.3e}",
        "pump_on_end": f"{pump_on + 50e-12:.3e}",
        "initial": ic_lines(state),
        "max_step": f"{step:.3g}",
    })
    return ngspice.render(BENCHES / "loop.sp", values)


def transistor_run(corner, params, state, ref_delay, stop, folder, name, pump_on=TRANSISTOR_PUMP_ON):
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / f"{name}.txt"

    # a run that dies on a NaN in the npn13G2 thermal limiting gets one more try with shorter steps
    for step in TRANSISTOR_STEPS:
        try:
            run(transistor_deck(corner, params, state, ref_delay, stop, waves, step, pump_on), folder, name)
            return completed_waves(waves, stop)
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == TRANSISTOR_STEPS[-1]:
                raise
            log(f"{name}: {error}, again with {TRANSISTOR_STEPS[-1]:.3g} s steps")


def transistor_start(corner, params, folder):
    """Initial conditions of the whole transistor deck, and where fb lands in it with the pump off."""
    state = start_state(corner, params, folder / "start")
    # the pump stays off here, so that a misplaced reference cannot move vctrl
    stop = TRANSISTOR_PUMP_ON + 2 * T_REF
    pre = transistor_run(corner, params, state, 0.0, stop, folder / "pre", "pre", pump_on=2 * stop)
    fb = measure.edge_times(pre["time"], pre["v(fb)"], corner["vdd"] / 2, rising=True)
    later = fb[fb > TRANSISTOR_PUMP_ON]
    if later.size == 0:
        raise MeasurementError("no fb edge after the pump is enabled in the transistor start-up")
    return state, float(later[0])


def transistors(corner, params, state, fb_first, offset, folder):
    """Ten reference cycles started in lock, with the reference CORRECTION_OFFSET later than the settled offset."""
    ref_first = fb_first - offset + CORRECTION_OFFSET
    stop = ref_first + (TRANSISTOR_CYCLES + 0.5) * T_REF
    waves = transistor_run(corner, params, state, ref_first % T_REF, stop, folder / "full", "full")
    return waves, ref_first


def judge_transistors(corner, params, waves, ref_first, offset):
    vdd = corner["vdd"]
    t = waves["time"]
    ring_edges = measure.edge_times(t, waves["v(xdut.ph1p)"] - waves["v(xdut.ph1n)"], 0.0, rising=True)
    fb = measure.edge_times(t, waves["v(fb)"], vdd / 2, rising=True)
    ref = measure.edge_times(t, waves["v(xdut.refin)"], vdd / 2, rising=True)
    ref = ref[ref >= ref_first - 1e-12]
    fb = fb[fb >= ref[0] - T_REF / 2]
    if fb.size < TRANSISTOR_CYCLES + 1:
        raise MeasurementError(f"{fb.size} fb edges in the transistor run, {TRANSISTOR_CYCLES + 1} are needed")
    counts = cycles_per_period(ring_edges, fb[: TRANSISTOR_CYCLES + 1])
    error = measure.ref_to_fb(ref, fb)
    log(f"transistor run: ring cycles a fb period {counts.tolist()}, ref-to-fb {np.round(error * 1e12, 1).tolist()} ps")

    # the charge only shows the offset's correction when the run really started in lock
    intended = offset - CORRECTION_OFFSET
    drift = np.max(np.abs(np.diff(error[: TRANSISTOR_CYCLES + 1])))
    in_lock = abs(error[0] - intended) <= START_TOLERANCE and drift <= START_TOLERANCE
    if not in_lock:
        log(f"transistor run: not started in lock, first ref-to-fb {error[0] * 1e12:.1f} ps against "
            f"{intended * 1e12:.1f} ps, up to {drift * 1e12:.1f} ps drift a cycle")

    # Net pump charge over the cycles, from the filter's two capacitors just before each reference edge.
    # Charge that enabling the pump injects is already in place at the first edge, so it does not count.
    charge = params["C1"] * waves["v(xdut.xfilter.zero)"] + params["C2"] * waves["v(xdut.vctrl)"]
    before = ref[: TRANSISTOR_CYCLES + 1] - 0.1 * T_REF
    net = np.interp(before[-1], t, charge) - np.interp(before[0], t, charge)
    expected = -np.sign(CORRECTION_OFFSET) * params["icp"] * abs(CORRECTION_OFFSET) * TRANSISTOR_CYCLES
    log(f"transistor run: net pump charge {net * 1e15:.2f} fC over {TRANSISTOR_CYCLES} cycles, "
        f"{expected * 1e15:.2f} fC expected from the {CORRECTION_OFFSET * 1e12:.0f} ps offset alone")

    window = (ref[-6], ref[-1])
    power = measure.supply_power(t, waves["i(vcc)"], corner["vcc"], waves["i(vdd)"], vdd, window)
    return {
        "count_ok": int(np.all(counts == RATIO)),
        "correction_ok": int(in_lock and np.sign(net) == np.sign(expected)),
        "power_mw": power * 1e3,
    }


def main():
    which = sys.argv[1] if len(sys.argv) > 1 else "model"
    if which not in ("model", "loop"):
        raise SystemExit(f"usage: loop.py model|loop, not {which}")
    corner = ngspice.corner()
    folder = corner["dir"]

    params = loop_parameters(corner, folder)
    log(f"{corner['name']}: {params}")
    bandwidth, peaking, results = model(params)
    figure("bandwidth_mhz", bandwidth)
    figure("peaking_db", peaking)
    figure("kvco_mhz_v", params["kvco"][1] / 1e6)
    figure("icp_ua", params["icp"] * 1e6)
    figure("lock_band", params["band"])
    figure("lock_vctrl_v", params["v_lock"])
    if which == "model":
        return

    # the transistor start-up runs beside the settling run, two ngspice processes at a time
    begin = children_cpu()
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        settling_job = pool.submit(settle, corner, params, folder / "settling")
        start_job = pool.submit(transistor_start, corner, params, folder / "transistors")
        waves, ref_first, freq_error = settling_job.result()
        state, fb_first = start_job.result()
    settling = judge_settling(corner, params, waves, ref_first, freq_error, folder)
    log(f"{corner['name']}: settling run and transistor start-up took {(children_cpu() - begin) / 60:.1f} CPU-minutes, "
        f"settled ref-to-fb {settling['settled_error_ps']:.1f} ps")
    log(f"locked {settling['locked']}, spur_dbc and model_error_pct from the settling run "
        "(behavioural ring and divider, transistor bias, pfd, cp, loop_filter and refdiv)")

    start = children_cpu()
    waves, ref_first = transistors(corner, params, state, fb_first, settling["final_error"], folder / "transistors")
    checks = judge_transistors(corner, params, waves, ref_first, settling["final_error"])
    log(f"{corner['name']}: transistor run took {(children_cpu() - start) / 60:.1f} CPU-minutes; "
        "count_ok, correction_ok and power_mw from the transistor run (whole deck, lane-load rail excluded)")
    for name in ("count_ok", "correction_ok", "power_mw"):
        figure(name, checks[name])

    figure("locked", int(settling["locked"] and checks["count_ok"] and checks["correction_ok"]))
    figure("spur_dbc", settling["spur_dbc"])
    figure("model_error_pct", settling["model_error_pct"])
    figure("loop_cpu_min", (children_cpu() - begin) / 60)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError, ValueError) as error:
        log(f"loop: {error}")
        sys.exit(1)
