import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import measure_clock, ngspice  # noqa: E402
from solidquad.measure import MeasurementError, crossings  # noqa: E402
from solidquad.measure_div import division_ratio, divides_exactly  # noqa: E402

TEMPLATE = ngspice.ROOT / "benches" / "divider.sp"
KIT_CELLS = ["sg13g2_inv_1"]

LADDER_GHZ = [1.2, 2.3, 2.5, 2.7, 4.5]
BALANCED_GHZ = 2.5
COMMON_MODE_GHZ = 1.25
RATIO = 16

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
# common-mode point does so at ff_cold even at 8 ps and runs at 5 ps everywhere. A point that
# still stops is run once more at RETRY_STEP.
LONGEST_STEP = 8e-12
COMMON_MODE_STEP = 5e-12
RETRY_STEP = 4e-12

# driver gate drive, around vbase = vcc - 0.5 V
EDGE = 30e-12
GATE_SWING = 0.4

TAPS = ["ph1p", "ph1n", "ph3p", "ph3n"]

# bias stand-in, the reference currents of one chain scaled like a Vbe/R current
REFERENCE_CURRENTS = [80e-6, 50e-6, 30e-6]
BIAS_SCALE = {"tt": 1.0, "ss_hot": 0.77, "ff_cold": 1.2}


def log(*parts):
    print(*parts, file=sys.stderr)


def gate_levels(vcc):
    centre = vcc - 0.5
    return centre - GATE_SWING / 2, centre + GATE_SWING / 2


def pulse(frequency, vcc, inverted=False):
    low, high = gate_levels(vcc)
    if inverted:
        low, high = high, low
    period = 1 / frequency
    return f"[ {low:.4f} {high:.4f} 0 {EDGE:.3g} {EDGE:.3g} {period / 2 - EDGE:.6g} {period:.6g} ]"


def stop_time(frequency):
    return SETTLE + ((PERIODS + 1) * RATIO + 1.5) / frequency + CHAIN_DELAY


def runs():
    """Name, input frequency (Hz) and drive of every transient, in run order."""
    plan = [(f"ladder{index}", ghz * 1e9, "balanced") for index, ghz in enumerate(LADDER_GHZ)]
    plan.append(("common", COMMON_MODE_GHZ * 1e9, "common"))
    return plan


def control(name, frequency, drive, vcc, step):
    lines = []
    for tap in TAPS:
        # in common mode every tap moves with ph1p
        inverted = drive == "balanced" and tap.endswith("n")
        lines.append(f"alter @v{tap}[pulse] = {pulse(frequency, vcc, inverted)}")
    lines.append(f"tran {step:.4g} {stop_time(frequency):.6g} 0 {step:.4g}")
    lines.append(f"wrdata {name}.dat v(ph1p) v(ph3p) v(phmid) v(fb) v(mode) i(vmain) i(vmode)")
    return "\n".join(lines)


def simulate(corner, folder, plan):
    """Waveforms of every run in plan, each from its own ngspice session."""
    folder.mkdir(parents=True, exist_ok=True)
    kitcells = folder / "kitcells.spice"
    kitcells.write_text(ngspice.kit_cells(KIT_CELLS, corner["netlist"].read_text()))
    low, high = gate_levels(corner["vcc"])
    period = 1 / (BALANCED_GHZ * 1e9)
    values = {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": kitcells,
        "low": f"{low:.4f}",
        "high": f"{high:.4f}",
        "edge": f"{EDGE:.3g}",
        "width": f"{period / 2 - EDGE:.6g}",
        "period": f"{period:.6g}",
    }
    for index, current in enumerate(REFERENCE_CURRENTS):
        values[f"iref{index}"] = f"{current * BIAS_SCALE[corner['name']]:.4g}"

    waves = {}
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    for name, frequency, drive in plan:
        step = min(1 / (STEPS_PER_CYCLE * frequency), COMMON_MODE_STEP if drive == "common" else LONGEST_STEP)

        # a run that dies on a NaN gets one more try at RETRY_STEP
        for attempt in range(2):
            deck = ngspice.render(TEMPLATE, values | {"control": control(name, frequency, drive, corner["vcc"], step)})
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
        if end < 0.999 * stop_time(frequency):
            raise ngspice.SimulationError(f"{name} stopped at {end:.4g} s of {stop_time(frequency):.4g} s")

    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    log(f"divider: ngspice CPU {after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime:.0f} s")
    return waves


def tap_edges(wave, tap, frequency):
    """Rising edges of a tap against the replica mid-level; fails unless the tap ran at frequency."""
    t = wave["time"]
    mid = float(np.mean(wave["v(phmid)"]))
    edges = crossings(t, wave[f"v({tap})"], mid, hysteresis=0.1)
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
    for chain, tap, output in [("main", "ph1p", "fb"), ("mode", "ph3p", "mode")]:
        taps = tap_edges(wave, tap, frequency)
        edges[chain] = (taps, output_edges(wave, output, vdd, taps))
    return edges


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
    waves = simulate(corner, corner["dir"] / "divider", plan)
    figures = {}

    passed = []
    for (name, frequency, _), ghz in zip(plan, LADDER_GHZ):
        edges = chains(waves[name], vdd, frequency)
        ok = {chain: divides_exactly(*edges[chain], RATIO, PERIODS) for chain in edges}
        log(f"{ghz:.2f} GHz: main {count(*edges['main']):g}, mode {count(*edges['mode']):g}")
        passed.append(all(ok.values()))

        if ghz == BALANCED_GHZ:
            figures["count"] = count(*edges["main"])
            figures["mode_count"] = count(*edges["mode"])
            t = waves[name]["time"]
            window = (SETTLE, t[-1])
            figures["divider_ma"] = 1e3 * measure_clock.mean_current(t, waves[name]["i(vmain)"], window)
            mode_ma = 1e3 * measure_clock.mean_current(t, waves[name]["i(vmode)"], window)
            log(f"mode chain vcc current {mode_ma:.3f} mA")

    figures["fmin_ghz"], figures["fmax_ghz"] = ladder_range(passed)

    edges = chains(waves["common"], vdd, COMMON_MODE_GHZ * 1e9)
    figures["cm_count_main"] = count(*edges["main"])
    figures["cm_count_mode"] = count(*edges["mode"])

    for name in ["fmin_ghz", "fmax_ghz", "count", "mode_count", "cm_count_main", "cm_count_mode", "divider_ma"]:
        print(f"{name} = {figures[name]:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, MeasurementError) as error:
        log(f"divider: {error}")
        sys.exit(1)
