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


def startup(corner, folder):
    sensed = " ".join(f"i(vsense_{name})" for name in OUTPUTS)
    supply = f"Vcc vcc 0 pwl(0 0 {RAMP:g} {{vcc}})"
    # uic starts every node and filter capacitor at zero, so the core must leave its zero-current state
    analysis = f""".tran 20n {SETTLE:g} uic
.options method=trap maxstep=100n
.control
run
wrdata startup.dat {sensed} v(vmid) v(vswing) v(vcc)
.endc"""
    ngspice.run(deck(corner, supply, analysis), folder, "startup")
    return ngspice.read_wrdata(pathlib.Path(folder) / "startup.dat")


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
    ngspice.run(deck(corner, "Vcc vcc 0 {vcc}", analysis, forced="main0"), folder, "compliance")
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


if __name__ == "__main__":
    sys.exit(main())
