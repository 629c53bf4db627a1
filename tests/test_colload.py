import copy

import pytest

from tairo.cells.colload import (bias_fingers, column_capacitor_fingers, load_fingers, load_links,
                                 stack_nets, string_nets)
from tairo.flow import sizes
from tairo.layout.drawing import LayoutError


# FINGERS
def test_stack_runs_from_gs_to_vss():
    nets, inner = stack_nets(16)
    assert nets[0] == "gs" and nets[-1] == "vss"
    assert len(nets) == 17 and inner == nets[1:-1]
    assert stack_nets(1) == (["gs", "vss"], [])


def test_stack_of_no_fingers_fails():
    with pytest.raises(LayoutError, match="stack of 0 fingers"):
        stack_nets(0)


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


def test_column_capacitor_is_gate_on_col_out_over_vss():
    data = sizes.load()
    column = data["column_capacitor"]
    fingers = column_capacitor_fingers(data)
    assert len(fingers) == column["fingers"]
    assert all((f.kind, f.w, f.l, f.gate, f.left, f.right)
               == ("n", column["finger_w"], column["finger_l"], "col_out", "vss", "vss")
               for f in fingers)


def test_string_runs_from_source_to_drain():
    nets, inner = string_nets("m7", 4, "vdd", "col_out")
    assert nets == ["vdd", "m7_1", "m7_2", "m7_3", "col_out"] and inner == nets[1:-1]
    assert string_nets("m7", 1, "vdd", "col_out") == (["vdd", "col_out"], [])


def test_string_of_no_fingers_fails():
    with pytest.raises(LayoutError, match="string of 0 fingers"):
        string_nets("m7", 0, "vdd", "col_out")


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
