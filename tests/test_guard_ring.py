import pytest

from tairo.primitives.guard_ring import (CONTACT_PITCH, MIN_INNER, MIN_WIDTH, GuardRing, guard_ring,
                              segments)
from tairo.layout.drawing import Drawing, LayoutError
from tairo.layout.row import Finger, Row


def painted(drawing, layer):
    """Boxes painted on one layer, in nm, from the drawing's Tcl."""
    boxes = []
    box = None
    for line in drawing.lines:
        if line.startswith("box values"):
            box = tuple(5 * int(value) for value in line.split()[2:])
        elif line == f"paint {layer}":
            boxes.append(box)
    return boxes


def test_ring_surrounds_its_inner_box():
    ring = GuardRing("psub", (0, 0, 10000, 6000), 410)
    assert ring.outer == (-410, -410, 10410, 6410)
    assert ring.rails() == [-205, 6205]


def test_contacts_on_every_side():
    ring = GuardRing("psub", (0, 0, 40000, 6000), 410)
    x1, y1, x2, y2 = ring.outer
    boxes = ring.contacts()
    bottom = [b for b in boxes if b[1] > y1 and b[3] < y1 + 410]
    top = [b for b in boxes if b[1] > y2 - 410 and b[3] < y2]
    left = [b for b in boxes if b[0] > x1 and b[2] < x1 + 410]
    right = [b for b in boxes if b[0] > x2 - 410 and b[2] < x2]
    assert bottom and top and left and right
    # A 40 um side is contacted at both ends and along
    assert len(bottom) == len(top) >= 40000 // CONTACT_PITCH + 1


def test_nwell_ring_draws_its_well_and_psub_ring_does_not():
    for kind, wells, tap in (("nwell", 1, "nsubdiff"), ("psub", 0, "psubdiff")):
        drawing = Drawing("ring")
        GuardRing(kind, (0, 0, 5000, 5000)).draw(drawing)
        assert len(painted(drawing, "nwell")) == wells
        assert len(painted(drawing, tap)) == 4


def test_width_just_below_the_minimum_fails():
    GuardRing("psub", (0, 0, 5000, 5000), MIN_WIDTH)
    with pytest.raises(LayoutError, match="below"):
        GuardRing("psub", (0, 0, 5000, 5000), MIN_WIDTH - 10)


def test_width_that_puts_contacts_off_grid_fails():
    with pytest.raises(LayoutError, match="grid"):
        GuardRing("psub", (0, 0, 5000, 5000), MIN_WIDTH + 5)


def test_inner_box_just_below_the_minimum_fails():
    GuardRing("nwell", (0, 0, MIN_INNER, MIN_INNER))
    with pytest.raises(LayoutError, match="below"):
        GuardRing("nwell", (0, 0, MIN_INNER - 5, 5000))
    with pytest.raises(LayoutError, match="below"):
        GuardRing("nwell", (0, 0, 5000, MIN_INNER - 5))


@pytest.mark.parametrize("kind, inner, width", [
    ("ntap", (0, 0, 5000, 5000), 410),
    ("psub", (0, 0, 5000), 410),
    ("psub", (0, 0, 5003, 5000), 410),
    ("psub", (0, 0, 5000, 5000), 410.0),
])
def test_garbled_ring_fails(kind, inner, width):
    with pytest.raises(LayoutError):
        GuardRing(kind, inner, width)


def test_ring_smaller_than_its_contents_fails():
    ring = GuardRing("psub", (0, 0, 5000, 5000))
    ring.draw(Drawing("fits"), contents=(0, 0, 5000, 5000))
    with pytest.raises(LayoutError, match="smaller than its contents"):
        ring.draw(Drawing("over"), contents=(0, 0, 5005, 5000))
    with pytest.raises(LayoutError, match="smaller than its contents"):
        ring.draw(Drawing("under"), contents=(0, -5, 5000, 5000))


def test_tap_piece_with_no_length_fails():
    with pytest.raises(LayoutError, match="no length"):
        segments(1000, 1000)


# PRIMITIVE
@pytest.mark.parametrize("kind, model", [("psub", "nfet"), ("nwell", "pfet")])
def test_primitive_guards_one_device_of_its_kind(kind, model):
    primitive = guard_ring(kind, 6.0, 6.0, name="ring_case")
    assert primitive.drawing.devices == 1
    devices = [line for line in primitive.spice.splitlines() if line.startswith("X")]
    assert len(devices) == 1 and f"sky130_fd_pr__{model}_01v8" in devices[0]
    assert primitive.ports == ["drain", "gate", "source", "body"]
    assert primitive.drawing.ports == ["gate", "source", "drain", "body"]


def test_primitive_box_too_small_for_its_device_fails():
    guard_ring("psub", 6.0, 6.0)
    with pytest.raises(LayoutError, match="smaller than its contents"):
        guard_ring("psub", 6.0, 5.0)
    with pytest.raises(LayoutError, match="smaller than its contents"):
        guard_ring("psub", 2.0, 6.0)


def test_primitive_device_below_the_kit_minimum_fails():
    with pytest.raises(LayoutError, match="minimum"):
        guard_ring("psub", 6.0, 6.0, device_w=0.41)
    with pytest.raises(LayoutError, match="0.5 um"):
        guard_ring("psub", 6.0, 6.0, device_l=0.45)


# ROWS ON THE RING
def test_rows_take_the_ring_of_their_kind():
    nfets = Row([Finger("n", 2.0, 1.0, "g", "s", "d")], "vss")
    pfets = Row([Finger("p", 2.0, 1.0, "g", "s", "d")], "vdd")
    assert nfets.ring.kind == "psub" and pfets.ring.kind == "nwell"
    assert nfets.ring.encloses(nfets.contents())
    drawing = Drawing("rows")
    pfets.draw(drawing)
    assert len(painted(drawing, "nwell")) == 1
