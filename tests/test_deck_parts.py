import pytest

from solidquad import deck_parts, ngspice

BIAS = """.subckt bias iref_ring iref_main0 iref_bufi
+ vmid vswing vcc gnd
XR vcc vmid gnd rppd w=1u l=1u
.ends bias
"""
PINS = {"iref_ring": "iref_ring", "vmid": "vmid", "vswing": "vswing", "vcc": "vcc", "gnd": "0"}


def test_subcircuit_ports_follow_continuation_lines():
    assert deck_parts.subcircuit_ports(BIAS, "bias") == ["iref_ring", "iref_main0", "iref_bufi", "vmid", "vswing",
                                                         "vcc", "gnd"]
    with pytest.raises(ngspice.SimulationError):
        deck_parts.subcircuit_ports(BIAS, "ring")


def test_bias_text_loads_the_pins_that_no_block_takes():
    lines = deck_parts.bias_text(BIAS, PINS).splitlines()
    assert lines[0] == "Xbias iref_ring iref_main0 iref_bufi vmid vswing vcc 0 bias"
    assert [line.split()[0] for line in lines[1:]] == ["XNiref_main0", "XNiref_bufi"]
    renamed = deck_parts.bias_text(BIAS, {**PINS, "iref_bufi": "ibias"}).splitlines()
    assert renamed[0] == "Xbias iref_ring iref_main0 ibias vmid vswing vcc 0 bias"
    assert len(renamed) == 2


def test_bias_text_fails_on_a_pin_either_side_does_not_know():
    with pytest.raises(ngspice.SimulationError):
        deck_parts.bias_text(BIAS.replace("vswing", "vref"), PINS)
    with pytest.raises(ngspice.SimulationError):
        deck_parts.bias_text(BIAS, {**PINS, "iref_detect": "ibias"})


def test_bias_stand_in_holds_each_pin_at_the_solution():
    values = {"vmid": 1.4, "vswing": 2.2, "xbias.n1": 0.5}
    currents = {"iref_ring": 2.5e-5}
    lines = deck_parts.bias_stand_in(values, currents, {"iref_ring": "iref_ring", "vmid": "vmid"}).splitlines()
    assert lines == ["Vhold_vmid vmid 0 1.400000", "Ihold_iref_ring vcc iref_ring 2.500000e-05"]
    with pytest.raises(ngspice.SimulationError):
        deck_parts.bias_stand_in(values, {}, {"iref_ring": "iref_ring"})


def test_nodeset_lines_hold_six_sorted_values_a_line():
    values = {f"n{k}": k / 10 for k in range(7, 0, -1)}
    lines = deck_parts.nodeset_lines(values, ".ic").splitlines()
    assert lines == [".ic v(n1)=0.1 v(n2)=0.2 v(n3)=0.3 v(n4)=0.4 v(n5)=0.5 v(n6)=0.6", ".ic v(n7)=0.7"]


def test_solution_leaves_out_supplies_bands_and_dac_legs(tmp_path):
    path = tmp_path / "op.txt"
    path.write_text("vcc = 2.5\nvdd = 1.2\nband3 = 1.2\nd2 = 0.45\nxd.d4 = 0\nxd.dfold = 1.5\nvload = 1.6\n"
                    "vring#branch = -1e-3\n")
    assert deck_parts.solution(path) == {"xd.dfold": 1.5, "vload": 1.6}
    path.write_text("vcc = 2.5\nband0 = 0\n")
    with pytest.raises(ngspice.SimulationError):
        deck_parts.solution(path)


def test_parts_text_copies_only_what_the_netlist_lacks():
    text = deck_parts.parts_text("", ["ring_dac", "ring_tap"])
    assert text.lower().count(".subckt ") == 2
    assert deck_parts.parts_text(".subckt ring_dac a b\n.ends\n", ["ring_dac"]) == ""
    with pytest.raises(ngspice.SimulationError):
        deck_parts.parts_text("", ["ring_nowhere"])
