#!/usr/bin/env python3
import os
import pathlib
import re
import subprocess
import sys

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = ["tb/reset_tb.sv", "rtl/pll_ctrl_sync.sv", "rtl/pll_ctrl_count.sv", "rtl/pll_ctrl.sv"]
HELD_SETTINGS = 64


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "reset"))
    folder.mkdir(parents=True, exist_ok=True)
    image = folder / "reset.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "reset_tb", "-o", str(image),
                    *[str(ROOT / name) for name in SOURCES]], check=True)

    total = 0
    for held in range(HELD_SETTINGS):
        run = subprocess.run(["vvp", "-n", str(image), f"+held={held}"], capture_output=True, text=True,
                             timeout=120)
        found = re.findall(r"^unknown_outputs = (\d+)$", run.stdout, re.MULTILINE)
        if run.returncode != 0 or len(found) != 1:
            log(run.stdout, run.stderr)
            raise RuntimeError(f"reset run with held inputs {held} did not finish")
        count = int(found[0])
        if count:
            log(f"held inputs {held:06b}: {count} output bits unknown")
        total += count

    log(f"reset: {HELD_SETTINGS * 27} input settings, 30 output bits each, sampled in and after reset")
    print(f"unknown_outputs = {total}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (subprocess.CalledProcessError, subprocess.TimeoutExpired, RuntimeError, OSError) as error:
        log(f"reset: {error}")
        sys.exit(1)
