#!/usr/bin/env python3
import os
import pathlib
import re
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
TB = ROOT / "tb"
SOURCES = ["rtl/pll_ctrl_sync.sv", "rtl/pll_ctrl_count.sv", "rtl/pll_ctrl.sv"]


def log(*parts):
    print(*parts, file=sys.stderr, flush=True)


def declared_cases(text):
    """Names of the cocotb tests of the bench, in the order written."""
    return re.findall(r"^@cocotb\.test\([^)]*\)\s*\nasync def (\w+)\(", text, re.MULTILINE)


def failed_cases(results_xml, expected):
    """Failed cases from cocotb's JUnit results; a case missing from them counts as failed."""
    root = ElementTree.parse(results_xml).getroot()
    outcome = {}
    for case in root.iter("testcase"):
        name = case.get("name")
        if name in outcome:
            raise ValueError(f"case {name} reported twice")
        outcome[name] = not any(child.tag in ("failure", "error") for child in case)
    unknown = sorted(set(outcome) - set(expected))
    if unknown:
        raise ValueError(f"results name cases the bench does not declare: {', '.join(unknown)}")
    return [name for name in expected if not outcome.get(name, False)]


def main():
    from cocotb_tools.runner import get_runner

    expected = declared_cases((TB / "test_pll_ctrl.py").read_text())
    if not expected:
        raise ValueError("the bench declares no case")
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "bench")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.xml"
    if results.exists():
        results.unlink()

    runner = get_runner("icarus")
    runner.build(sources=[ROOT / name for name in SOURCES], hdl_toplevel="pll_ctrl", build_dir=folder / "sim_build",
                 build_args=["-g2012"], timescale=("1ns", "1ps"), always=True)
    testcase = os.environ.get("LOGIC_CASES")
    runner.test(test_module="test_pll_ctrl", hdl_toplevel="pll_ctrl", test_dir=TB, build_dir=folder / "sim_build",
                results_xml=str(results), seed=1, testcase=testcase.split(",") if testcase else None,
                extra_env={"PYTHONPATH": os.pathsep.join([str(TB), str(ROOT), os.environ.get("PYTHONPATH", "")])},
                log_file=folder / "cocotb.log")
    if not results.exists():
        raise RuntimeError("the simulation wrote no results")

    if testcase:
        expected = [name for name in expected if name in testcase.split(",")]
    failed = failed_cases(results, expected)
    print(f"failures = {len(failed)}", flush=True)
    for name in failed:
        print(f"failed case: {name}", flush=True)
    log(f"logic: {len(expected)} cases, {len(expected) - len(failed)} passed")


if __name__ == "__main__":
    try:
        main()
    except Exception as error:  # noqa: BLE001 - any error means the bench did not run
        log(f"logic: {type(error).__name__}: {error}")
        sys.exit(1)
