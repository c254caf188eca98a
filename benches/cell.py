#!/usr/bin/env python3
import pathlib
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import deck_parts, loaded_ring, measure_ac, ngspice  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402

TEMPLATE = ngspice.ROOT / "benches" / "cell.sp"
PARTS = ["ring_tail", "ring_tail_switch", "ring_dac", "ring_replica", "ring_tap", "ring_follower"]

STAGES = 4
TARGET_GHZ = 2.5
PROBE_BANDS = [0, 63]
POINTS = 40
FSTART = 1e3
FSTOP = 20e9

# bias pins that a block of this bench takes
BIAS_PINS = {"iref_ring": "iref_ring", "iref_main0": "iref_main0", "vmid": "vmid", "vswing": "vswing",
             "vcc": "vcc", "gnd": "0"}

RING_NODES = ["inp", "inn", "auxp", "auxn", "outp", "outn", "dmp", "dmn", "dxp", "dxn", "dap", "dan", "dyp", "dyn",
              "lmp", "lmn", "lmop", "lmon", "lap", "lan", "laop", "laon", "nqp", "nqn", "nop", "non", "aqp", "aqn",
              "aop", "aon"]
TAIL_NODES = ["imain", "iaux", "imdm", "iadm", "imda", "iada", "imlm", "ialm", "imla", "iala", "imnx", "ianx", "imaf",
              "iaaf"]

# Each sweep drives one input pair differentially and the other in common mode, because the symmetric
# bench keeps the two modes apart and every operating point before a sweep costs seconds at ss_hot.
# (name, sources at 0.1 mA, source turned by 180 degrees)
RUNS = [
    ("main_dm", ["ismp", "ismn", "isap", "isan"], "ismn"),
    ("aux_dm", ["ismp", "ismn", "isap", "isan"], "isan"),
]
SOURCES = ["ismp", "ismn", "isap", "isan"]
PROBES = {"main": ("inp", "inn"), "aux": ("auxp", "auxn"), "out": ("outp", "outn")}


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def merged_start(corner, folder, render, pins, guess=""):
    """A nodeset for a deck with the bias cell, merged from the bias cell solved alone and the rest of
    the deck solved with the bias cell's pins held at that solution.

    Such decks find no operating point from scratch, nor from the bias solution alone at ff_cold,
    while both halves converge. render(bias, nodeset, control) gives the deck's text.
    """
    folder = pathlib.Path(folder)
    values, currents = deck_parts.bias_solution(corner, folder)
    ngspice.run(render(deck_parts.bias_stand_in(values, currents, pins), guess, "op\nprint all > rest_op.txt"), folder,
                "rest_op")
    rest = deck_parts.solution(folder / "rest_op.txt")
    return deck_parts.nodeset_lines({**rest, **values})


def nodeset(vcc):
    items = [f"v({node})={vcc - loaded_ring.BALANCED_BELOW_VCC:.4f}" for node in RING_NODES]
    items += [f"v({node})={vcc - 0.9:.4f}" for node in TAIL_NODES]
    items += [f"v(vload)={vcc - 0.9:.4f}", "v(vbn)=0.38"]
    return "\n".join(".nodeset " + " ".join(items[k : k + 8]) for k in range(0, len(items), 8))


def control(keep_point):
    sweep = f"ac dec {POINTS} {FSTART:g} {FSTOP:g}"
    lines = ["op", "print all > op.txt"] if keep_point else []
    for name, driven, turned in RUNS:
        for source in SOURCES:
            lines.append(f"alter @{source}[acmag] = {1e-4 if source in driven else 0}")
            lines.append(f"alter @{source}[acphase] = {180 if source == turned else 0}")
        lines.append(sweep)
        columns = []
        for probe, (positive, negative) in PROBES.items():
            lines.append(f"let dm_{probe} = v({positive}) - v({negative})")
            lines.append(f"let cm_{probe} = (v({positive}) + v({negative})) / 2")
            for mode in ("dm", "cm"):
                lines.append(f"let {mode}_{probe}_re = real({mode}_{probe})")
                lines.append(f"let {mode}_{probe}_im = imag({mode}_{probe})")
                columns += [f"{mode}_{probe}_re", f"{mode}_{probe}_im"]
        lines.append(f"wrdata {name}.dat " + " ".join(columns))
    return "\n".join(lines)


def read_run(path):
    data = ngspice.read_wrdata(path)
    return data["frequency"], {f"{mode}_{probe}": data[f"{mode}_{probe}_re"] + 1j * data[f"{mode}_{probe}_im"]
                               for mode in ("dm", "cm") for probe in PROBES}


def deck(corner, band, start, control_text, bias=None):
    """The bench deck; with bias given (a stand-in for the bias cell) it keeps ngspice's own gmin stepping.

    Newton from a complete nodeset fails at ss_hot on the npn13G2 thermal limit, and gmin stepping fails
    after it, while source stepping converges, so the whole deck skips gmin stepping.
    """
    netlist_text = corner["netlist"].read_text()
    return ngspice.render(TEMPLATE, {
        "options": ".options gminsteps=0" if bias is None else "",
        "header": corner["header"],
        "netlist": corner["netlist"],
        "parts": deck_parts.parts_text(netlist_text, PARTS),
        "bias": deck_parts.bias_text(netlist_text, BIAS_PINS) if bias is None else bias,
        **{f"band{k}": corner["vdd"] if (band >> k) & 1 else 0 for k in range(6)},
        "nodeset": start,
        "control": control_text,
    })


def first_start(corner, band, folder):
    """Starting values merged from the bias cell alone and the rest of the bench fed from its solution."""
    return merged_start(corner, folder, lambda bias, guess, text: deck(corner, band, guess, text, bias),
                        BIAS_PINS, nodeset(corner["vcc"]))


def simulate(corner, band, folder, start, keep_point=True):
    """Loop gains of the stage in its ring surroundings at one band, with vctrl at vmid, and with keep_point
    its operating point as a nodeset for the next band.

    start is a nodeset near the solution, so that the operating point before each sweep converges directly.
    """
    folder = pathlib.Path(folder)
    ngspice.run(deck(corner, band, start, control(keep_point)), folder, "cell")

    responses = {}
    frequency = None
    for name, _, _ in RUNS:
        f, responses[name] = read_run(folder / f"{name}.dat")
        if frequency is not None and not np.array_equal(f, frequency):
            raise MeasurementError(f"{name} has other frequencies than the first sweep")
        frequency = f
    gains = {}
    for mode in ("dm", "cm"):
        stacked = {probe: np.array([responses[name][f"{mode}_{probe}"] for name, _, _ in RUNS]) for probe in PROBES}
        gains[f"{mode}_main"], gains[f"{mode}_aux"] = measure_ac.input_responses(
            stacked["out"], stacked["main"], stacked["aux"])
    result = measure_ac.dual_path_loop_gains(frequency, gains["dm_main"], gains["dm_aux"], gains["cm_main"],
                                             gains["cm_aux"], stages=STAGES)
    return result, deck_parts.nodeset_lines(deck_parts.solution(folder / "op.txt")) if keep_point else None


def main():
    corner = ngspice.corner()
    folder = corner["dir"] / "cell"

    # each band starts from the solution of the one before
    start = first_start(corner, PROBE_BANDS[0], folder / "start")
    probes = []
    for band in PROBE_BANDS:
        result, start = simulate(corner, band, folder / f"band{band}", start)
        probes.append(result["fosc_hz"] / 1e9)
    log("small-signal fosc: " + ", ".join(f"band {b} {f:.3f} GHz" for b, f in zip(PROBE_BANDS, probes)))
    if np.any(np.diff(probes) <= 0):
        raise MeasurementError("small-signal fosc does not rise with band")
    band = int(np.clip(round(np.interp(TARGET_GHZ, probes, PROBE_BANDS)), 0, 63))
    result, _ = simulate(corner, band, folder / "lock", start, keep_point=False)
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
