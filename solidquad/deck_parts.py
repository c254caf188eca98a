"""The bias cell and ring parts of bench decks, and their starting values."""

import pathlib
import re

from solidquad import ngspice

CELLS = ngspice.ROOT / "cells"

# nominal current of each bias pin, uA; every receiving block drops 0.1 V on its emitter or source resistor
BIAS_CURRENTS_UA = {
    "iref_ring": 100, "iref_main0": 80, "iref_main1": 50, "iref_main2": 30, "iref_mode0": 80, "iref_mode1": 50,
    "iref_mode2": 30, "iref_bufi": 40, "iref_bufq": 40, "iref_detect": 50,
}


def receiver_ohms(pin):
    return round(0.1 / (BIAS_CURRENTS_UA[pin] * 1e-6))


def subcircuit_ports(text, name):
    match = re.search(rf"^\.subckt\s+{name}\s+(.*?)^(?!\+)", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise ngspice.SimulationError(f"no subcircuit {name}")
    return match.group(1).replace("+", " ").lower().split()


def parts_text(netlist_text, names):
    """Subcircuits of cells/ring.sp that the netlist lacks, copied from that file."""
    text = (CELLS / "ring.sp").read_text()
    blocks = []
    for name in names:
        if re.search(rf"^\.subckt\s+{name}\s", netlist_text, re.IGNORECASE | re.MULTILINE):
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise ngspice.SimulationError(f"cells/ring.sp has no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks)


def bias_text(netlist_text, pins):
    """The bias cell with pins (port: net), its pins that no block here takes ending in diodes like their own."""
    ports = subcircuit_ports(netlist_text, "bias")
    nets, loads = [], []
    for port in ports:
        if port in pins:
            nets.append(pins[port])
        elif port.startswith("iref_"):
            nets.append(port)
            loads.append(f"XN{port} {port} {port} 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u")
        else:
            raise ngspice.SimulationError(f"the bias cell has a pin {port} that the bench does not know")
    missing = set(pins) - set(ports)
    if missing:
        raise ngspice.SimulationError(f"the bias cell lacks {sorted(missing)}")
    return "\n".join(["Xbias " + " ".join(nets) + " bias", *loads])


def bias_solution(corner, folder):
    """The bias cell solved alone: its node voltages, named as in a deck that holds it as Xbias, and the
    current out of each reference pin into a diode load."""
    netlist_text = corner["netlist"].read_text()
    ports = subcircuit_ports(netlist_text, "bias")
    loads = []
    for port in ports:
        if port.startswith("iref_"):
            loads += [f"Vsense_{port} {port} load_{port} 0",
                      f"XN{port} load_{port} load_{port} 0 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u"]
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
    values, currents = {}, {}
    for line in (folder / "bias_op.txt").read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip().lower()
        if not value:
            continue
        if name.startswith("vsense_") and name.endswith("#branch"):
            currents[name[len("vsense_"):-len("#branch")]] = float(value)
        elif (name.startswith("xbias.") or name in ("vmid", "vswing")) and "#" not in name:
            values[name] = float(value)
    if "vmid" not in values or "vswing" not in values:
        raise ngspice.SimulationError(f"{folder / 'bias_op.txt'} holds no bias solution")
    return values, currents


def bias_stand_in(values, currents, pins):
    """Sources at the bias cell's own solution, for solving the rest of a deck on its own."""
    lines = [f"Vhold_{name} {pins[name]} 0 {values[name]:.6f}" for name in ("vmid", "vswing") if name in pins]
    for port, net in pins.items():
        if port.startswith("iref_"):
            if port not in currents:
                raise ngspice.SimulationError(f"the bias solution has no current for {port}")
            lines.append(f"Ihold_{port} vcc {net} {currents[port]:.6e}")
    return "\n".join(lines)


def nodeset_lines(values, card=".nodeset"):
    items = [f"v({name})={value:.8g}" for name, value in sorted(values.items())]
    return "\n".join(f"{card} " + " ".join(items[k : k + 6]) for k in range(0, len(items), 6))


def solution(path):
    """Every named node of a 'print all' operating point but the supplies and band inputs.

    The dac's leg drains are left out, because they sit at 0 or 0.45 V by their band bit, and a start
    with every bit the other way sends Newton into gmin stepping.
    """
    values = {name: value for name, value in ngspice.operating_point(path).items()
              if name not in ("vcc", "vdd", "0") and not name.startswith("band")
              and not re.fullmatch(r"(xd\.)?d\d", name)}
    if not values:
        raise ngspice.SimulationError(f"{path} holds no node voltages")
    return values
