import argparse
import pathlib
import re
import sys

import numpy as np

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from solidquad import ngspice  # noqa: E402
from solidquad.measure_filter import fit_filter  # noqa: E402
from solidquad.measure_pump import cycle_charge, mismatch_pct, pulse_widths, window_mean, worst  # noqa: E402

BENCHES = pathlib.Path(__file__).resolve().parent
BENCH_CELLS = ["sg13g2_inv_1", "sg13g2_tiehi", "sg13g2_tielo"]
OTHER_IREFS = ["iref_ring", "iref_main0", "iref_main1", "iref_main2", "iref_mode0", "iref_mode1",
               "iref_mode2", "iref_bufi", "iref_bufq", "iref_detect"]
VMID = 1.4
PERIOD = 6.4e-9
BENCH_BIAS = False


def log(message):
    print(message, file=sys.stderr)


def bias_is_stub(netlist_text):
    match = re.search(r"^\.subckt\s+bias\s.*?^\.ends", netlist_text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    if not match:
        return True
    body = [line for line in match.group(0).splitlines()[1:-1] if line.strip() and not line.startswith(("*", "+"))]
    return len(body) < 5 or any(line.lower().startswith("rstub") for line in body)


def bias_lines(netlist_text):
    """The pump's bias: the bias block once it is designed, otherwise a 50 uA bench source."""
    if BENCH_BIAS or bias_is_stub(netlist_text):
        return "ibias_bench vcc ibias 50u\nvmid_bench vmid 0 " + str(VMID) + "\n", "bench 50 uA source"
    ports = ["iref_ring", "ibias"] + OTHER_IREFS[1:] + ["vmid", "vswing", "vcc", "0"]
    lines = ["XBIAS " + " ".join(ports) + " bias"]
    # other branches end in 1 V sinks, the middle of every receiving pin's range
    lines += [f"vsink_{name} {name} 0 1.0" for name in OTHER_IREFS]
    lines += ["XVMIDLOAD vmid 0 cparasitic c=0.1p", "XVSWINGLOAD vswing 0 cparasitic c=0.1p"]
    return "\n".join(lines) + "\n", "bias block iref_pump"


def deck(template, corner, **values):
    netlist_text = corner["netlist"].read_text()
    bias, _ = bias_lines(netlist_text)
    values.update(header=corner["header"], netlist=corner["netlist"], bias=bias,
                  kit=ngspice.kit_cells(BENCH_CELLS, netlist_text))
    return ngspice.render(BENCHES / template, values)


def pump_current(corner, vctrl, folder):
    """Up and down current into vctrl held at the given voltage, in uA."""
    folder = pathlib.Path(folder)
    ngspice.run(deck("pump_current.sp", corner, vctrl=f"{vctrl:.4f}"), folder, "pump_current")
    wave = ngspice.read_wrdata(folder / "pump_current.txt")
    time, current = wave["time"], wave["ihold"]

    idle = 0.5 * (window_mean(time, current, 15e-9, 30e-9) + window_mean(time, current, 105e-9, 120e-9))
    up = window_mean(time, current, 45e-9, 60e-9) - idle
    down = idle - window_mean(time, current, 75e-9, 90e-9)
    up_ua, down_ua = 1e6 * up, 1e6 * down
    return {"up_ua": up_ua, "down_ua": down_ua, "mismatch_pct": mismatch_pct(up_ua, down_ua)}


def filter_values(corner, folder):
    """R, C1 and C2 of loop_filter fitted from its impedance at vctrl, preset low."""
    folder = pathlib.Path(folder)
    ngspice.run(deck("pump_filter.sp", corner), folder, "pump_filter")
    wave = ngspice.read_wrdata(folder / "pump_filter.txt")
    fitted = fit_filter(wave["frequency"], wave["zr"] + 1j * wave["zi"])
    return {"r_ohm": fitted["r_ohm"], "c1_f": fitted["c1_f"], "c2_f": fitted["c2_f"]}


def pump_lock(corner, offset_ps, folder, vctrl=VMID, cycles=4):
    """PFD and pump at a fixed feedback offset: charge a cycle, pulse widths and supply current."""
    folder = pathlib.Path(folder)
    stop = 1.0 + (cycles + 2) * PERIOD * 1e9
    text = deck("pump_lock.sp", corner, vctrl=f"{vctrl:.4f}", fb_delay=f"{1e-9 + offset_ps * 1e-12:.6e}",
                stop=f"{stop:.3f}")
    ngspice.run(text, folder, "pump_lock")
    wave = ngspice.read_wrdata(folder / "pump_lock.txt")
    time = wave["time"]

    # the first two cycles settle the level shifters and the follower
    start = 1e-9 + 2 * PERIOD - 0.5e-9
    up = pulse_widths(time, wave["v(up)"], 0.5 * corner["vdd"])
    down = pulse_widths(time, wave["v(dn)"], 0.5 * corner["vdd"])
    return {
        "charge_fc": 1e15 * cycle_charge(time, wave["ihold"], start, PERIOD, cycles),
        "up_ps": 1e12 * float(np.mean(up[2:])),
        "down_ps": 1e12 * float(np.mean(down[2:])),
        "supply_ma": 1e3 * window_mean(time, wave["ipump"], start, start + cycles * PERIOD),
        "pfd_ma": 1e3 * window_mean(time, wave["ipfd"], start, start + cycles * PERIOD),
    }


def phase_gain(corner, folder, offsets=(-40.0, -20.0, 20.0, 40.0)):
    """Charge a cycle against feedback offset: in-phase charge and the effective pump current of each offset."""
    folder = pathlib.Path(folder)
    centre = pump_lock(corner, 0.0, folder / "offset_0")["charge_fc"]
    gains = {}
    for offset in offsets:
        charge = pump_lock(corner, offset, folder / f"offset_{offset:+.0f}")["charge_fc"]
        gains[offset] = (charge - centre) / offset * 1e3
    return {"charge_fc": centre, "gain_ua": gains}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--deadzone", action="store_true", help="also sweep the feedback offset by +-20 and 40 ps")
    parser.add_argument("--bench-bias", action="store_true", help="feed the pump from a 50 uA bench source")
    arguments = parser.parse_args()
    global BENCH_BIAS
    BENCH_BIAS = arguments.bench_bias

    corner = ngspice.corner()
    folder = corner["dir"] / "pump"
    log(f"pump bias: {bias_lines(corner['netlist'].read_text())[1]}")

    currents = {}
    for vctrl in (1.0, VMID, 1.8):
        currents[vctrl] = pump_current(corner, vctrl, folder / f"current_{vctrl:.1f}")
        log(f"vctrl {vctrl:.1f} V: up {currents[vctrl]['up_ua']:.2f} uA, down {currents[vctrl]['down_ua']:.2f} uA, "
            f"mismatch {currents[vctrl]['mismatch_pct']:+.2f}%")
    filter_fit = filter_values(corner, folder / "filter")
    lock = pump_lock(corner, 0.0, folder / "lock_0")
    log(f"in phase: up {lock['up_ps']:.0f} ps, down {lock['down_ps']:.0f} ps, charge {lock['charge_fc']:+.3f} fC a cycle, "
        f"pfd supply {1e3 * lock['pfd_ma']:.1f} uA")

    if arguments.deadzone:
        sweep = phase_gain(corner, folder / "offset")
        for offset, gain in sweep["gain_ua"].items():
            log(f"fb offset {offset:+.0f} ps: {gain:.1f} uA effective")

    figures = {
        "icp_up_ua": currents[VMID]["up_ua"],
        "icp_down_ua": currents[VMID]["down_ua"],
        "mismatch_pct": worst([entry["mismatch_pct"] for entry in currents.values()]),
        "r_kohm": filter_fit["r_ohm"] / 1e3,
        "c1_pf": filter_fit["c1_f"] * 1e12,
        "c2_pf": filter_fit["c2_f"] * 1e12,
        "pfd_reset_ps": 0.5 * (lock["up_ps"] + lock["down_ps"]),
        "pump_ma": lock["supply_ma"],
    }
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ngspice.SimulationError(f"{name} is not a number")
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (ngspice.SimulationError, ValueError, KeyError) as error:
        log(f"pump: {error}")
        sys.exit(1)
