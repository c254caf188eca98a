"""The noise and impulse-sensitivity runs behind the model bench's jitter estimate."""

import pathlib
import re

import numpy as np

from solidquad import loaded_ring, measure, measure_ac, ngspice, noise, pump_runs
from solidquad.measure import MeasurementError
from solidquad.measure_pump import pulses_from

BENCHES = ngspice.ROOT / "benches"
F_OUT = 2.5e9
F_REF = 156.25e6

# kicks: one every KICK_CYCLES ring cycles, each a little later in the cycle than the one before
KICKS = 20
KICK_CYCLES = 4
KICK_START = 2.5e-9
KICK_CURRENT = 30e-6
KICK_RISE = 2e-12
KICK_FLAT = 4e-12
ISF_STEP = 3e-12
GAIN_START = 1.1e-9
GAIN_MEASURE = 2e-9
LOAD_STEP = 5e-3

STAGE_NODES = [f"xring.s{k}{side}" for k in range(4) for side in "pn"]
STAGES = 4

# a differential kick pushes the current into s0p and draws it from s0n, a common-mode kick pushes it into both
KICK_SOURCES = {
    "differential": ("ikick_p 0 xring.s0p", "ikick_n xring.s0n 0"),
    "common": ("ikick_p 0 xring.s0p", "ikick_n 0 xring.s0n"),
}
BIAS_POINTS = 8
SENSES = {"side": "sense", "differential": "sense_d", "common": "sense_c"}
NOISE_SWEEP = "dec 10 1k 5g"
WHITE_FROM = 100e6
OFFSETS = np.logspace(4, np.log10(40e6), 73)

# The pfd, the divider chain and the reference buffer have no noise run of their own yet, so each is given a
# stated floor of L(f), referred to the reference.
FLOORS = {"pfd": -150.0, "divider": -150.0, "reference": -150.0}


# The noise decks carry the bias cell as sources at its own operating point and the out_buffers as their
# estimated input load, because .noise needs an operating point that the buffers' duty loops do not give.
# Of the bias pins only iref_ring has its receiver, the ring bench's copy of the ring's reference.
SMALL_DIODE = "XN{pin} {pin} {pin} {foot} 0 sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u"


def bias_loads(pins, sensed=False):
    """Loads of the bias pins, each with sensed returning through a current sense vsense_<pin>."""
    lines = []
    for pin in pins:
        if pin == "iref_ring":
            lines += loaded_ring.receivers([pin], sensed)
            continue
        foot = f"sense_{pin}" if sensed else "0"
        lines.append(SMALL_DIODE.format(pin=pin, foot=foot))
        if sensed:
            lines.append(f"vsense_{pin} {foot} 0 0")
    return lines


def bias_point(corner, folder):
    """Currents of iref_ring, iref_main0 and iref_mode0 (A) and the voltages vmid and vswing (V)
    of the bias cell alone at the corner."""
    lines = [
        "* solidquad bias alone for the noise decks",
        f".include {corner['header']}",
        f".include {corner['netlist']}",
        "vcc vcc 0 {vcc}",
        f"Xbias {' '.join(loaded_ring.BIAS_PINS)} vmid vswing vcc 0 bias",
    ]
    lines += bias_loads(loaded_ring.BIAS_PINS, sensed=True)
    lines += [".control", "op", "print i(vsense_iref_ring) i(vsense_iref_main0) i(vsense_iref_mode0) v(vmid) v(vswing)",
              ".endc", ".end"]
    text = ngspice.run("\n".join(lines) + "\n", folder, "bias_op")
    found = {name.lower(): float(value) for name, value in
             re.findall(r"^\s*([iv]\([\w.]+\))\s*=\s*([-+0-9.eE]+)\s*$", text, re.MULTILINE)}
    names = {"iref_ring": "i(vsense_iref_ring)", "iref_main0": "i(vsense_iref_main0)",
             "iref_mode0": "i(vsense_iref_mode0)", "vmid": "v(vmid)", "vswing": "v(vswing)"}
    missing = [key for key in names.values() if key not in found]
    if missing:
        raise ngspice.SimulationError(f"the bias operating point lacks {missing}")
    return {name: found[key] for name, key in names.items()}


def bias_sources(point):
    """The bias cell's operating point carried into the ring deck."""
    return "\n".join([
        "* the bias cell, solved alone at this corner and temperature (bias_point)",
        f"Iref_ring vcc iref_ring dc {point['iref_ring']:.6g}",
        f"Iref_main0 vcc iref_main0 dc {point['iref_main0']:.6g}",
        f"Iref_mode0 vcc iref_mode0 dc {point['iref_mode0']:.6g}",
        f"Vvmid vmid 0 {point['vmid']:.6f}",
        f"Vvswing vswing 0 {point['vswing']:.6f}",
        "XCswing vswing vcc cap_cmim w=73u l=73u",
    ])


def estimated_loads():
    return "\n".join(
        f"XC{tap} {tap} 0 cparasitic c=30f ; estimated buffer input and wire" for tap in ["ph0p", "ph0n", "ph2p", "ph2n"]
    )

def kick_times(period):
    """Centre of every kick, stepping through one ring cycle over the run."""
    count = np.arange(KICKS)
    return KICK_START + count * KICK_CYCLES * period + count / KICKS * period


def kick_lines(mode, pwl):
    return "\n".join(f"{source} pwl({pwl})" for source in KICK_SOURCES[mode])


def kick_pwl(centres):
    half = KICK_RISE + KICK_FLAT / 2
    points = [(0.0, 0.0)]
    for centre in centres:
        start = centre - half
        points += [(start, 0.0), (start + KICK_RISE, KICK_CURRENT), (start + KICK_RISE + KICK_FLAT, KICK_CURRENT),
                   (start + 2 * KICK_RISE + KICK_FLAT, 0.0)]
    return " ".join(f"{t:.6e} {i:.6e}" for t, i in points)


def kick_charge():
    return KICK_CURRENT * (KICK_RISE + KICK_FLAT)


def ring_deck(corner, band, vctrl, kitcells, point, kicks, stop, vectors, holds=""):
    bits = {f"band{k}": corner["vdd"] if (int(band) >> k) & 1 else 0 for k in range(6)}
    return ngspice.render(BENCHES / "noise_ring.sp", {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": kitcells,
        "enable": f"pulse({{vdd}} 0 20p 30p 30p {loaded_ring.HOLD:.3g} 1)",
        "vctrl": f"{vctrl:.5f}",
        **bits,
        "bias": bias_sources(point),
        "outputs": estimated_loads(),
        "kicks": kicks,
        "holds": holds,
        "step": f"{ISF_STEP / 4:.3g}",
        "maxstep": f"{ISF_STEP:.3g}",
        "rshunt": loaded_ring.SHUNTS[0],
        "stop": f"{stop:.6e}",
        "data": "ring.dat",
        "vectors": vectors,
    })


def isf_runs(corner, band, vctrl, folder, pool):
    """The ring without kicks, with differential and with common-mode kicks, side by side, and the kicks' centres
    and charge."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kitcells = loaded_ring.kit_file(corner, folder)
    point = bias_point(corner, folder)
    centres = kick_times(1 / F_OUT)
    stop = centres[-1] + KICK_CYCLES / F_OUT
    vectors = " ".join(f"v({node})" for node in STAGE_NODES + ["xring.vbn", "xring.vload"]) + " i(vring)"
    silent = " ".join(f"{t:.6e} 0" for t in (0.0, stop))
    kicks = {"still": kick_lines("common", silent)}
    kicks |= {mode: kick_lines(mode, kick_pwl(centres)) for mode in KICK_SOURCES}
    jobs = {name: pool.submit(ngspice.run, ring_deck(corner, band, vctrl, kitcells, point, lines, stop, vectors),
                              folder / name, "ring")
            for name, lines in kicks.items()}
    for job in jobs.values():
        job.result()
    waves = {name: ngspice.read_wrdata(folder / name / "ring.dat") for name in jobs}
    for name, wave in waves.items():
        if wave["time"][-1] < stop * (1 - 1e-4):
            raise ngspice.SimulationError(f"the {name} ring run ends at {wave['time'][-1]:.4g} s of {stop:.4g} s")
    return waves, centres, kick_charge(), point


def current_gain(corner, band, base, vctrl, folder, point, vload, pool):
    """Relative change of frequency for a relative change of band current, from the lock band and its neighbour,
    with the load bias free (the replica following, as at low offsets) and held at the lock band's level (as
    above the replica loop's bandwidth), and the change of frequency a volt of the load bias (Hz/V)."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    kitcells = loaded_ring.kit_file(corner, folder)
    stop = GAIN_START + GAIN_MEASURE
    silent = kick_lines("common", f"0 0 {stop:.4e} 0")
    neighbour = band + 1 if band < 63 else band - 1
    loads = {"free": None, "held": vload, "raised": vload + LOAD_STEP}
    cases = [(band, name) for name in loads] + [(neighbour, name) for name in ("free", "held")]
    jobs = {}
    for b, name in cases:
        holds = f"vhold_vload xring.vload 0 {loads[name]:.6f}" if loads[name] is not None else ""
        deck = ring_deck(corner, b, vctrl, kitcells, point, silent, stop, "v(xring.s0p) v(xring.s0n)", holds)
        jobs[b, name] = pool.submit(ngspice.run, deck, folder / f"band{b}_{name}", "ring")
    frequency = {}
    for (b, name), job in jobs.items():
        job.result()
        wave = ngspice.read_wrdata(folder / f"band{b}_{name}" / "ring.dat")
        if wave["time"][-1] < stop * (1 - 1e-4):
            raise ngspice.SimulationError(f"the band {b} ring run ends at {wave['time'][-1]:.4g} s of {stop:.4g} s")
        inside = wave["time"] >= GAIN_START
        frequency[b, name] = measure_ac.edge_frequency(wave["time"][inside],
                                                       (wave["v(xring.s0p)"] - wave["v(xring.s0n)"])[inside])
    share = (neighbour - band) / (base + band)
    gains = {held: (frequency[neighbour, name] / frequency[band, name] - 1) / share
             for held, name in ((False, "free"), (True, "held"))}
    return gains, (frequency[band, "raised"] - frequency[band, "held"]) / LOAD_STEP


def isf(corner, band, vctrl, folder, pool):
    """Gamma / qmax of stage 0 over the cycle for differential and for common-mode charge, from the kicks, the
    swing of s0p, and the still run."""
    waves, centres, charge, point = isf_runs(corner, band, vctrl, folder, pool)
    still = waves["still"]

    def differential(wave):
        return wave["v(xring.s0p)"] - wave["v(xring.s0n)"]

    sensitivity = {}
    for mode in KICK_SOURCES:
        kicked = waves[mode]
        phase, sensitivity[mode], period = noise.kick_response(still["time"], differential(still), kicked["time"],
                                                               differential(kicked), centres, charge)
    steady = still["time"] > KICK_START - 2 * period
    amplitude = float(np.ptp(still["v(xring.s0p)"][steady])) / 2
    return {"phase": phase, "sensitivity": sensitivity, "period": period, "charge": charge,
            "amplitude": amplitude, "still": still, "point": point}


def bias_phases():
    return 2 * np.pi * np.arange(BIAS_POINTS) / BIAS_POINTS


def held_points(still, period):
    """Stage output voltages at BIAS_POINTS phases of the last whole cycle, and the mean tail and load bias."""
    t = still["time"]
    rising = measure.edge_times(t, still["v(xring.s0p)"] - still["v(xring.s0n)"], 0.0, rising=True)
    if rising.size < 3:
        raise MeasurementError("the still ring run has fewer than three rising edges")
    start = rising[-2]
    times = start + bias_phases() / (2 * np.pi) * period
    points = [{node: float(np.interp(time, t, still[f"v({node})"])) for node in STAGE_NODES} for time in times]
    last = t >= rising[-3]
    return points, float(np.mean(still["v(xring.vbn)"][last])), float(np.mean(still["v(xring.vload)"][last]))


def op_deck(corner, band, vctrl, folder, point, holds, analyses):
    """The ring deck with its stage outputs held by the lines in holds, running the analyses."""
    bits = {f"band{k}": corner["vdd"] if (int(band) >> k) & 1 else 0 for k in range(6)}
    return ngspice.render(BENCHES / "noise_ring_op.sp", {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": loaded_ring.kit_file(corner, folder),
        "enable": "{vdd}",
        "vctrl": f"{vctrl:.5f}",
        **bits,
        "bias": bias_sources(point),
        "outputs": estimated_loads(),
        "holds": "\n".join(holds),
        "rshunt": loaded_ring.SHUNTS[0],
        "analyses": "\n".join(analyses),
    })


def node_noise(corner, band, vctrl, folder, still, period, point):
    """Current noise (A^2/Hz) into stage 0 with every stage output, the tail bias and the load bias held, at each of
    BIAS_POINTS points of the cycle: into s0p, half the difference of s0p and s0n, and their mean. Also s0p's
    capacitance at the ring frequency, the mean over those points."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    frequency = 1 / period
    points, vbn, vload = held_points(still, period)
    holds = [f"vhold_{node.split('.')[1]} {node} 0 dc {points[0][node]:.6f}" + (" ac 1" if node.endswith("s0p") else "")
             for node in STAGE_NODES]
    holds += [f"vhold_vbn xring.vbn 0 dc {vbn:.6f}", f"vhold_vload xring.vload 0 dc {vload:.6f}"]
    analyses = []
    for k, values in enumerate(points):
        analyses += [f"alter vhold_{node.split('.')[1]} dc = {value:.6f}" for node, value in values.items()]
        for name, sense in SENSES.items():
            analyses += [f"noise v({sense}) vhold_s0p {NOISE_SWEEP}", "setplot previous",
                         f"wrdata noise_{name}_{k}.txt onoise_spectrum"]
        analyses += [f"ac lin 1 {frequency:.6e} {frequency:.6e}",
                     f"let node_c{k} = -imag(i(vhold_s0p)) / (2 * pi * {frequency:.6e})", f"print node_c{k}"]
    deck = op_deck(corner, band, vctrl, folder, point, holds, analyses)
    found = ngspice.measures(ngspice.run(deck, folder, "noise_ring", fatal=ngspice.FATAL_AFTER_GMIN_STEPPING))
    capacitance = [found.get(f"node_c{k}", np.nan) for k in range(BIAS_POINTS)]
    if not all(np.isfinite(c) and c > 0 for c in capacitance):
        raise MeasurementError(f"s0p's capacitance at the held points is {capacitance}")
    spectra = {name: [spectrum(folder / f"noise_{name}_{k}.txt") for k in range(BIAS_POINTS)] for name in SENSES}
    frequencies = spectra["side"][0][0]
    if any(s[0].shape != frequencies.shape or np.any(s[0] != frequencies) for rows in spectra.values() for s in rows):
        raise MeasurementError("the ring's noise spectra differ in their frequencies")
    return frequencies, {name: np.array([s[1] for s in rows]) for name, rows in spectra.items()}, float(np.mean(capacitance))


def tail_bias_noise(corner, band, vctrl, folder, point):
    """Voltage noise (V^2/Hz) of vbn from the band dac with the ring's own loads, stage outputs held balanced, the
    relative change of a tail unit's current a volt of vbn, and how far the load bias follows vbn against
    frequency, as a share of its following at the lowest frequency."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    level = corner["vcc"] - loaded_ring.BALANCED_BELOW_VCC
    holds = [f"vhold_{node.split('.')[1]} {node} 0 dc {level:.4f}" for node in STAGE_NODES]
    holds += ["iinject 0 xring.vbn dc 0 ac 1",
              "vunit_gate xring.vbn unit_gate 0",
              "XUNIT unit_drain unit_gate 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u",
              "vunit unit_drain 0 0.6"]
    analyses = ["op", "let unit_i0 = -i(vunit)", "print unit_i0", "alter vunit_gate dc = 1m", "op",
                "let unit_i1 = -i(vunit)", "print unit_i1", "alter vunit_gate dc = 0",
                f"noise v(xring.vbn) iinject {NOISE_SWEEP}", "setplot previous", "wrdata noise_vbn.txt onoise_spectrum",
                f"ac {NOISE_SWEEP}", "let track = v(xring.vload) / v(xring.vbn)", "let track_re = real(track)",
                "let track_im = imag(track)", "wrdata track.txt track_re track_im"]
    deck = op_deck(corner, band, vctrl, folder, point, holds, analyses)
    found = ngspice.measures(ngspice.run(deck, folder, "noise_vbn", fatal=ngspice.FATAL_AFTER_GMIN_STEPPING))
    if "unit_i0" not in found or "unit_i1" not in found:
        raise MeasurementError("the tail bias run printed no tail unit current")
    unit = found["unit_i0"]
    if not unit > 0:
        raise MeasurementError(f"the tail unit carries {unit} A")
    track = ngspice.read_wrdata(folder / "track.txt")
    response = track["track_re"] + 1j * track["track_im"]
    if not np.all(np.isfinite(response)) or response[0] == 0:
        raise MeasurementError("the load bias does not follow vbn in the ac run")
    return (spectrum(folder / "noise_vbn.txt"), abs(found["unit_i1"] - unit) / 1e-3 / unit,
            (track["frequency"], response / response[0]))


def load_bias_noise(corner, band, vctrl, folder, point, still, period):
    """Voltage noise (V^2/Hz) of vload from the replica's own devices, with the stage outputs held balanced and the
    tail bias held, so that the band dac's share stays with the bias."""
    folder = pathlib.Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    _, vbn, _ = held_points(still, period)
    level = corner["vcc"] - loaded_ring.BALANCED_BELOW_VCC
    holds = [f"vhold_{node.split('.')[1]} {node} 0 dc {level:.4f}" for node in STAGE_NODES]
    holds += [f"vhold_vbn xring.vbn 0 dc {vbn:.6f} ac 1"]
    analyses = [f"noise v(xring.vload) vhold_vbn {NOISE_SWEEP}", "setplot previous",
                "wrdata noise_vload.txt onoise_spectrum"]
    ngspice.run(op_deck(corner, band, vctrl, folder, point, holds, analyses), folder, "noise_vload",
                fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
    return spectrum(folder / "noise_vload.txt")


def spectrum(path):
    """Frequency (Hz) and power density of an onoise_spectrum written by wrdata."""
    wave = ngspice.read_wrdata(path)
    if "onoise_spectrum" not in wave or "frequency" not in wave:
        raise MeasurementError(f"{path} holds no onoise_spectrum")
    return wave["frequency"], wave["onoise_spectrum"] ** 2


def pump_noise(corner, band, vctrl, folder):
    """Output current noise (A^2/Hz) of the pump with both sources on at vctrl."""
    folder = pathlib.Path(folder)
    ngspice.run(pump_runs.deck("noise_pump.sp", corner, band, vctrl=f"{vctrl:.4f}", sweep=NOISE_SWEEP), folder,
                "noise_pump", fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
    return spectrum(folder / "noise_pump.txt")


def filter_noise(corner, vctrl, folder):
    """Open-circuit voltage noise (V^2/Hz) of loop_filter at vctrl."""
    folder = pathlib.Path(folder)
    ngspice.run(pump_runs.deck("noise_filter.sp", corner, None, vctrl=f"{vctrl:.4f}", sweep=NOISE_SWEEP), folder,
                "noise_filter", fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
    return spectrum(folder / "noise_filter.txt")


def bias_noise(corner, folder):
    """Current noise (A^2/Hz) of the bias block's iref_ring into the ring's reference, its current (A), and the
    voltage noise (V^2/Hz) of vmid and of vswing against vcc."""
    folder = pathlib.Path(folder)
    loads = "\n".join(bias_loads([pin for pin in loaded_ring.BIAS_PINS if pin != "iref_ring"]))
    reference = "\n".join(line.format(pin="ring_ref_in", foot="0") for line in loaded_ring.RECEIVERS["iref_ring"])
    deck = ngspice.render(BENCHES / "noise_bias.sp", {"header": corner["header"], "netlist": corner["netlist"],
                                                      "reference": reference, "loads": loads, "sweep": NOISE_SWEEP})
    found = ngspice.measures(ngspice.run(deck, folder, "noise_bias", fatal=ngspice.FATAL_AFTER_GMIN_STEPPING))
    current = abs(found.get("iref", np.nan))
    if not (np.isfinite(current) and current > 0):
        raise MeasurementError("the bias noise run printed no iref_ring current")
    spectra = {name: spectrum(folder / f"noise_{name}.txt") for name in ("iref", "vmid", "vswing")}
    return spectra, current


def pump_on_time(folder, vdd):
    """Mean width (s) of the up and down pulses in the in-phase cycles of the model's own pump ladder run."""
    wave = ngspice.read_wrdata(pathlib.Path(folder) / "pump_offset.txt")
    delays, measured = pump_runs.saved_schedule(folder)
    edges = pump_runs.FIRST_EDGE + pump_runs.PERIOD * np.arange(len(delays))
    in_phase = edges[[index for index, delay in measured if delay == 0]]
    widths = []
    for name in ("up", "dn"):
        starts, pulses = pulses_from(wave["time"], wave[f"v({name})"], 0.5 * vdd)
        widths += [float(pulses[np.argmin(np.abs(starts - edge))]) for edge in in_phase]
    return float(np.mean(widths))


def estimate(corner, params, folder, ladder_folder, pool):
    """Output phase spectrum of every source over OFFSETS, closed-loop, with the figures behind each.

    ladder_folder holds the pump ladder run that gave the model its Icp, whose pulse widths set the pump's
    on-time. The runs go through pool, whose workers bound the ngspice processes."""
    folder = pathlib.Path(folder)
    band, vctrl, kvco = params["band"], params["v_lock"], params["kvco"][1]
    loop = (params["icp"], kvco, params["R"], params["C1"], params["C2"], params["N"])
    ring_isf = isf(corner, band, vctrl, folder / "isf", pool)
    vload = float(np.mean(ring_isf["still"]["v(xring.vload)"][ring_isf["still"]["time"] > KICK_START]))
    gains, load_gain = current_gain(corner, band, params["fit"]["base"], vctrl, folder / "current",
                                    ring_isf["point"], vload, pool)
    node_job = pool.submit(node_noise, corner, band, vctrl, folder / "ring", ring_isf["still"], ring_isf["period"],
                           ring_isf["point"])
    pump_job = pool.submit(pump_noise, corner, band, vctrl, folder / "pump")
    filter_job = pool.submit(filter_noise, corner, vctrl, folder / "filter")
    bias_job = pool.submit(bias_noise, corner, folder / "bias")
    tail_job = pool.submit(tail_bias_noise, corner, band, vctrl, folder / "tail", ring_isf["point"])
    load_job = pool.submit(load_bias_noise, corner, band, vctrl, folder / "load", ring_isf["point"],
                           ring_isf["still"], ring_isf["period"])
    node_frequency, node_psd, capacitance = node_job.result()
    pump_frequency, pump_psd = pump_job.result()
    filter_frequency, filter_psd = filter_job.result()
    bias_spectra, iref = bias_job.result()
    vbn_spectrum, unit_gain, tracking = tail_job.result()
    vload_spectrum = load_job.result()

    f0 = 1 / ring_isf["period"]
    offsets = OFFSETS
    to_reference, to_oscillator = noise.shaping(offsets, *loop)

    # stage noise, white floor from 100 MHz up and flicker above it
    white, flicker, rho = [], [], []
    for k in range(BIAS_POINTS):
        floor, excess = noise.pair_split(node_frequency, *(node_psd[name][k] for name in SENSES), WHITE_FROM)
        white.append(floor)
        # the cross part can be negative, so it is interpolated linearly and held within the two densities
        rows = [noise.at(offsets, node_frequency, np.maximum(row, 1e-300)) for row in excess[:2]]
        bound = np.sqrt(rows[0] * rows[1])
        rows.append(np.clip(np.interp(np.log(offsets), np.log(node_frequency), excess[2]), -bound, bound))
        flicker.append(rows)
        side = floor[0] + floor[1] + 2 * floor[2]
        other = floor[0] + floor[1] - 2 * floor[2]
        rho.append(float((floor[1] - floor[0]) / np.sqrt(side * other)))
    stages_open = noise.stage_phase_noise(offsets, ring_isf["phase"], ring_isf["sensitivity"]["differential"],
                                          ring_isf["sensitivity"]["common"], bias_phases(), np.array(white),
                                          np.array(flicker), STAGES)

    # The replica's own noise moves every load at once, so it enters as frequency noise through vload and not
    # node by node.
    replica_open = noise.frequency_to_phase(offsets, load_gain**2 * noise.at(offsets, *vload_spectrum))

    # The tail current's noise enters through the band step's sensitivity, which runs from its value with the
    # load bias free to the one with it held as the replica stops following vbn. vmid enters against vctrl, and
    # vswing through the same replica response with frequency taken as inverse to the load swing.
    follow = noise.tracking(offsets, *tracking)
    current = gains[True] + (gains[False] - gains[True]) * follow
    swing = corner["vcc"] - ring_isf["point"]["vswing"]
    bias_parts = {
        "dac": np.abs(current * f0) ** 2 * unit_gain**2 * noise.at(offsets, *vbn_spectrum),
        "iref": np.abs(current * f0) ** 2 * noise.at(offsets, *bias_spectra["iref"]) / iref**2,
        "vmid": kvco**2 * noise.at(offsets, *bias_spectra["vmid"]),
        "vswing": (f0 / swing) ** 2 * np.abs(follow) ** 2 * noise.at(offsets, *bias_spectra["vswing"]),
    }
    bias_frequency = sum(bias_parts.values())

    on_time = pump_on_time(ladder_folder, corner["vdd"])
    opened = {
        "ring": stages_open,
        "replica": replica_open,
        "bias": noise.frequency_to_phase(offsets, bias_frequency),
        "filter": noise.frequency_to_phase(offsets, kvco**2 * noise.at(offsets, filter_frequency, filter_psd)
                                           * noise.load_division(offsets, params["R"], params["C1"], params["C2_filter"],
                                                                 params["c_ring"] + params["c_pump"])),
    }
    referred = {
        "pump": noise.current_to_phase(noise.at(offsets, pump_frequency, pump_psd), params["icp"],
                                       noise.on_fraction(on_time, F_REF)),
        **{name: noise.floor_to_phase(offsets, level) for name, level in FLOORS.items()},
    }
    spectra = {name: psd * to_oscillator for name, psd in opened.items()}
    spectra |= {name: psd * to_reference for name, psd in referred.items()}

    qmax = capacitance * ring_isf["amplitude"]
    details = {
        "f0": f0,
        "gamma": {mode: noise.isf_figures(ring_isf["phase"], values * qmax)
                  for mode, values in ring_isf["sensitivity"].items()},
        "capacitance": capacitance,
        "amplitude": ring_isf["amplitude"],
        "white": np.array(white),
        "rho": rho,
        "current_gain": gains,
        "load_gain": load_gain,
        "unit_gain": unit_gain,
        "bias_parts": {name: noise.integrated_jitter(offsets, noise.frequency_to_phase(offsets, psd) * to_oscillator, f0)
                       for name, psd in bias_parts.items()},
        "on_time": on_time,
        "kicks": ring_isf["phase"].size,
    }
    return offsets, spectra, details
