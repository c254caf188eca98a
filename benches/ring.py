#!/usr/bin/env python3
import concurrent.futures
import pathlib
import re
import resource
import sys
import threading
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import measure_ac, measure_clock, measure_ring, ngspice, plots  # noqa: E402
from solidquad.measure_ac import MeasurementError  # noqa: E402

TEMPLATE = ngspice.ROOT / "benches" / "ring.sp"
LIMITS = ngspice.ROOT / "signoff" / "solidquad.limits.toml"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_4"]

VMID = 1.4
VCTRL_RANGE = (1.0, 1.8)
KVCO_STEP = 0.1
TARGET_GHZ = 2.5

# The operating point is solved with ring_en high, because the forced state of stage 0 stalls its
# convergence. ring_en then falls for HOLD and the ring restarts from the kick. Each control voltage
# is held for one window, the first after START and the others after SETTLE, and frequency is taken
# from the differential ph0 over the last MEASURE of each window. A step of vctrl overshoots the
# frequency by up to 2% for about 1 ns, hence the long SETTLE. MEASURE holds three half periods at
# 1.15 GHz. STEP is the whole deck's longest step, which moves frequency by 0.06% against 6 ps.
HOLD = 0.2e-9
START = 1.4e-9
SETTLE = 1.2e-9
MEASURE = 1.3e-9
EDGE = 30e-12
STEP = 8e-12

# the ends and the pair around the major carry
BANDS = [0, 1, 31, 32, 62, 63]

# tuning curves, every eighth band and the top one, made by the curves command and not by the bench
PLOT_BANDS = [0, 8, 16, 24, 32, 40, 48, 56, 63]
PLOT_VCTRL = tuple(float(v) for v in np.round(np.linspace(VCTRL_RANGE[0], VCTRL_RANGE[1], 9), 3))

# Band step on the ring deck with ring_en low, so the ring is still and the steps can be long. The record
# follows the expected time constant (the 20 kHz vload filter) and its step count is fixed.
BAND_SETTLE_EXPECTED = 8e-6
BAND_STEP_AT = 0.5 * BAND_SETTLE_EXPECTED
BAND_STEP_STOP = BAND_STEP_AT + 10 * BAND_SETTLE_EXPECTED
BAND_STEP_POINTS = 2000

# stage outputs below vcc with the tail current shared equally, the level at which the noise decks hold them
BALANCED_BELOW_VCC = 0.11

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

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN_MODELS = ("npn13g2",)

BIAS_PINS = "iref_ring iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2 iref_bufi iref_bufq iref_detect".split()

# copies of each receiving block's reference, for the bias cell's operating point and for the pins whose
# block is not in the deck
RECEIVERS = {
    "iref_ring": ["XRload_{pin} {pin} ref_{pin} 0 rppd w=1u l=18u",
                  "XNload_{pin} ref_{pin} ref_{pin} {foot} 0 sg13_lv_nmos w=0.318u l=4u m=20 ad=0.108p as=0.108p "
                  "pd=1.32u ps=1.32u"],
    "divider": ["XQload_{pin} {pin} {pin} e_{pin} 0 npn13G2 Nx=1", "XRload_{pin} e_{pin} {foot} 0 rppd w=1u l=4.5u"],
    "converter": ["XNload_{pin} {pin} {pin} s_{pin} 0 sg13_lv_nmos w=0.7u l=1u ad=0.238p as=0.238p pd=2.08u ps=2.08u",
                  "XRload_{pin} s_{pin} {foot} 0 rppd w=1u l=4u"],
    "buffer": ["XQload_{pin} {pin} {pin} e_{pin} 0 npn13G2 Nx=1", "XRload_{pin} e_{pin} {foot} 0 rppd w=1u l=17u"],
    "detector": ["XQload_{pin} {pin} {pin} e_{pin} 0 npn13G2 Nx=1", "XRload_{pin} e_{pin} {foot} 0 rppd w=1u l=14u"],
}
PIN_RECEIVERS = {
    "iref_ring": "iref_ring", "iref_main0": "divider", "iref_main1": "divider", "iref_main2": "converter",
    "iref_mode0": "divider", "iref_mode1": "divider", "iref_mode2": "converter", "iref_bufi": "buffer",
    "iref_bufq": "buffer", "iref_detect": "detector",
}
# pins whose receiving block is part of the ring deck
DECK_PINS = ("iref_ring", "iref_main0", "iref_mode0", "iref_bufi", "iref_bufq")
RING_PINS = ("iref_ring", "iref_main0", "iref_mode0")

TAPS = {"i": ("ph0p", "ph0n"), "q": ("ph2p", "ph2n")}
TRIM = {"i": "vdd 0 0 0 0 0", "q": "vdd 0 0 0 0 0"}
LANE_LOADS = 4


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def buffer_line(name, inp, inn):
    """The out_buffer instance of one output, the only place that spells its ports."""
    return f"X{name}buf {inp} {inn} {name}_p {name}_n {TRIM[name]} clk dc_{name} 0 0 iref_buf{name} vcc vdd 0 out_buffer"


def outputs():
    """Both out_buffers with their lane loads: four sg13g2_inv_4 inputs and 50 fF of wire on every output."""
    lines = ["rclk clk 0 1k"]
    for name, (inp, inn) in TAPS.items():
        lines.append(buffer_line(name, inp, inn))
        for side in ("p", "n"):
            lines += [f"Xload_{name}{side}{k} lane_{name}{side}{k} {name}_{side} vlane 0 sg13g2_inv_4"
                      for k in range(LANE_LOADS)]
            lines.append(f"XCw_{name}{side} {name}_{side} 0 cparasitic c=50f")
    return "\n".join(lines)


def input_stages():
    """The first stage of each out_buffer (reference, tail, pair and loads) as the load of its tap in runs of a
    still ring. With a still input the buffers' self-biased chains relax at tens of MHz and hold the time step
    of a microsecond run near a nanosecond."""
    lines = []
    for name, (inp, inn) in TAPS.items():
        pin = f"iref_buf{name}"
        lines += [f"XQref_{name} {pin} {pin} eref_{name} 0 npn13G2 Nx=1",
                  f"XRref_{name} eref_{name} 0 0 rppd w=1u l=17u",
                  f"XQtail_{name} tail_{name} {pin} etail_{name} 0 npn13G2 Nx=10",
                  f"XRtail_{name} etail_{name} 0 0 rppd w=10u l=17u",
                  f"XQ1_{name} cp_{name} {inp} tail_{name} 0 npn13G2 Nx=1",
                  f"XQ2_{name} cn_{name} {inn} tail_{name} 0 npn13G2 Nx=1",
                  f"XRL1_{name} vcc cp_{name} 0 rppd w=2u l=9.4u",
                  f"XRL2_{name} vcc cn_{name} 0 rppd w=2u l=9.4u"]
    return "\n".join(lines)


def receivers(pins, sensed=False):
    """Copies of the receiving references of pins, with sensed each returning through a current sense."""
    lines = []
    for pin in pins:
        foot = f"sense_{pin}" if sensed else "0"
        lines += [line.format(pin=pin, foot=foot) for line in RECEIVERS[PIN_RECEIVERS[pin]]]
        if sensed:
            lines.append(f"vsense_{pin} {foot} 0 0")
    return lines


def bias_cell(pins=DECK_PINS):
    """The bias cell, with the pins whose block is not in the deck on copies of its reference."""
    return "\n".join([
        f"Xbias {' '.join(BIAS_PINS)} vmid vswing vcc 0 bias",
        *receivers([pin for pin in BIAS_PINS if pin not in pins]),
    ])


def bias_state(point, pins):
    """The bias group's node voltages less the reference copies of pins, whose own blocks are in the deck."""
    copies = re.compile(rf"(ref|e|s|sense)_({'|'.join(pins)})|x[qrn]load_({'|'.join(pins)})\..*")
    return {name: value for name, value in point["state"].items() if not copies.fullmatch(name)}


def bias_sources(point, pins):
    """The bias cell's pins as sources at its own operating point, for the groups solved without it."""
    currents = point["currents"]
    return "\n".join([
        *[f"I{pin} vcc {pin} dc {currents[pin]:.6g}" for pin in pins],
        f"Vvmid vmid 0 {point['vmid']:.6f}",
        f"Vvswing vswing 0 {point['vswing']:.6f}",
    ])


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
        "ph0p ph0n ph1p ph1n ph2p ph2n ph3p ph3n phmid mode_in vcc_ring vdd 0".split()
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

# The ring's operating point does not converge from zero at every band, so its group starts from the balanced
# state. Emitters are set with the bases so that no npn13G2 starts with Vbe near vcc.
RING_NODESET = """\
.nodeset v(xring.s0p)={vcc-0.11} v(xring.s0n)={vcc-0.11} v(xring.s1p)={vcc-0.11} v(xring.s1n)={vcc-0.11}
+ v(xring.s2p)={vcc-0.11} v(xring.s2n)={vcc-0.11} v(xring.s3p)={vcc-0.11} v(xring.s3n)={vcc-0.11}
+ v(xring.vload)={vcc-0.9} v(xring.vbn)=0.38 v(xring.xd.dfold)={vcc-1.0} v(xring.xd.gref)=0.61
+ v(xring.xr.rep)={vcc-0.32} v(xring.xr.oa)={vcc-0.56} v(xring.xr.lrep)={vcc-1.3} v(xring.xr.lsw)={vcc-1.3}
+ v(xring.xr.eo)=0.4 v(xring.xr.er)={vcc-0.85} v(xring.xm.e)={vcc-0.85}
+ v(xring.im0)={vcc-0.9} v(xring.im1)={vcc-0.9} v(xring.im2)={vcc-0.9} v(xring.im3)={vcc-0.9}
+ v(xring.ia0)={vcc-0.9} v(xring.ia1)={vcc-0.9} v(xring.ia2)={vcc-0.9} v(xring.ia3)={vcc-0.9}
+ v(xring.xp0.e)={vcc-0.95} v(xring.xp1.e)={vcc-0.95} v(xring.xp2.e)={vcc-0.95} v(xring.xp3.e)={vcc-0.95}
+ v(xring.xpc.nfold)={vcc-0.9} v(xring.xpc.ni)=0.5 v(xring.xt0.sa)=0.4 v(xring.xt1.sa)=0.4 v(xring.xt2.sa)=0.4
+ v(xring.xt3.sa)=0.4 v(xring.xt0.sm)=0.6 v(xring.xt1.sm)=0.6 v(xring.xt2.sm)=0.6 v(xring.xt3.sm)=0.6
.nodeset v(iref_ring)=0.88 v(iref_main0)=0.88 v(iref_mode0)=0.88 v(icp)=1.0 v(icp_pin)=1.0
"""

# nets held by sources, and the drive nets of the output group, which take no starting value
HELD_NETS = re.compile(r"0|vcc|vcc_ring|vdd|vlane|vctrl|band\d|enable|drive_\w+|sense_\w+")

OP_LINES = "op\nprint all > {solution}"


def op_deck(title, corner, kitcells, body, solution):
    return "\n".join([
        title,
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        f".include {kitcells}",
        "vbench vcc 0 {vcc}",
        "vdd vdd 0 {vdd}",
        "vlane vlane 0 {vdd}",
        body,
        ".options method=trap",
        ".control",
        OP_LINES.format(solution=solution),
        ".endc",
        ".end",
    ]) + "\n"


def solution(folder, name):
    """Node voltages and source currents of an operating point written by print all."""
    path = pathlib.Path(folder) / name
    voltages = ngspice.operating_point(path)
    broken = [node for node, value in voltages.items() if not np.isfinite(value)]
    if broken:
        raise ngspice.SimulationError(f"{path}: no finite value at {broken[:5]}")
    currents = {}
    for line in path.read_text().splitlines():
        key, _, value = line.partition("=")
        key = key.strip().lower()
        if key.endswith("#branch"):
            currents[key[: -len("#branch")]] = float(value)
    return voltages, currents


_points = {}
_points_lock = threading.Lock()


def cached(key, solve):
    """Operating points of a group that every run of one corner and temperature shares."""
    with _points_lock:
        if key not in _points:
            _points[key] = solve()
        return _points[key]


def bias_point(corner, folder, kitcells):
    """The bias cell alone, every pin behind a current sense on a copy of its receiver's reference.

    Returns its node voltages, the pin currents (A), vmid and vswing (V).
    """
    def solve():
        lines = [f"Xbias {' '.join(BIAS_PINS)} vmid vswing vcc 0 bias", *receivers(BIAS_PINS, sensed=True)]
        ngspice.run(op_deck("* solidquad bias alone, ring bench start", corner, kitcells, "\n".join(lines),
                            "bias_op.txt"), folder, "bias_op")
        voltages, currents = solution(folder, "bias_op.txt")
        missing = [pin for pin in BIAS_PINS if f"vsense_{pin}" not in currents]
        if missing or "vmid" not in voltages or "vswing" not in voltages:
            raise ngspice.SimulationError(f"the bias operating point lacks {missing or 'vmid or vswing'}")
        return {"state": voltages, "currents": {pin: currents[f"vsense_{pin}"] for pin in BIAS_PINS},
                "vmid": voltages["vmid"], "vswing": voltages["vswing"]}

    return cached((str(corner["header"]), "bias"), solve)


def output_point(corner, folder, kitcells, point):
    """Both out_buffers with their lane loads, the taps driven apart.

    The buffers' self-biased chains and duty integrators have no operating point that Newton finds with
    balanced inputs, so each tap is driven through a CML load, one side at vcc and the other 0.3 V below.
    """
    def solve():
        lines = [f"I{pin} vcc {pin} dc {point['currents'][pin]:.6g}" for pin in ("iref_bufi", "iref_bufq")]
        for inp, inn in TAPS.values():
            for tap, level in ((inp, "{vcc}"), (inn, "{vcc-0.3}")):
                lines += [f"vdrive_{tap} drive_{tap} 0 {level}", f"rdrive_{tap} drive_{tap} {tap} 300"]
        lines.append(outputs())
        ngspice.run(op_deck("* solidquad output buffers, ring bench start", corner, kitcells, "\n".join(lines),
                            "outputs_op.txt"), folder, "outputs_op")
        return solution(folder, "outputs_op.txt")[0]

    return cached((str(corner["header"]), "outputs"), solve)


def band_bits(corner, band):
    return {f"band{k}": corner["vdd"] if (int(band) >> k) & 1 else 0 for k in range(6)}


def deck_text(corner, band, vctrl_values, kitcells, vectors, stop, folder, enable=None, bits=None, maxstep=STEP,
              shunt=SHUNTS[0], group=False, still=False):
    """The ring bench deck for one band (or band waveforms in bits) and vctrl values, or with group set its
    ring group alone on the bias cell's operating point. With still set, the taps of I and Q drive only the first
    stage of their out_buffers."""
    point = bias_point(corner, folder, kitcells)
    if group:
        parts = {"bias": bias_sources(point, RING_PINS), "outputs": "", "start": RING_NODESET,
                 "analysis": OP_LINES.format(solution="ring_op.txt")}
    else:
        parts = {"bias": bias_cell(), "outputs": input_stages() if still else outputs(), "start": ".include ring_start.sp",
                 "analysis": f"tran {STEP:.3g} {stop:.5g} 0 {maxstep:.3g}\nwrdata ring.dat {vectors}"}
    return ngspice.render(TEMPLATE, {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": kitcells,
        "enable": enable or f"pulse({{vdd}} 0 20p 30p 30p {HOLD:.3g} 1)",
        "vctrl": vctrl_pwl(vctrl_values),
        **(bits or band_bits(corner, band)),
        "rshunt": shunt,
        **parts,
    })


def merged_start(groups, path):
    """.ic lines from the operating points of the groups, a later group's value of a shared net winning."""
    state = {}
    for group in groups:
        state.update({name: value for name, value in group.items() if not HELD_NETS.fullmatch(name)})
    items = [f"v({name})={value:.6g}" for name, value in sorted(state.items())]
    text = "* starting state merged from the operating points of groups solved alone\n"
    text += "".join(".ic " + " ".join(items[k : k + 6]) + "\n" for k in range(0, len(items), 6))
    pathlib.Path(path).write_text(text)
    return path


def completed(path, stop):
    """The columns of a wrdata file whose transient reached stop."""
    wave = ngspice.read_wrdata(path)
    if wave["time"][-1] < stop * (1 - 1e-4):
        raise ngspice.SimulationError(f"{path} ends at {wave['time'][-1]:.4g} s of {stop:.4g} s")
    return wave


def kit_file(corner, folder):
    netlist_text = corner["netlist"].read_text()
    kitcells = pathlib.Path(folder).resolve() / "kitcells.spice"
    used = sorted(set(re.findall(r"\b(sg13g2_\w+)\s*$", netlist_text, re.IGNORECASE | re.MULTILINE)))
    kitcells.write_text(ngspice.kit_cells(sorted(set(KIT_CELLS) | set(used)), netlist_text))
    return kitcells


def with_shunts(folder, name, render):
    """Runs the deck that render(shunt) gives, again with the larger node shunt when its operating point fails."""
    for shunt in SHUNTS:
        try:
            return ngspice.run(render(shunt), folder, name, fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
        except ngspice.SimulationError as error:
            failed = pathlib.Path(folder) / f"{name}.log"
            text = failed.read_text()
            if not re.search(r"initial timepoint|no convergence", text, re.IGNORECASE) \
                    or shunt == SHUNTS[-1]:
                raise
            failed.rename(failed.with_name(f"{name}_shunt{shunt}.log"))
            log(f"{folder.name}: {error}, retried with node shunts of {SHUNTS[-1]} ohm")


def run_deck(corner, band, vctrl_values, kitcells, vectors, stop, folder, **options):
    """The ring group's operating point, then the whole deck from the merged starting state."""
    folder = pathlib.Path(folder)
    point = bias_point(corner, folder, kitcells)
    loads = {} if options.get("still") else output_point(corner, folder, kitcells, point)
    with_shunts(folder, "ring_op", lambda shunt: deck_text(corner, band, vctrl_values, kitcells, vectors, stop,
                                                            folder, shunt=shunt, group=True, **options))
    merged_start([bias_state(point, DECK_PINS), loads, solution(folder, "ring_op.txt")[0]], folder / "ring_start.sp")
    with_shunts(folder, "ring", lambda shunt: deck_text(corner, band, vctrl_values, kitcells, vectors, stop,
                                                         folder, shunt=shunt, **options))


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
    # one step past the last window, because the deck prints its stop time rounded
    run_deck(corner, band, vctrl_values, kitcells, "v(ph0p) v(ph0n) i(vring) i(vicp) " + " ".join(save),
             spans[-1][1] + STEP, folder)

    wave = completed(folder / "ring.dat", spans[-1][1])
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


def lock_point(corner, folder, target_ghz=TARGET_GHZ, processes=3):
    """Band whose target_ghz point lies nearest vmid, and the vctrl of that point."""
    folder = pathlib.Path(folder)
    base = dac_base(corner["netlist"].read_text())
    at_vmid = {}

    def probe(*bands):
        missing = [band for band in bands if band not in at_vmid]
        with concurrent.futures.ThreadPoolExecutor(processes) as pool:
            found = pool.map(lambda band: frequency(corner, band, [VMID], folder / f"band{band}")[0], missing)
            at_vmid.update(zip(missing, found))
        return [at_vmid[band] for band in bands]

    # interpolation search for the two bands that bracket the target at vmid, in log frequency over
    # log(base + band), which the DAC makes nearly straight. Each round probes the guess and the bands below
    # it side by side, because the interpolation lands one to two bands high at every corner.
    low, high = 0, 63
    bottom, top = probe(low, high)
    if bottom >= target_ghz:
        high = low
    elif top <= target_ghz:
        low = high
    while high - low > 1:
        f_low, f_high = at_vmid[low], at_vmid[high]
        if f_high <= f_low:
            raise MeasurementError(f"frequency at vmid does not rise from band {low} to band {high}")
        share = np.log(target_ghz / f_low) / np.log(f_high / f_low)
        x = np.log(base + low) + share * (np.log(base + high) - np.log(base + low))
        guess = round(np.exp(x) - base)
        picks = sorted({int(np.clip(guess + k, low + 1, high - 1)) for k in range(1 - processes, 1)})
        for band, ghz in zip(picks, probe(*picks)):
            if ghz <= target_ghz:
                low = max(low, band)
            else:
                high = min(high, band)
        if high <= low:
            raise MeasurementError(f"frequency at vmid does not rise from band {low} to band {high}")

    # the vmid probe fills the middle of each curve
    volts = [VCTRL_RANGE[0], VMID, VCTRL_RANGE[1]]
    candidates = sorted({low, high})
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        ends = list(pool.map(lambda band: frequency(corner, band, VCTRL_RANGE, folder / f"band{band}_ends"),
                             candidates))
    best = None
    for band, (f_low, f_high) in zip(candidates, ends):
        v = target_vctrl(volts, [f_low, probe(band)[0], f_high], target_ghz)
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


def searched_bands(corner, folder, guess, curve, target_ghz=TARGET_GHZ):
    """The bands that band search can keep: of the two that bracket target_ghz at vmid the one nearer in
    frequency, and the other as well when the two lie within one count of the search window of being equally
    near. Probed from guess on with the ring at vmid."""
    folder = pathlib.Path(folder)
    at_vmid = {}
    band = int(guess)
    while band is not None:
        if band in at_vmid:
            raise MeasurementError(f"band search returned to band {band}: {at_vmid}")
        at_vmid[band] = frequency(corner, band, [VMID], folder / f"band{band}")[0]
        band = search_band(at_vmid, target_ghz, curve)
    log(f"band search at {corner['temp']:g} C: " + ", ".join(f"band {b} {f:.4f} GHz" for b, f in sorted(at_vmid.items())))
    distance = {b: abs(np.log(f / target_ghz)) for b, f in at_vmid.items()}
    kept = min(distance, key=distance.get)
    return sorted(b for b in distance if abs(b - kept) <= 1 and distance[b] - distance[kept] < SEARCH_COUNT)


def dac_base(netlist_text):
    """Fixed units of the band DAC: the multiplier of its base leg XL6 over that of its smallest leg XL0."""
    body = re.search(r"^\.subckt\s+ring_dac\s.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    legs = {}
    for name in ("xl6", "xl0"):
        line = re.search(rf"^{name}\s.*?\bm=(\d+)", body.group(0), re.IGNORECASE | re.MULTILINE) if body else None
        if not line:
            raise ngspice.SimulationError(f"the netlist has no ring_dac leg {name.upper()} with a multiplier")
        legs[name] = int(line.group(1))
    return legs["xl6"] / legs["xl0"]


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


def drift_margin(corner, folder, guess, curve, target_ghz=TARGET_GHZ):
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
            lambda item: simulate(ends[item[1]], item[0], list(VCTRL_RANGE), folder / f"band{item[0]}_at{item[1]}"),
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
        bits[f"band{k}"] = f"pwl(0 {levels[0]:g} {BAND_STEP_AT:g} {levels[0]:g} {BAND_STEP_AT + EDGE:g} {levels[1]:g})"
    kitcells = kit_file(corner, folder)
    run_deck(corner, start_band, [VMID], kitcells, "i(vring) v(xring.vload) " + stage_vectors(), BAND_STEP_STOP,
             folder, enable="0", bits=bits, maxstep=BAND_STEP_STOP / BAND_STEP_POINTS, still=True)
    wave = completed(folder / "ring.dat", BAND_STEP_STOP)
    residual = stop_swing(wave["time"], stage_pairs(wave), (0.5 * BAND_STEP_AT, BAND_STEP_AT))
    log(f"band step {start_band} to {end_band}: still ring at {residual * 1e3:.2f} mV before the step")
    return max(measure_clock.step_time_constant(wave["time"], wave[name], BAND_STEP_AT)
               for name in ("i(vring)", "v(xring.vload)"))


def stage_vectors():
    return " ".join(f"v({node})" for pair in STAGE_NODES for node in pair)


def stage_pairs(wave):
    return [wave[f"v({p})"] - wave[f"v({n})"] for p, n in STAGE_NODES]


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
    kitcells = kit_file(corner, folder)
    release = STOP_HOLD
    enable = f"pwl(0 {{vdd}} 20p {{vdd}} 50p 0 {release - EDGE:.4g} 0 {release:.4g} {{vdd}})"
    stop = release + RESTART
    run_deck(corner, band, [VMID], kitcells, stage_vectors(), stop + STEP, folder, enable=enable)
    wave = completed(folder / "ring.dat", stop)
    pairs = stage_pairs(wave)
    residual = stop_swing(wave["time"], pairs, (release - EDGE - STOP_MEASURE, release - EDGE))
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

    plan = [(band, list(VCTRL_RANGE)) for band in BANDS]
    tuning = sweep(corner, plan, folder / "sweep")
    figures = tuning_figures(tuning)
    figures["range_low_margin_pct"], figures["range_high_margin_pct"] = measure_ring.range_margins_pct(
        figures["fmin_ghz"], figures["fmax_ghz"], *range_limits())

    # kvco from vmid -+ KVCO_STEP in the band nearest the target at vmid, beside the band step
    curve = vmid_curve(tuning, dac_base(corner["netlist"].read_text()))
    band = nearest_band(curve, TARGET_GHZ)
    volts = [VMID - KVCO_STEP, VMID, VMID + KVCO_STEP]
    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        lock_job = pool.submit(simulate, corner, band, volts, folder / "lock")
        settle_job = pool.submit(band_settle, corner, folder / "band_step")
        stop_job = pool.submit(stop_and_start, corner, band, folder / "stop")
        lock = lock_job.result()
        figures["band_settle_ns"] = settle_job.result() * 1e9
        residual, started = stop_job.result()
        figures["stop_swing_mv"] = residual * 1e3
        figures["start_ns"] = started * 1e9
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
    for r in everything:
        log(f"band {r['band']:2d} vctrl {r['vctrl']:.2f} V: {r['ghz']:.4f} GHz, {r['ring_ma']:.3f} mA, "
            f"swing {r['swing_ratio']:.3f} of {r['replica_swing_v'] * 1e3:.0f} mV, tail {r['tail_v']:.3f} V")

    figures["drift_margin_mhz"], cold_tails, _ = drift_margin(corner, folder / "drift", band, curve)
    figures["tail_min_v"] = min([r["tail_v"] for r in everything if r["vctrl"] == VCTRL_RANGE[0]] + cold_tails)
    log(f"ring: ngspice CPU {children_cpu():.0f} s")

    for name in ["fmin_ghz", "fmax_ghz", "range_low_margin_pct", "range_high_margin_pct", "overlap_mhz",
                 "kvco_mhz_v", "fine_range_pct", "band_step_pct", "lv_max_v", "vce_max_v", "ring_ma",
                 "drift_margin_mhz", "swing_ratio", "tail_min_v", "band_settle_ns", "stop_swing_mv", "start_ns",
                 "icp_ua"]:
        print(f"{name} = {figures[name]:.5g}", flush=True)


def curves(run_folder, folder, png):
    """The tuning curves of every eighth band at nine control voltages, from a finished ring run's corner."""
    corner = ngspice.corner_from(run_folder, folder)
    tuning = sweep(corner, [(band, list(PLOT_VCTRL)) for band in PLOT_BANDS], corner["dir"] / "curves")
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
    import loop

    corner = ngspice.corner_from(run_folder, folder)

    def compare(vctrl):
        _, deck_hz, _, held = loop.probe(corner, band, vctrl, corner["dir"] / f"probe_{vctrl:.4f}")
        ghz = frequency(corner, band, [held], corner["dir"] / f"ring_{vctrl:.4f}")[0]
        return held, deck_hz / 1e9, ghz

    with concurrent.futures.ThreadPoolExecutor(2) as pool:
        rows = list(pool.map(compare, volts))
    deviations = [measure_ring.deviation_pct(ghz, deck) for _, deck, ghz in rows]
    for (held, deck, ghz), deviation in zip(rows, deviations):
        log(f"band {band} at {held:.4f} V: whole deck {deck:.5f} GHz, ring bench {ghz:.5f} GHz, {deviation:+.3f}%")
    print(f"match_pct = {max(deviations, key=abs):.4g}", flush=True)


USAGE = "usage: ring.py [curves RUN_FOLDER OUT_FOLDER [PNG] | match RUN_FOLDER OUT_FOLDER BAND VCTRL...]"


def main(arguments):
    if not arguments:
        bench()
    elif arguments[0] == "curves" and len(arguments) in (3, 4):
        png = pathlib.Path(arguments[3]) if len(arguments) == 4 else ngspice.ROOT / "doc" / "tuning_curves.png"
        curves(pathlib.Path(arguments[1]), pathlib.Path(arguments[2]), png)
    elif arguments[0] == "match" and len(arguments) >= 5:
        match(pathlib.Path(arguments[1]), pathlib.Path(arguments[2]), int(arguments[3]),
              [float(v) for v in arguments[4:]])
    else:
        raise SystemExit(USAGE)


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (ngspice.SimulationError, ValueError) as error:
        log(f"ring: {error}")
        sys.exit(1)
