#!/usr/bin/env python3
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from solidquad import measure_ac, ngspice  # noqa: E402
from solidquad.measure_ac import MeasurementError  # noqa: E402
import ring  # noqa: E402

TEMPLATE = ngspice.ROOT / "benches" / "cell.sp"
RING = ngspice.ROOT / "cells" / "ring.sp"
PARTS = ["ring_tail", "ring_dac", "ring_replica", "ring_tap"]

STAGES = 4
TARGET_GHZ = 2.5
PROBE_BANDS = [0, 21, 42, 63]
POINTS = 100
FSTART = 10e6
FSTOP = 10e9

# half the tail current in each load drops about 0.11 V
LEVEL_BELOW_VCC = 0.11


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def parts_text():
    """The ring's own tail, dac, replica and tap subcircuits, copied so the stage sees the ring's bias."""
    text = RING.read_text()
    blocks = []
    for name in PARTS:
        match = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends\b.*?$", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if not match:
            raise ngspice.SimulationError(f"{RING} has no subcircuit {name}")
        blocks.append(match.group(0))
    return "\n\n".join(blocks) + "\n"


def read_gain(path, name):
    data = ngspice.read_wrdata(path)
    return data["frequency"], data[f"{name}_re"] + 1j * data[f"{name}_im"]


def simulate(corner, band, folder):
    """Differential and common-mode gain of the loaded stage in one band, at vctrl = vmid."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parts = folder / "ring_parts.spice"
    parts.write_text(parts_text())
    lead = 180.0 / STAGES
    deck = ngspice.render(TEMPLATE, {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "parts": parts,
        "bias": ring.bias(False, ["iref_ring"]),
        **{f"band{k}": corner["vdd"] if (band >> k) & 1 else 0 for k in range(6)},
        "level": f"{corner['vcc'] - LEVEL_BELOW_VCC:.4f}",
        "vbe": f"{0.8 - 0.0017 * (corner['temp'] - 27):.3f}",
        "lead": f"{lead:g}",
        "lead_n": f"{lead + 180:g}",
        "points": POINTS,
        "fstart": f"{FSTART:g}",
        "fstop": f"{FSTOP:g}",
    })
    ngspice.run(deck, folder, "cell")
    frequency, dm = read_gain(folder / "dm.dat", "dm")
    frequency_cm, cm = read_gain(folder / "cm.dat", "cm")
    if not np.array_equal(frequency, frequency_cm):
        raise MeasurementError("the two sweeps have different frequencies")
    return measure_ac.ring_loop_gains(frequency, dm, cm, stages=STAGES, fmin=FSTART, fmax=FSTOP)


def main():
    corner = ngspice.corner()
    folder = corner["dir"] / "cell"

    # the band whose small-signal oscillation frequency is nearest the target
    probes = [simulate(corner, band, folder / f"band{band}")["fosc_hz"] / 1e9 for band in PROBE_BANDS]
    log("small-signal fosc: " + ", ".join(f"band {b} {f:.3f} GHz" for b, f in zip(PROBE_BANDS, probes)))
    if np.any(np.diff(probes) <= 0):
        raise MeasurementError("small-signal fosc does not rise with band")
    band = int(np.clip(round(np.interp(TARGET_GHZ, probes, PROBE_BANDS)), 0, 63))
    result = simulate(corner, band, folder / "lock")
    log(f"band {band}, vctrl at vmid")

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"cell: ngspice CPU {usage.ru_utime + usage.ru_stime:.1f} s")

    print(f"gain_ratio = {result['gain_ratio']:.5g}")
    print(f"dm_loop_gain = {result['dm_loop_gain']:.5g}")
    print(f"cm_loop_gain_peak = {result['cm_loop_gain_peak']:.5g}")
    print(f"fosc_ghz = {result['fosc_hz'] / 1e9:.5g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError) as error:
        log(f"cell: {error}")
        sys.exit(1)
