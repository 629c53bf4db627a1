import copy

import pytest

from tairo import sizes
from tairo.cells.readout_core import PORTS, bias_fingers, readout_core, stack_nets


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
