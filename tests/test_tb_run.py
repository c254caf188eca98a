import pathlib
import sys
import xml.etree.ElementTree as ElementTree

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "tb"))
import run  # noqa: E402

RESULTS = """<testsuites><testsuite name="all">
<testcase name="normal_start_tt" classname="test_pll_ctrl"/>
<testcase name="fb_stopped" classname="test_pll_ctrl"><failure message="no fault reported"/></testcase>
<testcase name="registers" classname="test_pll_ctrl"><error message="crash"/></testcase>
</testsuite></testsuites>
"""


def write(folder, text):
    path = folder / "results.xml"
    path.write_text(text)
    return path


def test_declared_cases_in_order():
    text = "@cocotb.test()\nasync def first(dut):\n    pass\n\n\nasync def helper(dut):\n    pass\n\n" \
           "@cocotb.test(timeout_time=1)\nasync def second(dut):\n    pass\n"
    assert run.declared_cases(text) == ["first", "second"]


def test_bench_declares_every_listed_case():
    text = (pathlib.Path(run.__file__).parent / "test_pll_ctrl.py").read_text()
    cases = run.declared_cases(text)
    assert len(cases) == len(set(cases)) == text.count("@cocotb.test(")
    for name in ("calibration_too_fast", "common_mode_stays", "fb_stopped", "mode_stopped", "still_ring",
                 "loss_of_lock_band_step", "detector_offset", "duty_error", "reset_in_run", "registers",
                 "self_test_good_ring", "self_test_common_mode_recovers", "self_test_common_mode_fault"):
        assert name in cases


def test_failures_and_errors_count(tmp_path):
    path = write(tmp_path, RESULTS)
    expected = ["normal_start_tt", "fb_stopped", "registers"]
    assert run.failed_cases(path, expected) == ["fb_stopped", "registers"]
    assert run.failed_cases(path, list(reversed(expected))) == ["registers", "fb_stopped"]


def test_missing_case_counts_as_failed(tmp_path):
    path = write(tmp_path, RESULTS)
    assert run.failed_cases(path, ["normal_start_tt", "fb_stopped", "registers", "still_ring"])[-1] == "still_ring"


def test_unknown_or_repeated_case_fails(tmp_path):
    with pytest.raises(ValueError):
        run.failed_cases(write(tmp_path, RESULTS), ["normal_start_tt", "fb_stopped"])
    repeated = RESULTS.replace('<testcase name="registers"', '<testcase name="fb_stopped"')
    with pytest.raises(ValueError):
        run.failed_cases(write(tmp_path, repeated), ["normal_start_tt", "fb_stopped"])


def test_garbled_results_fail(tmp_path):
    with pytest.raises(ElementTree.ParseError):
        run.failed_cases(write(tmp_path, RESULTS[:80]), ["normal_start_tt"])
    with pytest.raises(FileNotFoundError):
        run.failed_cases(tmp_path / "missing.xml", ["normal_start_tt"])
