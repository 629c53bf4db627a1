import pytest

from tairo.sizing.gate_capacitance import (CapacitanceError, deck, device_line, read, simulate,
                                    spread, terminals)

NETLIST = """.subckt core vdd vss col_n col_out
XM17 vss col_n vss vss sky130_fd_pr__nfet_01v8 L=10 W=30 nf=1 m=8
XMcol vss col_out vss vss sky130_fd_pr__nfet_01v8 L=20 W=50 nf=1 m=16
.ends
"""


def test_finds_the_device_by_its_schematic_name():
    assert device_line(NETLIST, "Mcol").startswith("XMcol vss col_out")
    assert terminals(device_line(NETLIST, "Mcol")) == ["vss", "col_out", "vss", "vss"]


def test_missing_device_fails():
    with pytest.raises(CapacitanceError, match="on 0 lines"):
        device_line(NETLIST, "Mcc")


def test_device_on_two_lines_fails():
    with pytest.raises(CapacitanceError, match="on 2 lines"):
        device_line(NETLIST + "XMcol vss col_out vss vss nfet L=1 W=1\n", "Mcol")


def test_deck_drives_the_gate_and_grounds_the_rest():
    text = deck(device_line(NETLIST, "Mcol"), "col_out", 1.2, "")
    assert "XMcol 0 gate 0 0 sky130_fd_pr__nfet_01v8 L=20 W=50 nf=1 m=16" in text
    assert "Vgate gate 0 dc 1.2 ac 1" in text


def test_gate_not_on_the_device_fails():
    with pytest.raises(CapacitanceError, match="not a terminal"):
        deck(device_line(NETLIST, "Mcol"), "col_n", 1.2, "")


def test_line_without_terminals_fails():
    with pytest.raises(CapacitanceError, match="terminals"):
        terminals("XMcol nfet L=1")


def test_reads_the_printed_capacitance():
    assert read("cgg_f = 1.2395e-10\n") == pytest.approx(1.2395e-10)


@pytest.mark.parametrize("output, reason", [
    ("", "0 times"),
    ("cgg_f = 1e-12\ncgg_f = 2e-12\n", "2 times"),
    ("cgg_f = abc\n", "not a number"),
    ("cgg_f = nan\n", "not a positive"),
    ("cgg_f = 0\n", "not a positive"),
    ("cgg_f = -1e-18\n", "not a positive"),
])
def test_garbled_or_non_positive_output_fails(output, reason):
    with pytest.raises(CapacitanceError, match=reason):
        read(output)


def test_least_positive_capacitance_is_read():
    assert read("cgg_f = 1e-18\n") == 1e-18


@pytest.mark.parametrize("values", [{"tt_85": 1.0, "ff_m40": 2.0}, {"ff_m40": 2.0, "tt_85": 1.0}])
def test_spread_in_both_orders(values):
    assert spread(values) == (("tt_85", 1.0), ("ff_m40", 2.0))


def test_spread_of_nothing_fails():
    with pytest.raises(CapacitanceError, match="no values"):
        spread({})


def test_known_capacitor_reads_its_value(tmp_path):
    line = "Cknown col_out vss 10p"
    assert simulate(deck(line, "col_out", 1.2, ""), tmp_path) == pytest.approx(10e-12, rel=1e-6)


def test_failed_simulation_fails(tmp_path):
    line = "XMcol vss col_out vss vss no_such_model L=20 W=50"
    with pytest.raises(CapacitanceError, match="ngspice failed"):
        simulate(deck(line, "col_out", 1.2, ""), tmp_path)
