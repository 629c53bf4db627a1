import copy
from pathlib import Path

import pytest

from tairo import sizes
from tairo.build import xschem_sizes
from tairo.cells.readout_core import (PORTS, bias_fingers, column_capacitor_fingers, readout_core,
                                      stack_nets)
from tairo.layout import LayoutError

ROOT = Path(__file__).resolve().parent.parent


def test_stack_runs_from_gs_to_vss():
    nets, inner = stack_nets(16)
    assert nets[0] == "gs" and nets[-1] == "vss"
    assert len(nets) == 17 and inner == nets[1:-1]
    assert stack_nets(1) == (["gs", "vss"], [])


def test_stack_is_in_the_mirror_array():
    data = sizes.load()
    mirror = data["mirror"]
    fingers = bias_fingers(data)
    array = mirror["diode_fingers"] + mirror["load_bias_fingers"] + mirror["shifter_fingers"] \
        + data["gain_setting"]["sink_fingers"] + 2 * mirror["dummies"]
    assert all((f.w, f.l) == (mirror["finger_w"], mirror["finger_l"]) for f in fingers[:array])
    nets, _ = stack_nets(data["gain_setting"]["sink_fingers"])
    stack = [(f.left, f.right) for f in fingers
             if f.gate == "ibias_col" and {f.left, f.right} <= set(nets)]
    assert stack == list(zip(nets, nets[1:]))


@pytest.mark.parametrize("count", [1, 2])
def test_core_draws_every_finger(count):
    data = copy.deepcopy(sizes.load())
    data["gain_setting"]["sink_fingers"] = count
    project = sizes.load()
    base = readout_core(project).devices
    drawing = readout_core(data)
    assert drawing.devices == base - project["gain_setting"]["sink_fingers"] + count
    assert drawing.ports == PORTS


def test_column_capacitor_is_gate_on_col_out_over_vss():
    data = sizes.load()
    column = data["column_capacitor"]
    fingers = column_capacitor_fingers(data)
    assert len(fingers) == column["fingers"]
    assert all((f.kind, f.w, f.l, f.gate, f.left, f.right)
               == ("n", column["finger_w"], column["finger_l"], "col_out", "vss", "vss")
               for f in fingers)


@pytest.mark.parametrize("count", [1, 2, 17])
def test_core_draws_every_column_capacitor_finger(count):
    project = sizes.load()
    data = copy.deepcopy(project)
    data["column_capacitor"]["fingers"] = count
    base = readout_core(project).devices
    assert readout_core(data).devices == base - project["column_capacitor"]["fingers"] + count


def test_core_without_column_capacitor_fingers_fails():
    data = copy.deepcopy(sizes.load())
    data["column_capacitor"]["fingers"] = 0
    with pytest.raises(LayoutError, match="at least one finger"):
        readout_core(data)


def test_schematic_reads_the_column_capacitor_sizes():
    data = copy.deepcopy(sizes.load())
    data["column_capacitor"].update(finger_w=40.0, finger_l=15.0, fingers=12)
    text = xschem_sizes(data)
    for line in ("set ::column_capacitor_w 40", "set ::column_capacitor_l 15",
                 "set ::column_capacitor_m 12"):
        assert line + "\n" in text


def test_schematic_draws_the_column_capacitor_from_the_sizes():
    text = (ROOT / "xschem" / "readout_core.sch").read_text()
    block = text.split("{name=Mcol\n", 1)[1].split("}\n", 1)[0]
    for attribute in ('W="tcleval($::column_capacitor_w)"', 'L="tcleval($::column_capacitor_l)"',
                      'mult="tcleval($::column_capacitor_m)"', "model=nfet_01v8"):
        assert attribute in block
    assert "name=l_Mcol_G sig_type=std_logic lab=col_out}" in text
