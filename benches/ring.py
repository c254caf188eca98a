#!/usr/bin/env python3
import concurrent.futures
import pathlib
import resource
import sys
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import loaded_ring, measure_ac, measure_clock, measure_ring, ngspice, plots, whole_deck  # noqa: E402
from solidquad.measure_ac import MeasurementError  # noqa: E402

LIMITS = ngspice.ROOT / "signoff" / "solidquad.limits.toml"
# the lock band's run, whose points bound the stress figures
LOCK_STEP = 0.1

# the ends and the pair around the major carry
BANDS = [0, 1, 31, 32, 62, 63]

# tuning curves, every eighth band and the top one, made by the curves command and not by the bench
PLOT_BANDS = [0, 8, 16, 24, 32, 40, 48, 56, 63]
PLOT_VCTRL = tuple(float(v) for v in np.round(np.linspace(*loaded_ring.VCTRL_RANGE, 9), 3))

# Band step on the ring deck with ring_en low, so the ring is still and the steps can be long. The record
# follows the expected time constant (the 20 kHz vload filter) and its step count is fixed.
BAND_SETTLE_EXPECTED = 8e-6
BAND_STEP_AT = 0.5 * BAND_SETTLE_EXPECTED
BAND_STEP_STOP = BAND_STEP_AT + 10 * BAND_SETTLE_EXPECTED
BAND_STEP_POINTS = 2000

# Stop and start at the lock band: ring_en falls after the operating point, is held low for STOP_HOLD, and the
# residual swing is taken over the last STOP_MEASURE of it. The ring then runs for RESTART, and its full swing
# is taken over the last FINAL of that. FULL_SWING is the share of it that counts as started.
STOP_HOLD = 4e-9
STOP_MEASURE = 1.5e-9
RESTART = 8e-9
FINAL = 1.5e-9
FULL_SWING = 0.9

DRIFT_TEMPS = (-40, 125)

# Band search counts 1024 fb cycles a window, 0.1% a count, so of two bands whose distances to the target
# differ by less than that it can keep either.
SEARCH_COUNT = 1 / 1024


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def at_temperature(corner, temp, folder):
    """The corner with its temperature replaced; a later .temp line overrides the one in the header."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner["header"].read_text().rstrip("\n") + f"\n.temp {temp:g}\n")
    return {**corner, "header": header, "temp": float(temp)}


def search_band(at_vmid, target_ghz, curve):
    """Next band to probe at vmid toward the two adjacent bands that bracket target_ghz, or None once they
    (or an end of the range) are found. at_vmid holds the frequencies (GHz) probed so far by band, and curve
    gives a rising frequency at vmid for any band, from which the first jumps are scaled."""
    below = [band for band, ghz in at_vmid.items() if ghz <= target_ghz]
    above = [band for band, ghz in at_vmid.items() if ghz > target_ghz]
    if below and above:
        low, high = max(below), min(above)
        if high - low <= 1:
            return None
        share = np.log(target_ghz / at_vmid[low]) / np.log(at_vmid[high] / at_vmid[low])
        return int(np.clip(low + round(share * (high - low)), low + 1, high - 1))
    nearest = max(below) if below else min(above)
    if (nearest == 63 and below) or (nearest == 0 and above):
        return None
    bands = np.arange(64)
    scaled = curve(bands) * at_vmid[nearest] / curve(nearest)
    guess = int(round(np.interp(np.log(target_ghz), np.log(scaled), bands)))
    if below:
        return int(np.clip(guess, nearest + 1, 63))
    return int(np.clip(guess, 0, nearest - 1))


def searched_bands(corner, folder, guess, curve, target_ghz=loaded_ring.TARGET_GHZ):
    """The bands that band search can keep: of the two that bracket target_ghz at vmid the one nearer in
    frequency, and the other as well when the two lie within one count of the search window of being equally
    near. Probed from guess on with the ring at vmid."""
    folder = pathlib.Path(folder)
    at_vmid = {}
    band = int(guess)
    while band is not None:
        if band in at_vmid:
            raise MeasurementError(f"band search returned to band {band}: {at_vmid}")
        at_vmid[band] = loaded_ring.frequency(corner, band, [loaded_ring.VMID], folder / f"band{band}")[0]
        band = search_band(at_vmid, target_ghz, curve)
    log(f"band search at {corner['temp']:g} C: " + ", ".join(f"band {b} {f:.4f} GHz" for b, f in sorted(at_vmid.items())))
    distance = {b: abs(np.log(f / target_ghz)) for b, f in at_vmid.items()}
    kept = min(distance, key=distance.get)
    return sorted(b for b in distance if abs(b - kept) <= 1 and distance[b] - distance[kept] < SEARCH_COUNT)


def vmid_curve(results, base):
    """Mid-range frequency (GHz) against band from the mean of each band's runs, a parabola in log frequency
    over log(base + band), which follows the DAC within a few tenths of a percent."""
    by_band = {}
    for r in results:
        by_band.setdefault(r["band"], []).append(r["ghz"])
    bands = np.array(sorted(by_band))
    middle = np.log([np.mean(by_band[b]) for b in bands])
    falls = bands[1:][np.diff(middle) <= 0]
    if falls.size:
        log(f"frequency falls at band {', '.join(str(b) for b in falls)}")
    if bands.size < 3:
        raise MeasurementError(f"a curve over bands needs three bands or more, not {bands.tolist()}")
    fit = np.polyfit(np.log(base + bands), middle, 2)

    def curve(band):
        return np.exp(np.polyval(fit, np.log(base + np.asarray(band, dtype=float))))

    if np.any(np.diff(curve(np.arange(64))) <= 0):
        raise MeasurementError(f"the fitted frequency does not rise from band 0 to 63: {np.exp(middle)} GHz")
    return curve


def drift_margin(corner, folder, guess, curve, target_ghz=loaded_ring.TARGET_GHZ):
    """Smallest margin (MHz) of target_ghz inside a band that search can keep at one temperature end, run at
    the other, and the vctrl-side steering tails (V) of the runs at 1.0 V and the cold end."""
    folder = pathlib.Path(folder)
    ends = {temp: at_temperature(corner, temp, folder / f"t{temp}") for temp in DRIFT_TEMPS}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        kept = dict(zip(DRIFT_TEMPS, pool.map(
            lambda temp: searched_bands(ends[temp], folder / f"search{temp}", guess, curve, target_ghz),
            DRIFT_TEMPS)))
        plan = sorted({(band, other) for temp in DRIFT_TEMPS for band in kept[temp] for other in DRIFT_TEMPS
                       if other != temp})
        runs = list(pool.map(
            lambda item: loaded_ring.simulate(ends[item[1]], item[0], list(loaded_ring.VCTRL_RANGE),
                                            folder / f"band{item[0]}_at{item[1]}"),
            plan))
    ranges = [(low["ghz"], high["ghz"]) for low, high in runs]
    for temp in DRIFT_TEMPS:
        log(f"drift: band search keeps {' or '.join(str(b) for b in kept[temp])} at {temp} C")
    for (band, other), (low, high) in zip(plan, ranges):
        log(f"drift: band {band} runs {low:.4f} to {high:.4f} GHz at {other} C")
    cold = min(DRIFT_TEMPS)
    tails = [low["tail_v"] for (_, other), (low, _) in zip(plan, runs) if other == cold]
    return 1e3 * measure_ac.drift_margin(ranges, target_ghz), tails, runs


def tuning_figures(results):
    """Range, overlap, fine range and band step from runs at both ends of the control range."""
    low, high = loaded_ring.VCTRL_RANGE
    f = {(r["band"], r["vctrl"]): r["ghz"] for r in results}
    bands = sorted({band for band, _ in f})
    for band in bands:
        if (band, low) not in f or (band, high) not in f:
            raise MeasurementError(f"band {band} lacks a run at {low} or {high} V")
    pairs = [band for band in bands if band + 1 in bands]
    if 0 not in bands or 63 not in bands or not pairs:
        raise MeasurementError("bands 0, 63 and at least one adjacent pair are needed")

    fine = [(f[b, high] - f[b, low]) / (0.5 * (f[b, high] + f[b, low])) * 100 for b in bands]
    step = [(f[b + 1, v] / f[b, v] - 1) * 100 for b in pairs for v in (low, high)]
    return {
        "fmin_ghz": f[0, low],
        "fmax_ghz": f[63, high],
        "overlap_mhz": min((f[b, high] - f[b + 1, low]) * 1e3 for b in pairs),
        "fine_range_pct": min(fine),
        "band_step_pct": max(step),
    }


def nearest_band(curve, target_ghz):
    """Band whose frequency on curve is nearest target_ghz."""
    return int(np.argmin(np.abs(np.log(curve(np.arange(64)) / target_ghz))))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def band_settle(corner, folder, start_band=16, end_band=48):
    """Time constant (s) of the ring current and of the load bias after a band step, on the whole deck with
    ring_en low, so that the ring stands still."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = {}
    for k in range(6):
        before, after = ((b >> k) & 1 for b in (start_band, end_band))
        levels = [corner["vdd"] * before, corner["vdd"] * after]
        bits[f"band{k}"] = (f"pwl(0 {levels[0]:g} {BAND_STEP_AT:g} {levels[0]:g} {BAND_STEP_AT + loaded_ring.EDGE:g} "
                            f"{levels[1]:g})")
    kitcells = loaded_ring.kit_file(corner, folder)
    loaded_ring.run_deck(corner, start_band, [loaded_ring.VMID], kitcells, "i(vring) v(xring.vload) " + stage_vectors(),
                       BAND_STEP_STOP, folder, enable="0", bits=bits, maxstep=BAND_STEP_STOP / BAND_STEP_POINTS,
                       still=True)
    wave = loaded_ring.completed(folder / "ring.dat", BAND_STEP_STOP)
    residual = stop_swing(wave["time"], stage_pairs(wave), (0.5 * BAND_STEP_AT, BAND_STEP_AT))
    log(f"band step {start_band} to {end_band}: still ring at {residual * 1e3:.2f} mV before the step")
    return max(measure_clock.step_time_constant(wave["time"], wave[name], BAND_STEP_AT)
               for name in ("i(vring)", "v(xring.vload)"))


def stage_vectors():
    return " ".join(f"v({node})" for pair in loaded_ring.STAGE_NODES for node in pair)


def stage_pairs(wave):
    return [wave[f"v({p})"] - wave[f"v({n})"] for p, n in loaded_ring.STAGE_NODES]


def stop_swing(t, differentials, window):
    """Largest peak-to-peak value (V) of the stage differentials inside window, each less its straight-line
    trend. Stage 0 of a still ring keeps drifting by a few millivolts while its open foot charges."""
    if not differentials:
        raise MeasurementError("no stage differential given")
    t = np.asarray(t, dtype=float)
    inside = (t >= window[0]) & (t <= window[1])
    if np.count_nonzero(inside) < 3:
        raise MeasurementError("fewer than three points in the window")
    swings = []
    for v in differentials:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape or not np.all(np.isfinite(v[inside])):
            raise MeasurementError("a stage differential is not finite or not as long as time")
        trend = np.polyval(np.polyfit(t[inside], v[inside], 1), t[inside])
        swings.append(float(np.ptp(v[inside] - trend)))
    return max(swings)


def start_time(t, v, release, final):
    """Time (s) from release until the differential v first reaches FULL_SWING of its amplitude over the
    window final, counted at the extreme of the first half cycle from which every later whole one reaches it."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or not np.all(np.isfinite(v)):
        raise MeasurementError("time and wave must be finite, one-dimensional and of equal length")
    if not t[0] <= release < final[0] < final[1] <= t[-1]:
        raise MeasurementError(f"release at {release:g} s and window {final} do not lie in the record in order")
    amplitude = measure_clock.amplitude(t, v, final)
    after = t >= release
    ta, va = t[after], v[after]
    crossings = np.flatnonzero(np.signbit(va[1:]) != np.signbit(va[:-1])) + 1
    bounds = np.concatenate(([0], crossings))
    peaks = [(k0 + int(np.argmax(np.abs(va[k0:k1]))), float(np.max(np.abs(va[k0:k1]))))
             for k0, k1 in zip(bounds[:-1], bounds[1:]) if k1 > k0]
    full = [size >= FULL_SWING * amplitude for _, size in peaks]
    if len(peaks) < 4 or not all(full[-3:]):
        raise MeasurementError("the ring does not reach a steady swing after release")
    first = len(full)
    while first > 0 and full[first - 1]:
        first -= 1
    return float(ta[peaks[first][0]] - release)


def stop_and_start(corner, band, folder):
    """Residual stage swing (V) with ring_en low and the time (s) to full swing after it rises, at vmid."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kitcells = loaded_ring.kit_file(corner, folder)
    release = STOP_HOLD
    enable = f"pwl(0 {{vdd}} 20p {{vdd}} 50p 0 {release - loaded_ring.EDGE:.4g} 0 {release:.4g} {{vdd}})"
    stop = release + RESTART
    loaded_ring.run_deck(corner, band, [loaded_ring.VMID], kitcells, stage_vectors(), stop + loaded_ring.STEP, folder,
                       enable=enable)
    wave = loaded_ring.completed(folder / "ring.dat", stop)
    pairs = stage_pairs(wave)
    residual = stop_swing(wave["time"], pairs, (release - loaded_ring.EDGE - STOP_MEASURE, release - loaded_ring.EDGE))
    started = start_time(wave["time"], pairs[0], release, (stop - FINAL, stop))
    return residual, started


def range_limits():
    """The specification's range_low maximum and range_high minimum (GHz)."""
    rows = {row["name"]: row for row in tomllib.loads(LIMITS.read_text()).get("spec", [])}
    try:
        return rows["range_low"]["max"], rows["range_high"]["min"]
    except KeyError as error:
        raise MeasurementError(f"{LIMITS} has no range_low maximum or range_high minimum") from error


def bench():
    corner = ngspice.corner()
    folder = corner["dir"] / "ring"

    plan = [(band, list(loaded_ring.VCTRL_RANGE)) for band in BANDS]
    tuning = loaded_ring.sweep(corner, plan, folder / "sweep")
    figures = tuning_figures(tuning)
    figures["range_low_margin_pct"], figures["range_high_margin_pct"] = measure_ring.range_margins_pct(
        figures["fmin_ghz"], figures["fmax_ghz"], *range_limits())

    # kvco at vmid in the band nearest the target at vmid, beside the band step
    curve = vmid_curve(tuning, loaded_ring.dac_base(corner["netlist"].read_text()))
    band = nearest_band(curve, loaded_ring.TARGET_GHZ)
    volts = [loaded_ring.VMID - LOCK_STEP, loaded_ring.VMID, loaded_ring.VMID + LOCK_STEP]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        lock_job = pool.submit(loaded_ring.simulate, corner, band, volts, folder / "lock")
        settle_job = pool.submit(band_settle, corner, folder / "band_step")
        stop_job = pool.submit(stop_and_start, corner, band, folder / "stop")
        kvco_job = pool.submit(loaded_ring.kvco, corner, band, loaded_ring.VMID, folder / "kvco")
        lock = lock_job.result()
        figures["band_settle_ns"] = settle_job.result() * 1e9
        residual, started = stop_job.result()
        figures["stop_swing_mv"] = residual * 1e3
        figures["start_ns"] = started * 1e9
        figures["kvco_mhz_v"] = kvco_job.result() / 1e6
    at_mid = lock[1]
    figures["ring_ma"] = at_mid["ring_ma"]
    figures["icp_ua"] = at_mid["icp_ua"]

    everything = tuning + lock
    figures["lv_max_v"] = max(r["lv_max_v"] for r in everything)
    figures["vce_max_v"] = max(r["vce_max_v"] for r in everything)
    figures["swing_ratio"] = min(r["swing_ratio"] for r in everything)

    log(f"lock band {band}: {at_mid['ghz']:.4f} GHz at {loaded_ring.VMID} V, "
        f"tap ph0p swing {at_mid['tap_swing_v'] * 1e3:.0f} mV, "
        f"ring {at_mid['ring_ma']:.3f} mA ({at_mid['ring_ma'] * corner['vcc']:.2f} mW), icp {at_mid['icp_ua']:.1f} uA")
    for r in everything:
        log(f"band {r['band']:2d} vctrl {r['vctrl']:.2f} V: {r['ghz']:.4f} GHz, {r['ring_ma']:.3f} mA, "
            f"swing {r['swing_ratio']:.3f} of {r['replica_swing_v'] * 1e3:.0f} mV, tail {r['tail_v']:.3f} V")

    figures["drift_margin_mhz"], cold_tails, _ = drift_margin(corner, folder / "drift", band, curve)
    low_ends = [r["tail_v"] for r in everything if r["vctrl"] == loaded_ring.VCTRL_RANGE[0]]
    figures["tail_min_v"] = min(low_ends + cold_tails)
    log(f"ring: ngspice CPU {children_cpu():.0f} s")

    for name in ["fmin_ghz", "fmax_ghz", "range_low_margin_pct", "range_high_margin_pct", "overlap_mhz",
                 "kvco_mhz_v", "fine_range_pct", "band_step_pct", "lv_max_v", "vce_max_v", "ring_ma",
                 "drift_margin_mhz", "swing_ratio", "tail_min_v", "band_settle_ns", "stop_swing_mv", "start_ns",
                 "icp_ua"]:
        print(f"{name} = {figures[name]:.5g}", flush=True)


def curves(run_folder, folder, png):
    """The tuning curves of every eighth band at nine control voltages, from a finished ring run's corner."""
    corner = ngspice.corner_from(run_folder, folder)
    tuning = loaded_ring.sweep(corner, [(band, list(PLOT_VCTRL)) for band in PLOT_BANDS], corner["dir"] / "curves")
    ghz = [[next(r["ghz"] for r in tuning if r["band"] == b and r["vctrl"] == v) for v in PLOT_VCTRL] for b in PLOT_BANDS]
    for band, row in zip(PLOT_BANDS, ghz):
        log(f"band {band:2d}: " + " ".join(f"{f:.4f}" for f in row) + " GHz")
    title = (f"ring bench at {corner['name']}, schematic, bias cell and out_buffer loads "
             "(generated by benches/ring.py curves)")
    plots.tuning_curves(PLOT_BANDS, list(PLOT_VCTRL), ghz, png, title=title)
    log(f"ring curves: {png}, ngspice CPU {children_cpu():.0f} s")


def match(run_folder, folder, band, volts):
    """Frequency of the ring bench against the whole deck's probe runs (pump off, loop bench) at one band and the
    mean vctrl that each probe held. run_folder is a finished loop or model run, whose netlist holds every cell."""
    corner = ngspice.corner_from(run_folder, folder)

    def compare(vctrl):
        _, deck_hz, _, held = whole_deck.probe(corner, band, vctrl, corner["dir"] / f"probe_{vctrl:.4f}")
        ghz = loaded_ring.frequency(corner, band, [held], corner["dir"] / f"ring_{vctrl:.4f}")[0]
        return held, deck_hz / 1e9, ghz

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(compare, volts))
    deviations = [measure_ring.deviation_pct(ghz, deck) for _, deck, ghz in rows]
    for (held, deck, ghz), deviation in zip(rows, deviations):
        log(f"band {band} at {held:.4f} V: whole deck {deck:.5f} GHz, ring bench {ghz:.5f} GHz, {deviation:+.3f}%")
    print(f"match_pct = {max(deviations, key=abs):.4g}", flush=True)


def lock_kvco(run_folder, folder, band, vctrl):
    """Kvco of the ring bench's loaded ring at one band and control voltage, on a finished run's corner."""
    corner = ngspice.corner_from(run_folder, folder)
    slope = loaded_ring.kvco(corner, band, vctrl, corner["dir"])
    log(f"band {band} at {vctrl:.4f} V: kvco {slope / 1e6:.2f} MHz/V, ngspice CPU {children_cpu():.0f} s")
    print(f"kvco_mhz_v = {slope / 1e6:.5g}", flush=True)


USAGE = ("usage: ring.py [curves RUN_FOLDER OUT_FOLDER [PNG] | match RUN_FOLDER OUT_FOLDER BAND VCTRL... | "
         "kvco RUN_FOLDER OUT_FOLDER BAND VCTRL]")


def main(arguments):
    if not arguments:
        bench()
    elif arguments[0] == "curves" and len(arguments) in (3, 4):
        png = pathlib.Path(arguments[3]) if len(arguments) == 4 else ngspice.ROOT / "doc" / "tuning_curves.png"
        curves(pathlib.Path(arguments[1]), pathlib.Path(arguments[2]), png)
    elif arguments[0] == "match" and len(arguments) >= 5:
        match(pathlib.Path(arguments[1]), pathlib.Path(arguments[2]), int(arguments[3]),
              [float(v) for v in arguments[4:]])
    elif arguments[0] == "kvco" and len(arguments) == 5:
        lock_kvco(pathlib.Path(arguments[1]), pathlib.Path(arguments[2]), int(arguments[3]), float(arguments[4]))
    else:
        raise SystemExit(USAGE)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ngspice.SimulationError, ValueError) as error:
        log(f"ring: {error}")
        sys.exit(1)
