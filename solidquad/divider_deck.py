"""Both divider chains driven from ring_tap cells on the real bias cell, and the edges and counts read from them."""

import pathlib
import re
import resource
import sys

import numpy as np

from solidquad import deck_parts, ngspice
from solidquad.measure import MeasurementError, crossings
from solidquad.measure_div import division_ratio

TEMPLATE = ngspice.ROOT / "benches" / "divider.sp"
KIT_CELLS = ["sg13g2_inv_1"]
RING_PARTS = ["ring_dac", "ring_replica", "ring_tap", "ring_follower", "ring_midlevel"]

BALANCED_GHZ = 2.5
RATIO = 16

# the logic compares the two counts over 8 cycles of its 78.125 MHz clock
WINDOW = 8 / 78.125e6

# Output edges in the first SETTLE seconds are dropped, because the chain's first edges come from
# the operating point resolving and can be off by one input cycle. Each point then runs long enough
# for PERIODS + 1 whole output periods, of which the last PERIODS are counted, and CHAIN_DELAY more,
# because the output edge that closes the count comes that long after its input edge at ss_hot.
PERIODS = 1
SETTLE = 2.5e-9
CHAIN_DELAY = 1.5e-9
STEPS_PER_CYCLE = 50

# With steps above 8 ps a NaN reaches the npn13G2 thermal limiting and the transient dies with a
# time step too small, so the step is capped there even where 50 a cycle would allow more. The
# common-mode point runs at 5 ps, which the first cut needed at ff_cold to avoid that NaN. A point
# that still stops is run once more at RETRY_STEP.
LONGEST_STEP = 8e-12
COMMON_MODE_STEP = 5e-12
RETRY_STEP = 4e-12

# ring-node clock edges; the tap currents follow the band that puts the ring near 2.5 GHz at tt
EDGE = 30e-12
BAND = 28

CLOCKS = ["src1p", "src1n", "src3p", "src3n"]
BIAS_PINS = {"iref_ring": "iref_ring", "vmid": "vmid", "vswing": "vswing", "vcc": "vcc", "gnd": "0",
             **{f"iref_{chain}{k}": f"iref_{chain}{k}" for chain in ("main", "mode") for k in range(3)}}
SENSES = [f"vs{chain}{k}" for chain in ("main", "mode") for k in range(3)]

# instances of the deck on either side of the taps, for solving each side alone
RING_SIDE = r"(xd|xr|xcvbn|xcvload|vb\d|vsrc\w+|rs\w+|xcin\w+|xp\d|xf\d[pn]|xcw\d[pn]|xm)"
CHAIN_SIDE = r"(vmain|vmode|vs(main|mode)\d|xmain|xmode|xdummy_ph3|xload\w+|xcfb|xcmode)"
HELD_TAPS = ["ph1p", "ph1n", "ph3p", "ph3n", "mode_in", "phmid"]


def log(*parts):
    print(*parts, file=sys.stderr)


def without(text, pattern):
    """Deck text less the element lines whose names match pattern."""
    kept = []
    for line in text.splitlines():
        words = line.split()
        if not (words and re.fullmatch(pattern, words[0].lower())):
            kept.append(line)
    return "\n".join(kept) + "\n"


def starting_values(corner, folder, render, solved):
    """Initial conditions merged from three solutions: the bias cell alone, the ring side (dac, replica,
    taps and mid-level) fed from the bias solution, and the chains fed from both with their taps held.

    The whole deck has no operating point from scratch, nor with these values as a nodeset, while each
    of the three parts converges, and so does the whole with them held as initial conditions.
    render(bias, nodeset, control) gives the deck's text, and solved is the bias cell's own solution.
    """
    values, currents = solved
    chain_pins = {pin: net for pin, net in BIAS_PINS.items() if pin.startswith(("iref_main", "iref_mode"))}
    ring_pins = {pin: net for pin, net in BIAS_PINS.items() if pin not in chain_pins}
    guess = f".nodeset v(vload)={corner['vcc'] - 0.9:.4f} v(vbn)=0.38"
    ring_deck = without(render(deck_parts.bias_stand_in(values, currents, ring_pins), guess,
                               "op\nprint all > ring_op.txt"), CHAIN_SIDE)
    ngspice.run(ring_deck, folder, "ring_op", fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
    ring = deck_parts.solution(folder / "ring_op.txt")

    # every pin left without its receiver would float under its current source
    holds = [f"Vhold_{tap} {tap} 0 {ring[tap]:.6f}" for tap in HELD_TAPS]
    # At ss_cold gmin and source stepping both fail here, and a 1 pS shunt on every node lets the transient
    # operating point through, so the chains are solved once more with it when the plain start fails.
    for shunt in ("", ".options rshunt=1e12"):
        chain_deck = render(deck_parts.bias_stand_in(values, currents, chain_pins) + "\n" + "\n".join(holds), shunt,
                            "op\nprint all > chain_op.txt")
        try:
            ngspice.run(without(chain_deck, RING_SIDE), folder, "chain_op", fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
            break
        except ngspice.SimulationError as error:
            if shunt:
                raise
            log(f"chain_op: {error}, again with 1 pS node shunts")
    chains = deck_parts.solution(folder / "chain_op.txt")
    return deck_parts.nodeset_lines({**chains, **ring, **values}, ".ic"), ring


def stop_time(frequency, drive="balanced"):
    """End of a run; the common-mode and still runs hold a whole window of the logic after SETTLE."""
    stop = SETTLE + ((PERIODS + 1) * RATIO + 1.5) / frequency + CHAIN_DELAY
    return stop if drive == "balanced" else max(stop, SETTLE + WINDOW + CHAIN_DELAY)


def clock_sources(frequency, drive, swing, balanced=None):
    """Pulse sources between vcc and vcc - swing, the n clocks inverted unless in common mode, or every
    node held at the balanced level (V) for a still ring."""
    period = 1 / frequency
    lines = []
    for source in CLOCKS:
        if drive == "still":
            lines.append(f"v{source} {source} 0 {balanced:.6f}")
            continue
        low, high = f"{{vcc-{swing:.4f}}}", "{vcc}"
        if drive == "balanced" and source.endswith("n"):
            low, high = high, low
        lines.append(f"v{source} {source} 0 pulse({low} {high} 0 {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} "
                     f"{period:.6g})")
    return "\n".join(lines)


def control(name, stop, step):
    currents = " ".join(f"i({source})" for source in ["vmain", "vmode", *SENSES])
    return "\n".join([
        f"tran {step:.4g} {stop:.6g} 0 {step:.4g}",
        f"wrdata {name}.dat v(ph1p) v(mode_in) v(phmid) v(fb) v(mode) v(in1p) v(in3p) v(xmode.d2p) v(xmode.d2n) "
        f"v(xmode.d4) v(xmode.xhalf.mtail) v(xmode.xhalf.etm) {currents}",
    ])


def simulate(corner, folder, plan):
    """Waveforms of every run in plan, each from its own ngspice session."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    netlist_text = corner["netlist"].read_text()
    kitcells = folder / "kitcells.spice"
    kitcells.write_text(ngspice.kit_cells(KIT_CELLS, netlist_text))
    values = {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "parts": deck_parts.parts_text(netlist_text, RING_PARTS),
        "kitcells": kitcells,
        **{f"band{k}": corner["vdd"] if (BAND >> k) & 1 else 0 for k in range(6)},
    }

    def render(bias, nodeset, control_text, clocks):
        return ngspice.render(TEMPLATE, values | {
            "bias": bias, "nodeset": nodeset, "control": control_text, "clocks": clocks,
        })

    # starting values with the clocks at rest at their first levels, p low and n high
    solved = deck_parts.bias_solution(corner, folder)
    swing = corner["vcc"] - solved[0]["vswing"]
    start, ring = starting_values(corner, folder, lambda bias, nodeset, text: render(
        bias, nodeset, text, clock_sources(BALANCED_GHZ * 1e9, "balanced", swing)), solved)
    bias = deck_parts.bias_text(netlist_text, BIAS_PINS)

    # a still ring sits where each side of a stage carries half its current, the mid-level's own level
    balanced = ring["xm.level"]

    waves = {}
    for name, frequency, drive in plan:
        step = min(1 / (STEPS_PER_CYCLE * frequency), COMMON_MODE_STEP if drive == "common" else LONGEST_STEP)
        stop = stop_time(frequency, drive)

        # a run that dies on a NaN gets one more try at RETRY_STEP
        for attempt in range(2):
            deck = render(bias, start, control(name, stop, step), clock_sources(frequency, drive, swing, balanced))
            try:
                ngspice.run(deck, folder, name, fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
                break
            except ngspice.SimulationError as error:
                record = folder / f"{name}.log"
                stalled = record.exists() and "timestep too small" in record.read_text().lower()
                if attempt or not stalled:
                    raise
                step = min(step, RETRY_STEP)
                log(f"{name}: {error}, again with {step:.3g} s steps")

        waves[name] = ngspice.read_wrdata(folder / f"{name}.dat")
        end = waves[name]["time"][-1]
        if end < 0.999 * stop:
            raise ngspice.SimulationError(f"{name} stopped at {end:.4g} s of {stop:.4g} s")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"divider: ngspice CPU {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} s")
    return waves


def tap_edges(wave, tap, frequency):
    """Rising edges of a chain input, mode_in against the mid-level and a tap against the middle of its own
    swing; fails unless it ran at frequency."""
    t = wave["time"]
    v = wave[f"v({tap})"]
    if tap == "mode_in":
        mid = float(np.mean(wave["v(phmid)"]))
    else:
        mid = (float(np.min(v)) + float(np.max(v))) / 2
    edges = crossings(t, v, mid, hysteresis=0.1)
    expected = (t[-1] - t[0]) * frequency
    if abs(edges.size - expected) > 2:
        raise MeasurementError(f"{tap}: {edges.size} rising edges where about {expected:.0f} were driven")
    return edges


def output_edges(wave, name, vdd, input_edges):
    """Rising edges of a chain output after SETTLE and before the last input edge."""
    edges = crossings(wave["time"], wave[f"v({name})"], vdd / 2, hysteresis=0.3 * vdd)
    return edges[(edges >= SETTLE) & (edges <= input_edges[-1])]


def count(input_edges, outputs):
    """Input cycles per output cycle over the last PERIODS periods, 0 when the output stopped."""
    if outputs.size < PERIODS + 1:
        return 0.0
    return division_ratio(input_edges, outputs, PERIODS)


def chains(wave, vdd, frequency):
    """(input edges, output edges) of the main and the mode chain."""
    edges = {}
    for chain, tap, output in [("main", "ph1p", "fb"), ("mode", "mode_in", "mode")]:
        taps = tap_edges(wave, tap, frequency)
        edges[chain] = (taps, output_edges(wave, output, vdd, taps))
    return edges
