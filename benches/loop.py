#!/usr/bin/env python3
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from solidquad import loop_model, measure, ngspice, plots  # noqa: E402
import divider  # noqa: E402
import pump  # noqa: E402
import ring  # noqa: E402

F_REF = 156.25e6
T_REF = 1 / F_REF
STEP = 0.4e-9
VMID = 1.4
RUN = 1.5e-6
RING_ON = 2e-9
PUMP_ON = 60e-9
HELD = 64


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def loop_parameters(corner, folder):
    """Kvco, Icp, R, C and N of this corner, from block simulations."""
    band, v_lock = ring.lock_point(corner, folder / "lock_point")

    # kvco at the lock point and where band search can leave it
    volts = np.array([1.0, 1.2, 1.4, 1.6, 1.8])
    curve = np.array(ring.frequency(corner, band, volts, folder / "tuning")) * 1e9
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
    ratio = divider.division(corner, folder / "division")
    return {
        "band": band,
        "v_lock": v_lock,
        "kvco": kvco,
        "icp": 0.5 * (current["up_ua"] + current["down_ua"]) * 1e-6,
        "R": filt["R"],
        "C1": filt["C1"],
        "C2": filt["C2"],
        "N": ratio,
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


def loop_deck(corner, params, ref_delay, stop, waves):
    netlist_text = corner["netlist"].read_text()
    kitcells = waves.parent / "kitcells.sp"
    kitcells.write_text(ngspice.kit_cells(["sg13g2_inv_2", "sg13g2_inv_4"], netlist_text))
    v0 = params["v_lock"]
    substitutions = {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": kitcells,
        "ref_delay": f"{ref_delay:.6e}",
        "ref_high": f"{T_REF / 2 - 40e-12:.6e}",
        "ref_period": f"{T_REF:.6e}",
        "ring_on": f"{RING_ON:.3e}",
        "ring_on_end": f"{RING_ON + 50e-12:.3e}",
        "pump_on": f"{PUMP_ON:.3e}",
        "pump_on_end": f"{PUMP_ON + 50e-12:.3e}",
        "initial": f"v(xdut.vctrl)={v0:.4f} v(xdut.xfilter.zero)={v0:.4f}",
        "step": "2p",
        "stop": f"{stop:.4e}",
        "max_step": "8p",
        "waves": waves,
        **bits(params["band"]),
    }
    return ngspice.render(pathlib.Path(__file__).parent / "loop.sp", substitutions)


def simulate(corner, params, ref_delay, stop, folder, name):
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / f"{name}.txt"
    ngspice.run(loop_deck(corner, params, ref_delay, stop, waves), folder, name, timeout=3600)
    return ngspice.read_wrdata(waves)


def closed_loop(corner, params, folder):
    vdd = corner["vdd"]

    # where fb lands after the pump is enabled, with the pump still off
    start = children_cpu()
    pre = simulate(corner, params, 0.0, PUMP_ON + 3 * T_REF, folder / "pre", "pre")
    fb_edges = measure.edge_times(pre["time"], pre["v(fb)"], vdd / 2, rising=True)
    fb_first = fb_edges[fb_edges > PUMP_ON][0]
    fb_period = np.median(np.diff(fb_edges[fb_edges > PUMP_ON - 4 * T_REF]))
    freq_error = params["N"] / fb_period - params["N"] * F_REF

    # reference lagging fb pulls vctrl down, leading pulls it up
    sign = 1.0 if params["v_lock"] > VMID else -1.0
    ref_first = fb_first + sign * STEP
    ref_delay = ref_first % T_REF
    waves = simulate(corner, params, ref_delay, RUN, folder / "full", "full")
    cpu_minutes = (children_cpu() - start) / 60
    return waves, ref_first, freq_error, cpu_minutes


def judge(corner, params, waves, ref_first, freq_error, folder):
    vdd = corner["vdd"]
    t = waves["time"]
    ref = measure.edge_times(t, waves["v(xdut.refin)"], vdd / 2, rising=True)
    fb = measure.edge_times(t, waves["v(fb)"], vdd / 2, rising=True)
    ref = ref[ref >= ref_first - 1e-12]
    error = measure.ref_to_fb(ref, fb)

    # lock over the last 64 reference cycles
    held_ref = ref[-HELD - 1 :]
    held_error = error[-HELD - 1 :]
    out = measure.edge_times(t, waves["v(i_p)"] - waves["v(i_n)"], 0.0, rising=True)
    counts = [np.count_nonzero((out >= a) & (out < b)) for a, b in zip(held_ref[:-1], held_ref[1:])]
    locked = int(np.all(np.abs(held_error) <= 20e-12) and all(n == 16 for n in counts))

    window = (held_ref[0], held_ref[-1])
    in_window = out[(out >= window[0]) & (out <= window[1])]
    spur = measure.spur_dbc(in_window, F_REF, 16 * F_REF)
    power = measure.supply_power(t, waves["i(vcc)"], corner["vcc"], waves["i(vdd)"], vdd, window)

    # model against transistors over the step response
    settle = error[: len(error) - HELD]
    kvco = params["kvco"][1]
    predicted = loop_model.phase_step(
        params["icp"], kvco, params["R"], params["C1"], params["C2"], params["N"],
        F_REF, error[0], freq_error, len(settle),
    )
    model_error = loop_model.model_error_pct(settle, predicted, abs(error[0]))

    plots.lock_transient(t, waves["v(xdut.vctrl)"], (ref, error), predicted, folder / "lock_transient.png")
    return {
        "locked": locked,
        "spur_dbc": spur,
        "power_mw": power * 1e3,
        "model_error_pct": model_error,
        "last_error_ps": float(np.max(np.abs(held_error))) * 1e12,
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

    waves, ref_first, freq_error, cpu_minutes = closed_loop(corner, params, folder)
    log(f"{corner['name']}: closed loop took {cpu_minutes:.1f} CPU-minutes")
    for name, value in judge(corner, params, waves, ref_first, freq_error, folder).items():
        figure(name, value)
    figure("loop_cpu_min", cpu_minutes)


if __name__ == "__main__":
    main()
