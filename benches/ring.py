#!/usr/bin/env python3
import concurrent.futures
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import measure_ac, measure_clock, ngspice, plots  # noqa: E402
from solidquad.measure_ac import MeasurementError  # noqa: E402

TEMPLATE = ngspice.ROOT / "benches" / "ring.sp"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_4"]

VMID = 1.4
VCTRL_RANGE = (1.0, 1.8)
KVCO_STEP = 0.1
TARGET_GHZ = 2.5

# The operating point is solved with ring_en high, because the forced state of stage 0 stalls its
# convergence. ring_en then falls for HOLD and the ring restarts from the kick. Each control voltage
# is held for one window, the first after START and the others after SETTLE, and frequency is taken
# from the differential ph0 over the last MEASURE of each window.
HOLD = 0.2e-9
START = 1.1e-9
SETTLE = 0.4e-9
MEASURE = 2.0e-9
EDGE = 30e-12
STEP = 6e-12

# the ends and the pair around the major carry
BANDS = [0, 1, 31, 32, 62, 63]

# tuning curves, every eighth band
PLOT_BANDS = [0, 8, 16, 24, 32, 40, 48, 56, 63]
PLOT_VCTRL = tuple(float(v) for v in np.round(np.linspace(VCTRL_RANGE[0], VCTRL_RANGE[1], 9), 3))

# band step with the ring held still
STEP_TEMPLATE = ngspice.ROOT / "benches" / "ring_step.sp"
BAND_STEP_AT = 0.5e-6
BAND_STEP_STOP = 3e-6
BAND_STEP_MAXSTEP = 2e-9
BALANCED_BELOW_VCC = 0.11

DRIFT_TEMPS = (-40, 125)

# Neither the bias cell nor out_buffer reaches an operating point inside the ring deck (NaN on every
# node, even from a nodeset of both operating points merged). The bias cell is therefore solved alone
# at the corner and temperature, and its reference current, vmid and vswing enter the ring deck as
# sources (bias_point), while ph0 and ph2 carry the estimated loads in outputs().
BIAS_CELL = True
BUFFER_CELL = False

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN_MODELS = ("npn13g2",)


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def is_stub(cells, name):
    """True for a placeholder subcircuit, one that holds no device instance."""
    return name not in cells or not cells[name]["instances"]


# stand-in reference currents as multiples of the 80 uA Vbe/R current
STANDIN_PINS = {"iref_ring": 0.625, "iref_main0": 1, "iref_mode0": 1, "iref_bufi": 0.5, "iref_bufq": 0.5}

# The stand-in's diode stalls the operating point in a few bands unless it is given a starting
# voltage (None for no nodeset).
STANDIN_STARTS = (None, 0.95, 0.75)


def bias(use_cell, pins=tuple(STANDIN_PINS), start=STANDIN_STARTS[0]):
    """The Vbe/R stand-in that the cell bench still runs from; the ring bench takes bias_point()."""
    if use_cell:
        raise ngspice.SimulationError("the bias cell enters the ring deck through bias_point()")

    # A Vbe/R current from a diode-connected npn13G2 across an rppd resistor is mirrored into each
    # reference pin, and the same current across a second rppd sets the swing, as the bias block does.
    return "\n".join([
        "Rfeed vcc vbe 15k",
        "XQvbe vbe vbe 0 0 npn13G2 Nx=1",
        *([f".nodeset v(vbe)={start:g} v(rvbe)={start:g}"] if start is not None else []),
        "vsense vbe rvbe 0",
        "XRvbe rvbe 0 0 rppd w=1u l=41u",
        *[f"F{pin} vcc {pin} vsense {STANDIN_PINS[pin]:g}" for pin in pins],
        "Fswing vswing 0 vsense 0.625",
        "XRswing vcc vswing 0 rppd w=1u l=22.8u",
        "Cswing vswing 0 1p",
        "vvmid vmid 0 1.4",
    ])


def outputs(use_cell):
    if not use_cell:
        return "\n".join(
            f"XC{tap} {tap} 0 cparasitic c=30f ; estimated buffer input and wire" for tap in ["ph0p", "ph0n", "ph2p", "ph2n"]
        )
    lines = ["vclk clk 0 pulse(0 {vdd} 1n 50p 50p 6.35n 12.8n)"]
    for name, inp, inn in (("i", "ph0p", "ph0n"), ("q", "ph2p", "ph2n")):
        lines.append(f"X{name}buf {inp} {inn} {name}_p {name}_n vdd 0 0 0 0 clk dc_{name} iref_buf{name} vcc vdd 0 out_buffer")
        for side in ("p", "n"):
            for k in range(4):
                lines.append(f"X{name}{side}load{k} {name}{side}y{k} {name}_{side} vdd 0 sg13g2_inv_4")
            lines.append(f"XC{name}{side} {name}_{side} 0 cparasitic c=50f")
    return "\n".join(lines)


def subcircuits(text):
    """Ports and instance lines of every subcircuit in a netlist, names in lower case."""
    text = re.sub(r"\n\+", " ", text.lower())
    cells = {}
    current = None
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        words = line.split()
        if words[0] == ".subckt":
            current = words[1]
            cells[current] = {"ports": [w for w in words[2:] if "=" not in w], "instances": []}
        elif words[0] == ".ends":
            current = None
        elif current and words[0].startswith("x"):
            nodes = [w for w in words[1:] if "=" not in w]
            cells[current]["instances"].append((words[0], nodes[:-1], nodes[-1]))
    return cells


def devices(cells, top, nets, path=""):
    """(model, terminal node names) of every kit device under top, as ngspice names them."""
    found = []
    local = dict(zip(cells[top]["ports"], nets))
    for name, nodes, model in cells[top]["instances"]:
        mapped = [local.get(node, f"{path}{node}") for node in nodes]
        if model in cells:
            found += devices(cells, model, mapped, f"{path}{name}.")
        else:
            found.append((model, mapped))
    return found


def stress_nodes(netlist_text):
    """Terminal nodes of the ring's low-voltage MOS devices and of its npn13G2 (collector, emitter)."""
    cells = subcircuits(netlist_text)
    ring_nets = "vctrl vmid vswing iref_ring band5 band4 band3 band2 band1 band0 ring_en icp " \
        "ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid vcc_ring vdd 0".split()
    found = devices(cells, "ring", ring_nets, "xring.")
    lv = [nodes[:4] for model, nodes in found if model in LV_MODELS]
    npn = [nodes[0:3:2] for model, nodes in found if model in NPN_MODELS]
    if not lv or not npn:
        raise ngspice.SimulationError("no low-voltage MOS or npn13G2 found in the ring")
    return lv, npn


def node_vector(node):
    return "0" if node == "0" else f"v({node})"


def windows(count):
    """(start, stop) of the measured part of each control-voltage window."""
    stops = START + MEASURE + np.arange(count) * (SETTLE + MEASURE)
    return [(stop - MEASURE, stop) for stop in stops]


def vctrl_pwl(vctrl_values):
    points = [(0.0, vctrl_values[0])]
    for (_, stop), value in zip(windows(len(vctrl_values)), vctrl_values[1:]):
        points += [(stop, points[-1][1]), (stop + EDGE, value)]
    return " ".join(f"{t:.5g} {v:.4f}" for t, v in points)


STAGE_NODES = [(f"xring.s{k}p", f"xring.s{k}n") for k in range(4)]
REPLICA_NODE = "xring.xr.rep"
TAIL_NODES = [f"xring.xt{k}.sa" for k in range(4)]


SHUNTS = ("1e12", "1e9")


def deck_text(corner, band, vctrl_values, kitcells, vectors, stop, folder, enable=None, bits=None, maxstep=STEP,
              shunt=SHUNTS[0]):
    """The ring bench deck for one band (or band waveforms in bits) and vctrl values."""
    cells = subcircuits(corner["netlist"].read_text())
    use_bias = BIAS_CELL and not is_stub(cells, "bias")
    use_buffer = BUFFER_CELL and not is_stub(cells, "out_buffer")
    if bits is None:
        bits = {f"band{k}": corner["vdd"] if (int(band) >> k) & 1 else 0 for k in range(6)}
    if use_bias:
        supply = bias_sources(bias_point(corner, folder))
    else:
        supply = bias(False, ["iref_ring", "iref_main0", "iref_mode0"])
    return ngspice.render(TEMPLATE, {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": kitcells,
        "enable": enable or f"pulse({{vdd}} 0 20p 30p 30p {HOLD:.3g} 1)",
        "vctrl": vctrl_pwl(vctrl_values),
        **bits,
        "bias": supply,
        "outputs": outputs(use_buffer),
        "step": f"{STEP:.3g}",
        "maxstep": f"{maxstep:.3g}",
        "rshunt": shunt,
        "stop": f"{stop:.5g}",
        "data": "ring.dat",
        "vectors": vectors,
    }), use_bias, use_buffer


BIAS_PINS = "iref_ring iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2 iref_bufi iref_bufq iref_detect".split()

# the ring's reference diode, the dividers' and the rest on small diodes
BIAS_LOADS = {
    "iref_ring": ["XRload iref_ring_s ring_ref 0 rppd w=1u l=18u",
                  "XNload ring_ref ring_ref 0 0 sg13_lv_nmos w=0.318u l=4u m=20 ad=0.104p as=0.104p pd=1.29u ps=1.29u"],
}


def bias_point(corner, folder):
    """Currents of iref_ring, iref_main0 and iref_mode0 (A) and the voltages vmid and vswing (V)
    of the bias cell alone at the corner, with iref_ring on a copy of the ring's reference."""
    lines = [
        "* solidquad bias alone for the ring bench",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "vcc vcc 0 {vcc}",
        f"Xbias {' '.join(BIAS_PINS)} vmid vswing vcc 0 bias",
    ]
    for pin in BIAS_PINS:
        lines.append(f"vs_{pin} {pin} {pin}_s 0")
        lines += BIAS_LOADS.get(pin, [f"XN{pin} {pin}_s {pin}_s 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u"])
    lines += [".control", "op", "print i(vs_iref_ring) i(vs_iref_main0) i(vs_iref_mode0) v(vmid) v(vswing)", ".endc", ".end"]
    text = ngspice.run("\n".join(lines) + "\n", folder, "bias_op")
    found = {name.lower(): float(value) for name, value in
             re.findall(r"^\s*([iv]\([\w.]+\))\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}
    names = {"iref_ring": "i(vs_iref_ring)", "iref_main0": "i(vs_iref_main0)", "iref_mode0": "i(vs_iref_mode0)",
             "vmid": "v(vmid)", "vswing": "v(vswing)"}
    missing = [key for key in names.values() if key not in found]
    if missing:
        raise ngspice.SimulationError(f"the bias operating point lacks {missing}")
    return {name: found[key] for name, key in names.items()}


def bias_sources(point):
    """The bias cell's operating point carried into the ring deck."""
    return "\n".join([
        "* the bias cell, solved alone at this corner and temperature (bias_point)",
        f"Iref_ring vcc iref_ring dc {point['iref_ring']:.6g}",
        f"Iref_main0 vcc iref_main0 dc {point['iref_main0']:.6g}",
        f"Iref_mode0 vcc iref_mode0 dc {point['iref_mode0']:.6g}",
        f"Vvmid vmid 0 {point['vmid']:.6f}",
        f"Vvswing vswing 0 {point['vswing']:.6f}",
        "XCswing vswing vcc cap_cmim w=73u l=73u",
    ])


def kit_file(corner, folder):
    netlist_text = corner["netlist"].read_text()
    kitcells = pathlib.Path(folder) / "kitcells.spice"
    used = sorted(set(re.findall(r"\b(sg13g2_\w+)\s*$", netlist_text, re.IGNORECASE | re.MULTILINE)))
    kitcells.write_text(ngspice.kit_cells(sorted(set(KIT_CELLS) | set(used)), netlist_text))
    return kitcells


def run_deck(corner, band, vctrl_values, kitcells, vectors, stop, folder, **options):
    """Runs the deck, again with the larger node shunt when the operating point fails."""
    for shunt in SHUNTS:
        deck, use_bias, use_buffer = deck_text(corner, band, vctrl_values, kitcells, vectors, stop, folder,
                                               shunt=shunt, **options)
        try:
            ngspice.run(deck, folder, "ring")
            return use_bias, use_buffer
        except ngspice.SimulationError:
            text = (pathlib.Path(folder) / "ring.log").read_text()
            if "initial timepoint" not in text or shunt == SHUNTS[-1]:
                raise
            log(f"band {band}: operating point failed with node shunts of {shunt} ohm, retried")


def simulate(corner, band, vctrl_values, folder):
    """One transient of the loaded ring in one band, stepping vctrl through vctrl_values.

    Returns one dict a control voltage: frequency (GHz), ring current (mA), tap swing (V), the
    smallest stage swing over the replica's, the lowest vctrl-side steering tail (V), the pump
    current copy (uA), and the largest low-voltage MOS terminal difference and npn13G2 Vce (V)
    seen in the whole run.
    """
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kitcells = kit_file(corner, folder)
    lv, npn = stress_nodes(corner["netlist"].read_text() + kitcells.read_text())
    watched = [node for pair in STAGE_NODES for node in pair] + [REPLICA_NODE] + TAIL_NODES
    save = sorted({node_vector(n) for nodes in lv + npn for n in nodes} - {"0", "v(ph0p)", "v(ph0n)"}
                  | {node_vector(n) for n in watched})
    spans = windows(len(vctrl_values))
    use_bias, use_buffer = run_deck(corner, band, vctrl_values, kitcells,
                                    "v(ph0p) v(ph0n) i(vring) i(vicp) " + " ".join(save), spans[-1][1], folder)
    log(f"band {band}: bias {'cell' if use_bias else 'stand-in'}, out_buffer {'cell' if use_buffer else 'estimated load'}")

    wave = ngspice.read_wrdata(folder / "ring.dat")
    t = wave["time"]

    def volts(node):
        return np.zeros_like(t) if node == "0" else wave[f"v({node})"]

    lv_max = max(
        np.max(np.abs(volts(a) - volts(b)))
        for nodes in lv for i, a in enumerate(nodes) for b in nodes[i + 1:]
    )
    vce_max = max(np.max(volts(c) - volts(e)) for c, e in npn)

    results = []
    differential = wave["v(ph0p)"] - wave["v(ph0n)"]
    for vctrl, (begin, end) in zip(vctrl_values, spans):
        inside = (t >= begin) & (t <= end)
        try:
            ghz = measure_ac.edge_frequency(t[inside], differential[inside]) / 1e9
            swings = [measure_clock.amplitude(t, volts(p) - volts(n), (begin, end)) for p, n in STAGE_NODES]
            replica = corner["vcc"] - float(np.mean(volts(REPLICA_NODE)[inside]))
            ratio = measure_clock.smallest_ratio(swings, [replica] * len(swings))
        except ValueError as error:
            raise MeasurementError(f"band {band} at vctrl {vctrl} V: {error}") from error
        results.append({
            "band": int(band),
            "vctrl": float(vctrl),
            "ghz": float(ghz),
            "ring_ma": 1e3 * measure_clock.mean_current(t, wave["i(vring)"], (begin, end)),
            "tap_swing_v": float(np.ptp(wave["v(ph0p)"][inside])),
            "swing_ratio": ratio,
            "replica_swing_v": replica,
            "tail_v": float(min(np.mean(volts(node)[inside]) for node in TAIL_NODES)),
            "icp_ua": 1e6 * float(np.mean(wave["i(vicp)"][inside])),
            "lv_max_v": float(lv_max),
            "vce_max_v": float(vce_max),
        })
    return results


def sweep(corner, plan, folder, processes=2):
    """simulate() for every (band, vctrl values) of plan, two ngspice processes at a time."""
    with concurrent.futures.ThreadPoolExecutor(processes) as pool:
        parts = pool.map(lambda item: simulate(corner, item[0], item[1], pathlib.Path(folder) / f"band{item[0]}"), plan)
        return [result for part in parts for result in part]


def frequency(corner, band, vctrl_values, folder):
    """Oscillation frequency (GHz) of the loaded ring in one band at each control voltage."""
    return [result["ghz"] for result in simulate(corner, band, list(vctrl_values), folder)]


def target_vctrl(vctrl_values, ghz, target_ghz):
    """Control voltage of target_ghz on a rising tuning curve, or None outside it."""
    ghz = np.asarray(ghz)
    if np.any(np.diff(ghz) <= 0):
        raise MeasurementError(f"tuning curve does not rise: {ghz}")
    if not ghz[0] <= target_ghz <= ghz[-1]:
        return None
    return float(np.interp(target_ghz, ghz, vctrl_values))


def lock_point(corner, folder, target_ghz=TARGET_GHZ):
    """Band whose target_ghz point lies nearest vmid, and the vctrl of that point."""
    folder = pathlib.Path(folder)
    at_vmid = {}

    def probe(band):
        if band not in at_vmid:
            at_vmid[band] = frequency(corner, band, [VMID], folder / f"band{band}")[0]
        return at_vmid[band]

    # interpolation search for the two bands that bracket the target at vmid
    low, high = 0, 63
    if probe(low) >= target_ghz:
        high = low
    elif probe(high) <= target_ghz:
        low = high
    while high - low > 1:
        if probe(high) <= probe(low):
            raise MeasurementError(f"frequency at vmid does not rise from band {low} to band {high}")
        share = (target_ghz - probe(low)) / (probe(high) - probe(low))
        band = int(np.clip(low + round(share * (high - low)), low + 1, high - 1))
        if probe(band) <= target_ghz:
            low = band
        else:
            high = band

    # the vmid probe fills the middle of each curve
    volts = [VCTRL_RANGE[0], VMID, VCTRL_RANGE[1]]
    best = None
    for band in sorted({low, high}):
        ends = frequency(corner, band, VCTRL_RANGE, folder / f"band{band}_ends")
        ghz = [ends[0], probe(band), ends[1]]
        v = target_vctrl(volts, ghz, target_ghz)
        if v is not None and (best is None or abs(v - VMID) < abs(best[1] - VMID)):
            best = (band, v)
    if best is None:
        raise MeasurementError(f"no band reaches {target_ghz} GHz between {VCTRL_RANGE[0]} and {VCTRL_RANGE[1]} V")
    log(f"lock point: band {best[0]} at {best[1]:.3f} V")
    return best


def at_temperature(corner, temp, folder):
    """The corner with its temperature replaced; a later .temp line overrides the one in the header."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(corner["header"].read_text().rstrip("\n") + f"\n.temp {temp:g}\n")
    return {**corner, "header": header, "temp": float(temp)}


def drift_margin(corner, folder, target_ghz=TARGET_GHZ):
    """Smaller margin (MHz) of target_ghz inside the band locked at one temperature end, run at the
    other, and the vctrl-side steering tails (V) of the runs at 1.0 V and the cold end."""
    folder = pathlib.Path(folder)
    ends = {temp: at_temperature(corner, temp, folder / f"t{temp}") for temp in DRIFT_TEMPS}
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        locked = dict(zip(DRIFT_TEMPS, pool.map(lambda temp: lock_point(ends[temp], folder / f"lock{temp}", target_ghz)[0],
                                                   DRIFT_TEMPS)))
        plan = [(temp, other) for temp in DRIFT_TEMPS for other in DRIFT_TEMPS if other != temp]
        runs = list(pool.map(
            lambda item: simulate(ends[item[1]], locked[item[0]], list(VCTRL_RANGE),
                                  folder / f"band{locked[item[0]]}_at{item[1]}"),
            plan))
    ranges = [(low["ghz"], high["ghz"]) for low, high in runs]
    for (temp, other), (low, high) in zip(plan, ranges):
        log(f"drift: band {locked[temp]} locked at {temp} C runs {low:.4f} to {high:.4f} GHz at {other} C")
    cold = min(DRIFT_TEMPS)
    tails = [low["tail_v"] for (_, other), (low, _) in zip(plan, runs) if other == cold]
    return 1e3 * measure_ac.drift_margin(ranges, target_ghz), tails


def tuning_figures(results):
    """Range, overlap, fine range and band step from runs at both ends of the control range."""
    low, high = VCTRL_RANGE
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


def nearest_band(results, target_ghz):
    """Band whose mid-range frequency, interpolated from the runs, is nearest target_ghz."""
    by_band = {}
    for r in results:
        by_band.setdefault(r["band"], []).append(r["ghz"])
    bands = np.array(sorted(by_band))
    middle = np.array([np.mean(by_band[b]) for b in bands])
    falls = bands[1:][np.diff(middle) <= 0]
    if falls.size:
        log(f"frequency falls at band {', '.join(str(b) for b in falls)}")
    envelope = np.maximum.accumulate(middle)
    return int(np.clip(round(np.interp(target_ghz, envelope, bands)), 0, 63))


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def band_settle(corner, folder, start_band=16, end_band=48):
    """Time constant (s) of the ring current and of the load bias after a band step, with the stages
    held at their balanced level as ring_en low would hold a still ring."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    bits = {}
    for k in range(6):
        before, after = ((band >> k) & 1 for band in (start_band, end_band))
        levels = [corner["vdd"] * before, corner["vdd"] * after]
        bits[f"band{k}"] = f"pwl(0 {levels[0]:g} {BAND_STEP_AT:g} {levels[0]:g} {BAND_STEP_AT + EDGE:g} {levels[1]:g})"
    cells = subcircuits(corner["netlist"].read_text())
    supply = bias_sources(bias_point(corner, folder)) if BIAS_CELL and not is_stub(cells, "bias") \
        else bias(False, ["iref_ring"])
    deck = ngspice.render(STEP_TEMPLATE, {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "vctrl": f"{VMID:g}",
        **bits,
        "bias": supply,
        "level": f"{corner['vcc'] - BALANCED_BELOW_VCC:.4f}",
        "step": f"{BAND_STEP_MAXSTEP / 10:.3g}",
        "stop": f"{BAND_STEP_STOP:.4g}",
        "maxstep": f"{BAND_STEP_MAXSTEP:.3g}",
        "data": "step.dat",
    })
    ngspice.run(deck, folder, "step")
    wave = ngspice.read_wrdata(folder / "step.dat")
    return max(measure_clock.step_time_constant(wave["time"], wave[name], BAND_STEP_AT)
               for name in ("i(vring)", "v(vload)"))


def main():
    corner = ngspice.corner()
    folder = corner["dir"] / "ring"

    plan = [(band, list(PLOT_VCTRL) if band in PLOT_BANDS else list(VCTRL_RANGE))
            for band in sorted(set(BANDS) | set(PLOT_BANDS))]
    log(f"bands run: {' '.join(str(band) for band, _ in plan)}")
    tuning = sweep(corner, plan, folder / "sweep")
    ends = [r for r in tuning if r["vctrl"] in VCTRL_RANGE]
    figures = tuning_figures(ends)

    # kvco from vmid -+ KVCO_STEP in the band nearest the target at vmid
    band = nearest_band(ends, TARGET_GHZ)
    volts = [VMID - KVCO_STEP, VMID, VMID + KVCO_STEP]
    lock = simulate(corner, band, volts, folder / "lock")
    low, at_mid, high = lock
    figures["kvco_mhz_v"] = (high["ghz"] - low["ghz"]) * 1e3 / (2 * KVCO_STEP)
    figures["ring_ma"] = at_mid["ring_ma"]
    figures["icp_ua"] = at_mid["icp_ua"]

    everything = tuning + lock
    figures["lv_max_v"] = max(r["lv_max_v"] for r in everything)
    figures["vce_max_v"] = max(r["vce_max_v"] for r in everything)
    figures["swing_ratio"] = min(r["swing_ratio"] for r in everything)

    log(f"lock band {band}: {at_mid['ghz']:.4f} GHz at {VMID} V, tap ph0p swing {at_mid['tap_swing_v'] * 1e3:.0f} mV, "
        f"ring {at_mid['ring_ma']:.3f} mA ({at_mid['ring_ma'] * corner['vcc']:.2f} mW), icp {at_mid['icp_ua']:.1f} uA")
    for r in tuning:
        log(f"band {r['band']:2d} vctrl {r['vctrl']:.2f} V: {r['ghz']:.4f} GHz, {r['ring_ma']:.3f} mA, "
            f"swing {r['swing_ratio']:.3f} of {r['replica_swing_v'] * 1e3:.0f} mV, tail {r['tail_v']:.3f} V")

    plots.tuning_curves(
        PLOT_BANDS, list(PLOT_VCTRL),
        [[next(r["ghz"] for r in tuning if r["band"] == b and r["vctrl"] == v) for v in PLOT_VCTRL] for b in PLOT_BANDS],
        corner["dir"] / "tuning.png",
    )
    figures["drift_margin_mhz"], cold_tails = drift_margin(corner, folder / "drift")
    figures["tail_min_v"] = min([r["tail_v"] for r in everything if r["vctrl"] == VCTRL_RANGE[0]] + cold_tails)
    figures["band_settle_ns"] = band_settle(corner, folder / "band_step") * 1e9
    log(f"ring: ngspice CPU {children_cpu():.0f} s")

    for name in ["fmin_ghz", "fmax_ghz", "overlap_mhz", "kvco_mhz_v", "fine_range_pct", "band_step_pct",
                 "lv_max_v", "vce_max_v", "ring_ma", "drift_margin_mhz", "swing_ratio", "tail_min_v",
                 "band_settle_ns", "icp_ua"]:
        print(f"{name} = {figures[name]:.5g}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        log(f"ring: {error}")
        sys.exit(1)
