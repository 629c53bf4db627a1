import copy
import re
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from tairo.cells.pixel import PORTS, array_shape, between_sides, pair_fingers, pair_order, pixel
from tairo.checks import layout_rules
from tairo.checks.layout_rules import DRAWN, LABELS
from tairo.flow import build, sizes
from tairo.flow.build import MIM_ARRAYS, xschem_sizes
from tairo.layout import magic
from tairo.layout.drawing import FingerShape, LayoutError, nm
from tairo.layout.row import BUS_PITCH, Row

ROOT = Path(__file__).resolve().parent.parent
SCHEMATIC = ROOT / "xschem" / "pixel.sch"


@pytest.fixture(scope="module")
def gds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("pixel")
    path = folder / "pixel.gds"
    magic.run(pixel(sizes.load()).tcl(str(path)), folder)
    return path


@pytest.fixture(scope="module")
def extracted(gds):
    layout, top = layout_rules.read(gds)
    l2n, _ = layout_rules.extract(layout, top)
    return layout, top, l2n


def port_name(net):
    """A net's port name, where KLayout joins the labels of the arrays' own ports to it."""
    if not net.name:
        return f"${net.cluster_id}"
    names = net.name.split(",")
    return next((name for name in names if name in PORTS), names[0])


# PORTS
def test_ports_in_the_interface_order():
    drawing = pixel(sizes.load())
    assert drawing.ports == PORTS
    assert all(drawing.boxes[port][0] == "metal3" for port in PORTS)


def test_every_port_is_labelled_on_top_cell_metal3(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    metal = kdb.Region(top.shapes(layout.find_layer(*DRAWN["met3"])))
    texts = top.shapes(layout.find_layer(*LABELS["met3"]))
    found = {}
    for shape in texts.each():
        text = shape.text
        found[text.string] = metal.interacting(kdb.Region(kdb.Box(text.x - 1, text.y - 1, text.x + 1, text.y + 1)))
    assert sorted(found) == sorted(PORTS)
    assert all(not region.is_empty() for region in found.values())


# SCHEMATIC AND LAYOUT
def schematic_devices(sizes_data):
    """(W, L, gate, {source, drain}) of every finger and the MiM units, from the schematic."""
    text = SCHEMATIC.read_text()
    values = dict(re.findall(r"^set ::(\w+) (\S+)$", xschem_sizes(sizes_data), re.M))
    pins = dict(((device, pin), net) for device, pin, net in
                re.findall(r"name=l_(\w+)_(\w+) sig_type=std_logic lab=(\w+)\}", text))
    fingers = Counter()
    units = Counter()
    for symbol, name, body in re.findall(r"^C \{sky130_fd_pr/(\w+)\.sym\} \S+ \S+ \S+ \S+ \{name=(\w+)\n(.*?)\n\}",
                                         text, re.M | re.S):
        attributes = {key: variable or plain for key, variable, plain in
                      re.findall(r'^(\w+)="?(?:tcleval\(\$::(\w+)\)|([^"\n]*))"?$', body, re.M)}
        size = {key: float(values.get(value, value)) for key, value in attributes.items()
                if key in ("W", "L", "mult", "MF")}
        if symbol == "cap_mim_m3_1":
            units[(size["W"], size["L"], pins[(name, "top")], pins[(name, "bottom")])] += int(size["MF"])
            continue
        assert pins[(name, "B")] == "vss", name
        key = (size["W"], size["L"], pins[(name, "G")], frozenset((pins[(name, "D")], pins[(name, "S")])))
        fingers[key] += int(size["mult"])
    return fingers, units


def layout_devices(l2n):
    circuit = l2n.netlist().top_circuit()
    found = []
    for device in circuit.each_device():
        kind = device.device_class()
        nets = {terminal: port_name(device.net_for_terminal(kind.terminal_id(terminal)))
                for terminal in ("G", "S", "D")}
        found.append((round(device.parameter("W"), 3), round(device.parameter("L"), 3), nets["G"],
                      frozenset((nets["S"], nets["D"]))))
    # The inner nets carry no label. cs is the gate of the pair's dummies, and
    # d3 and d4 are the other sides of the fingers on pix and on ref.
    names = {}
    for w, l, gate, sides in found:
        if sides == frozenset((gate,)):
            names[gate] = "cs"
    for w, l, gate, sides in found:
        for node, drain in (("pix", "d3"), ("ref", "d4")):
            if gate == node and w != sizes.load()["detector"]["finger_w"]:
                names.update({net: drain for net in sides if net not in names})
    return Counter((w, l, names.get(gate, gate), frozenset(names.get(net, net) for net in sides))
                   for w, l, gate, sides in found)


def test_layout_devices_have_the_schematic_nets(extracted):
    _, _, l2n = extracted
    fingers, _ = schematic_devices(sizes.load())
    assert layout_devices(l2n) == fingers


def test_schematic_holds_the_interface_devices():
    fingers, units = schematic_devices(sizes.load())
    data = sizes.load()
    pair, detector = data["pair"], data["detector"]
    assert fingers[(pair["finger_w"], pair["finger_l"], "pix", frozenset(("d3", "cs")))] == pair["fingers"]
    assert fingers[(pair["finger_w"], pair["finger_l"], "cs", frozenset(("cs",)))] == 2 * pair["dummies"]
    assert fingers[(detector["finger_w"], detector["finger_l"], "rst_ref",
                    frozenset(("ref", "vant_ref")))] == detector["fingers"]
    assert fingers[(data["keeper"]["w"], data["keeper"]["l"], "vkeep", frozenset(("cs", "tail")))] == 1
    cint = data["cint"]
    assert units == {(cint["unit_w"], cint["unit_l"], "pix", "vss"): cint["units"],
                     (cint["unit_w"], cint["unit_l"], "ref", "vss"): cint["units"]}


def test_schematic_ports_in_the_interface_order():
    pins = re.findall(r"^C \{i?o?pin\.sym\} .*lab=(\w+)\}$", SCHEMATIC.read_text(), re.M)
    assert pins == PORTS
    symbol = (ROOT / "xschem" / "pixel.sym").read_text()
    assert re.findall(r"\{name=(\w+) dir=", symbol) == PORTS


def test_layout_draws_every_mim_unit(extracted):
    layout, top, _ = extracted
    capm = layout_rules.flat(layout, top, "capm").merged()
    cint = sizes.load()["cint"]
    assert capm.count() == 2 * cint["units"]
    assert all(round(box.bbox().width() * layout.dbu, 3) == cint["unit_w"] for box in capm.each())


# MIRROR
def net_shapes(l2n, name, layer):
    circuit = l2n.netlist().top_circuit()
    net = next(net for net in circuit.each_net() if port_name(net) == name)
    return l2n.shapes_of_net(net, l2n.layer_by_name(layer), True).merged()


@pytest.mark.parametrize("layer", ["li1", "via", "met2", "via2", "met3", "via3_off_capm", "met4", "met5"])
def test_pix_and_ref_have_the_same_wiring(extracted, layer):
    _, _, l2n = extracted
    pix, ref = net_shapes(l2n, "pix", layer), net_shapes(l2n, "ref", layer)
    assert (pix.area(), pix.perimeter(), pix.count()) == (ref.area(), ref.perimeter(), ref.count())


def test_metal1_differs_by_the_gate_stubs_alone(extracted):
    # The ref bus lies one pitch beyond the pix bus, so each finger on ref has a
    # gate stub one pitch longer
    _, _, l2n = extracted
    pair = sizes.load()["pair"]
    shape = FingerShape("n", nm(pair["finger_w"]), nm(pair["finger_l"]))
    stub = 2 * min(shape.pad_half_width, 250)
    pix, ref = net_shapes(l2n, "pix", "met1"), net_shapes(l2n, "ref", "met1")
    assert ref.area() - pix.area() == pair["fingers"] * BUS_PITCH * stub
    assert ref.perimeter() - pix.perimeter() == pair["fingers"] * 2 * BUS_PITCH


def test_cs_crosses_between_an_a_and_a_b_finger():
    data = sizes.load()
    row = Row(pair_fingers(data), "vss")
    order = pair_order(data)
    x = between_sides(row, order)
    index = next(i for i in range(len(order) - 1) if row.centres[i] < x < row.centres[i + 1])
    assert {order[index], order[index + 1]} == {"A", "B"}
    with pytest.raises(LayoutError, match="no A finger beside a B finger"):
        between_sides(row, "D" + "A" * (len(order) - 2) + "D")


# SHIELD
def test_shield_covers_both_arrays_and_m1r_but_not_m1(extracted):
    layout, top, l2n = extracted
    shield = layout_rules.flat(layout, top, "met5").merged()
    capm = layout_rules.flat(layout, top, "capm").merged()
    assert (capm - shield).is_empty()
    detector = sizes.load()["detector"]
    gates = (layout_rules.flat(layout, top, "poly") & layout_rules.flat(layout, top, "diff")).merged()
    circuit = l2n.netlist().top_circuit()
    found = {}
    for device in circuit.each_device():
        gate = port_name(device.net_for_terminal(device.device_class().terminal_id("G")))
        if gate in ("rst", "rst_ref"):
            point = device.trans.disp
            centre = kdb.Point(round(point.x / layout.dbu), round(point.y / layout.dbu))
            found.setdefault(gate, []).append(gates.interacting(kdb.Region(kdb.Box(centre, centre))))
    assert len(found["rst"]) == len(found["rst_ref"]) == detector["fingers"]
    assert all((region - shield).is_empty() for region in found["rst_ref"])
    assert all((region & shield).is_empty() for region in found["rst"])


def test_shield_is_on_vss(extracted):
    _, _, l2n = extracted
    shield = net_shapes(l2n, "vss", "met5")
    assert shield.count() == 2


# SIZES
def test_array_takes_two_columns_or_one():
    assert array_shape({"unit_w": 19.4, "unit_l": 24.4, "units": 8}) == \
        dict(unit_w=19.4, unit_l=24.4, rows=4, columns=2)
    assert array_shape({"unit_w": 19.4, "unit_l": 24.4, "units": 7})["columns"] == 1


def test_arrays_are_the_signed_off_mim_cint():
    # mim_cint of signoff/primitives.toml is fixed in tairo/flow/build.py. A new
    # [cint] needs that primitive signed off at the new shape.
    assert array_shape(sizes.load()["cint"]) == MIM_ARRAYS["mim_cint"]


@pytest.mark.parametrize("section, key, value, reason", [
    ("cint", "units", 0, "not a whole number"),
    ("cint", "units", 2.5, "not a whole number"),
    ("cint", "unit_w", 1.0, "below the kit's minimum"),
    ("cint", "unit_l", 31.0, "above the kit's largest"),
    ("detector", "finger_l", 0.3, "0.5 um or longer"),
    ("detector", "finger_w", 0.3, "below the kit's minimum"),
    ("detector", "finger_w", 8.002, "off the 5 nm grid"),
])
def test_garbled_size_fails(section, key, value, reason):
    data = copy.deepcopy(sizes.load())
    data[section][key] = value
    with pytest.raises(LayoutError, match=reason):
        pixel(data)


@pytest.mark.parametrize("section", ["cint", "detector"])
def test_missing_size_fails(section, tmp_path):
    text = (ROOT / "design" / "sizes.toml").read_text()
    start = text.index(f"[{section}]")
    end = text.find("\n[", start + 1)
    path = tmp_path / "sizes.toml"
    path.write_text(text[:start] + (text[end:] if end > 0 else ""))
    with pytest.raises(sizes.SizesError, match=f"section \\[{section}\\] is missing"):
        sizes.load(path)
    data = copy.deepcopy(sizes.load())
    del data[section]
    with pytest.raises(KeyError):
        pixel(data)


@pytest.mark.parametrize("units, fingers", [(6, 2), (5, 3)])
def test_pixel_follows_the_sizes(units, fingers):
    data = copy.deepcopy(sizes.load())
    data["cint"]["units"] = units
    data["detector"]["fingers"] = fingers
    drawing = pixel(data)
    base = pixel(sizes.load())
    assert drawing.devices == base.devices + 2 * (fingers - sizes.load()["detector"]["fingers"])
    array = drawing.children[0]
    assert array.devices == units
    assert drawing.ports == PORTS


def test_schematic_reads_the_detector_and_cint_sizes():
    text = SCHEMATIC.read_text()
    for variable in ("detector_w", "detector_l", "detector_m", "cint_w", "cint_l", "cint_m"):
        assert f"tcleval($::{variable})" in text
    data = copy.deepcopy(sizes.load())
    data["cint"].update(unit_w=10.0, unit_l=12.5, units=6)
    tcl = xschem_sizes(data)
    for line in ("set ::cint_w 10", "set ::cint_l 12.5", "set ::cint_m 6"):
        assert line + "\n" in tcl


def test_build_knows_the_pixel():
    assert "pixel" in build.drawings(sizes.load())
