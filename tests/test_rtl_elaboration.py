import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCES = [str(ROOT / "rtl" / name) for name in ("pll_ctrl_sync.sv", "pll_ctrl_count.sv", "pll_ctrl.sv")]

# each parameter is one past what its fixed field can hold
TOO_LARGE = [("DEFAULT_WINDOW", 256, "window register"), ("LOCK_WINDOW", 8191, "14-bit counters"),
             ("MAX_RETRIES", 4, "retry count"), ("LOCK_WINDOWS", 8, "window count")]

WIDTHS = """module widths;
  pll_ctrl #(.BAND_TAU_NS(%d)) dut ();
  initial $display("widths %%0d %%0d %%0d", $bits(dut.wait_count), $bits(dut.bias_wait), $bits(dut.trim.timer));
endmodule
"""


def icarus(tmp_path, *arguments):
    return subprocess.run(["iverilog", "-g2012", "-o", str(tmp_path / "image.vvp"), *arguments, *SOURCES],
                          capture_output=True, text=True, timeout=120)


def slang(*arguments):
    command = f"read_slang {' '.join(SOURCES)} --top pll_ctrl {' '.join(arguments)}"
    return subprocess.run(["yosys", "-p", command], capture_output=True, text=True, timeout=300)


def test_defaults_elaborate(tmp_path):
    run = icarus(tmp_path)
    assert run.returncode == 0, run.stderr
    run = slang()
    assert run.returncode == 0, run.stdout[-2000:]


@pytest.mark.parametrize("name, value, field", TOO_LARGE)
def test_icarus_stops_a_parameter_too_large(tmp_path, name, value, field):
    run = icarus(tmp_path, f"-Ppll_ctrl.{name}={value}")
    assert run.returncode != 0
    assert field in run.stdout + run.stderr
    # one less elaborates
    assert icarus(tmp_path, f"-Ppll_ctrl.{name}={value - 1}").returncode == 0


@pytest.mark.parametrize("name, value, field", TOO_LARGE)
def test_yosys_stops_a_parameter_too_large(name, value, field):
    run = slang("-G", f"{name}={value}")
    assert run.returncode != 0
    assert field in run.stdout + run.stderr


@pytest.mark.parametrize("tau_ns, widths", [(10000, (12, 14, 5)), (20000, (13, 14, 5)), (400000, (18, 14, 5))])
def test_wait_timer_grows_with_its_parameter(tmp_path, tau_ns, widths):
    # five time constants of 10 us are 3907 cycles (12 bits), of 20 us 7813 (13 bits), of 400 us 156250
    # (18 bits); the bias wait is 8594 cycles (14 bits) and a trim trial 16
    bench = tmp_path / "widths.sv"
    bench.write_text(WIDTHS % tau_ns)
    image = tmp_path / "widths.vvp"
    subprocess.run(["iverilog", "-g2012", "-s", "widths", "-o", str(image), str(bench), *SOURCES], check=True,
                   capture_output=True, timeout=120)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, check=True, timeout=120)
    found = [line.split()[1:] for line in run.stdout.splitlines() if line.startswith("widths")]
    assert found == [[str(width) for width in widths]]
