"""The whole transistor deck of solidquad: its starting state from groups solved alone, its runs from that state,
and the probe runs that give the deck's frequency at a held vctrl."""

import pathlib
import re

import numpy as np

from solidquad import deck_parts, loaded_ring, measure, ngspice
from solidquad.measure import MeasurementError
from solidquad.report import log

BENCHES = ngspice.ROOT / "benches"
TOP = ngspice.ROOT / "cells" / "solidquad.sp"
F_REF = 156.25e6
T_REF = 1 / F_REF
RATIO = 16

# whole-deck runs and the lock-point probes
DECK_STEPS = [8e-12, 4e-12]
PROBE_STOP = 16e-9
PROBE_REF = 2e-9
PROBE_DRIFT = 0.01
FB_STEADY = 5e-9
FIRST_FB = 0.5e-9
REF_EDGE = 40e-12

# the pump's ibias pin, where the ring's copy is measured and the ring group's operating point holds icp
ICP_PIN = 1.0

# receiving diodes of the bias block's pins in its own operating point: emitter resistor of each
BIAS_LOADS = {pin: deck_parts.receiver_ohms(pin) for pin in deck_parts.BIAS_CURRENTS_UA}

# nets and instances of the lane loads, which sit outside the top cell
LANE_NAMES = re.compile(r"l[iq]\d|xload_\w+|xcw_[iq][pn]")

# groups of the starting state in merge order (a later group's value of a shared net wins, so fb comes
# from the dividers)
CUT_GROUPS = ("ring", "pump", "dividers", "outputs")


def run(deck_text, folder, name, timeout=3600):
    """ngspice.run with gmin stepping's singular-matrix warnings let through, each transient then checked by loaded_ring.completed."""
    return ngspice.run(deck_text, folder, name, timeout=timeout, fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)


def kitcells(corner, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "kitcells.sp"
    path.write_text(ngspice.kit_cells(["sg13g2_inv_2", "sg13g2_inv_4"], corner["netlist"].read_text()))
    return path


def bits(band):
    return {f"b{b}": int(band >> b & 1) for b in range(6)}


# starting state of the whole deck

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
    return ngspice.operating_point(path), {pin: currents[f"vsense_{pin}"] for pin in BIAS_LOADS}


def top_ports(text=None):
    """Ports of the solidquad subcircuit, in order."""
    text = TOP.read_text() if text is None else text
    header = re.search(r"^\.subckt\s+solidquad\s+(.*?)^(?!\+)", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not header:
        raise ngspice.SimulationError(f"{TOP} has no solidquad subcircuit")
    return header.group(1).replace("+", " ").lower().split()


def top_instances(text=None):
    text = TOP.read_text() if text is None else text
    return {line.split()[0].lower() for line in text.splitlines() if line[:1] in ("x", "X")}


def dut_line(ports):
    nets = ["0" if port == "gnd" else port for port in ports]
    lines = [" ".join(nets[k : k + 12]) for k in range(0, len(nets), 12)]
    return "Xdut " + "\n+ ".join(lines) + " solidquad"


def group_instances(group):
    """Instances of a starting-state group that must carry the top's names, so that their nodes merge."""
    text = (BENCHES / f"loop_cut_{group}.sp").read_text()
    names = {line.split()[0].lower() for line in text.splitlines() if line[:1] in ("x", "X")}
    return {name for name in names if not LANE_NAMES.fullmatch(name)}


def cut_point(corner, band, vctrl, bias, currents, folder, pump_level, groups=CUT_GROUPS):
    """Each group of blocks alone from the bias operating point, merged in order."""
    known = top_instances()
    values = {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": kitcells(corner, folder),
        "vctrl": f"{vctrl:.5f}",
        "vmid": f"{bias['vmid']:.6f}",
        "vswing": f"{bias['vswing']:.6f}",
        "pump": pump_level,
        "icp_pin": ICP_PIN,
        **bits(band),
    }
    found = {}
    for group in groups:
        values["currents"] = " ".join(f"i_{pin}={current:.6e}" for pin, current in currents.items())
        missing = group_instances(group) - known
        if missing:
            raise ngspice.SimulationError(f"benches/loop_cut_{group}.sp: {sorted(missing)} not in {TOP.name}")
        name = f"cut_{group}_{pump_level}" if group == "pump" else f"cut_{group}"
        path = folder / f"{name}.txt"
        run(ngspice.render(BENCHES / "loop_cut.sp", values | {"group": group, "solution": path.name}), folder, name)
        found.update(ngspice.operating_point(path))
        if group == "ring":
            currents["icp"] = branch_currents(path)["vsense_icp"]
    return found


def merged_state(bias, cut, vctrl, ports):
    """Node voltages of every net of the whole deck, named as in benches/loop.sp."""
    skipped = {"vcc", "vdd", "vlane", "0", "refsource"}
    state = {}
    for name, value in bias.items():
        if name.startswith("xbias.") or name in ("vmid", "vswing"):
            state[f"xdut.{name}"] = value
    for name, value in cut.items():
        if name in skipped or name.startswith("cut_") or name.endswith("_source"):
            continue
        top = name.split(".")[0]
        if top in ports or LANE_NAMES.fullmatch(top):
            state[name] = value
        else:
            state[f"xdut.{name}"] = value
    state["xdut.vctrl"] = vctrl
    state["xdut.xfilter.zero"] = vctrl
    return state


def start_states(corner, band, vctrl, folder):
    """Starting states of the whole deck at vctrl with the pump off and on, and the bias's vmid."""
    folder.mkdir(parents=True, exist_ok=True)
    bias, currents = bias_point(corner, folder)
    # the ring group adds icp, its copy into the pump's pin, for the pump group
    off = cut_point(corner, band, vctrl, bias, currents, folder, 0)
    # fb stays the dividers' value, because the pump group ties it low, while fbb and fbin keep the pump group's
    # values, so a divider that starts fb high passes an edge to the pfd at once
    on = dict(off)
    pump_on = cut_point(corner, band, vctrl, bias, currents, folder, 1, groups=("pump",))
    pump_on.pop("fb", None)
    on.update(pump_on)
    ports = set(top_ports())
    return merged_state(bias, off, vctrl, ports), merged_state(bias, on, vctrl, ports), bias["vmid"]


def write_initial(state, path):
    """The state as .ic lines."""
    items = [f"v({name})={value:.6g}" for name, value in sorted(state.items())]
    path.write_text("\n".join(".ic " + " ".join(items[k : k + 6]) for k in range(0, len(items), 6)) + "\n")
    return path


# whole transistor deck

def reference_pwl(edges, stop):
    """PWL points of a reference source that rises through half its swing at each of edges, high for half a cycle."""
    edges = np.asarray(edges, dtype=float)
    if edges.size == 0 or np.any(np.diff(edges) < T_REF / 2 + REF_EDGE) or edges[0] < REF_EDGE:
        raise MeasurementError("reference edges closer than half a cycle, or before the start")
    points = [(0.0, "0")]
    for edge in edges[edges < stop]:
        points += [(edge - REF_EDGE / 2, "0"), (edge + REF_EDGE / 2, "{vdd}"),
                   (edge + T_REF / 2 - REF_EDGE / 2, "{vdd}"), (edge + T_REF / 2 + REF_EDGE / 2, "0")]
    text = [f"{t:.6e} {v}" for t, v in points]
    return "\n+ ".join(" ".join(text[k : k + 4]) for k in range(0, len(text), 4))


def reference_edges(first, steady, stop):
    """Edges at first (if not None) and then every reference cycle from steady up to stop."""
    grid = steady + T_REF * np.arange(int((stop - steady) / T_REF) + 1)
    return grid if first is None else np.concatenate(([first], grid))


def deck_run(corner, band, state, pump_level, ref_edges, stop, folder, name, timeout=3600):
    """One run of the whole deck from state, the reference source rising at ref_edges."""
    folder.mkdir(parents=True, exist_ok=True)
    waves = folder / f"{name}.txt"
    values = {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": kitcells(corner, folder),
        "dut": dut_line(top_ports()),
        "ref_wave": reference_pwl(ref_edges, stop),
        "kick": f"{loaded_ring.HOLD:.3g}",
        "pump": pump_level,
        "initial": write_initial(state, folder / f"{name}_initial.sp"),
        "step": "2p",
        "stop": f"{stop:.4e}",
        "waves": waves,
        **bits(band),
    }

    # a run that dies on a NaN in the npn13G2 thermal limiting gets one more try with shorter steps
    for step in DECK_STEPS:
        try:
            run(ngspice.render(BENCHES / "loop.sp", values | {"max_step": f"{step:.3g}"}), folder, name, timeout)
            return loaded_ring.completed(waves, stop)
        except ngspice.SimulationError as error:
            if "timestep too small" not in str(error).lower() or step == DECK_STEPS[-1]:
                raise
            log(f"{name}: {error}, again with {DECK_STEPS[-1]:.3g} s steps")


def fb_edges(corner, waves):
    return measure.edge_times(waves["time"], waves["v(xdut.fbin)"], corner["vdd"] / 2, rising=True, start=FIRST_FB)


def probe(corner, band, vctrl, folder):
    """fb edges and ring frequency of the whole deck started at vctrl with the pump off, the mean vctrl over the
    steady fb edges, and the reference buffer's delay."""
    # every node starts where it sits at this vctrl, so that no node moving to it kicks vctrl
    state, _, _ = start_states(corner, band, vctrl, folder / "start")
    source = reference_edges(None, PROBE_REF, PROBE_STOP)
    waves = deck_run(corner, band, state, 0, source, PROBE_STOP, folder, "probe")
    edges = fb_edges(corner, waves)
    steady = edges[edges > FB_STEADY]
    if steady.size < 2:
        raise MeasurementError(f"{steady.size} fb edges after {FB_STEADY * 1e9:g} ns at vctrl {vctrl:.4f} V")
    refin = measure.edge_times(waves["time"], waves["v(xdut.refin)"], corner["vdd"] / 2, rising=True)
    delay = float(np.median(refin[: source.size] - source[source < waves["time"][-1]][: refin.size]))

    # the frequency belongs to the mean vctrl over the counted fb periods, which the disabled pump must hold
    t = waves["time"]
    inside = (t >= steady[0]) & (t <= steady[-1])
    held = waves["v(xdut.vctrl)"][inside]
    v_mean = float(np.trapezoid(held, t[inside]) / (t[inside][-1] - t[inside][0]))
    log(f"probe from {vctrl:.4f} V with the pump off: vctrl {held.min():.4f} to {held.max():.4f} V over the counted "
        f"fb periods, mean {v_mean:.4f} V")
    if np.ptp(held) > PROBE_DRIFT:
        raise MeasurementError(f"vctrl moved by {np.ptp(held) * 1e3:.1f} mV over the counted fb periods with the "
                               f"pump off, more than {PROBE_DRIFT * 1e3:.0f} mV")
    return edges, RATIO / float(np.mean(np.diff(steady))), delay, v_mean
