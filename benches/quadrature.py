#!/usr/bin/env python3
import concurrent.futures
import pathlib
import re
import resource
import sys
import time
import tomllib

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import loaded_ring, measure_clock, measure_detector, ngspice, trim_search  # noqa: E402
from solidquad import deck_parts, measure  # noqa: E402
from solidquad.measure import MeasurementError  # noqa: E402
from solidquad.report import print_figures  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
TEMPLATE = BENCHES / "quadrature.sp"
START_TABLE = BENCHES / "quadrature_start.toml"
KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_buf_1", "sg13g2_nor2_1", "sg13g2_nand2_1"]

F_RING = 2.5e9
F_REF = 156.25e6
T_CLK = 2 / F_REF
FREQUENCY_TOLERANCE = 0.02

# Band and vctrl at which the whole transistor deck runs at 2.5 GHz, its gain (Hz/V) there and the band step,
# from the loop bench's whole-deck probes and the ring bench in the clean-clone sign-off run at 5ccfe4c
# (schematic). Other corners take the ring bench's lock point and the tt gain and step.
LOCK_POINTS = {"tt": (20, 1.3247, 107.0e6, 0.0254), "ss_hot": (45, 1.3735, 74.1e6, 0.0233),
               "ff_cold": (5, 1.3482, 144.6e6, 0.0248)}
VCTRL_RANGE = (1.0, 1.8)
VMID = 1.4
# Mismatch moves the ring by up to 10%, so each sample is probed at the nominal point and moved to the band and
# vctrl that the loop would take, from the probe's frequency, the gain and the band step, and probed again
# there, up to PROBES times.
PROBE_WINDOW = (5e-9, 10e-9)
PROBES = 3
PROBE_TOLERANCE = 0.01

# Decisions and spacings are recorded at the middle code, then at the end of each half in which a search
# can end, from the middle's end state. A half that neither swap state's decision at the middle points to
# decides as the middle throughout, so it is left out.
RECORDED_CODES = (0, 32, 63)
MIDDLE = 32
PROCESSES = 2

# every run: clk edges every T_CLK from CLK_FIRST, swap low for two decisions, then high for two
CLK_FIRST = 1e-9
READS = 1
SWAP_AFTER_EDGE = 0.5e-9
DECISION_DELAY_RUN = 1.5e-9
LEVEL_WINDOW = (1.2e-9, 0.2e-9)
SPACING_WINDOW = 10e-9
# settling before the first read: from the merged groups, from the middle code's end, and for the chosen code
SETTLE_FIRST = 90e-9
SETTLE_CODE = 30e-9
SETTLE_FINAL = 25e-9
# change of the spacing between the last two windows above which a run counts as unsettled
RUN_SETTLED_DEG = 0.1
# settling of the nominal table's runs
START_SETTLE = 150e-9

STEP = 2e-12
MAX_STEP = 8e-12
SHUNT = "1e12"

DECK_PINS = loaded_ring.DECK_PINS + ("iref_detect",)
TAPS = {"i": ("ph0p", "ph0n", "vdd 0 0 0 0 0"), "q": ("ph2p", "ph2n", "qtrim5 qtrim4 qtrim3 qtrim2 qtrim1 qtrim0")}
BUFFER_NODES = ("avgp", "avgn", "intp", "zerop", "ctlp", "intn", "zeron", "ctln")
CORRECTOR_NODES = [f"x{name}buf.{node}" for name in TAPS for node in BUFFER_NODES]
Q_CORRECTOR = [node for node in CORRECTOR_NODES if node.startswith("xqbuf.")]

# nets that a source drives, which take no starting value
DRIVEN = re.compile(r"0|vcc|vcc_ring|vdd|vlane|hold|band\d|enable|clk_source|sq\d|sswap|preset")

# rhigh resistors whose drawn mismatch every run prints, early and late in the netlist
DRAW_PROBES = ["xibuf.xra1", "xqbuf.xrbp", "xqbuf.xra1", "xdetect.xaverage.xr2y"]
DRAW_PARAMETERS = ("nsmm_rsh", "nsmm_w", "nsmm_l")

VECTORS = (["v(i_p)", "v(i_n)", "v(q_p)", "v(q_n)", "v(clk)", "v(qd_out)", "v(qd_swap)", "v(xdetect.fx)",
            "v(xdetect.fy)", "v(vctrl)"] + [f"v({node})" for node in CORRECTOR_NODES])


LEFT_TO_OTHERS = ("error_deg is measured at the code that pll_ctrl's search chose from recorded decisions. The "
                  "search's live sequence is the logic bench's, the detector's decision at every clk edge is the "
                  "detector testbench's, and decisions between the recorded codes are interpolated from the "
                  "detector's averaged level.")


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def clk_edge(k):
    return CLK_FIRST + k * T_CLK


def run_timing(settle):
    """Read edges in each swap state, the swap time, the spacing windows and the stop time of a run that settles
    for settle (s) before its first read. The first two windows end at the first read, so their difference shows
    what is left of the settling, and the third ends at the last decision, with swap high."""
    first = int(np.ceil((settle - CLK_FIRST) / T_CLK))
    low = [clk_edge(first + k) for k in range(READS)]
    swap = low[-1] + SWAP_AFTER_EDGE
    high = [clk_edge(first + READS + k) for k in range(READS)]
    stop = high[-1] + DECISION_DELAY_RUN + 0.5e-9
    windows = [(low[0] - 2 * SPACING_WINDOW, low[0] - SPACING_WINDOW), (low[0] - SPACING_WINDOW, low[0]),
               (high[-1] + DECISION_DELAY_RUN - SPACING_WINDOW, high[-1] + DECISION_DELAY_RUN)]
    return {"low": low, "high": high, "swap": swap, "windows": windows, "stop": stop}


def final_timing(settle):
    """Two spacing windows, the first ending at settle and the second at the stop time, with no read."""
    stop = settle + SPACING_WINDOW + 0.5e-9
    windows = [(settle - SPACING_WINDOW, settle), (stop - SPACING_WINDOW - 0.2e-9, stop - 0.2e-9)]
    return {"low": [], "high": [], "swap": stop, "windows": windows + windows[-1:], "stop": stop}


def swap_pwl(swap, vdd):
    return f"0 0 {swap:.6g} 0 {swap + 50e-12:.6g} {vdd:.4g}"


def buffers():
    """Both out_buffers with their lane loads, named as in the ring bench so that its operating points merge."""
    lines = []
    for name, (inp, inn, trim) in TAPS.items():
        lines.append(f"X{name}buf {inp} {inn} {name}_p {name}_n {trim} clk dc_{name} 0 0 iref_buf{name} vcc vdd 0 "
                     "out_buffer")
        for side in ("p", "n"):
            lines += [f"Xload_{name}{side}{k} lane_{name}{side}{k} {name}_{side} vlane 0 sg13g2_inv_4"
                      for k in range(loaded_ring.LANE_LOADS)]
            lines.append(f"XCw_{name}{side} {name}_{side} 0 cparasitic c=50f")
    return "\n".join(lines)


def code_bits(code):
    if not 0 <= int(code) < trim_search.CODES:
        raise MeasurementError(f"code {code} out of range")
    return {f"code{bit}": (int(code) >> bit) & 1 for bit in range(6)}


def draw_lines():
    return "\n".join(f"print @n.{path}.nr1[{parameter}]" for path in DRAW_PROBES for parameter in DRAW_PARAMETERS)


def drawn(log_text):
    """The mismatch parameters that a run printed, by name."""
    found = {}
    for match in re.finditer(r"^(@n\.\S+\[\w+\])\s*=\s*(\S+)", log_text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    expected = len(DRAW_PROBES) * len(DRAW_PARAMETERS)
    if len(found) != expected:
        raise MeasurementError(f"{len(found)} drawn parameters in the log, not {expected}")
    return found


def same_draws(draws):
    """Checks that every run drew the same devices, and returns how many runs were compared."""
    if len(draws) < 2:
        raise MeasurementError("fewer than two runs to compare")
    first = draws[0]
    for k, other in enumerate(draws[1:], start=1):
        if other != first:
            changed = sorted(name for name in first if other.get(name) != first[name])
            raise MeasurementError(f"run {k} drew other devices than the first run: {changed[:3]}")
    return len(draws)


def state_lines(state):
    items = [f"v({name})={value:.6g}" for name, value in sorted(state.items())]
    return "".join(".ic " + " ".join(items[k:k + 6]) + "\n" for k in range(0, len(items), 6))


def read_state(path):
    """Node voltages of an .ic file that wrnodev wrote, less the nets held by sources."""
    path = pathlib.Path(path)
    if not path.exists():
        raise ngspice.SimulationError(f"{path} was not written")
    state = {}
    for match in re.finditer(r"^\.ic\s+v\(([^)]+)\)\s*=\s*(\S+)", path.read_text(), re.MULTILINE):
        name = match.group(1).lower()
        if "#" in name or DRIVEN.fullmatch(name):
            continue
        state[name] = float(match.group(2))
    if not state:
        raise ngspice.SimulationError(f"{path} holds no node voltage")
    return state


def interpolated(code, states):
    """The state at the recorded code nearest code, with the Q corrector's nodes interpolated linearly between
    the recorded codes that bracket it. states maps each recorded code to its end state."""
    codes = sorted(states)
    if not 0 <= code < trim_search.CODES or not codes:
        raise MeasurementError(f"code {code} out of range, or no recorded state")
    nearest = min(codes, key=lambda recorded: (abs(recorded - code), recorded))
    state = dict(states[nearest])
    for node in Q_CORRECTOR:
        try:
            values = [states[recorded][node] for recorded in codes]
        except KeyError as error:
            raise MeasurementError(f"no {node} in a recorded state") from error
        state[node] = float(np.interp(code, codes, values))
    return state


def start_table(corner_name):
    """Settled corrector voltages of the nominal corner by code, where the table has the corner."""
    if not START_TABLE.exists():
        return {}
    table = tomllib.loads(START_TABLE.read_text()).get(corner_name, {})
    return {int(code): {node: float(value) for node, value in nodes.items()} for code, nodes in table.items()}


def lock_point(corner, folder):
    if corner["name"] in LOCK_POINTS:
        return LOCK_POINTS[corner["name"]]
    band, vctrl = loaded_ring.lock_point(corner, folder / "lock_point")
    return (band, vctrl) + LOCK_POINTS["tt"][2:]


def sample_point(band, vctrl, gain, step, ghz):
    """Band and vctrl that move a ring measured at ghz in band at vctrl to F_RING, vctrl nearest VMID."""
    if not (np.isfinite(ghz) and ghz > 0 and gain > 0 and step > 0):
        raise MeasurementError(f"no lock point from {ghz} GHz, gain {gain} and step {step}")
    best = None
    for shift in range(-4, 5):
        if not 0 <= band + shift < trim_search.CODES:
            continue
        needed = F_RING / (ghz * 1e9 * (1 + step) ** shift)
        volts = vctrl + (needed - 1) * F_RING / gain
        if VCTRL_RANGE[0] <= volts <= VCTRL_RANGE[1] and (best is None or abs(volts - VMID) < abs(best[1] - VMID)):
            best = (band + shift, volts)
    if best is None:
        raise MeasurementError(f"no band within four of {band} takes {ghz:.4f} GHz to {F_RING / 1e9:g} GHz")
    return best


def probe_timing():
    return {"low": [], "high": [], "swap": PROBE_WINDOW[1], "windows": [PROBE_WINDOW] * 3,
            "stop": PROBE_WINDOW[1] + 0.2e-9}


def merged_start(corner, band, vctrl, kitcells, folder):
    """Node voltages from the ring bench's bias, output and ring groups, solved alone."""
    point = loaded_ring.bias_point(corner, folder, kitcells)
    loads = loaded_ring.output_point(corner, folder, kitcells, point)
    loaded_ring.with_shunts(folder, "ring_op", lambda shunt: loaded_ring.deck_text(
        corner, band, [vctrl], kitcells, "", 0, folder, shunt=shunt, group=True))
    ring = loaded_ring.solution(folder, "ring_op.txt")[0]
    state = {}
    for group in (loaded_ring.bias_state(point, DECK_PINS), loads, ring):
        state.update({name: value for name, value in group.items()
                      if not loaded_ring.HELD_NETS.fullmatch(name) and name != "clk"})
    state["vctrl"] = vctrl
    state["xfilter.zero"] = vctrl
    return state


def deck(corner, band, vctrl, kitcells, code, state, timing, folder, name, kick, swap):
    start = folder / f"{name}_start.sp"
    start.write_text(state_lines(state))
    return ngspice.render(TEMPLATE, {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": kitcells,
        "vctrl": f"{vctrl:.5f}",
        **loaded_ring.band_bits(corner, band),
        "enable": f"pulse({{vdd}} 0 20p 30p 30p {loaded_ring.HOLD:.3g} 1)" if kick else "{vdd}",
        "bias": loaded_ring.bias_cell(DECK_PINS),
        "clk_delay": f"{CLK_FIRST:.4g}",
        **code_bits(code),
        "swap": swap_pwl(timing["swap"], corner["vdd"]) if swap else "0 0",
        "outputs": buffers(),
        "start": start.name,
        "rshunt": SHUNT,
        "vectors": " ".join(VECTORS),
        "step": f"{STEP:.3g}",
        "stop": f"{timing['stop']:.6e}",
        "maxstep": f"{MAX_STEP:.3g}",
        "waves": f"{name}.txt",
        "state": f"{name}_end.ic",
        "devices": draw_lines(),
    })


def simulate(corner, band, vctrl, kitcells, code, state, settle, folder, name, kick=False, swap=True, timing=None):
    """One run at code from state; returns its waves, timing, end state and drawn parameters."""
    timing = timing or (run_timing(settle) if swap else final_timing(settle))
    text = ngspice.run(deck(corner, band, vctrl, kitcells, code, state, timing, folder, name, kick, swap), folder, name,
                       timeout=3600, fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
    waves = loaded_ring.completed(folder / f"{name}.txt", timing["stop"])
    spent = re.findall(r"Total analysis time \(seconds\) = (\S+)", text)
    log(f"{name}: code {code}, {timing['stop'] * 1e9:.1f} ns in {float(spent[-1]) if spent else float('nan'):.0f} s")
    return {"code": code, "band": band, "vctrl": vctrl, "waves": waves, "timing": timing,
            "end": read_state(folder / f"{name}_end.ic"), "draws": drawn(text)}


def record(corner, run, decisions=True):
    """Spacings, detector levels and decisions of one run, and how far the spacing moved across its reads."""
    waves, timing = run["waves"], run["timing"]
    t = waves["time"]
    vdd = corner["vdd"]
    level = 0.5 * vdd
    spacings = []
    for window in timing["windows"]:
        spacings.append([measure_clock.quadrature_error_deg(t, waves["v(i_p)"], waves["v(q_p)"], level, window),
                         measure_clock.quadrature_error_deg(t, waves["v(i_n)"], waves["v(q_n)"], level, window)])
    difference = waves["v(xdetect.fx)"] - waves["v(xdetect.fy)"]
    found = {"code": run["code"], "iq_deg": spacings[1][0], "ibqb_deg": spacings[1][1],
             "iq_swapped_deg": spacings[2][0], "ibqb_swapped_deg": spacings[2][1],
             "drift_deg": measure_clock.worse_magnitude(np.subtract(spacings[1], spacings[0])),
             "freq_ghz": ring_ghz(corner, waves, timing["windows"][1])}
    for swap, edges in ((0, timing["low"]), (1, timing["high"])) if decisions else ():
        window = (edges[0] - 0.3e-9, edges[-1] + DECISION_DELAY_RUN + 0.4e-9)
        seen, decided = measure_clock.decisions_after_edges(t, waves["v(clk)"], waves["v(qd_out)"], vdd, window,
                                                            DECISION_DELAY_RUN)
        if seen.size != len(edges):
            raise MeasurementError(f"code {run['code']}: {seen.size} clk edges in swap {swap}, not {len(edges)}")
        found[f"levels{swap}"] = [window_mean(t, difference, edge - LEVEL_WINDOW[0], edge - LEVEL_WINDOW[1])
                                  for edge in seen]
        found[f"decisions{swap}"] = [int(value) for value in decided]
    if abs(found["freq_ghz"] * 1e9 / F_RING - 1) > FREQUENCY_TOLERANCE:
        raise MeasurementError(f"the ring runs at {found['freq_ghz']:.4f} GHz, not within "
                               f"{FREQUENCY_TOLERANCE:.0%} of {F_RING / 1e9:g} GHz")
    return found


def with_table(state, table, code):
    """state with the Q corrector moved by the nominal table's difference from the middle code to code."""
    if code not in table or MIDDLE not in table:
        return dict(state)
    moved = dict(state)
    for node in Q_CORRECTOR:
        if node in table[code] and node in table[MIDDLE] and node in moved:
            moved[node] += table[code][node] - table[MIDDLE][node]
    return moved


# detector alone
DETECTOR_KIT_CELLS = ["sg13g2_inv_1", "sg13g2_inv_2", "sg13g2_inv_4", "sg13g2_nor2_1"]
DETECTOR_BIAS = {"iref_detect": "ibias", "vmid": "vmid", "vswing": "vswing", "vcc": "vcc", "gnd": "0"}
PERIOD = 1 / F_RING
CLOCK_EDGE = 30e-12
FIRST_EDGE = 0.1e-9
CLK_DELAY = 2e-9
# Q's error in degrees (positive when Q lags), each held for HOLD clk cycles and changed just after a clk edge,
# where a trim step comes
ERRORS_DEG = [8, -0.5, 0.5, -8, 0.5, -0.5, 1, -1, 0]
HOLD = 3
CHANGE_AFTER_EDGE = 0.5e-9
DECISION_DELAY = 1.5e-9
DETECTOR_STEP = 4e-12
SETTLED_DEG = 0.1
LARGE_STEP_DEG = 4


def error_changes():
    """Times at which each entry of ERRORS_DEG takes effect, and the stop time."""
    changes = [0.0] + [CLK_DELAY + (j * HOLD + 1) * T_CLK + CHANGE_AFTER_EDGE for j in range(1, len(ERRORS_DEG))]
    return changes, changes[-1] + HOLD * T_CLK


def clock_pwl(rising, high):
    """PWL text of a source for a chain that inverts, so the output rises at each time in rising."""
    points = [(0.0, high)]
    for time_rising in rising:
        points += [(time_rising - CLOCK_EDGE / 2, high), (time_rising + CLOCK_EDGE / 2, 0.0)]
        points += [(time_rising + PERIOD / 2 - CLOCK_EDGE / 2, 0.0), (time_rising + PERIOD / 2 + CLOCK_EDGE / 2, high)]
    if rising[0] <= CLOCK_EDGE or np.any(np.diff([time for time, _ in points]) <= 0):
        raise ValueError("clock edges overlap")
    return "\n+ ".join(" ".join(f"{t:.6e} {v:.4g}" for t, v in points[k:k + 4]) for k in range(0, len(points), 4))


def quadrature_sources(stop, high):
    """PWL text of the four sources, Q moved by ERRORS_DEG at the change times."""
    changes, _ = error_changes()
    i_rising = FIRST_EDGE + PERIOD * np.arange(int(stop / PERIOD) + 2)
    errors = np.array([ERRORS_DEG[np.searchsorted(changes, time, side="right") - 1] for time in i_rising])
    q_rising = i_rising + PERIOD / 4 + errors / 360 * PERIOD
    return {
        "i_wave": clock_pwl(i_rising, high),
        "ib_wave": clock_pwl(i_rising + PERIOD / 2, high),
        "q_wave": clock_pwl(q_rising, high),
        "qb_wave": clock_pwl(q_rising + PERIOD / 2, high),
    }


def detector_run(corner, folder, swap):
    changes, stop = error_changes()
    netlist = corner["netlist"].read_text()
    (folder / "kitcells.sp").write_text(ngspice.kit_cells(DETECTOR_KIT_CELLS, netlist))
    waves = folder / f"detector_swap{swap}.txt"
    deck = ngspice.render(BENCHES / "quadrature_detector.sp", {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": folder / "kitcells.sp",
        "bias": deck_parts.bias_text(netlist, DETECTOR_BIAS),
        "clk_delay": f"{CLK_DELAY:.4g}",
        "swap": f"{swap * corner['vdd']:.4g}",
        "step": f"{DETECTOR_STEP:.3g}",
        "stop": f"{stop:.6e}",
        "waves": waves.name,
        **quadrature_sources(stop, corner["vdd"]),
    })
    ngspice.run(deck, folder, f"detector_swap{swap}", timeout=1800)
    return ngspice.read_wrdata(waves), changes, stop


def window_mean(t, v, start, stop):
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 3:
        raise MeasurementError(f"fewer than three points from {start:g} to {stop:g} s")
    return float(np.mean(v[inside]))


def smoothed(t, v, width):
    """v on a 5 ps grid, averaged over width (s), so the ripple at twice the clock frequency drops out."""
    grid = np.arange(t[0], t[-1], 5e-12)
    points = max(int(round(width / 5e-12)), 1)
    return grid, np.convolve(np.interp(grid, t, v), np.ones(points) / points, mode="same")


def judge_detector(corner, waves, changes, stop, swap):
    """Decisions at every clk edge against the settled average, the threshold, and the average's settling,
    ripple and kickback."""
    t = waves["time"]
    vdd = corner["vdd"]
    difference = waves["v(xdetect.fx)"] - waves["v(xdetect.fy)"]
    ends = changes[1:] + [stop]
    edges, decided = measure_clock.decisions_after_edges(t, waves["v(clk)"], waves["v(qd_out)"], vdd,
                                                         (changes[1] - 2 * T_CLK, stop), DECISION_DELAY)

    # the first error starts from the operating point, so its decisions are not judged
    settled = {}
    changing, disagreeing = 0, 0
    for j, error in enumerate(ERRORS_DEG):
        last_edge = ends[j] - CHANGE_AFTER_EDGE
        settled[j] = window_mean(t, difference, last_edge - 2.5e-9, last_edge - 0.5e-9)
        own = decided[(edges > changes[j]) & (edges < ends[j])]
        if own.size == 0:
            raise MeasurementError(f"no decision while the error is {error:g} degrees")
        log(f"detector swap {swap}: error {error:+g} degrees, fx - fy {settled[j] * 1e3:+.3f} mV, "
            f"decisions {' '.join(str(d) for d in own)}")
        if j:
            changing += int(np.any(own != own[0]))
            disagreeing += int(np.count_nonzero(own != int(settled[j] > 0)))
    figures = {"levels_changing": changing, "decisions_against_average": disagreeing}

    # slope and threshold from the errors within a degree of zero
    near = [j for j, error in enumerate(ERRORS_DEG) if abs(error) <= 1]
    slope, intercept = np.polyfit([ERRORS_DEG[j] for j in near], [settled[j] for j in near], 1)
    if abs(slope) < 1e-5:
        raise MeasurementError(f"the average moves {slope * 1e3:.3g} mV a degree")
    figures["slope_mv_per_deg"] = slope * 1e3
    figures["threshold_deg"] = -intercept / slope

    # settling after the large steps, and what is left at the first decision
    grid, average = smoothed(t, difference, 2 * PERIOD)
    settle, residual = [], []
    for j in range(1, len(ERRORS_DEG)):
        if abs(ERRORS_DEG[j] - ERRORS_DEG[j - 1]) < LARGE_STEP_DEG:
            continue
        first_edge = changes[j] - CHANGE_AFTER_EDGE + T_CLK
        inside = (grid >= changes[j]) & (grid <= ends[j] - CHANGE_AFTER_EDGE - 0.2e-9)
        settle.append(measure_clock.settling_time(grid[inside], average[inside], settled[j],
                                                  SETTLED_DEG * abs(slope), changes[j]))
        before = window_mean(t, difference, first_edge - 0.3e-9, first_edge - 0.1e-9)
        residual.append(abs(before - settled[j]) / abs(slope))
    figures["settle_ns"] = max(settle) * 1e9
    figures["residual_deg"] = max(residual)

    # ripple and kickback on the settled average
    j = ERRORS_DEG.index(0)
    last_edge = ends[j] - CHANGE_AFTER_EDGE
    figures["ripple_uv"] = measure_clock.amplitude(t, difference, (last_edge - 2.5e-9, last_edge - 0.5e-9)) * 1e6
    # kickback just after an edge, and what is left of it at the next edge, on settled errors only
    kicks, left = [], []
    for edge in edges:
        j = int(np.searchsorted(changes, edge)) - 1
        if edge - changes[j] < 1.5 * T_CLK or edge + 1.5e-9 > ends[j]:
            continue
        before = window_mean(t, difference, edge - 1.2e-9, edge - 0.2e-9)
        kicks.append(window_mean(t, difference, edge + 0.2e-9, edge + 1.2e-9) - before)
        if edge + T_CLK < ends[j]:
            left.append(window_mean(t, difference, edge + T_CLK - 1.2e-9, edge + T_CLK - 0.2e-9) - before)
    figures["kickback_uv"] = measure_clock.worse_magnitude(kicks) * 1e6
    figures["kickback_left_uv"] = measure_clock.worse_magnitude(left) * 1e6
    return figures


def detector_current(waves, changes, stop):
    """Mean supply currents (uA) of the detector over the last error's hold."""
    t = waves["time"]
    return {f"{supply}_ua": window_mean(t, waves[f"i(vdetect_{supply[1:]})"], changes[-1], stop) * 1e6
            for supply in ("vcc", "vdd")}


# offset of one sample: bisection on the comparator's input with the xor still, then the averaged level at
# settled errors, swap low at 0 and +2 degrees and swap high at +2 degrees
OFFSET_CLK_DELAY = 2e-9
OFFSET_CLK_HIGH = 5e-9
# a decision near the trip point takes a few ns to resolve, so it is read late in the clk cycle
OFFSET_DECISION_DELAY = 4.5e-9
OFFSET_SPAN = 16e-3
OFFSET_STEPS = 10
BISECT_STOP = 7e-9
BISECT_STEP = 50e-12
OFFSET_EDGE = 40e-12
QUADRATURE_START = 8e-9
# (length in s, Q's error in degrees, swap)
OFFSET_PHASES = [(14e-9, 0, 0), (12e-9, 2, 0), (14e-9, 2, 1)]
AVERAGE_WINDOW = 2 * PERIOD


def offset_schedule():
    """End time of each phase of OFFSET_PHASES."""
    return list(QUADRATURE_START + np.cumsum([length for length, _, _ in OFFSET_PHASES]))


def direct_pwl(rising, high):
    """PWL text of a source whose output rises at each time in rising and falls half a period later."""
    points = [(0.0, 0.0)]
    for time_rising in rising:
        points += [(time_rising - OFFSET_EDGE / 2, 0.0), (time_rising + OFFSET_EDGE / 2, high)]
        points += [(time_rising + PERIOD / 2 - OFFSET_EDGE / 2, high), (time_rising + PERIOD / 2 + OFFSET_EDGE / 2, 0.0)]
    if rising[0] <= OFFSET_EDGE or np.any(np.diff([time for time, _ in points]) <= 0):
        raise ValueError("clock edges overlap")
    return "\n+ ".join(" ".join(f"{t:.6e} {v:.4g}" for t, v in points[k:k + 4]) for k in range(0, len(points), 4))


def offset_sources(high):
    """PWL text of the four sources, still until QUADRATURE_START, then Q moved by each phase's error, of the
    swap source, and of one clk cycle for the bisection."""
    ends = offset_schedule()
    i_rising = QUADRATURE_START + PERIOD * np.arange(int((ends[-1] - QUADRATURE_START) / PERIOD) + 2)
    errors = np.array([OFFSET_PHASES[min(np.searchsorted(ends, time, side="right"), len(ends) - 1)][1]
                       for time in i_rising])
    q_rising = i_rising + PERIOD / 4 + errors / 360 * PERIOD
    swap_points = [(0.0, OFFSET_PHASES[0][2] * high)]
    for start, (_, _, swap), (_, _, before) in zip(ends[:-1], OFFSET_PHASES[1:], OFFSET_PHASES[:-1]):
        if swap != before:
            swap_points += [(start, before * high), (start + CLOCK_EDGE, swap * high)]
    clock_points = [(0.0, 0.0), (OFFSET_CLK_DELAY, 0.0), (OFFSET_CLK_DELAY + 50e-12, high),
                    (OFFSET_CLK_DELAY + OFFSET_CLK_HIGH, high), (OFFSET_CLK_DELAY + OFFSET_CLK_HIGH + 50e-12, 0.0)]
    if clock_points[-1][0] + 0.5e-9 > QUADRATURE_START or OFFSET_CLK_DELAY + OFFSET_DECISION_DELAY > BISECT_STOP:
        raise ValueError("the bisection's clk cycle runs into the quadrature part")
    return {
        "i_wave": direct_pwl(i_rising, high),
        "ib_wave": direct_pwl(i_rising + PERIOD / 2, high),
        "q_wave": direct_pwl(q_rising, high),
        "qb_wave": direct_pwl(q_rising + PERIOD / 2, high),
        "swap_wave": " ".join(f"{time:.6e} {level:.4g}" for time, level in swap_points),
        "clk_wave": " ".join(f"{time:.6e} {level:.4g}" for time, level in clock_points),
    }


def offset_run(corner, folder):
    ends = offset_schedule()
    netlist = corner["netlist"].read_text()
    (folder / "kitcells.sp").write_text(ngspice.kit_cells(DETECTOR_KIT_CELLS, netlist))
    waves = folder / "offset.txt"
    deck = ngspice.render(BENCHES / "quadrature_detector_offset.sp", {
        "header": corner["header"],
        "netlist": corner["netlist"],
        "kitcells": folder / "kitcells.sp",
        "bias": deck_parts.bias_text(netlist, DETECTOR_BIAS),
        "span": f"{OFFSET_SPAN:.4g}",
        "steps": OFFSET_STEPS,
        "step": f"{DETECTOR_STEP:.3g}",
        "bisect_step": f"{BISECT_STEP:.3g}",
        "bisect_stop": f"{BISECT_STOP:.4g}",
        "decide_at": f"{OFFSET_CLK_DELAY + OFFSET_DECISION_DELAY:.4g}",
        "sample_at": f"{OFFSET_CLK_DELAY - 0.1e-9:.4g}",
        "half": f"{corner['vdd'] / 2:.4g}",
        "stop": f"{ends[-1]:.6e}",
        "waves": waves.name,
        **offset_sources(corner["vdd"]),
    })
    log_text = ngspice.run(deck, folder, "offset", timeout=1800)
    return log_text, ngspice.read_wrdata(waves), ends


def judge_offset(corner, log_text, waves, ends):
    """Trip point, averaged levels and the threshold in degrees in each swap state."""
    records = measure_detector.bisection_records(log_text)
    if len(records) != OFFSET_STEPS:
        raise MeasurementError(f"{len(records)} bisection steps in the log, not {OFFSET_STEPS}")
    trip = measure_detector.trip_point(records, corner["vdd"])

    t = waves["time"]
    difference = waves["v(fxd)"] - waves["v(fy)"]
    levels, drifts = [], []
    for end in ends:
        levels.append(window_mean(t, difference, end - AVERAGE_WINDOW, end))
        drifts.append(levels[-1] - window_mean(t, difference, end - 2 * AVERAGE_WINDOW, end - AVERAGE_WINDOW))
    (_, error0, _), (_, error1, _), (_, error2, _) = OFFSET_PHASES
    slope = measure_detector.slope_per_deg(levels[0], error0, levels[1], error1)
    # swap high inverts the xor; its slope is taken as the opposite of swap low's
    figures = {
        "trip_mv": trip * 1e3,
        "level_mv": levels[0] * 1e3,
        "slope_mv_per_deg": slope * 1e3,
        "offset_swap0_deg": measure_detector.threshold_deg(trip, levels[0], error0, slope),
        "offset_swap1_deg": measure_detector.threshold_deg(trip, levels[2], error2, -slope),
        "drift_deg": measure_clock.worse_magnitude(drifts) / abs(slope),
    }
    figures["offset_mean_deg"] = (figures["offset_swap0_deg"] + figures["offset_swap1_deg"]) / 2
    return figures


def offset_main():
    corner = ngspice.corner()
    folder = corner["dir"] / "offset"
    folder.mkdir(parents=True, exist_ok=True)
    log_text, waves, ends = offset_run(corner, folder)
    figures = judge_offset(corner, log_text, waves, ends)
    figures["offset_cpu_min"] = children_cpu() / 60
    print_figures(figures)


def offset_summary(run_folder, samples):
    """Mean, sigma and worst of each sample's offsets in a finished seed run, as an RST table."""
    rows = []
    for name in ("offset_swap0_deg", "offset_swap1_deg", "offset_mean_deg", "slope_mv_per_deg", "trip_mv",
                 "drift_deg", "offset_cpu_min"):
        values = measure_detector.sample_values(run_folder, name, samples)
        rows.append((name, measure_detector.statistics(values)))
    print(".. list-table::\n   :header-rows: 1\n")
    print("   * - figure\n     - mean\n     - sigma\n     - worst")
    for name, found in rows:
        print(f"   * - {name}\n     - {found['mean']:.4g}\n     - {found['sigma']:.4g}\n     - {found['worst']:.4g}")
    print(f"\nsum of offset_cpu_min over {samples} samples: "
          f"{sum(measure_detector.sample_values(run_folder, 'offset_cpu_min', samples)):.1f}")


def detector_main():
    corner = ngspice.corner()
    folder = corner["dir"] / "detector"
    folder.mkdir(parents=True, exist_ok=True)
    # one ngspice process at a time
    runs = [detector_run(corner, folder, swap) for swap in (0, 1)]
    for swap, (waves, changes, stop) in enumerate(runs):
        figures = judge_detector(corner, waves, changes, stop, swap)
        figures.update(detector_current(waves, changes, stop))
        for name, value in figures.items():
            if not np.isfinite(value):
                raise MeasurementError(f"{name} is not finite")
            print(f"swap{swap}_{name} = {value:.6g}", flush=True)
    print(f"detector_cpu_min = {children_cpu() / 60:.6g}", flush=True)


def kit_file(corner, folder):
    netlist_text = corner["netlist"].read_text()
    used = set(re.findall(r"\b(sg13g2_\w+)\s*$", netlist_text, re.IGNORECASE | re.MULTILINE))
    path = folder / "kitcells.spice"
    path.write_text(ngspice.kit_cells(sorted(set(KIT_CELLS) | used), netlist_text))
    return path.resolve()


def prepare(corner, folder, probe=True):
    """Lock point of the sample, kit cells, the merged start there, and the probe run when one was made."""
    folder.mkdir(parents=True, exist_ok=True)
    band, vctrl, gain, step = lock_point(corner, folder)
    log(f"quadrature at {corner['name']}: band {band}, vctrl {vctrl:.4f} V, mismatch seed {corner['seed'] or 'none'}")
    kitcells = kit_file(corner, folder)
    state = merged_start(corner, band, vctrl, kitcells, folder)
    if not probe:
        return band, vctrl, kitcells, state, []
    probes = []
    for attempt in range(PROBES):
        run = simulate(corner, band, vctrl, kitcells, MIDDLE, state, 0, folder, f"probe{attempt}", kick=True,
                       swap=False, timing=probe_timing())
        probes.append(run)
        ghz = ring_ghz(corner, run["waves"], PROBE_WINDOW)
        if abs(ghz * 1e9 / F_RING - 1) <= PROBE_TOLERANCE:
            break
        band, vctrl = sample_point(band, vctrl, gain, step, ghz)
        log(f"probe: {ghz:.4f} GHz, the sample moves to band {band} at {vctrl:.4f} V")
        state = merged_start(corner, band, vctrl, kitcells, folder)
    return band, vctrl, kitcells, state, probes


def ring_ghz(corner, waves, window):
    rising = measure.edge_times(waves["time"], waves["v(i_p)"], 0.5 * corner["vdd"], rising=True, start=window[0],
                                stop=window[1])
    if rising.size < 3:
        raise MeasurementError(f"fewer than three rising edges of i_p from {window[0]:g} to {window[1]:g} s")
    return (rising.size - 1) / (rising[-1] - rising[0]) / 1e9


def halves(middle):
    """Recorded codes that the middle's record points the searches to. The logic undoes the detector's
    inversion when swapped, and a decision of 1 clears the bit under trial, so the search looks below."""
    codes = {MIDDLE}
    for swap in (0, 1):
        decided = middle[f"decisions{swap}"]
        if len(set(decided)) != 1:
            codes |= {RECORDED_CODES[0], RECORDED_CODES[-1]}
        else:
            codes.add(RECORDED_CODES[0] if decided[0] ^ swap else RECORDED_CODES[-1])
    return sorted(codes)


def recorded_runs(corner, band, vctrl, kitcells, state, folder, table, settle_first, settle_code, every=False):
    """The middle code from state, then the other codes that the searches need from its end, two at a time."""
    if MIDDLE in table:
        state = dict(state) | {node: value for node, value in table[MIDDLE].items() if node in CORRECTOR_NODES}
    middle = simulate(corner, band, vctrl, kitcells, MIDDLE, state, settle_first, folder, f"code{MIDDLE}",
                      kick=True)
    middle["record"] = record(corner, middle)
    others = [code for code in (RECORDED_CODES if every else halves(middle["record"])) if code != MIDDLE]

    def other(code):
        run = simulate(corner, band, vctrl, kitcells, code, with_table(middle["end"], table, code), settle_code,
                       folder, f"code{code}")
        run["record"] = record(corner, run)
        return run

    with concurrent.futures.ThreadPoolExecutor(PROCESSES) as pool:
        runs = list(pool.map(other, others))
    return sorted(runs + [middle], key=lambda run: run["code"])


def main():
    began = time.monotonic()
    corner = ngspice.corner()
    folder = corner["dir"] / "quadrature"
    band, vctrl, kitcells, state, probes = prepare(corner, folder)
    table = start_table(corner["name"])
    if not table:
        log(f"quadrature: no settled corrector voltages for {corner['name']} in {START_TABLE.name}")
    runs = recorded_runs(corner, band, vctrl, kitcells, state, folder, table, SETTLE_FIRST, SETTLE_CODE)
    records = [run["record"] for run in runs]
    figures = {}
    for found in records:
        log(f"code {found['code']}: I to Q {found['iq_deg']:+.3f}, IB to QB {found['ibqb_deg']:+.3f} degrees, "
            f"moved {found['drift_deg']:.3f}; swap 0 decisions {found['decisions0']} at "
            f"{[round(level * 1e3, 3) for level in found['levels0']]} mV, swap 1 decisions {found['decisions1']} at "
            f"{[round(level * 1e3, 3) for level in found['levels1']]} mV")
        figures[f"iq_deg_code{found['code']}"] = found["iq_deg"]
        figures[f"ibqb_deg_code{found['code']}"] = found["ibqb_deg"]
    figures["record_drift_deg"] = measure_clock.worse_magnitude([found["drift_deg"] for found in records])
    figures["recorded_codes"] = len(records)

    # the search of pll_ctrl on the recorded decisions
    codes = [found["code"] for found in records]
    tables = []
    for swap in (0, 1):
        decided, trip, sense = measure_detector.decisions_over_codes(
            codes, [found[f"levels{swap}"] for found in records], [found[f"decisions{swap}"] for found in records])
        log(f"swap {swap}: trip {trip * 1e3:+.3f} mV, sense {sense:+d}, decisions by code "
            f"{''.join(str(value) for value in decided)}")
        tables.append(decided)
    cycles = trim_search.decision_cycles(folder)
    low, high, mean, _ = trim_search.run(tables[0], tables[1], cycles, folder)
    limit = trim_search.at_limit(low, high)
    log(f"search: swap 0 ends at {low}, swap 1 at {high}, mean {mean}" + (", at a code limit" if limit else ""))

    # the chosen code after its corrector settles, swap low as the sequencer leaves it
    final = simulate(corner, band, vctrl, kitcells, mean, interpolated(mean, {run["code"]: run["end"] for run in runs}),
                     SETTLE_FINAL, folder, "final", swap=False)
    chosen = record(corner, final, decisions=False)
    figures.update({
        "error_deg": measure_clock.worse_magnitude([chosen["iq_deg"], chosen["ibqb_deg"]]),
        "iq_error_deg": chosen["iq_deg"],
        "ibqb_error_deg": chosen["ibqb_deg"],
        "final_drift_deg": chosen["drift_deg"],
        "settled": int(max(chosen["drift_deg"], figures["record_drift_deg"]) <= RUN_SETTLED_DEG),
        "qtrim_swap0": low,
        "qtrim_swap1": high,
        "qtrim_mean": mean,
        "at_code_limit": limit,
        "freq_ghz": chosen["freq_ghz"],
        "band": band,
        "vctrl_v": vctrl,
        "same_draws_runs": same_draws([run["draws"] for run in probes + runs + [final]]),
        "quadrature_cpu_min": children_cpu() / 60,
    })
    print_figures(figures)
    log(LEFT_TO_OTHERS)
    log(f"quadrature bench: {(time.monotonic() - began) / 60:.1f} minutes of wall time")


def start_main():
    """Settled corrector voltages of the nominal corner at each recorded code, as a table for START_TABLE."""
    corner = ngspice.corner()
    folder = corner["dir"] / "quadrature_start"
    band, vctrl, kitcells, state, _ = prepare(corner, folder, probe=False)
    runs = recorded_runs(corner, band, vctrl, kitcells, state, folder, {}, START_SETTLE, START_SETTLE, every=True)
    lines = [f"[{corner['name']}]"]
    for run in runs:
        found = run["record"]
        log(f"code {run['code']}: I to Q {found['iq_deg']:+.3f} degrees, moved {found['drift_deg']:.3f}")
        print(f"start_drift_deg_code{run['code']} = {found['drift_deg']:.6g}", flush=True)
        values = ", ".join(f'"{node}" = {run["end"][node]:.6f}' for node in CORRECTOR_NODES)
        lines.append(f"{run['code']} = {{ {values} }}")
    (folder / "start_table.toml").write_text("\n".join(lines) + "\n")
    log("\n".join(lines))
    print(f"start_cpu_min = {children_cpu() / 60:.6g}", flush=True)


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["detector"]:
            detector_main()
        elif sys.argv[1:] == ["offset"]:
            offset_main()
        elif sys.argv[1:2] == ["offset_summary"] and len(sys.argv) == 4:
            offset_summary(sys.argv[2], int(sys.argv[3]))
        elif sys.argv[1:] == ["start"]:
            start_main()
        else:
            main()
    except (ngspice.SimulationError, MeasurementError, ValueError) as error:
        log(f"quadrature: {error}")
        sys.exit(1)
