#!/usr/bin/env python3
import pathlib
import re
import resource
import sys

import numpy as np

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from solidquad import deck_parts, ngspice  # noqa: E402

OUTPUTS = {pin.removeprefix("iref_"): microamps for pin, microamps in deck_parts.BIAS_CURRENTS_UA.items()}
PORTS = " ".join(f"iref_{name}" for name in OUTPUTS) + " vmid vswing vcc 0"
RAMP = 1e-6
SETTLE = 200e-6
SLOW_RAMPS = (100e-6, 1e-3)
SLOW_STEP = 200e-9
BIAS_SETTLE_NS = 110000
CLOSE = 10e-9
FILTER_SIDE = 137
PRESET_BAND = 5e-3
NOISE_FREQUENCIES = (10e3, 1e6)
CURRENT_TOLERANCE = 0.01
VOLTAGE_TOLERANCE = 5e-3


class MeasurementError(ValueError):
    pass


def log(*text):
    print(*text, file=sys.stderr, flush=True)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


# measurement

def corner_frequency(frequency, gain):
    """Frequency where |gain| first falls 3 dB below its value at the lowest frequency."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.abs(np.asarray(gain, dtype=float))
    if frequency.ndim != 1 or frequency.shape != gain.shape or frequency.size < 3:
        raise MeasurementError("frequency and gain must be equal vectors of three or more points")
    if not np.all(np.isfinite(gain)) or not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise MeasurementError("gain must be finite on a rising, positive frequency axis")
    if gain[0] <= 0:
        raise MeasurementError("no gain at the lowest frequency")
    level = gain[0] / np.sqrt(2)
    below = np.nonzero(gain < level)[0]
    if below.size == 0:
        raise MeasurementError("gain never falls 3 dB in the swept range")
    k = below[0]
    # interpolate in log-log between the points on either side
    x0, x1 = np.log(frequency[k - 1]), np.log(frequency[k])
    y0, y1 = np.log(gain[k - 1]), np.log(gain[k])
    return float(np.exp(x0 + (np.log(level) - y0) * (x1 - x0) / (y1 - y0)))


def settling_time(time, wave, final, band):
    """Time after which the wave stays within band of final, interpolated at the last exit."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 3:
        raise MeasurementError("time and wave must be equal vectors of three or more points")
    if not np.all(np.isfinite(wave)) or not np.all(np.diff(time) > 0) or band <= 0:
        raise MeasurementError("wave must be finite on a rising time axis, with a positive band")
    error = np.abs(wave - final)
    if error[-1] > band:
        raise MeasurementError("the wave has not settled by the end of the run")
    outside = np.nonzero(error > band)[0]
    if outside.size == 0:
        return float(time[0])
    k = outside[-1]
    return float(time[k] + (error[k] - band) / (error[k] - error[k + 1]) * (time[k + 1] - time[k]))


def value_at(time, wave, instant):
    """The wave at instant, interpolated between the points on either side."""
    time = np.asarray(time, dtype=float)
    wave = np.asarray(wave, dtype=float)
    if time.ndim != 1 or time.shape != wave.shape or time.size < 2:
        raise MeasurementError("time and wave must be equal vectors of two or more points")
    if not np.all(np.isfinite(time)) or not np.all(np.isfinite(wave)) or not np.all(np.diff(time) > 0):
        raise MeasurementError("wave must be finite on a rising time axis")
    if not time[0] <= instant <= time[-1]:
        raise MeasurementError(f"no wave at {instant * 1e6:.3f} us, the run spans {time[0] * 1e6:.3f} to {time[-1] * 1e6:.3f} us")
    return float(np.interp(instant, time, wave))


def judge_at(wave, settled, instant):
    """Every output current and vmid and vswing at instant against their operating point.

    Returns the verdict, each current in percent of its operating point, each voltage's error in volts,
    and the worst of each kind by distance from its operating point.
    """
    if "time" not in wave:
        raise MeasurementError("the run has no time axis")
    currents = {}
    for name in OUTPUTS:
        key = f"i(vsense_{name})"
        if key not in wave or key not in settled:
            raise MeasurementError(f"no iref_{name} in the run or at the operating point")
        if not settled[key] > 0:
            raise MeasurementError(f"iref_{name} has no current at the operating point")
        currents[name] = value_at(wave["time"], wave[key], instant) / settled[key]
    errors = {}
    for name in ("vmid", "vswing"):
        key = f"v({name})"
        if key not in wave or key not in settled:
            raise MeasurementError(f"no {name} in the run or at the operating point")
        errors[name] = value_at(wave["time"], wave[key], instant) - settled[key]
    worst_current = max(currents, key=lambda name: abs(currents[name] - 1))
    worst_voltage = max(errors, key=lambda name: abs(errors[name]))
    return {
        "ok": abs(currents[worst_current] - 1) <= CURRENT_TOLERANCE and abs(errors[worst_voltage]) <= VOLTAGE_TOLERANCE,
        "currents_pct": {name: ratio * 100 for name, ratio in currents.items()},
        "errors_v": errors,
        "worst_current": worst_current,
        "worst_voltage": worst_voltage,
    }


def ramp_figures(verdicts):
    """1 when every verdict holds, else 0, the lowest current in percent and the largest voltage error in mV."""
    if not verdicts:
        raise MeasurementError("no ramp was judged")
    good = 1 if all(verdict["ok"] for verdict in verdicts) else 0
    lowest = min(min(verdict["currents_pct"].values()) for verdict in verdicts)
    largest = max(abs(error) for verdict in verdicts for error in verdict["errors_v"].values())
    return good, lowest, largest * 1e3


def device_lines(netlist_text, cell):
    """Instance lines of one subcircuit, with continuation lines joined."""
    match = re.search(rf"^\.subckt\s+{cell}\s.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        raise MeasurementError(f"no subcircuit {cell}")
    text = re.sub(r"\n\+", " ", match.group(0))
    lines = []
    for line in text.splitlines()[1:]:
        line = line.split(";")[0].strip()
        if line and line[0] in "xX":
            lines.append(line.split())
    return lines


def largest_pair_voltage(lines, voltages, model_prefix, instance, ports=4):
    """Largest voltage between any two terminals of the devices whose model starts with model_prefix."""
    worst = 0.0
    for words in lines:
        nodes = words[1:1 + ports]
        model = words[1 + ports] if len(words) > 1 + ports else ""
        if not model.lower().startswith(model_prefix):
            continue
        values = [node_voltage(node, voltages, instance) for node in nodes]
        worst = max(worst, max(values) - min(values))
    return worst


def largest_vce(lines, voltages, instance):
    worst = None
    for words in lines:
        if len(words) > 5 and words[5].lower() == "npn13g2":
            c, b, e = (node_voltage(node, voltages, instance) for node in words[1:4])
            worst = c - e if worst is None else max(worst, c - e)
    if worst is None:
        raise MeasurementError("no npn13G2 in the cell")
    return worst


def node_voltage(node, voltages, instance):
    node = node.lower()
    if node in ("0", "gnd"):
        return 0.0
    for name in (f"{instance}.{node}", node):
        if name in voltages:
            return voltages[name]
    raise MeasurementError(f"no operating point for node {node}")


# decks

def loads(forced=None):
    lines = []
    for name in OUTPUTS:
        if name == forced:
            lines.append(f"Vsense_{name} iref_{name} 0 dc 1.0")
            continue
        lines += [
            f"Vsense_{name} iref_{name} pin_{name} 0",
            f"XQload_{name} pin_{name} pin_{name} emitter_{name} 0 npn13G2 Nx=1",
            f"Rload_{name} emitter_{name} 0 {deck_parts.receiver_ohms(f'iref_{name}')}",
        ]
    return "\n".join(lines)


def deck(corner, supply, analysis, forced=None):
    return f"""* solidquad bias
.include {corner['header']}
.include {corner['netlist']}
{supply}
Xdut {PORTS} bias
Xmid_load vmid 0 cparasitic c=1p
{loads(forced)}
{analysis}
.end
"""


def values(text):
    """Every 'name = number' line of an ngspice log, names in lower case, brackets and # kept."""
    found = {}
    for match in re.finditer(r"^\s*([^\s=]+)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)\s*$", text, re.MULTILINE):
        found[match.group(1).lower()] = float(match.group(2))
    return found


def operating_point(corner, folder):
    sensed = " ".join(f"i(vsense_{name})" for name in OUTPUTS)
    analysis = f""".control
op
print {sensed} i(vcc) v(vmid) v(vswing) v(vcc)
print all
.endc"""
    text = ngspice.run(deck(corner, "Vcc vcc 0 {vcc}", analysis), folder, "op")
    return values(text)


def filter_response(corner, folder, node, probe_numerator, probe_denominator, name):
    # a small current into an inner node of the bias, read as a ratio so that only the filter remains
    analysis = f"""Iinject 0 xdut.{node} dc 0 ac 10n
.control
ac dec 40 10 10meg
let gain = mag(({probe_numerator})/({probe_denominator}))
wrdata {name}.dat gain
.endc"""
    ngspice.run(deck(corner, "Vcc vcc 0 {vcc}", analysis), folder, name)
    data = ngspice.read_wrdata(pathlib.Path(folder) / f"{name}.dat")
    return corner_frequency(data["frequency"], data["gain"])


def supply_ramp(corner, folder, name, ramp, transient):
    """Every output current, vmid and vswing after a linear vcc ramp from 0 V over ramp, run by transient."""
    sensed = " ".join(f"i(vsense_{pin})" for pin in OUTPUTS)
    supply = f"Vcc vcc 0 pwl(0 0 {ramp:g} {{vcc}})"
    analysis = f"""{transient}
.control
run
wrdata {name}.dat {sensed} v(vmid) v(vswing) v(vcc)
.endc"""
    ngspice.run(deck(corner, supply, analysis), folder, name)
    return ngspice.read_wrdata(pathlib.Path(folder) / f"{name}.dat")


def startup(corner, folder):
    # uic starts every node and filter capacitor at zero, so the core must leave its zero-current state
    return supply_ramp(corner, folder, "startup", RAMP, f".tran 20n {SETTLE:g} uic\n.options method=trap maxstep=100n")


def slow_start(corner, folder, ramp):
    """Start-up wave of a linear vcc ramp from 0 V, run to a little past BIAS_SETTLE_NS after the ramp ends."""
    stop = ramp + BIAS_SETTLE_NS * 1e-9 + 5 * SLOW_STEP
    # ngspice bounds its step by the print step unless tmax is given, so both are set here
    return supply_ramp(corner, folder, "ramp", ramp, f".tran {SLOW_STEP:g} {stop:g} 0 {SLOW_STEP:g} uic\n.options method=trap")


def started(wave, settled):
    """1 when every output current and both voltages end within tolerance of their operating point."""
    good = True
    for name in OUTPUTS:
        end = wave[f"i(vsense_{name})"][-1]
        target = settled[f"i(vsense_{name})"]
        if target <= 0 or abs(end / target - 1) > CURRENT_TOLERANCE:
            log(f"start-up: iref_{name} ends at {end * 1e6:.2f} uA against {target * 1e6:.2f} uA")
            good = False
    for name in ("vmid", "vswing"):
        end = wave[f"v({name})"][-1]
        if abs(end - settled[f"v({name})"]) > VOLTAGE_TOLERANCE:
            log(f"start-up: {name} ends at {end:.4f} V against {settled[f'v({name})']:.4f} V")
            good = False
    return 1 if good else 0


def preset(corner, folder, start, final):
    """Time for the loop's filter capacitor, charged to start, to reach vmid after a thick-oxide transmission gate closes."""
    analysis = f"""Vclose close_source 0 pulse(0 {{vcc}} {CLOSE:g} 50p 50p 10u 20u)
Vopen open_source 0 pulse({{vcc}} 0 {CLOSE:g} 50p 50p 10u 20u)
Rclose close_source close 50
Ropen open_source open 50
XMswitch_n vmid close filter 0 sg13_hv_nmos w=20u l=0.45u ng=2 as=3.4p ad=6.8p ps=21.4u pd=41.4u
XMswitch_p vmid open filter vcc sg13_hv_pmos w=40u l=0.45u ng=2 as=6.8p ad=13.6p ps=41.4u pd=81.4u
Xfilter filter 0 cap_cmim w={FILTER_SIDE}u l={FILTER_SIDE}u
.ic v(filter)={start}
.tran 1n 2u
.options method=trap maxstep=2n
.control
run
wrdata preset.dat v(filter)
.endc"""
    ngspice.run(deck(corner, "Vcc vcc 0 {vcc}", analysis), folder, "preset")
    wave = ngspice.read_wrdata(pathlib.Path(folder) / "preset.dat")
    if abs(wave["v(filter)"][0] - start) > PRESET_BAND:
        raise MeasurementError(f"filter capacitor starts at {wave['v(filter)'][0]:.3f} V, not {start} V")
    return settling_time(wave["time"], wave["v(filter)"], final, PRESET_BAND) - CLOSE


def compliance(corner, folder):
    """Largest change of the iref_main0 current over pin voltages 0.7 to 1.3 V, in percent of its value at 1.0 V."""
    analysis = """.control
dc vsense_main0 0.7 1.3 0.3
wrdata compliance.dat i(vsense_main0)
.endc"""
    # the sweep's first point can pass through gmin stepping, whose singular-matrix notes are not fatal here
    ngspice.run(deck(corner, "Vcc vcc 0 {vcc}", analysis, forced="main0"), folder, "compliance",
                fatal=ngspice.FATAL_AFTER_GMIN_STEPPING)
    data = ngspice.read_wrdata(pathlib.Path(folder) / "compliance.dat")
    current = data["i(vsense_main0)"]
    if current.size != 3 or not np.all(current > 0):
        raise MeasurementError(f"compliance sweep gave {current}")
    return float((current.max() - current.min()) / current[1] * 100)


def ring_noise(corner, folder):
    """Noise current density of iref_ring into its load at each of NOISE_FREQUENCIES, in pA/sqrt(Hz)."""
    analysis = f"""Hnoise noise 0 vsense_ring 1
.control
noise v(noise) vcc dec 20 1k 100meg
setplot noise1
wrdata noise.dat onoise_spectrum
.endc"""
    ngspice.run(deck(corner, "Vcc vcc 0 dc {vcc} ac 1", analysis), folder, "noise")
    data = ngspice.read_wrdata(pathlib.Path(folder) / "noise.dat")
    frequency, density = data["frequency"], data["onoise_spectrum"]
    if not (frequency[0] <= min(NOISE_FREQUENCIES) and max(NOISE_FREQUENCIES) <= frequency[-1]):
        raise MeasurementError("noise spectrum does not cover the frequencies asked for")
    if not np.all(np.isfinite(density)) or not np.all(density > 0):
        raise MeasurementError("noise spectrum garbled")
    return [float(np.interp(np.log(f), np.log(frequency), density)) * 1e12 for f in NOISE_FREQUENCIES]


def measure_bias(corner, folder):
    folder = pathlib.Path(folder)
    results = {}
    point = operating_point(corner, folder / "op")

    total = 0.0
    for name in OUTPUTS:
        current = point[f"i(vsense_{name})"]
        total += current
        results[f"iref_{name}_ua"] = current * 1e6
    results["vmid_v"] = point["v(vmid)"]
    results["swing_v"] = point["v(vcc)"] - point["v(vswing)"]
    results["bias_ma"] = (-point["i(vcc)"] - total) * 1e3

    # the ptat mirror into the swing resistor is the unfiltered twin of the ring's reference
    results["ring_filter_khz"] = filter_response(
        corner, folder / "ac", "ptat_p", "i(vsense_ring)", "v(xdut.swing_raw)-v(vcc)", "ring_filter") / 1e3
    results["swing_filter_khz"] = filter_response(
        corner, folder / "ac", "swing_raw", "v(vswing)-v(vcc)", "v(xdut.swing_raw)-v(vcc)", "swing_filter") / 1e3

    wave = startup(corner, folder / "startup")
    results["startup_ok"] = started(wave, point)
    for name, label in (("main0", "startup_us"), ("ring", "ring_settle_us")):
        target = point[f"i(vsense_{name})"]
        results[label] = settling_time(wave["time"], wave[f"i(vsense_{name})"], target, CURRENT_TOLERANCE * target) * 1e6

    # reset can be released as the supply ramp ends, and pll_ctrl then waits BIAS_SETTLE_NS for the bias
    verdicts = []
    for ramp in SLOW_RAMPS:
        wave = slow_start(corner, folder / f"ramp_{ramp * 1e6:g}us", ramp)
        verdict = judge_at(wave, point, ramp + BIAS_SETTLE_NS * 1e-9)
        worst, pin = verdict["worst_voltage"], verdict["worst_current"]
        log(f"{ramp * 1e6:g} us ramp: worst current iref_{pin} at {verdict['currents_pct'][pin]:.4g} %, "
            f"worst voltage {worst} {verdict['errors_v'][worst] * 1e3:+.1f} mV, {BIAS_SETTLE_NS / 1e3:g} us after the ramp")
        verdicts.append(verdict)
    results["ramp_start_ok"], results["ramp_current_min_pct"], results["ramp_voltage_error_mv"] = ramp_figures(verdicts)

    vmid = point["v(vmid)"]
    results["preset_ns"] = max(preset(corner, folder / f"preset_{start}", start, vmid) for start in (1.0, 1.8)) * 1e9
    results["compliance_pct"] = compliance(corner, folder / "compliance")
    results["ring_noise_10k_pa"], results["ring_noise_1m_pa"] = ring_noise(corner, folder / "noise")

    lines = device_lines(corner["netlist"].read_text(), "bias")
    results["lv_max_v"] = largest_pair_voltage(lines, point, "sg13_lv_", "xdut")
    results["vce_max_v"] = largest_vce(lines, point, "xdut")
    return results


def main():
    corner = ngspice.corner()
    log(f"bias at {corner['name']}, vcc {corner['vcc']} V, {corner['temp']} C")
    try:
        results = measure_bias(corner, corner["dir"] / "bias")
    except (ngspice.SimulationError, MeasurementError, KeyError) as error:
        log(f"bias: {error}")
        return 1
    for name, value in results.items():
        figure(name, value)
    log(f"cpu {children_cpu():.1f} s")
    return 0


# tests (pytest benches/bias.py)

def test_corner_frequency_of_one_pole():
    import pytest
    frequency = np.logspace(1, 7, 241)
    gain = 3.0 / np.sqrt(1 + (frequency / 20e3) ** 2)
    assert corner_frequency(frequency, gain) == pytest.approx(20e3, rel=0.01)
    assert corner_frequency(frequency, 0.5 * gain) == pytest.approx(20e3, rel=0.01)


def test_corner_frequency_rejects_flat_and_garbled():
    import pytest
    frequency = np.logspace(1, 7, 241)
    with pytest.raises(MeasurementError):
        corner_frequency(frequency, np.ones_like(frequency))
    with pytest.raises(MeasurementError):
        corner_frequency(frequency[::-1], 1 / (1 + frequency[::-1] / 1e3))
    with pytest.raises(MeasurementError):
        corner_frequency(frequency, np.full_like(frequency, np.nan))
    with pytest.raises(MeasurementError):
        corner_frequency(frequency[:10], np.ones(9))


def test_settling_time_of_exponentials_both_ways():
    import pytest
    time = np.linspace(0, 2e-6, 4001)
    tau = 50e-9
    rising = 1.4 - 0.4 * np.exp(-time / tau)
    falling = 1.4 + 0.4 * np.exp(-time / (2 * tau))
    assert settling_time(time, rising, 1.4, 5e-3) == pytest.approx(tau * np.log(80), rel=0.01)
    assert settling_time(time, falling, 1.4, 5e-3) == pytest.approx(2 * tau * np.log(80), rel=0.01)


def test_settling_time_fails_unsettled_or_garbled():
    import pytest
    time = np.linspace(0, 1e-6, 101)
    with pytest.raises(MeasurementError):
        settling_time(time, 1.4 - 0.4 * np.exp(-time / 1e-6), 1.4, 5e-3)
    with pytest.raises(MeasurementError):
        settling_time(time, np.full_like(time, np.nan), 1.4, 5e-3)
    with pytest.raises(MeasurementError):
        settling_time(time[:50], np.ones(49), 1.4, 5e-3)


CELL = """.subckt bias a b vcc gnd
XM1 a b vcc vcc sg13_lv_pmos w=1u l=1u ; note
XM2 b a
+ gnd gnd sg13_lv_nmos w=1u l=1u
XM3 a b vcc gnd sg13_hv_nmos w=1u l=1u
XQ1 vcc b inner gnd npn13G2 Nx=1
XQ2 a b gnd gnd npn13G2 Nx=1
.ends bias
"""


def test_pair_voltage_picks_the_worst_device_in_either_order():
    import pytest
    lines = device_lines(CELL, "bias")
    first = {"x1.a": 1.0, "x1.b": 0.2, "x1.vcc": 2.5, "x1.inner": 1.5}
    second = {"x1.a": 0.2, "x1.b": 1.0, "x1.vcc": 2.5, "x1.inner": 1.5}
    # XM1 spans b to vcc (2.3 V) in the first and a to vcc (2.3 V) in the second, XM2 only 1.0 V
    assert largest_pair_voltage(lines, first, "sg13_lv_", "x1") == pytest.approx(2.3)
    assert largest_pair_voltage(lines, second, "sg13_lv_", "x1") == pytest.approx(2.3)
    lower = {"x1.a": 1.2, "x1.b": 0.3, "x1.vcc": 1.3, "x1.inner": 0.5}
    assert largest_pair_voltage(lines, lower, "sg13_lv_", "x1") == pytest.approx(1.2)


def test_vce_picks_the_worst_transistor_with_sign():
    import pytest
    lines = device_lines(CELL, "bias")
    # XQ1 has vce = vcc - inner, XQ2 has vce = a
    assert largest_vce(lines, {"x1.a": 0.4, "x1.b": 0.9, "x1.vcc": 2.5, "x1.inner": 1.5}, "x1") == pytest.approx(1.0)
    assert largest_vce(lines, {"x1.a": 1.4, "x1.b": 0.9, "x1.vcc": 2.5, "x1.inner": 2.0}, "x1") == pytest.approx(1.4)


def test_missing_node_or_cell_fails():
    import pytest
    lines = device_lines(CELL, "bias")
    with pytest.raises(MeasurementError):
        largest_pair_voltage(lines, {"x1.a": 1.0}, "sg13_lv_", "x1")
    with pytest.raises(MeasurementError):
        device_lines(CELL, "ring")
    with pytest.raises(MeasurementError):
        largest_vce(device_lines(CELL.replace("npn13G2", "pnpMPA"), "bias"), {}, "x1")


def settled_wave(time):
    point = {f"i(vsense_{name})": microamps * 1e-6 for name, microamps in OUTPUTS.items()}
    point["v(vmid)"], point["v(vswing)"] = 1.4, 2.21
    wave = {"time": time} | {key: np.full_like(time, value) for key, value in point.items()}
    return point, wave


def test_value_at_interpolates_between_points():
    import pytest
    time = np.array([0.0, 1e-6, 2e-6])
    assert value_at(time, np.array([0.0, 1.0, 3.0]), 1.75e-6) == pytest.approx(2.5)
    assert value_at(time, np.array([0.0, 1.0, 3.0]), 2e-6) == pytest.approx(3.0)


def test_judge_at_exponentials_either_side_of_the_instant():
    import pytest
    instant = 210e-6
    time = np.arange(0, 215e-6, 0.7e-6)
    point, _ = settled_wave(time)
    ring, vmid, vswing = point["i(vsense_ring)"], point["v(vmid)"], point["v(vswing)"]
    # each shape enters its tolerance 2 % of the instant before or after it
    for crossing, inside in ((0.98 * instant, True), (1.02 * instant, False)):
        current_tau = crossing / np.log(1 / CURRENT_TOLERANCE)
        voltage_tau = crossing / np.log(0.2 / VOLTAGE_TOLERANCE)
        shapes = {
            "i(vsense_ring)": ring * (1 - np.exp(-time / current_tau)),
            "i(vsense_bufq)": point["i(vsense_bufq)"] * (1 + np.exp(-time / current_tau)),
            "v(vmid)": vmid - 0.2 * np.exp(-time / voltage_tau),
            "v(vswing)": vswing + 0.2 * np.exp(-time / voltage_tau),
        }
        for key, shape in shapes.items():
            _, wave = settled_wave(time)
            wave[key] = shape
            assert judge_at(wave, point, instant)["ok"] == inside, key

        _, wave = settled_wave(time)
        wave.update(shapes)
        verdict = judge_at(wave, point, instant)
        current_left = 100 * np.exp(-instant / current_tau)
        voltage_left = 0.2 * np.exp(-instant / voltage_tau)
        assert verdict["currents_pct"]["ring"] == pytest.approx(100 - current_left, abs=1e-3)
        assert verdict["currents_pct"]["bufq"] == pytest.approx(100 + current_left, abs=1e-3)
        assert verdict["errors_v"]["vmid"] == pytest.approx(-voltage_left, abs=1e-6)
        assert verdict["errors_v"]["vswing"] == pytest.approx(voltage_left, abs=1e-6)


def test_judge_at_picks_the_worst_in_either_order():
    time = np.linspace(0, 10e-6, 11)
    point, wave = settled_wave(time)
    results = []
    for low, high, vmid_error, vswing_error in (("ring", "bufi", -3e-3, 4e-3), ("bufi", "ring", 4e-3, -3e-3)):
        skewed = dict(wave)
        skewed[f"i(vsense_{low})"] = 0.97 * wave[f"i(vsense_{low})"]
        skewed[f"i(vsense_{high})"] = 1.04 * wave[f"i(vsense_{high})"]
        skewed["v(vmid)"] = wave["v(vmid)"] + vmid_error
        skewed["v(vswing)"] = wave["v(vswing)"] + vswing_error
        results.append(judge_at(skewed, point, 5e-6))
    assert [result["worst_current"] for result in results] == ["bufi", "ring"]
    assert [result["worst_voltage"] for result in results] == ["vswing", "vmid"]
    assert not any(result["ok"] for result in results)

    skewed = dict(wave)
    skewed["v(vmid)"] = wave["v(vmid)"] - 6e-3
    skewed["v(vswing)"] = wave["v(vswing)"] + 2e-3
    assert judge_at(skewed, point, 5e-6)["worst_voltage"] == "vmid"


def test_ramp_figures_take_the_worst_ramp_in_either_order():
    import pytest
    good = {"ok": True, "currents_pct": {"ring": 99.5, "main0": 100.4}, "errors_v": {"vmid": 1e-3, "vswing": -2e-3}}
    bad = {"ok": False, "currents_pct": {"ring": 40.0, "main0": 100.0}, "errors_v": {"vmid": -30e-3, "vswing": 1e-3}}
    for verdicts in ([good, bad], [bad, good]):
        ok, lowest, largest = ramp_figures(verdicts)
        assert ok == 0
        assert lowest == pytest.approx(40.0)
        assert largest == pytest.approx(30.0)
    assert ramp_figures([good, good]) == (1, pytest.approx(99.5), pytest.approx(2.0))
    with pytest.raises(MeasurementError):
        ramp_figures([])


def test_judge_at_fails_missing_or_garbled():
    import pytest
    time = np.linspace(0, 10e-6, 11)
    point, wave = settled_wave(time)
    backwards = dict(wave, time=time[[0, 2, 1, *range(3, 11)]])
    garbled = dict(wave)
    garbled["v(vswing)"] = np.where(time > 4e-6, np.nan, wave["v(vswing)"])
    missing = {key: value for key, value in wave.items() if key != "i(vsense_detect)"}
    for bad in (backwards, garbled, missing):
        with pytest.raises(MeasurementError):
            judge_at(bad, point, 5e-6)
    with pytest.raises(MeasurementError):
        judge_at(wave, point, 10.001e-6)
    with pytest.raises(MeasurementError):
        judge_at(wave, {key: value for key, value in point.items() if key != "v(vmid)"}, 5e-6)
    with pytest.raises(MeasurementError):
        judge_at(wave, dict(point, **{"i(vsense_ring)": 0.0}), 5e-6)
    with pytest.raises(MeasurementError):
        judge_at({key: value for key, value in wave.items() if key != "time"}, point, 5e-6)


def test_bias_wait_matches_pll_ctrl():
    text = (pathlib.Path(__file__).resolve().parent.parent / "rtl/pll_ctrl.sv").read_text()
    match = re.search(r"parameter\s+int\s+BIAS_SETTLE_NS\s*=\s*(\d+)", text)
    assert match and int(match.group(1)) == BIAS_SETTLE_NS


if __name__ == "__main__":
    sys.exit(main())
