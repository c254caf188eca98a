import pathlib
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import divider_deck, measure_clock, ngspice  # noqa: E402
from solidquad.divider_deck import BALANCED_GHZ, PERIODS, RATIO, SETTLE, WINDOW  # noqa: E402
from solidquad.measure import MeasurementError, crossings  # noqa: E402
from solidquad.measure_div import divides_exactly, window_count  # noqa: E402

LADDER_GHZ = [1.2, 2.3, 2.5, 2.7, 4.5]
COMMON_MODE_GHZ = 1.25


def log(*parts):
    print(*parts, file=sys.stderr)


def runs():
    """Name, input frequency (Hz) and drive of every transient, in run order."""
    plan = [(f"ladder{index}", ghz * 1e9, "balanced") for index, ghz in enumerate(LADDER_GHZ)]
    plan.append(("common", COMMON_MODE_GHZ * 1e9, "common"))
    plan.append(("still", BALANCED_GHZ * 1e9, "still"))
    return plan


def clock_edges(wave, node, frequency):
    """Rising edges of a clock at a tap input, against the middle of its own swing."""
    t = wave["time"]
    v = wave[f"v({node})"]
    low, high = float(np.min(v)), float(np.max(v))
    edges = crossings(t, v, (low + high) / 2, hysteresis=0.3 * (high - low))
    expected = (t[-1] - t[0]) * frequency
    if abs(edges.size - expected) > 2:
        raise MeasurementError(f"{node}: {edges.size} rising edges where about {expected:.0f} were driven")
    return edges


def common_chains(wave, vdd, frequency):
    """(clock edges, output edges) of the main and the mode chain with the taps driven in common mode.

    The ring's tap rejects common mode, so the cycles are counted at the ring nodes.
    """
    edges = {}
    for chain, node, output in [("main", "in1p", "fb"), ("mode", "in3p", "mode")]:
        clocks = clock_edges(wave, node, frequency)
        edges[chain] = (clocks, divider_deck.output_edges(wave, output, vdd, clocks))
    return edges


def chain_current(wave, chain, window):
    """Mean vcc current (A) of a chain with its three reference currents."""
    t = wave["time"]
    total = measure_clock.mean_current(t, wave[f"i(v{chain})"], window)
    for k in range(3):
        total += measure_clock.mean_current(t, wave[f"i(vs{chain}{k})"], window)
    return total


def ladder_range(passed):
    """Lowest and highest ladder frequency of the unbroken passing run through BALANCED_GHZ."""
    centre = LADDER_GHZ.index(BALANCED_GHZ)
    if not passed[centre]:
        raise MeasurementError(f"the chains do not divide by {RATIO} at {BALANCED_GHZ} GHz")
    low = high = centre
    while low > 0 and passed[low - 1]:
        low -= 1
    while high < len(LADDER_GHZ) - 1 and passed[high + 1]:
        high += 1
    return LADDER_GHZ[low], LADDER_GHZ[high]


def main():
    corner = ngspice.corner()
    vdd = corner["vdd"]
    plan = runs()
    waves = divider_deck.simulate(corner, corner["dir"] / "divider", plan)
    figures = {}

    passed = []
    for (name, frequency, _), ghz in zip(plan[:len(LADDER_GHZ)], LADDER_GHZ):
        edges = divider_deck.chains(waves[name], vdd, frequency)
        ok = {chain: divides_exactly(*edges[chain], RATIO, PERIODS) for chain in edges}
        log(f"{ghz:.2f} GHz: main {divider_deck.count(*edges['main']):g}, mode {divider_deck.count(*edges['mode']):g}")
        passed.append(all(ok.values()))

        if ghz == BALANCED_GHZ:
            figures["count"] = divider_deck.count(*edges["main"])
            figures["mode_count"] = divider_deck.count(*edges["mode"])
            t = waves[name]["time"]
            window = (SETTLE, t[-1])
            figures["divider_ma"] = 1e3 * chain_current(waves[name], "main", window)
            log(f"mode chain vcc current {1e3 * chain_current(waves[name], 'mode', window):.3f} mA")

    figures["fmin_ghz"], figures["fmax_ghz"] = ladder_range(passed)

    # common-mode ring, and the two counts over the logic's window
    edges = common_chains(waves["common"], vdd, COMMON_MODE_GHZ * 1e9)
    figures["cm_count_main"] = divider_deck.count(*edges["main"])
    figures["cm_count_mode"] = divider_deck.count(*edges["mode"])
    for chain in ("main", "mode"):
        clocks, outputs = edges[chain]
        figures[f"cm_window_{chain}"] = window_count(outputs, SETTLE, SETTLE + WINDOW, WINDOW)
    figures["cm_window_gap"] = abs(figures["cm_window_mode"] - figures["cm_window_main"])

    # still ring at the balanced level
    still = waves["still"]
    t = still["time"]
    mode_edges = crossings(t, still["v(mode)"], vdd / 2, hysteresis=0.3 * vdd)
    figures["still_window_mode"] = window_count(mode_edges, SETTLE, SETTLE + WINDOW, WINDOW)
    converter = crossings(t, still["v(xmode.d4)"], vdd / 2, hysteresis=0.3 * vdd)
    settled = t >= SETTLE
    latch = still["v(xmode.d2p)"][settled] - still["v(xmode.d2n)"][settled]
    log(f"still ring: mode_in - phmid {1e3 * float(np.mean(still['v(mode_in)'] - still['v(phmid)'])):.1f} mV, "
        f"first latch {1e3 * float(np.min(latch)):.0f} to {1e3 * float(np.max(latch)):.0f} mV, "
        f"{np.count_nonzero(converter >= SETTLE)} converter edges")

    # headroom of the first mode latch's master tail
    lowest = min(float(np.min(wave["v(xmode.xhalf.mtail)"] - wave["v(xmode.xhalf.etm)"])) for wave in waves.values())
    log(f"first mode latch: lowest tail vce {lowest:.3f} V")

    for name in ["fmin_ghz", "fmax_ghz", "count", "mode_count", "cm_count_main", "cm_count_mode",
                 "cm_window_main", "cm_window_mode", "cm_window_gap", "still_window_mode", "divider_ma"]:
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        log(f"divider: {error}")
        sys.exit(1)
