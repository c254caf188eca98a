"""The ring bench's loaded ring deck, and the lock-point search that other benches run on it."""

import concurrent.futures
import pathlib
import re
import sys
import threading

import numpy as np

from solidquad import measure_ac, measure_clock, ngspice
from solidquad.measure import MeasurementError

TEMPLATE = ngspice.ROOT / "benches" / "ring.sp"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_4"]

VMID = 1.4
VCTRL_RANGE = (1.0, 1.8)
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

# Within one run the frequency creeps up by 0.01 to 0.05% a window while the bias nodes leave their
# operating point, and a window after a step of vctrl still carries part of the step's overshoot. Both
# add to a slope taken across a step inside one run (121.7 against 106 MHz/V at tt for 0.1 V), so Kvco
# takes its two points from two runs, each in its first window.
KVCO_STEP = 0.1

# half the tail current in each load drops about 0.11 V, where a balanced stage output sits below vcc
BALANCED_BELOW_VCC = 0.11

LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN_MODELS = ("npn13g2",)

BIAS_PINS = "iref_ring iref_main0 iref_main1 iref_main2 iref_mode0 iref_mode1 iref_mode2 iref_bufi iref_bufq iref_detect".split()

# copies of each receiving block's reference, for the bias cell's operating point and for the pins whose
# block is not in the deck
RECEIVERS = {
    "iref_ring": ["XRload_{pin} {pin} ref_{pin} 0 rppd w=1u l=18u",
                  "XNload_{pin} ref_{pin} ref_{pin} {foot} 0 sg13_lv_nmos w=0.318u l=4u m=40 ad=0.108p as=0.108p "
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
    if len(cells[top]["ports"]) != len(nets):
        raise ngspice.SimulationError(f"{top} has {len(cells[top]['ports'])} ports, the instance gives {len(nets)} nets")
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


def merged_start(groups, path, card=".ic"):
    """Lines of card (.ic, or .nodeset for a small-signal run) from the operating points of the groups, a later
    group's value of a shared net winning."""
    state = {}
    for group in groups:
        state.update({name: value for name, value in group.items() if not HELD_NETS.fullmatch(name)})
    items = [f"v({name})={value:.6g}" for name, value in sorted(state.items())]
    text = "* starting state merged from the operating points of groups solved alone\n"
    text += "".join(f"{card} " + " ".join(items[k : k + 6]) + "\n" for k in range(0, len(items), 6))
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
    step = options.pop("maxstep", STEP)
    try:
        with_shunts(folder, "ring", lambda shunt: deck_text(corner, band, vctrl_values, kitcells, vectors, stop,
                                                             folder, shunt=shunt, maxstep=step, **options))
    except ngspice.SimulationError as error:
        # the mode latch's npn can stall the step as the ring starts, and half the step passes it
        failed = folder / "ring.log"
        if not failed.exists() or not re.search(r"timestep too small", failed.read_text(), re.IGNORECASE):
            raise
        failed.rename(failed.with_name("ring_full_step.log"))
        log(f"{folder.name}: {error}, retried with a largest step of {step / 2:.3g} s")
        with_shunts(folder, "ring", lambda shunt: deck_text(corner, band, vctrl_values, kitcells, vectors, stop,
                                                             folder, shunt=shunt, maxstep=step / 2, **options))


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


def kvco(corner, band, vctrl, folder, step=KVCO_STEP):
    """Slope (Hz/V) of the loaded ring's frequency in one band at vctrl, from one run at each of vctrl -+ step,
    each read in its first window. The point is moved inward where a side would leave VCTRL_RANGE."""
    folder = pathlib.Path(folder)
    centre = float(np.clip(vctrl, VCTRL_RANGE[0] + step, VCTRL_RANGE[1] - step))
    low = frequency(corner, band, [centre - step], folder / "low")[0]
    high = frequency(corner, band, [centre + step], folder / "high")[0]
    slope = (high - low) * 1e9 / (2 * step)
    if not np.isfinite(slope) or slope <= 0:
        raise MeasurementError(f"band {band}: {low} GHz at {centre - step:.3f} V and {high} GHz at "
                               f"{centre + step:.3f} V do not rise")
    return slope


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


# The load on vctrl is read near the loop's crossover, where C2 sets the phase margin.
LOAD_AT = 3e6


def vctrl_load(corner, band, vctrl, folder):
    """Capacitance (F) of the running ring on vctrl at this band and vctrl, from an .ac run that starts from
    the ring group's operating point. The values at 1 and 10 MHz are logged beside it."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kitcells = kit_file(corner, folder)
    point = bias_point(corner, folder, kitcells)
    with_shunts(folder, "ring_op", lambda shunt: deck_text(corner, band, [vctrl], kitcells, "", 0.0, folder,
                                                            shunt=shunt, group=True))
    start = merged_start([solution(folder, "ring_op.txt")[0]], folder / "vctrl_load_start.sp", card=".nodeset")

    def render(shunt):
        return ngspice.render(TEMPLATE.with_name("vctrl_load.sp"), {
            "header": corner["header"], "netlist": corner["netlist"], "kitcells": kitcells, "vctrl": f"{vctrl:.5f}",
            "bias": bias_sources(point, RING_PINS), "rshunt": shunt, "start": f".include {start.resolve()}",
            **band_bits(corner, band),
        })

    with_shunts(folder, "vctrl_load", render)
    wave = ngspice.read_wrdata(folder / "vctrl_load.txt")
    values = [measure_ac.capacitance_at(wave["frequency"], wave["c_ring"], f) for f in (LOAD_AT, 1e6, 10e6)]
    log(f"ring on vctrl at {vctrl:.4f} V, band {band}: {values[0] * 1e15:.1f} fF at {LOAD_AT / 1e6:g} MHz, "
        f"{values[1] * 1e15:.1f} and {values[2] * 1e15:.1f} fF at 1 and 10 MHz")
    return values[0]
