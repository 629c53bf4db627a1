import copy
import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from tairo.cells.colload import (BELOW, PORTS, bias_fingers, colload, column_capacitor_fingers,
                                 load_fingers, load_links, rows, stack_nets, string_nets)
from tairo.checks.layout_rules import DRAWN, LABELS
from tairo.flow import build, sizes
from tairo.layout import magic
from tairo.layout.drawing import LayoutError

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "colload.sch"
PIXEL_DEVICES = ["M1", "M1r", "M3", "M4", "M10", "M3c", "M4c", "M5", "Mk"]
PIXEL_NETS = {"pix", "ref", "row", "vkeep", "cs", "d3", "d4", "rst", "vant"}
MODELS = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__pfet_01v8": "p"}
BODIES = {"n": "vss", "p": "vdd"}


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


# CELL
def test_cell_draws_every_finger_of_its_rows():
    data = sizes.load()
    drawing = colload(data)
    assert drawing.devices == sum(len(row.fingers) for row in rows(data))
    assert drawing.ports == PORTS


def test_rows_from_the_bottom_are_ccol_mc_bias_and_load():
    placed = rows(sizes.load())
    gates = [{f.gate for f in row.fingers} for row in placed]
    assert gates[0] == {"col_out"} and gates[1] == {"col_n"}
    assert gates[2] == {"vss", "ibias_col", "tail_gate", "col_n"}
    assert gates[3] == {"vdd", "load_gate", "gs"}
    assert [row.kind for row in placed] == ["n", "n", "n", "p"]
    assert [row.ring_net for row in placed] == ["vss", "vss", "vss", "vdd"]
    for lower, upper in zip(placed, placed[1:]):
        assert upper.ring_outer[1] > lower.ring_outer[3]


def test_pixel_devices_are_not_drawn():
    for row in rows(sizes.load()):
        for finger in row.fingers:
            assert not {finger.gate, finger.left, finger.right} & PIXEL_NETS


@pytest.mark.parametrize("section, key, value, message", [
    ("column_capacitor", "fingers", 0, "at least one finger"),
    ("compensation", "finger_w", 30.0025, "off the 5 nm grid"),
    ("gain_setting", "diode_l", 0.3, "0.5 um or longer"),
    ("gain_setting", "sink_fingers", 0, "stack of 0 fingers"),
    ("load", "series", 0, "string of 0 fingers"),
    ("load", "pattern", "ABBC", "made of A and B"),
])
def test_garbled_size_fails(section, key, value, message):
    data = copy.deepcopy(sizes.load())
    data[section][key] = value
    with pytest.raises(LayoutError, match=message):
        colload(data)


# SCHEMATIC
def devices(text):
    """Each device of a netlist as (name, kind, W, L, gate, {drain, source}, body, m)."""
    found = []
    for line in text.splitlines():
        if not line.startswith("X"):
            continue
        fields = line.split()
        name, drain, gate, source, body, model = fields[:6]
        values = dict(field.split("=") for field in fields[6:])
        found.append((name[1:], MODELS[model], float(values["W"]), float(values["L"]), gate,
                      frozenset((drain, source)), body, int(values["m"])))
    return found


def layout_net(net):
    """The layout's name of a schematic net: m6[3] is m6_3 and the stack's s[2] is gs_2."""
    match = re.fullmatch(r"(m6|m7|mp|s)\[(\d+)\]", net)
    if not match:
        return net
    device, index = match.groups()
    return f"{'gs' if device == 's' else device}_{index}"


@pytest.fixture(scope="module")
def netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("netlist")
    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(build, "BUILD", folder)
        build.netlist(sizes.load())
    return (folder / "netlist" / "colload.spice").read_text()


def test_netlist_is_a_subcircuit_with_the_ports_in_order(netlist):
    assert re.search(r"^\.subckt colload (.*)$", netlist, re.M).group(1).split() == PORTS
    assert netlist.rstrip().endswith(".ends")


def test_drawn_fingers_match_the_schematic(netlist):
    expected = Counter()
    for _, kind, w, l, gate, sides, body, m in devices(netlist):
        nets = frozenset(layout_net(net) for net in sides)
        expected[(kind, w, l, layout_net(gate), nets, body)] += m
    drawn = Counter((f.kind, f.w, f.l, f.gate, frozenset((f.left, f.right)), row.ring_net)
                    for row in rows(sizes.load()) for f in row.fingers)
    assert drawn == expected


def test_schematic_holds_no_pixel_device(netlist):
    names = {name.split("[")[0] for name, *_ in devices(netlist)}
    assert names == {"M15", "M6", "M7", "M9", "Ma", "Mn", "Mgd", "Mg", "M17", "Mcol", "M8", "M12",
                     "M11", "M16", "M13", "M14"}
    assert not names & set(PIXEL_DEVICES)
    nets = {net for _, _, _, _, gate, sides, body, _ in devices(netlist)
            for net in (gate, body, *sides)}
    assert not nets & PIXEL_NETS


def test_schematic_reads_every_size_through_tcleval():
    text = SCHEMATIC.read_text()
    blocks = re.findall(r"^C \{sky130_fd_pr/[np]fet_01v8\.sym\} [^{]*\{name=(\S+)\n(.*?)\n\}", text,
                        re.M | re.S)
    assert len(blocks) == 16
    for name, block in blocks:
        attributes = dict(line.split("=", 1) for line in block.splitlines())
        for key in ("W", "L"):
            assert re.fullmatch(r'"tcleval\(\$::\w+\)"', attributes[key]), (name, key)
        assert attributes["nf"] == "1"
        # Single devices and the two drawn dummies of Ma and Mn have fixed counts
        assert (re.fullmatch(r'"tcleval\(\$::\w+\)"', attributes["mult"])
                or attributes["mult"] == ("2" if name == "Mgd" else "1")), name


def test_schematic_draws_the_sink_stack_of_the_sizes():
    count = sizes.load()["gain_setting"]["sink_fingers"]
    text = SCHEMATIC.read_text()
    assert f"{{name=Mg[{count - 1}:0]\n" in text
    assert f"name=l_Mg_D sig_type=std_logic lab=gs,s[{count - 1}:1]}}" in text
    assert f"name=l_Mg_S sig_type=std_logic lab=s[{count - 1}:1],vss}}" in text


@pytest.mark.parametrize("section, key, value, message", [
    ("load", "series", 3, "colload.sch: the schematic draws 4 fingers in series for M6"),
    ("gain_setting", "sink_fingers", 6, "colload.sch: the schematic draws 5 fingers in series for Mg"),
])
def test_netlist_checks_the_strings_and_the_stack_of_colload(tmp_path, monkeypatch, section, key,
                                                             value, message):
    data = copy.deepcopy(sizes.load())
    data[section][key] = value
    monkeypatch.setattr(build, "BUILD", tmp_path)
    with pytest.raises(SystemExit, match=message):
        build.netlist(data)


# LAYOUT
@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("colload")
    drawing = colload(sizes.load())
    gds = folder / "colload.gds"
    magic.run(drawing.tcl(str(gds)), folder)
    layout = kdb.Layout()
    layout.read(str(gds))
    return drawing, layout


def scale(layout, box):
    return [round(value * layout.dbu * 1000) for value in (box.left, box.bottom, box.right, box.top)]


def test_cell_starts_at_its_origin(drawn):
    _, layout = drawn
    x1, y1, x2, y2 = scale(layout, layout.top_cell().bbox())
    assert (x1, y1) == (0, 0) and x2 > 0 and y2 > 0


def test_ports_are_labelled_on_metal3_of_the_top_cell(drawn):
    drawing, layout = drawn
    top = layout.top_cell()
    metal = kdb.Region(top.shapes(layout.layer(*DRAWN["met3"])))
    labels = {}
    for shape in top.shapes(layout.layer(*LABELS["met3"])).each():
        if shape.is_text():
            labels[shape.text.string] = shape.text.trans.disp
    assert sorted(labels) == sorted(PORTS)
    for port, point in labels.items():
        layer, x1, y1, x2, y2 = drawing.boxes[port]
        assert layer == "metal3"
        assert x1 <= round(point.x * layout.dbu * 1000) <= x2
        assert y1 <= round(point.y * layout.dbu * 1000) <= y2
        assert not metal.interacting(kdb.Region(kdb.Box(point.x - 1, point.y - 1, point.x + 1,
                                                         point.y + 1))).is_empty()


def test_column_trunks_reach_both_edges(drawn):
    drawing, layout = drawn
    top = layout.top_cell()
    _, bottom, _, height = scale(layout, top.bbox())
    metal = kdb.Region(top.shapes(layout.layer(*DRAWN["met3"]))).merged()
    for port in PORTS:
        _, x1, y1, x2, y2 = drawing.boxes[port]
        label = kdb.Box(*(round(value / 1000 / layout.dbu) for value in (x1, y1, x2, y2)))
        trunk = metal.interacting(kdb.Region(label))
        assert trunk.count() == 1, port
        _, trunk_bottom, _, trunk_top = scale(layout, trunk.bbox())
        assert trunk_top == height, port
        if port in BELOW:
            assert (y1, trunk_bottom) == (bottom, bottom), port
        else:
            assert y2 == height, port
