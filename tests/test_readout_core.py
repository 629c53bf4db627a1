import copy
from pathlib import Path

import pytest

from tairo.flow import sizes
from tairo.flow import build
from tairo.flow.build import check_stack, check_strings, xschem_sizes
from tairo.cells.readout_core import (PORTS, bias_fingers, column_capacitor_fingers, load_fingers,
                                      load_links, readout_core, stack_nets, string_nets)
from tairo.layout.drawing import LayoutError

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


def test_string_runs_from_source_to_drain():
    nets, inner = string_nets("m7", 4, "vdd", "col_out")
    assert nets == ["vdd", "m7_1", "m7_2", "m7_3", "col_out"] and inner == nets[1:-1]
    assert string_nets("m7", 1, "vdd", "col_out") == (["vdd", "col_out"], [])


@pytest.mark.parametrize("series, strings", [(1, 2), (3, 2), (4, 4)])
def test_load_row_draws_each_string(series, strings):
    data = copy.deepcopy(sizes.load())
    data["load"].update(series=series, fingers=strings)
    fingers = load_fingers(data)
    load = data["load"]
    for device, drain, width in (("m7", "col_out", load["m7_finger_w"]),
                                 ("m6", "col_n", load["m6_finger_w"])):
        side = [f for f in fingers if f.gate == "load_gate"
                and any(net == drain or net.startswith(device + "_") for net in (f.left, f.right))]
        assert len(side) == series * strings
        assert all(f.w == width for f in side)
        ends = [net for f in side for net in (f.left, f.right) if net in ("vdd", drain)]
        assert ends.count("vdd") == strings and ends.count(drain) == strings
    diode = [f for f in fingers if f.w == load["diode_w"] and f.gate == "load_gate"]
    assert len(diode) == series
    dummies = [f for f in fingers if (f.gate, f.left, f.right) == ("vdd", "vdd", "vdd")]
    assert len(dummies) == 2 * load["dummies"] + 2


def test_strings_alternate_their_orientation():
    data = copy.deepcopy(sizes.load())
    data["load"].update(series=2, fingers=2)
    fingers = [f for f in load_fingers(data) if f.gate == "load_gate"]
    # The first string starts at vdd on its left, the second ends there
    assert (fingers[0].left, fingers[1].right) == ("vdd", "col_out")
    assert (fingers[2].left, fingers[3].right) == ("col_n", "vdd")


def test_one_string_a_side_has_no_common_centroid():
    data = copy.deepcopy(sizes.load())
    data["load"].update(series=3, fingers=1)
    with pytest.raises(LayoutError, match="centroids"):
        load_fingers(data)


def test_only_the_diode_string_is_linked():
    data = copy.deepcopy(sizes.load())
    data["load"].update(series=3, fingers=2)
    assert load_links(data) == ["mp_1", "mp_2"]
    data["load"]["series"] = 1
    assert load_links(data) == []


def test_schematic_and_sizes_must_agree_on_the_strings():
    data = copy.deepcopy(sizes.load())
    text = "".join(f"XM{device}[{index}] a b c d pfet\n"
                   for device in ("6", "7", "15") for index in range(3))
    data["load"]["series"] = 3
    check_strings(data, text)
    for wrong in (2, 4):
        data["load"]["series"] = wrong
        with pytest.raises(SystemExit, match="3 fingers in series"):
            check_strings(data, text)
    data["load"]["series"] = 3
    with pytest.raises(SystemExit, match="0 fingers in series for M15"):
        check_strings(data, text.replace("XM15", "XM16"))


def stack_text(count):
    return "XMgd vdd vdd vdd vdd pfet\n" + "".join(f"XMg[{index}] a b c d nfet\n" for index in range(count))


def test_schematic_and_sizes_must_agree_on_the_sink_stack():
    data = copy.deepcopy(sizes.load())
    data["gain_setting"]["sink_fingers"] = 5
    check_stack(data, stack_text(5))
    for wrong in (4, 6):
        data["gain_setting"]["sink_fingers"] = wrong
        with pytest.raises(SystemExit, match="5 fingers in series for Mg"):
            check_stack(data, stack_text(5))
    data["gain_setting"]["sink_fingers"] = 5
    with pytest.raises(SystemExit, match="0 fingers in series for Mg"):
        check_stack(data, stack_text(5).replace("XMg[", "XMh["))


def test_schematic_draws_the_sink_stack_of_the_sizes():
    count = sizes.load()["gain_setting"]["sink_fingers"]
    text = (ROOT / "xschem" / "readout_core.sch").read_text()
    assert f"{{name=Mg[{count - 1}:0]\n" in text
    assert f"name=l_Mg_D sig_type=std_logic lab=gs,s[{count - 1}:1]}}" in text
    assert f"name=l_Mg_S sig_type=std_logic lab=s[{count - 1}:1],vss}}" in text


def test_layout_of_an_unknown_cell_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    with pytest.raises(SystemExit, match="no cell named readout_cor"):
        build.layout(sizes.load(), 1, ["readout_cor"])
    assert not list((tmp_path / "gds").iterdir())
