import math

import pytest

from solidquad import ngspice, pump_runs

BIAS = """.subckt bias iref_ring iref_main0 iref_bufi vmid vswing vcc gnd
q1 a b c npn13G2
q2 a b c npn13G2
r1 a b 1k
r2 b c 1k
r3 c d 1k
.ends
"""


# ladder schedule

def test_ladder_schedule_holds_each_step_and_measures_its_last_cycle():
    delays, measured = pump_runs.ladder_schedule(5)
    ahead = pump_runs.IDLE_CYCLES + 5
    assert delays[:ahead] == [0.0] * ahead
    assert len(delays) == ahead + pump_runs.REPEAT * len(pump_runs.LADDER_PS)
    assert measured[0] == (ahead - 1, 0.0)
    assert [delay for _, delay in measured[1:]] == pytest.approx([1e-12 * d for d in pump_runs.LADDER_PS])
    for index, delay in measured[1:]:
        assert delays[index] == delay and delays[index - 1] == delay


def test_ladder_schedule_without_driver_cycles_fails():
    with pytest.raises(ValueError):
        pump_runs.ladder_schedule(pump_runs.DRIVER_CYCLES - 1)


def test_saved_schedule_reads_its_count_and_a_missing_one_fails(tmp_path):
    (tmp_path / "settle_cycles.txt").write_text("9\n")
    assert pump_runs.saved_schedule(tmp_path) == pump_runs.ladder_schedule(9)
    with pytest.raises(ngspice.SimulationError):
        pump_runs.saved_schedule(tmp_path / "nowhere")


# settling wait from the filter

def test_settling_waits_time_constants_of_the_filter():
    # 48 k, 15 pF and 0.3 pF drain in 14.1 ns, so eight of them are 18 cycles of 6.4 ns
    settle = pump_runs.settling(48e3, 15e-12, 0.3e-12, 0.0)
    tau = 48e3 * 15e-12 * 0.3e-12 / 15.3e-12
    assert settle["cycles"] == pump_runs.DRIVER_CYCLES + math.ceil(pump_runs.SETTLE_TIME_CONSTANTS * tau / pump_runs.PERIOD)
    assert settle["cycles"] == 21
    assert settle["ratio"] == pytest.approx(math.exp(-pump_runs.PERIOD / (1.5 * tau)))


def test_settling_counts_the_ring_beside_the_filter():
    # 0.1 pF of the filter and 0.6 pF of the ring drain through 48 k in 32.3 ns: 44 cycles, and the deck carries it
    settle = pump_runs.settling(48e3, 18e-12, 0.1e-12, 0.6e-12)
    tau = 48e3 * 18e-12 * 0.7e-12 / 18.7e-12
    assert settle["cycles"] == pump_runs.DRIVER_CYCLES + math.ceil(pump_runs.SETTLE_TIME_CONSTANTS * tau / pump_runs.PERIOD)
    assert settle["cycles"] == 44
    assert settle["ring_load"] == 0.6e-12
    assert settle["cycles"] > pump_runs.settling(48e3, 18e-12, 0.1e-12, 0.0)["cycles"]


def test_settling_grows_with_the_filter():
    assert pump_runs.settling(96e3, 15e-12, 0.3e-12, 0.0)["cycles"] > pump_runs.settling(48e3, 15e-12, 0.3e-12, 0.0)["cycles"]


# bias of the pump decks

def test_bias_lines_place_the_band_copy(monkeypatch):
    monkeypatch.setattr(pump_runs, "BENCH_IBIAS_UA", None)
    lines, source = pump_runs.bias_lines(BIAS, 5)
    assert "XBIAS iref_ring iref_main0 iref_bufi vmid vswing vcc 0 bias" in lines
    assert "rband0 band0 vdd 1k" in lines and "rband1 band1 0 1k" in lines and "rband2 band2 vdd 1k" in lines
    assert "XPUMPCOPY ibias vbn vmid vcc 0 ring_pump_copy" in lines
    assert source == "ring pump copy at band 5"
    alone, source = pump_runs.bias_lines(BIAS, None)
    assert "ring_dac" not in alone and source == "bias block alone"


def test_bias_lines_take_a_bench_current(monkeypatch):
    monkeypatch.setattr(pump_runs, "BENCH_IBIAS_UA", 52.0)
    lines, source = pump_runs.bias_lines("", 5)
    assert lines.startswith("ibias_bench vcc ibias 52.0u\n")
    assert source == "bench source of 52.0 uA"


@pytest.mark.parametrize("netlist", ["", ".subckt bias a vmid vswing vcc gnd\nrstub a 0 1\n.ends\n",
                                     BIAS.replace("iref_ring ", "")])
def test_bias_lines_without_a_bias_block_fail(monkeypatch, netlist):
    monkeypatch.setattr(pump_runs, "BENCH_IBIAS_UA", None)
    with pytest.raises(ngspice.SimulationError):
        pump_runs.bias_lines(netlist, 5)
