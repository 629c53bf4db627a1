import re
from pathlib import Path

import pytest

from tairo.cells import readout_core as core_module
from tairo.cells.readout_core import JOINED, LABELLED_FROM, PORTS, assemble, readout_core
from tairo.flow import build, sizes
from tairo.layout.drawing import Drawing, LayoutError

ROOT = Path(__file__).resolve().parent.parent


@pytest.fixture(scope="module")
def core():
    return readout_core(sizes.load())


# ASSEMBLED CORE
def test_core_places_one_pixel_and_one_colload(core):
    assert [cell.name for cell in core.children] == ["colload", "pixel"]
    assert core.devices == 0
    assert sum(line.startswith("getcell ") for line in core.lines) == 2


def test_core_labels_every_port_once(core):
    assert sorted(core.ports) == sorted(PORTS)
    assert sorted(sum(LABELLED_FROM.values(), [])) == sorted(PORTS)


def test_pixel_sits_above_colload_with_left_edges_aligned(core):
    load, front = core.children
    offset = placement(core, "pixel")
    assert offset[0] + front.extent[0] == load.extent[0]
    assert offset[1] + front.extent[1] > load.extent[3]


def placement(core, name):
    for line in core.lines:
        found = re.match(rf"getcell {name} child 0 0 parent (-?\d+) (-?\d+)", line)
        if found:
            return int(found.group(1)) * 5, int(found.group(2)) * 5
    raise AssertionError(f"{name} is not placed")


def test_each_joined_net_has_its_own_track(core):
    runs = [line for line in core.lines if line == "paint metal4"]
    # One metal4 run and two via3 pads a net, as no net of the two cells lines up
    assert len(runs) == 3 * len(JOINED)


# ASSEMBLY RULES
def cell(name, faces, extent=(0, 0, 100000, 50000)):
    drawing = Drawing(name)
    drawing.rect("metal1", *extent)
    for net, x in faces.items():
        drawing.port(net, "metal3", x, extent[3] - 400, x + 400, extent[3])
    return drawing


def faces_of(drawing, bottom):
    """Each port's shape moved to the band from `bottom` to 0.4 um above it."""
    return {net: ("metal3", x1, bottom, x2, bottom + 400) for net, (_, x1, _, x2, _) in drawing.boxes.items()}


def test_assembly_joins_nets_on_distinct_tracks():
    lower = cell("lower", {"a": 1000, "b": 3000})
    upper = cell("upper", {"a": 20000, "b": 40000})
    top = assemble("top", lower, upper, faces_of(lower, 49600), faces_of(upper, 0), {"lower": ["a"]})
    assert top.ports == ["a"]
    # A run and two via3 pads on metal4 a net
    assert top.lines.count("paint metal4") == 2 * 3


def test_face_away_from_the_channel_fails():
    lower = cell("lower", {"a": 1000})
    upper = cell("upper", {"a": 20000})
    wrong = {"a": ("metal3", 1000, 20000, 1400, 20400)}
    with pytest.raises(LayoutError, match="does not sit on the edge"):
        assemble("top", lower, upper, wrong, faces_of(upper, 0), {})


def test_face_on_another_layer_fails():
    lower = cell("lower", {"a": 1000})
    upper = cell("upper", {"a": 20000})
    wrong = {"a": ("metal2", 1000, 49600, 1400, 50000)}
    with pytest.raises(LayoutError, match="not metal3"):
        assemble("top", lower, upper, wrong, faces_of(upper, 0), {})


def test_cells_that_face_with_different_nets_fail():
    lower = cell("lower", {"a": 1000, "b": 3000})
    upper = cell("upper", {"a": 20000})
    with pytest.raises(LayoutError, match="different nets"):
        assemble("top", lower, upper, faces_of(lower, 49600), faces_of(upper, 0), {})


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_risers_that_would_touch_fail(order):
    # The riser of the second net from below shares height with the first net's
    # riser from above, and stands 0.5 um from it
    first, second = order
    lower = cell("lower", {first: 1000, second: 20500})
    upper = cell("upper", {first: 20000, second: 40000})
    with pytest.raises(LayoutError, match="would touch"):
        assemble("top", lower, upper, faces_of(lower, 49600), faces_of(upper, 0), {})


def test_risers_far_enough_apart_pass():
    lower = cell("lower", {"a": 1000, "b": 20800})
    upper = cell("upper", {"a": 20000, "b": 40000})
    assemble("top", lower, upper, faces_of(lower, 49600), faces_of(upper, 0), {})


def test_label_of_a_net_the_cell_lacks_fails():
    lower = cell("lower", {"a": 1000})
    upper = cell("upper", {"a": 20000})
    with pytest.raises(LayoutError, match="labels no b"):
        assemble("top", lower, upper, faces_of(lower, 49600), faces_of(upper, 0), {"upper": ["b"]})


def test_core_without_a_port_fails(monkeypatch):
    monkeypatch.setattr(core_module, "LABELLED_FROM", {"pixel": ["pix"], "colload": ["vdd"]})
    with pytest.raises(LayoutError, match="labels no vss"):
        readout_core(sizes.load())


# SCHEMATIC
def test_schematic_places_both_cells_with_every_pin_on_its_net():
    text = (ROOT / "xschem" / "readout_core.sch").read_text()
    assert "C {pixel.sym} " in text and "C {colload.sym} " in text
    for name, cell_name in (("Xpixel", "pixel"), ("Xcolload", "colload")):
        symbol = (ROOT / "xschem" / f"{cell_name}.sym").read_text()
        pins = re.findall(r"\{name=(\w+) dir=\w+\}", symbol)
        labels = dict(re.findall(rf"name=l_{name}_(\w+) sig_type=std_logic lab=(\w+)\}}", text))
        assert labels == {pin: pin for pin in pins}


def test_schematic_ports_are_the_layout_ports():
    text = (ROOT / "xschem" / "readout_core.sch").read_text()
    ports = re.findall(r"C \{(?:io|i|o)pin\.sym\} .* \{name=p\d+ lab=(\w+)\}", text)
    assert ports == PORTS


def test_layout_of_an_unknown_cell_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(build, "BUILD", tmp_path)
    with pytest.raises(SystemExit, match="no cell named readout_cor"):
        build.layout(sizes.load(), 1, ["readout_cor"])
    assert not list((tmp_path / "gds").iterdir())
