#!/usr/bin/env python3
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import measure_ac, ngspice  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402

TEMPLATE = ngspice.ROOT / "benches" / "cell.sp"
CELLS = ngspice.ROOT / "cells"
PARTS = ["ring_tail", "ring_dac", "ring_replica", "ring_tap"]

STAGES = 4
TARGET_GHZ = 2.5
PROBE_BANDS = [0, 21, 42, 63]
POINTS = 40
FSTART = 1e3
FSTOP = 20e9

# bias pins that a block of this bench takes
BIAS_PINS = {"iref_ring": "iref_ring", "iref_main0": "iref_main0", "vmid": "vmid", "vswing": "vswing",
             "vcc": "vcc", "gnd": "0"}

# half the tail current in each load drops about 0.11 V
LEVEL_BELOW_VCC = 0.11
RING_NODES = ["inp", "inn", "auxp", "auxn", "outp", "outn", "dmp", "dmn", "dxp", "dxn", "dap", "dan", "dyp", "dyn",
              "lmp", "lmn", "lmop", "lmon", "lap", "lan", "laop", "laon", "nqp", "nqn", "nop", "non", "aqp", "aqn",
              "aop", "aon"]
TAIL_NODES = ["imain", "iaux", "imdm", "iadm", "imda", "iada", "imlm", "ialm", "imla", "iala", "imnx", "ianx", "imaf",
              "iaaf"]

# excitations: (name, sources at 0.1 mA, source turned by 180 degrees)
RUNS = [
    ("dm_main", ["ismp", "ismn"], "ismn"),
    ("dm_aux", ["isap", "isan"], "isan"),
    ("cm_main", ["ismp", "ismn"], None),
    ("cm_aux", ["isap", "isan"], None),
]
SOURCES = ["ismp", "ismn", "isap", "isan"]
PROBES = {"main": ("inp", "inn"), "aux": ("auxp", "auxn"), "out": ("outp", "outn")}


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def subcircuit_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)^(?!\+)", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ngspice.SimulationError(f"no subcircuit {name}")
    return match.group(1).replace("+", " ").lower().split()


def parts_text(netlist_text):
    """The ring's tail, dac, replica and tap, copied from cells/ring.sp unless the netlist has them."""
    text = (CELLS / "ring.sp").read_text()
    blocks = []
    for name in PARTS:
        if re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.IGNORECASE | re.MULTILINE):
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise ngspice.SimulationError(f"cells/ring.sp has no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks)


def bias_text(netlist_text):
    """The bias cell, its pins that no block here takes ending in diodes like their own."""
    ports = subcircuit_ports(netlist_text, "bias")
    nets, loads = [], []
    for port in ports:
        if port in BIAS_PINS:
            nets.append(BIAS_PINS[port])
        elif port.startswith("iref_"):
            nets.append(port)
            loads.append(f"XN{port} {port} {port} 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u")
        else:
            raise ngspice.SimulationError(f"the bias cell has a pin {port} that the cell bench does not know")
    missing = set(BIAS_PINS) - set(ports)
    if missing:
        raise ngspice.SimulationError(f"the bias cell lacks {sorted(missing)}")
    return "\n".join(["Xbias " + " ".join(nets) + " bias", *loads])


def bias_nodeset(corner, folder):
    """Node voltages of the bias cell solved alone, as .nodeset lines for a deck that holds it as Xbias.

    Decks with the bias cell and ring or divider blocks find no operating point from scratch, while the
    bias cell alone converges at once, and from its solution the whole deck does too.
    """
    netlist_text = corner["netlist"].read_text()
    ports = subcircuit_ports(netlist_text, "bias")
    loads = [f"XN{port} {port} {port} 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u"
             for port in ports if port.startswith("iref_")]
    nets = ["0" if port == "gnd" else port for port in ports]
    deck = "\n".join([
        "solidquad bias cell alone, starting values",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "vbench vcc 0 {vcc}",
        "Xbias " + " ".join(nets) + " bias",
        *loads,
        ".control",
        "op",
        "print all > bias_op.txt",
        ".endc",
        ".end",
    ]) + "\n"
    folder = pathlib.Path(folder)
    ngspice.run(deck, folder, "bias_op")
    values = {}
    for line in (folder / "bias_op.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip().lower()
        if value and (name.startswith("xbias.") or name in ("vmid", "vswing")) and "#" not in name:
            values[name] = float(value)
    if "vmid" not in values:
        raise ngspice.SimulationError(f"{folder / 'bias_op.txt'} holds no bias solution")
    items = [f"v({name})={value:.6g}" for name, value in sorted(values.items())]
    return "\n".join(".nodeset " + " ".join(items[k : k + 6]) for k in range(0, len(items), 6))


def nodeset(vcc):
    items = [f"v({node})={vcc - LEVEL_BELOW_VCC:.4f}" for node in RING_NODES]
    items += [f"v({node})={vcc - 0.9:.4f}" for node in TAIL_NODES]
    items += [f"v(vload)={vcc - 0.9:.4f}", "v(vbn)=0.38"]
    return "\n".join(".nodeset " + " ".join(items[k : k + 8]) for k in range(0, len(items), 8))


def control():
    sweep = f"ac dec {POINTS} {FSTART:g} {FSTOP:g}"
    lines = ["op", "print all > op.txt"]
    for name, driven, turned in RUNS:
        for source in SOURCES:
            lines.append(f"alter @{source}[acmag] = {1e-4 if source in driven else 0}")
            lines.append(f"alter @{source}[acphase] = {180 if source == turned else 0}")
        lines.append(sweep)
        columns = []
        for probe, (positive, negative) in PROBES.items():
            if name.startswith("dm"):
                lines.append(f"let {probe} = v({positive}) - v({negative})")
            else:
                lines.append(f"let {probe} = (v({positive}) + v({negative})) / 2")
            lines.append(f"let {probe}_re = real({probe})")
            lines.append(f"let {probe}_im = imag({probe})")
            columns += [f"{probe}_re", f"{probe}_im"]
        lines.append(f"wrdata {name}.dat " + " ".join(columns))
    return "\n".join(lines)


def read_run(path):
    data = ngspice.read_wrdata(path)
    return data["frequency"], {probe: data[f"{probe}_re"] + 1j * data[f"{probe}_im"] for probe in PROBES}


def solution_nodeset(path):
    """Every named node of a 'print all' operating point, as .nodeset lines.

    The dac's leg drains are left out, because they sit at 0 or 0.45 V by their band bit, and a start
    with every bit the other way sends Newton into gmin stepping.
    """
    path = pathlib.Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"{path} was not written")
    items = []
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip().lower()
        if not value or not name or "#" in name or name in ("vcc", "vdd") or name.startswith("band"):
            continue
        if not re.fullmatch(r"xd\.d\d", name):
            items.append(f"v({name})={float(value):.8g}")
    if not items:
        raise ngspice.SimulationError(f"{path} holds no node voltages")
    return "\n".join(".nodeset " + " ".join(items[k : k + 6]) for k in range(0, len(items), 6))


def deck(corner, band, start, control_text):
    netlist_text = corner["netlist"].read_text()
    return ngspice.render(TEMPLATE, {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "parts": parts_text(netlist_text),
        "bias": bias_text(netlist_text),
        **{f"band{k}": corner["vdd"] if (band >> k) & 1 else 0 for k in range(6)},
        "nodeset": start,
        "control": control_text,
    })


def first_point(corner, band, folder):
    """The whole bench's operating point, from the bias cell's own solution and the ring's balanced state."""
    folder = pathlib.Path(folder)
    start = bias_nodeset(corner, folder) + "\n" + nodeset(corner["vcc"])
    ngspice.run(deck(corner, band, start, "op\nprint all > op.txt"), folder, "first_point")
    return solution_nodeset(folder / "op.txt")


def simulate(corner, band, folder, start):
    """Loop gains of the stage in its ring surroundings at one band, with vctrl at vmid, and its operating point.

    start is a nodeset near the solution, so that the operating point before each sweep converges directly.
    """
    folder = pathlib.Path(folder)
    ngspice.run(deck(corner, band, start, control()), folder, "cell")

    responses = {}
    frequency = None
    for name, _, _ in RUNS:
        f, responses[name] = read_run(folder / f"{name}.dat")
        if frequency is not None and not np.array_equal(f, frequency):
            raise MeasurementError(f"{name} has other frequencies than the first sweep")
        frequency = f
    gains = {}
    for mode in ("dm", "cm"):
        runs = [responses[f"{mode}_main"], responses[f"{mode}_aux"]]
        stacked = {probe: np.array([run[probe] for run in runs]) for probe in PROBES}
        gains[f"{mode}_main"], gains[f"{mode}_aux"] = measure_ac.input_responses(
            stacked["out"], stacked["main"], stacked["aux"])
    result = measure_ac.dual_path_loop_gains(frequency, gains["dm_main"], gains["dm_aux"], gains["cm_main"],
                                             gains["cm_aux"], stages=STAGES)
    return result, solution_nodeset(folder / "op.txt")


def main():
    corner = ngspice.corner()
    folder = corner["dir"] / "cell"

    # each band starts from the solution of the one before
    start = first_point(corner, PROBE_BANDS[0], folder / "start")
    probes = []
    for band in PROBE_BANDS:
        result, start = simulate(corner, band, folder / f"band{band}", start)
        probes.append(result["fosc_hz"] / 1e9)
    log("small-signal fosc: " + ", ".join(f"band {b} {f:.3f} GHz" for b, f in zip(PROBE_BANDS, probes)))
    if np.any(np.diff(probes) <= 0):
        raise MeasurementError("small-signal fosc does not rise with band")
    band = int(np.clip(round(np.interp(TARGET_GHZ, probes, PROBE_BANDS)), 0, 63))
    result, _ = simulate(corner, band, folder / "lock", start)
    log(f"band {band}, vctrl at vmid")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"cell: ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s")

    print(f"gain_ratio = {result['gain_ratio']:.5g}")
    print(f"dm_loop_gain = {result['dm_loop_gain']:.5g}")
    print(f"fosc_ghz = {result['fosc_hz'] / 1e9:.5g}")
    print(f"cm_aux_loop_gain = {result['cm_aux_loop_gain']:.5g}")
    print(f"cm_aux_ghz = {result['cm_aux_hz'] / 1e9:.5g}")
    print(f"cm_main_loop_gain = {result['cm_main_loop_gain']:.5g}")
    print(f"cm_main_ghz = {result['cm_main_hz'] / 1e9:.5g}")
    print(f"cm_loop_gain_peak = {result['cm_loop_gain_peak']:.5g}")
    print(f"band = {band}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        log(f"cell: {error}")
        sys.exit(1)
