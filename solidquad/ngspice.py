import os
import pathlib
import re
import subprocess

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent

OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]

FATAL = re.compile(
    r"(^\s*error\b|fatal|timestep too small|singular matrix|no such vector|"
    r"could not find a valid modelname|unknown subckt|measure .* failed)",
    re.IGNORECASE | re.MULTILINE,
)


# Gmin stepping prints "singular matrix" on its way to a converged operating point, so decks that
# rely on it use this pattern and check instead that every transient reached its stop time.
FATAL_AFTER_GMIN_STEPPING = re.compile(FATAL.pattern.replace("singular matrix|", ""), FATAL.flags)


class SimulationError(RuntimeError):
    pass


def corner():
    """The corner that signoff set for this run, as a dict of its environment."""
    needed = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_CORNER"]
    missing = [name for name in needed if not os.environ.get(name)]
    if missing:
        raise SimulationError("not started by signoff: " + ", ".join(missing) + " unset")
    return {
        "name": os.environ["SIGNOFF_CORNER"],
        "header": pathlib.Path(os.environ["SIGNOFF_HEADER"]),
        "netlist": pathlib.Path(os.environ["SIGNOFF_NETLIST"]),
        "dir": pathlib.Path(os.environ["SIGNOFF_DIR"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
        "vcc": float(os.environ["SIGNOFF_VCC"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def corner_from(run_folder, folder):
    """The corner of a finished signoff run, read from the header and netlist in run_folder, to work in folder.

    This serves runs that are too long for a bench, such as the whole transistor loop.
    """
    run_folder = pathlib.Path(run_folder)
    header, netlist = run_folder / "header.spice", run_folder / "cells.spice"
    for path in (header, netlist):
        if not path.exists():
            raise SimulationError(f"{path} was not written by signoff")
    text = header.read_text()
    found = {}
    for key, pattern in (("name", r"^\*\s*(\S+)"), ("temp", r"^\.temp\s+(\S+)"), ("vdd", r"^\.param\s+vdd\s*=\s*(\S+)"),
                         ("vcc", r"^\.param\s+vcc\s*=\s*(\S+)")):
        match = re.search(pattern, text, re.IGNORECASE | re.MULTILINE)
        if not match:
            raise SimulationError(f"{header}: no {key}")
        found[key] = match.group(1)
    folder = pathlib.Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    return {
        "name": found["name"],
        "header": header.resolve(),
        "netlist": netlist.resolve(),
        "dir": folder,
        "vdd": float(found["vdd"]),
        "vcc": float(found["vcc"]),
        "temp": float(found["temp"]),
        "seed": "",
    }


def write_spiceinit(folder):
    osdi = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1", "set ngbehavior=hsa", "set wr_singlescale", "set wr_vecnames"]
    lines += [f"osdi '{osdi / name}'" for name in OSDI]
    (pathlib.Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


def render(template, substitutions):
    """Deck text from a template in benches/: $ROOT and every {{key}} are replaced."""
    text = pathlib.Path(template).read_text()
    text = text.replace("$ROOT", str(ROOT))
    for key, value in substitutions.items():
        text = text.replace("{{" + key + "}}", str(value))
    left = re.findall(r"\{\{(\w+)\}\}", text)
    if left:
        raise SimulationError(f"{template}: no value for {sorted(set(left))}")
    return text


def run(deck_text, folder, name, timeout=1800, fatal=FATAL):
    """Runs one deck in batch mode in folder and returns its log; any failure raises."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    write_spiceinit(folder)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    log = folder / f"{name}.log"
    try:
        result = subprocess.run(
            ["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True, timeout=timeout
        )
    except subprocess.TimeoutExpired as error:
        raise SimulationError(f"{name}: ngspice timed out after {timeout} s") from error
    text = result.stdout + result.stderr
    log.write_text(text)
    if result.returncode != 0:
        raise SimulationError(f"{name}: ngspice exited {result.returncode}, see {log}")
    bad = fatal.search(text)
    if bad:
        raise SimulationError(f"{name}: '{bad.group(0).strip()}' in {log}")
    return text


def measures(log):
    """Every 'name = value' line that ngspice's meas or print wrote."""
    found = {}
    for match in re.finditer(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)", log, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def read_wrdata(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, by name."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    with open(path) as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle, ndmin=2)
    if data.size == 0 or data.shape[1] != len(names):
        raise SimulationError(f"{path}: {data.shape} does not fit the header {names}")
    return {name.lower(): data[:, column] for column, name in enumerate(names)}


def operating_point(path):
    """Node voltages of an operating point written by print all, device-internal nodes left out."""
    path = pathlib.Path(path)
    if not path.exists():
        raise SimulationError(f"{path} was not written")
    values = {}
    for line in path.read_text().splitlines():
        name, _, value = line.partition("=")
        name = name.strip().lower()
        if value and name and "#" not in name:
            values[name] = float(value)
    if not values:
        raise SimulationError(f"{path} holds no node voltages")
    return values


def kit_cells(names, netlist_text=""):
    """Subcircuits of the kit's standard cells that a bench loads with, less those already in netlist_text."""
    library = pathlib.Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    text = library.read_text()
    have = {m.lower() for m in re.findall(r"^\.subckt\s+(\S+)", netlist_text, re.IGNORECASE | re.MULTILINE)}
    blocks = []
    for name in names:
        if name.lower() in have:
            continue
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends.*?$", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
        if not match:
            raise SimulationError(f"no kit cell {name}")
        blocks.append(match.group(0))
    return "\n".join(blocks) + "\n"
